* samlux tia loop gain, double injection at each inverter output
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice
.include $ROOT/benches/lib/trim_pins.spice

* supply, bench current and mid-scale code
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 100u
rshunt vdd ibias 1meg
xcode t4 t3 t2 t1 t0 vss trim_pins

* the whole front end as in samlux, with the two tias opened at their inverter outputs
xbias ibias nbias ncgm pcgm vdd vss bias
xinvmain iin drainmain vdd vss tia_inverter
xfbmain iin tia_out vss tia_feedback
xinvrep rin drainrep vdd vss tia_inverter
xfbrep rin ref_out vss tia_feedback
xcpd rin vss cap_cmim w=10u l=10u
xdac iin rin t4 t3 t2 t1 t0 nbias vdd vss trim_dac
xgain tia_out ref_out gp gn ncgm pcgm vdd vss gain_stage
xbufp gp outp ncgm vdd vss buffer
xbufn gn outn ncgm vdd vss buffer
cwtia tia_out vss 10f
cwref ref_out vss 10f
xload outp outn termp termn vss output_load
xpd iin vss photodiode

* probes, a series voltage and a shunt current at each break
vprobemain drainmain tia_out dc 0 ac 0
iprobemain vss tia_out dc 0 ac 0
vproberep drainrep ref_out dc 0 ac 0
iproberep vss ref_out dc 0 ac 0

.control
save all

* middlebrook's double injection, t = (t_v t_i - 1) / (t_v + t_i + 2) with
* t_v = -v(drain) / v(out) under voltage injection and t_i = -i(probe) / (i(probe) + 1) under current injection
alter vprobemain ac = 1
ac dec 40 1meg 50g
alter vprobemain ac = 0
alter iprobemain ac = 1
ac dec 40 1meg 50g
alter iprobemain ac = 0
let tv_main = -ac1.v(drainmain) / ac1.v(tia_out)
let ti_main = -ac2.i(vprobemain) / (ac2.i(vprobemain) + 1)
let t_main = (tv_main * ti_main - 1) / (tv_main + ti_main + 2)
let gain_main = db(t_main)
let phase_main = 180 / pi * cph(t_main)
meas ac loop_main_db find gain_main at=10meg
meas ac loop_main_deg find phase_main at=10meg
meas ac crossing_main when gain_main=0 fall=1
meas ac phase_crossing_main find phase_main when gain_main=0 fall=1
let phase_margin_deg = 180 + phase_crossing_main
let unity_main_ghz = crossing_main / 1e9
print loop_main_db loop_main_deg unity_main_ghz phase_margin_deg

alter vproberep ac = 1
ac dec 40 1meg 50g
alter vproberep ac = 0
alter iproberep ac = 1
ac dec 40 1meg 50g
let tv_rep = -ac3.v(drainrep) / ac3.v(ref_out)
let ti_rep = -ac4.i(vproberep) / (ac4.i(vproberep) + 1)
let t_rep = (tv_rep * ti_rep - 1) / (tv_rep + ti_rep + 2)
let gain_rep = db(t_rep)
let phase_rep = 180 / pi * cph(t_rep)
meas ac loop_rep_db find gain_rep at=10meg
meas ac crossing_rep when gain_rep=0 fall=1
meas ac phase_crossing_rep find phase_rep when gain_rep=0 fall=1
let phase_margin_replica_deg = 180 + phase_crossing_rep
let unity_rep_ghz = crossing_rep / 1e9
print loop_rep_db unity_rep_ghz phase_margin_replica_deg
quit
.endc
.end
