* samlux tia loop gain, double injection at the third cell's output of each tia
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/samlux.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice

* supply, bench current and mid-scale code, as in the shared fixture
vsup vdd 0 dc {vdd}
vgnd vss 0 0
ibias vdd ibias dc 100u
rshunt vdd ibias 1meg
vt4 d4 vss {vdd}
vt3 d3 vss 0
vt2 d2 vss 0
vt1 d1 vss 0
vt0 d0 vss 0
rt4 d4 t4 100
rt3 d3 t3 100
rt2 d2 t2 100
rt1 d1 t1 100
rt0 d0 t0 100

* samlux_core as in the circuits, but each tia split into amplifier, probe pair and feedback so that the loop opens at the third cell's output
.subckt samlux_core iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 nbias vdd vss
xmainamplifier iin drainmain vdd vss tia_amplifier
vprobemain drainmain tia_out dc 0 ac 0
iprobemain vss tia_out dc 0 ac 0
xmainfeedback iin tia_out vss tia_feedback
xreplicaamplifier rin drainrep vdd vss tia_amplifier
vproberep drainrep ref_out dc 0 ac 0
iproberep vss ref_out dc 0 ac 0
xreplicafeedback rin ref_out vss tia_feedback

xcpd rin vss cap_cmim w=10u l=10u

xdac iin rin trim4 trim3 trim2 trim1 trim0 nbias vdd vss trim_dac
.ends samlux_core

xdut iin outp outn t4 t3 t2 t1 t0 ibias vdd vss samlux
xpd iin vss photodiode
xload outp outn termp termn vss output_load

.control
save all

* middlebrook's double injection, t = (t_v t_i - 1) / (t_v + t_i + 2) with
* t_v = -v(drain) / v(out) under voltage injection and t_i = -i(probe) / (i(probe) + 1) under current injection
alter v.xdut.xcore.vprobemain ac = 1
ac dec 40 1meg 50g
alter v.xdut.xcore.vprobemain ac = 0
alter i.xdut.xcore.iprobemain ac = 1
ac dec 40 1meg 50g
alter i.xdut.xcore.iprobemain ac = 0
let tv_main = -ac1.v(xdut.xcore.drainmain) / ac1.v(xdut.tia_out)
let ti_main = -ac2.i(v.xdut.xcore.vprobemain) / (ac2.i(v.xdut.xcore.vprobemain) + 1)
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

alter v.xdut.xcore.vproberep ac = 1
ac dec 40 1meg 50g
alter v.xdut.xcore.vproberep ac = 0
alter i.xdut.xcore.iproberep ac = 1
ac dec 40 1meg 50g
let tv_rep = -ac3.v(xdut.xcore.drainrep) / ac3.v(xdut.ref_out)
let ti_rep = -ac4.i(v.xdut.xcore.vproberep) / (ac4.i(v.xdut.xcore.vproberep) + 1)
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
