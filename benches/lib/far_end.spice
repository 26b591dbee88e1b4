* far end of the output lines: coupling capacitors ahead of a 100 ohm
* differential termination, receiver input across it
.subckt far_end inp inn termp termn vss

* coupling, 300 pF, so a PRBS7 run of 7 bits droops about 6% against 50 ohm and the
* driver's own 50 ohm, and the caps charge within about 0.25 us of power-up
xcp inp termp cap_cmim w=447u l=447u
xcn inn termn cap_cmim w=447u l=447u

* termination, 2 x 50 ohm with a decoupled centre tap
xrp termp tap vss rppd w=8u l=1.27u
xrn termn tap vss rppd w=8u l=1.27u
xct tap vss cap_cmim w=80u l=80u
* receiver bias, about 30 ohm so that the tap does not slow the charging
xrt tap vss vss rppd w=10u l=1u

* receiver input
xrxp termp vss cap_cmim w=5.77u l=5.77u
xrxn termn vss cap_cmim w=5.77u l=5.77u
.ends far_end
