* far end of the output lines: coupling capacitors ahead of a 100 ohm
* differential termination, receiver input across it
.subckt far_end inp inn termp termn vss

* coupling, 1 nF, so a PRBS7 run of 7 bits droops under 2% against 50 ohm and the
* driver's own 50 ohm
xcp inp termp cap_cmim w=816u l=816u
xcn inn termn cap_cmim w=816u l=816u

* termination, 2 x 50 ohm with a decoupled centre tap
xrp termp tap vss rppd w=8u l=1.27u
xrn termn tap vss rppd w=8u l=1.27u
xct tap vss cap_cmim w=80u l=80u

* receiver input common mode at half the supply through about 1 kohm
* the source is the receiver's own bias, outside the front end
vrxbias rxbias vss {vdd / 2}
xrt tap rxbias vss rppd w=1u l=3.6u b=0

* receiver input
xrxp termp vss cap_cmim w=5.77u l=5.77u
xrxn termn vss cap_cmim w=5.77u l=5.77u
.ends far_end
