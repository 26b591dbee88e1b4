* samlux function, first 32 bits of prbs7 at 4 Gb/s
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/samlux_core.spice
.include $ROOT/circuits/samlux.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice
.include $ROOT/benches/lib/trim_pins.spice
.include $ROOT/benches/lib/prbs7.spice

* supply, bench current and mid-scale code
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 100u
rshunt vdd ibias 1meg
xcode t4 t3 t2 t1 t0 vss trim_pins

xdut iin outp outn t4 t3 t2 t1 t0 ibias vdd vss samlux
xload outp outn termp termn vss output_load

* pattern drawn out of iin, sensed for the delay search
xpd iin vss photodiode
vsense iin pat 0
xpat pat vss prbs7_current

.control
save v(termp) v(termn) i(vsense)
* the run ends 1 ns after the last decoded bit, the longest delay that samlux.eye searches
tran 2p 10.5n
let vdiff = v(termp) - v(termn)
let vsrc = i(vsense)
set wr_vecnames
set wr_singlescale
wrdata function.txt vdiff vsrc
quit
.endc
.end
