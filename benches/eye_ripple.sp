* samlux eye under supply ripple, two periods of prbs7 at 4 Gb/s
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/prbs7.spice

xload outp outn termp termn vss output_load

* pattern drawn out of iin, sensed for the delay search
* its lead-in at the mean photocurrent sets the operating point
vsense iin pat 0
xpat pat vss prbs7_current

.control
* 20 mV peak to peak at 150 MHz on vdd, the ripple that samlux is specified to hold its eye under
alter @vripple[sin] = [ 0 10m 150meg ]
save v(termp) v(termn) i(vsense)
* the run ends 1.25 ns after the second period, the longest delay that samlux.eye searches plus a bit
tran 2p 66n
let vdiff = v(termp) - v(termn)
let vsrc = i(vsense)
set wr_vecnames
set wr_singlescale
wrdata eye_ripple.txt vdiff vsrc
quit
.endc
.end
