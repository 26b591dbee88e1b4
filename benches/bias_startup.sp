* bias start-up on the bias alone, the constant-gm core released from zero current with the supply and bench current up
.include $ROOT/benches/lib/supply.spice
.include $ROOT/circuits/trim_reference.spice

* the bench current enters the trim reference on nbias, as in the whole circuit
xref ibias vss trim_reference
xdut ibias ncgm vdd vss bias

* ncgm's next stage: the gain stage tail and the two follower sinks
xtail vdd ncgm vss vss sg13_lv_nmos w=620u l=0.3u ng=62
xsinkp vdd ncgm vss vss sg13_lv_nmos w=1200u l=0.3u ng=120
xsinkn vdd ncgm vss vss sg13_lv_nmos w=1200u l=0.3u ng=120

* core held at zero current until the first time point
.ic v(xdut.ncore)=0

.control
* live operating point
op
let live_ncgm = v(ncgm)
let live_nbias = v(ibias)
print live_ncgm live_nbias

save v(ncgm) v(ibias) v(xdut.ncore)

* a run cut short by this count ends before 1 us, and then counts as never settled
stop after 20000
tran 0.2n 1u

let tolerance = 1m
let run_end = 1u
let final_time = time[length(time) - 1]
let held_ncore = v(xdut.ncore)[0]
print held_ncore

* a core that did not start at zero current, or a live point with no current in the diode,
* cannot show a missing start-up
let undecided = 0
if held_ncore > 10m
  let undecided = 1
end
if op1.live_ncgm < 0.2
  let undecided = 1
end

* each node settles at the first time point after it last lies outside 1 mV of its live value
let bias_settle_ns = 0
let error_ncgm = abs(v(ncgm) - op1.live_ncgm)
let error_nbias = abs(v(ibias) - op1.live_nbias)
foreach node ncgm nbias
  let error = error_$node
  let last_out = vecmax(time * (error gt tolerance))
  let settled_at = vecmin(time + run_end * (time le last_out))
  let node_settle = settled_at * 1e9
  if vecmax(error) <= tolerance
    let node_settle = 0
  end
  if error[length(error) - 1] > tolerance
    let node_settle = run_end * 1e9
  end
  if final_time < run_end - 1n
    let node_settle = run_end * 1e9
  end
  if undecided > 0
    let node_settle = run_end * 1e9
  end
  echo settle_ns_$node = $&node_settle
  if node_settle > bias_settle_ns
    let bias_settle_ns = node_settle
  end
end

print bias_settle_ns
quit
.endc
.end
