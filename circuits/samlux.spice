* samlux top level
.subckt samlux iin outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd vss

xcore iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 ibias vdd vss samlux_core
xbias ibias ncgm vdd vss bias
xout tia_out ref_out outp outn ncgm vdd vss samlux_output

* estimated wire loads between the leaves, from their floorplan: the output leaf turned over
* above the core with its inputs 64 um from tia_out and ref_out, the bias block beside it
* 75 um from its ncgm strap, and the outputs 10 um from the lines; about 0.15 fF/um
cwtia tia_out vss 10f
cwref ref_out vss 10f
cwncgm ncgm vss 12f
cwoutp outp vss 2f
cwoutn outn vss 2f
.ends samlux
