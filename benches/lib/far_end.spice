* far end of the output lines: coupling capacitors ahead of a 100 ohm
* differential termination, receiver input across it
.subckt far_end inp inn termp termn vss

* coupling, 50 ns against each 50 ohm half, so a PRBS7 run of 7 bits droops 3.5%
xcp inp termp cap_cmim w=816u l=816u
xcn inn termn cap_cmim w=816u l=816u

* termination, 2 x 50 ohm with a decoupled centre tap
xrp termp tap vss rppd w=8u l=1.27u
xrn termn tap vss rppd w=8u l=1.27u
xct tap vss cap_cmim w=80u l=80u
xrt tap vss vss rppd w=1u l=3.5u

* receiver input
xrxp termp vss cap_cmim w=5.77u l=5.77u
xrxn termn vss cap_cmim w=5.77u l=5.77u
.ends far_end
