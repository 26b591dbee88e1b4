* gain stage and both output followers, drawn as one leaf
.subckt samlux_output inp inn outp outn ncgm vdd vss

xgain inp inn gp gn ncgm vdd vss gain_stage
xbufp gp outp ncgm vdd vss buffer
xbufn gn outn ncgm vdd vss buffer
.ends samlux_output
