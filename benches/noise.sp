* samlux input-referred noise, both tias counted
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load
* unit ac current drawn out of iin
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
