* samlux start-up, bias current ramped before and after the supply
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/samlux_core.spice
.include $ROOT/circuits/samlux.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice
.include $ROOT/benches/lib/trim_pins.spice

* bench rail for the bias current, always up
vbench bench 0 {vdd}
vgnd vss 0 0
xcode t4 t3 t2 t1 t0 vss trim_pins

* copy a, bias current in the first 100 ns, supply in the next 100 ns
vsupa vdda 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
ibiasa bench ibiasa dc 100u pwl(0 0 100n 100u)
rshunta bench ibiasa 1meg
xa iina outpa outna t4 t3 t2 t1 t0 ibiasa vdda vss samlux
xpda iina vss photodiode
xloada outpa outna termpa termna vss output_load

* copy b, supply first, bias current after it
vsupb vddb 0 dc {vdd} pwl(0 0 100n {vdd})
ibiasb bench ibiasb dc 100u pwl(0 0 100n 0 200n 100u)
rshuntb bench ibiasb 1meg
xb iinb outpb outnb t4 t3 t2 t1 t0 ibiasb vddb vss samlux
xpdb iinb vss photodiode
xloadb outpb outnb termpb termnb vss output_load

.control
* live operating point with both supplies and currents up, as every other bench starts
op
let live_outpa = v(outpa)
let live_outna = v(outna)
let live_ncgma = v(xa.ncgm)
let live_outpb = v(outpb)
let live_outnb = v(outnb)
let live_ncgmb = v(xb.ncgm)
print live_outpa live_outna live_ncgma live_outpb live_outnb live_ncgmb

save v(outpa) v(outna) v(xa.ncgm) v(outpb) v(outnb) v(xb.ncgm)
tran 0.2n 1u

* each node settles when it last leaves 1 mV of its live value; one still outside at 1 us never settled
let tolerance = 1m
let ramp_end = 200n
let run_end = 1u
let settle_ns = 0
let reached = 1
let error_outpa = abs(v(outpa) - op1.live_outpa)
let error_outna = abs(v(outna) - op1.live_outna)
let error_ncgma = abs(v(xa.ncgm) - op1.live_ncgma)
let error_outpb = abs(v(outpb) - op1.live_outpb)
let error_outnb = abs(v(outnb) - op1.live_outnb)
let error_ncgmb = abs(v(xb.ncgm) - op1.live_ncgmb)
foreach node outpa outna ncgma outpb outnb ncgmb
  let error = error_$node
  meas tran final_error find error at=1u
  meas tran last_out when error=tolerance cross=last
  let node_settle = (last_out - ramp_end) * 1e9
  if final_error > tolerance
    let node_settle = (run_end - ramp_end) * 1e9
    let reached = 0
  end
  if node_settle < 0
    let node_settle = 0
  end
  echo settle_ns_$node = $&node_settle
  if node_settle > settle_ns
    let settle_ns = node_settle
  end
end
print settle_ns reached
quit
.endc
.end
