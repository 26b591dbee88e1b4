* samlux function, first 32 bits of prbs7 at 4 Gb/s
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/prbs7.spice

xload outp outn termp termn vss output_load

* pattern drawn out of iin, sensed for the delay search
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
