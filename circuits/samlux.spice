* samlux top level
.subckt samlux iin outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd vss

xcore iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 ibias vdd vss samlux_core
xbias ibias ncgm vdd vss bias
xgain tia_out ref_out gp gn ncgm vdd vss gain_stage
xbufp gp outp ncgm vdd vss buffer
xbufn gn outn ncgm vdd vss buffer

* estimated wire loads, core to gain stage
cwtia tia_out vss 10f
cwref ref_out vss 10f
.ends samlux
