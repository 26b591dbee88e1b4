* samlux start-up, bias current ramped before and after the supply
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

.csparam vdd = {vdd}
.control
* live operating point, as every other bench starts
op
let live_ncgm = v(xdut.ncgm)
let live_nbias = v(xdut.nbias)
let live_tia = v(xdut.tia_out)
let live_ref = v(xdut.ref_out)
let live_out = v(outp) - v(outn)
print live_ncgm live_nbias live_tia live_ref live_out

save v(xdut.ncgm) v(xdut.nbias) v(xdut.tia_out) v(xdut.ref_out) v(outp) v(outn)

* bias current in the first 100 ns, supply in the next 100 ns, then the reverse order
foreach order 1 2
  if $order = 1
    set label = bias_first
    alter @ibias[pwl] = [ 0 0 100n 100u ]
    alter @vsup[pwl] = [ 0 0 100n 0 200n $&vdd ]
  else
    set label = supply_first
    alter @vsup[pwl] = [ 0 0 100n $&vdd ]
    alter @ibias[pwl] = [ 0 0 100n 0 200n 100u ]
  end
  tran 0.2n 1u
  let tolerance = 1m
  let ramp_end = 200n
  let run_end = 1u
  let settle_order = 0
  let reached_order = 1

  * each node settles when it last leaves 1 mV of its live value; one still outside at 1 us never settled
  let error_ncgm = abs(v(xdut.ncgm) - op1.live_ncgm)
  let error_nbias = abs(v(xdut.nbias) - op1.live_nbias)
  let error_tia = abs(v(xdut.tia_out) - op1.live_tia)
  let error_ref = abs(v(xdut.ref_out) - op1.live_ref)
  let error_out = abs(v(outp) - v(outn) - op1.live_out)
  foreach node ncgm nbias tia ref out
    let error = error_$node
    meas tran final_error find error at=1u
    meas tran last_out when error=tolerance cross=last
    let node_settle = (last_out - ramp_end) * 1e9
    if final_error > tolerance
      let node_settle = (run_end - ramp_end) * 1e9
      let reached_order = 0
    end
    if node_settle < 0
      let node_settle = 0
    end
    echo settle_ns_{$label}_$node = $&node_settle
    if node_settle > settle_order
      let settle_order = node_settle
    end
  end
end

let settle_ns = max(vector(1) * 0 + tran1.settle_order, tran2.settle_order)
let reached = tran1.reached_order * tran2.reached_order
print settle_ns reached
quit
.endc
.end
