* samlux top level
.subckt samlux iin outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd vss

xcore iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 ibias vdd vss samlux_core
xbias ibias ncgm vdd vss bias
xout tia_out ref_out outp outn ncgm vdd vss samlux_output

* estimated wire loads between the leaves, from their floorplan at about 0.15 fF/um: the output
* leaf turned over 5 um above the core, its inputs 99 um of route from tia_out and ref_out past
* the feedback passives, the bias block 5 um above it with its ncgm facing the leaf's ncgm strap,
* and outp and outn at the leaf's sides where the lines start
cwtia tia_out vss 15f
cwref ref_out vss 15f
cwncgm ncgm vss 2f
cwoutp outp vss 2f
cwoutn outn vss 2f
.ends samlux
