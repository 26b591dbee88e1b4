* samlux top level
.subckt samlux iin outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd vss

xcore iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 ibias vdd vss samlux_core
xbias ibias ncgm vdd vss bias
xout tia_out ref_out outp outn ncgm vdd vss samlux_output

* estimated wire loads, core to gain stage
cwtia tia_out vss 10f
cwref ref_out vss 10f
.ends samlux
