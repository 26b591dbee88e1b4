* samlux input-referred noise, both tias counted
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

* unit ac current drawn out of iin
isig iin vss dc 0 ac 1

.control
ac lin 1 100meg 100meg
let tz_ohm = mag(v(termp) - v(termn))
print tz_ohm

* output noise across the termination from 1 MHz to 2 GHz over the midband transimpedance,
* the usual definition of a tia's input-referred rms noise current (Saeckinger, Analysis and
* Design of Transimpedance Amplifiers for Optical Receivers, chapter Transimpedance Amplifier
* Specifications, section Input-Referred Noise Current)
noise v(termp, termn) isig dec 40 1meg 2g
print onoise_total inoise_total
let irn_ua = onoise_total / ac1.tz_ohm * 1e6
let vnoise_out_uv = onoise_total * 1e6

* the input-referred density integrated over the same band weights the noise by the
* response roll-off, so it reads higher
let irn_density_ua = inoise_total * 1e6
print irn_ua irn_density_ua vnoise_out_uv

* densities for the datasheet
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise_density.txt inoise_spectrum onoise_spectrum
quit
.endc
.end
