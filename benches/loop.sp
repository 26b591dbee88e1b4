* samlux tia loop gain, double injection at the third cell's output of each tia

* the extracted core has no break, so the loop runs on the core's schematic with each tia's own
* extracted wiring; the opened core and the schematic top come first, so ngspice keeps them over
* the circuits' own
.include $ROOT/benches/lib/tia_open.spice
.include $ROOT/benches/lib/samlux_schematic.spice
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/tia_amplifier.spice
.include $ROOT/circuits/tia_feedback.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/trim_unit.spice
.include $ROOT/circuits/trim_reference.spice
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

.control
save all

* middlebrook's double injection, t = (t_v t_i - 1) / (t_v + t_i + 2) with
* t_v = -v(drain) / v(out) under voltage injection and t_i = -i(probe) / (i(probe) + 1) under current injection
alter v.xdut.xcore.xmain.vprobe ac = 1
ac dec 40 1meg 50g
alter v.xdut.xcore.xmain.vprobe ac = 0
alter i.xdut.xcore.xmain.iprobe ac = 1
ac dec 40 1meg 50g
alter i.xdut.xcore.xmain.iprobe ac = 0
let tv_main = -ac1.v(xdut.xcore.xmain.drain) / ac1.v(xdut.tia_out)
let ti_main = -ac2.i(v.xdut.xcore.xmain.vprobe) / (ac2.i(v.xdut.xcore.xmain.vprobe) + 1)
let t_main = (tv_main * ti_main - 1) / (tv_main + ti_main + 2)
let gain_main = db(t_main)
let phase_main = 180 / pi * cph(t_main)
meas ac loop_main_db find gain_main at=10meg
meas ac loop_main_deg find phase_main at=10meg
meas ac crossing_main when gain_main=0 fall=1
meas ac phase_crossing_main find phase_main when gain_main=0 fall=1
let phase_margin_main_deg = 180 + phase_crossing_main
let unity_main_ghz = crossing_main / 1e9
print loop_main_db loop_main_deg unity_main_ghz phase_margin_main_deg

alter v.xdut.xcore.xreplica.vprobe ac = 1
ac dec 40 1meg 50g
alter v.xdut.xcore.xreplica.vprobe ac = 0
alter i.xdut.xcore.xreplica.iprobe ac = 1
ac dec 40 1meg 50g
let tv_rep = -ac3.v(xdut.xcore.xreplica.drain) / ac3.v(xdut.ref_out)
let ti_rep = -ac4.i(v.xdut.xcore.xreplica.vprobe) / (ac4.i(v.xdut.xcore.xreplica.vprobe) + 1)
let t_rep = (tv_rep * ti_rep - 1) / (tv_rep + ti_rep + 2)
let gain_rep = db(t_rep)
let phase_rep = 180 / pi * cph(t_rep)
meas ac loop_replica_db find gain_rep at=10meg
meas ac crossing_rep when gain_rep=0 fall=1
meas ac phase_crossing_rep find phase_rep when gain_rep=0 fall=1
let phase_margin_replica_deg = 180 + phase_crossing_rep
let unity_replica_ghz = crossing_rep / 1e9
print loop_replica_db unity_replica_ghz phase_margin_replica_deg

* the row reads the lower of the two margins
let phase_margin_deg = ac2.phase_margin_main_deg
if phase_margin_replica_deg < ac2.phase_margin_main_deg
  let phase_margin_deg = phase_margin_replica_deg
end
print phase_margin_deg
quit
.endc
.end
