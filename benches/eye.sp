* samlux eye, two periods of prbs7 at 4 Gb/s
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/prbs7.spice

xload outp outn termp termn vss output_load

* pattern drawn out of iin, sensed for the delay search
vsense iin pat 0
xpat pat vss prbs7_current

.csparam vdd = {vdd}
.control
save v(termp) v(termn) i(vsense) i(vsup) v(xdut.xgain.tail) v(xdut.xbufp.src) v(xdut.xbufn.src)
* the run ends 1.25 ns after the second period, the longest delay that samlux.eye searches plus a bit
tran 2p 66n
let vdiff = v(termp) - v(termn)
let vsrc = i(vsense)
set wr_vecnames
set wr_singlescale
wrdata eye.txt vdiff vsrc

* supply power and headroom over the pattern
meas tran supply_a avg i(vsup) from=1n to=66n
let power_mw = -supply_a * vdd * 1e3
print power_mw
meas tran tail_min min v(xdut.xgain.tail) from=1n to=66n
meas tran sinkp_min min v(xdut.xbufp.src) from=1n to=66n
meas tran sinkn_min min v(xdut.xbufn.src) from=1n to=66n
let tail_vds_min_mv = tail_min * 1e3
let sink_vds_min_mv = sinkp_min * 1e3
if sinkn_min < sinkp_min
  let sink_vds_min_mv = sinkn_min * 1e3
end
print tail_vds_min_mv sink_vds_min_mv
quit
.endc
.end
