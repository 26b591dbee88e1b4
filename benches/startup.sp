* samlux start-up, bias current and supply ramped in both orders, then the reference released from zero current
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

* constant-gm core held at zero current until the first time point
* in the ramped cases every node starts at zero anyway, so only the held case feels it
.ic v(xdut.xbias.ncore)=0

.csparam vdd = {vdd}
.control
* live operating point, as every other bench starts
op
let live_ncgm = v(xdut.ncgm)
let live_nbias = v(ibias)
let live_tia = v(xdut.tia_out)
let live_ref = v(xdut.ref_out)
let live_out = v(outp) - v(outn)
print live_ncgm live_nbias live_tia live_ref live_out

save v(xdut.ncgm) v(ibias) v(xdut.tia_out) v(xdut.ref_out) v(outp) v(outn) v(xdut.xbias.ncore)

* a run cut short by this count ends before 1 us, and then counts as never settled
stop after 20000

set settle_all = 0
set reached_all = 1

* bias current in the first 100 ns and supply in the next 100 ns, then the reverse order,
* then both up from the start with the core released from zero current at 0 ns
foreach case 1 2 3
  if $case = 1
    set label = bias_first
    set release = 200n
    alter @ibias[pwl] = [ 0 0 100n 100u ]
    alter @vsup[pwl] = [ 0 0 100n 0 200n $&vdd ]
  end
  if $case = 2
    set label = supply_first
    set release = 200n
    alter @vsup[pwl] = [ 0 0 100n $&vdd ]
    alter @ibias[pwl] = [ 0 0 100n 0 200n 100u ]
  end
  if $case = 3
    set label = held_zero
    set release = 0
    alter @vsup[pwl] = [ 0 $&vdd 1 $&vdd ]
    alter @ibias[pwl] = [ 0 100u 1 100u ]
  end
  tran 0.2n 1u
  let release = $release
  let tolerance = 1m
  let run_end = 1u
  let settle_case = 0
  let reached_case = 1
  let final_time = time[length(time) - 1]

  * a held case whose core did not start at zero current cannot show a missing start-up
  let undecided = 0
  if $case = 3
    let held_ncore = v(xdut.xbias.ncore)[0]
    print held_ncore
    if held_ncore > 10m
      let undecided = 1
    end
  end

  * each node settles at the first time point after it last lies outside 1 mV of its live value;
  * one still outside at the end, or in a run that stopped early or an undecided held case,
  * never settled
  let error_ncgm = abs(v(xdut.ncgm) - op1.live_ncgm)
  let error_nbias = abs(v(ibias) - op1.live_nbias)
  let error_tia = abs(v(xdut.tia_out) - op1.live_tia)
  let error_ref = abs(v(xdut.ref_out) - op1.live_ref)
  let error_out = abs(v(outp) - v(outn) - op1.live_out)
  foreach node ncgm nbias tia ref out
    let error = error_$node
    let final_error = error[length(error) - 1]
    let last_out = vecmax(time * (error gt tolerance))
    let settled_at = vecmin(time + run_end * (time le last_out))
    let node_settle = (settled_at - release) * 1e9
    if vecmax(error) <= tolerance
      let node_settle = 0
    end
    if final_error > tolerance
      let node_settle = (run_end - release) * 1e9
      let reached_case = 0
    end
    if final_time < run_end - 1n
      let node_settle = (run_end - release) * 1e9
      let reached_case = 0
    end
    if undecided > 0
      let node_settle = (run_end - release) * 1e9
      let reached_case = 0
    end
    if node_settle < 0
      let node_settle = 0
    end
    echo settle_ns_{$label}_$node = $&node_settle
    if node_settle > settle_case
      let settle_case = node_settle
    end
  end

  let settle_all = $settle_all
  if settle_case > settle_all
    set settle_all = "$&settle_case"
  end
  if reached_case = 0
    set reached_all = 0
  end
end

let settle_ns = $settle_all
let reached = $reached_all
print settle_ns reached
quit
.endc
.end
