* samlux supply rejection, differential output at the termination per volt on vdd
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

.control
alter @vsup[acmag] = 1
ac dec 40 10meg 2g

* differential output per volt of supply, dark, mid-scale code
let supply_gain = vdb(termp, termn)
meas ac supply_db max supply_gain
meas ac supply_10meg_db find supply_gain at=10meg
meas ac supply_150meg_db find supply_gain at=150meg
meas ac supply_1g_db find supply_gain at=1g
meas ac supply_2g_db find supply_gain at=2g
print supply_db supply_10meg_db supply_150meg_db supply_1g_db supply_2g_db

* curve for the datasheet
set wr_vecnames
set wr_singlescale
wrdata supply.txt supply_gain
quit
.endc
.end
