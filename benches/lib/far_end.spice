* far end of the output lines, off the die: dc blocks ahead of a 50 ohm receiver or
* instrument input a side, the load that samlux is specified into
* the parts are off-die, so they are ideal elements and not the kit's
.param far_coupling = 1n
.subckt far_end inp inn termp termn vss

* dc blocks, 1 nF, so a prbs7 run of 7 bits droops under 2% against the 50 ohm input
* and the driver's own 50 ohm
cblockp inp termp {far_coupling}
cblockn inn termn {far_coupling}

* 50 ohm inputs to ground, 100 ohm differential
rtermp termp vss 50
rtermn termn vss 50

* input capacitance of the receiver
crxp termp vss 50f
crxn termn vss 50f
.ends far_end
