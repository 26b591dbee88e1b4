* samlux input-referred noise, both tias counted
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/samlux_core.spice
.include $ROOT/circuits/samlux.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice
.include $ROOT/benches/lib/trim_pins.spice

* supply, bench current and mid-scale code
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 100u
rshunt vdd ibias 1meg
xcode t4 t3 t2 t1 t0 vss trim_pins

xdut iin outp outn t4 t3 t2 t1 t0 ibias vdd vss samlux
xload outp outn termp termn vss output_load
* unit ac current drawn out of iin
xpd iin vss photodiode
isig iin vss dc 0 ac 1

.control
ac lin 1 100meg 100meg
let tz_ohm = mag(v(termp) - v(termn))
print tz_ohm

* output noise across the termination to 2 GHz, referred through the transimpedance at 100 MHz
noise v(termp, termn) isig dec 40 1meg 2g
print onoise_total
let irn_ua = onoise_total / ac1.tz_ohm * 1e6
let vnoise_out_uv = onoise_total * 1e6
print irn_ua vnoise_out_uv
quit
.endc
.end
