* samlux eye, two periods of prbs7 at 4 Gb/s
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/prbs7.spice

xload outp outn termp termn vss output_load

* pattern drawn out of iin, sensed for the delay search
* its lead-in at the mean photocurrent sets the operating point
vsense iin pat 0
xpat pat vss prbs7_current

.csparam vdd = {vdd}
.control
save v(termp) v(termn) i(vsense) i(vsup)
* the run ends 1.25 ns after the second period, the longest delay that samlux.eye searches plus a bit
tran 2p 66n
let vdiff = v(termp) - v(termn)
let vsrc = i(vsense)
set wr_vecnames
set wr_singlescale
wrdata eye.txt vdiff vsrc

* supply power over the pattern
meas tran supply_a avg i(vsup) from=1n to=66n
let power_mw = -supply_a * vdd * 1e3
print power_mw
quit
.endc
.end
