* samlux transimpedance, bandwidth and peaking, with the tia's cells and the later blocks apart
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/circuits/tia_feedback.spice

xload outp outn termp termn vss output_load

* unit ac current drawn out of iin
isig iin vss dc 0 ac 1

* lone copy of the feedback network, read at dc for r_f and r_lift
* it comes from the schematic, since the drawn core's netlist is flat
xrfcheck rfin rfout vss tia_feedback
vrfin rfin vss dc 0.1
vrfout rfout vss dc 0

.control
op

* dc levels of the main tia, dark
let tia_in_v = v(iin)
let tia_out_v = v(xdut.tia_out)
let ref_out_v = v(xdut.ref_out)
let tia_rf_kohm = 0.1 / i(vrfout) / 1e3
let tia_rlift_kohm = 0.1 / (-i(vrfin) - i(vrfout)) / 1e3
print tia_in_v tia_out_v ref_out_v tia_rf_kohm tia_rlift_kohm

ac dec 40 10meg 50g

* whole chain at the termination
let tz = vdb(termp, termn)
meas ac tz_dbohm find tz at=100meg
meas ac tz_peak max tz
let peaking_whole_db = tz_peak - tz_dbohm
let tz_lower = tz_dbohm - 3
meas ac bw when tz=tz_lower fall=last
let bw_ghz = bw / 1e9

* tia at tia_out, loaded by the gain stage
let tz_tia = vdb(xdut.tia_out)
meas ac tia_dbohm find tz_tia at=100meg
meas ac tia_peak max tz_tia
let peaking_db = tia_peak - tia_dbohm
let tia_lower = tia_dbohm - 3
meas ac tia_bw when tz_tia=tia_lower fall=last
let tia_bw_ghz = tia_bw / 1e9
print tz_dbohm bw_ghz peaking_db peaking_whole_db tia_dbohm tia_bw_ghz

* second-order fit at the tia's 90 degree point, where |h| / h(0) = q
let tia_phase = 180 / pi * cph(v(xdut.tia_out))
meas ac phase_low find tia_phase at=10meg
let phase_90 = phase_low - 90
meas ac tia_f0 when tia_phase=phase_90 fall=1
meas ac tz_f0 find tz_tia at=tia_f0
let tia_q = 10 ^ ((tz_f0 - tia_dbohm) / 20)
let tia_f0_ghz = tia_f0 / 1e9
print tia_q tia_f0_ghz

* each stage's gain and pole, as ratios of node voltages
* inner nodes by their names in the drawn leaves' flat netlists
let input_ratio = db(v(xdut.xcore.xmain_xamplifier_a) / v(iin))
let cell2_ratio = db(v(xdut.xcore.xmain_xamplifier_b) / v(xdut.xcore.xmain_xamplifier_a))
let cell3_ratio = db(v(xdut.tia_out) / v(xdut.xcore.xmain_xamplifier_b))
let gain_ratio = db((v(xdut.xout.gp) - v(xdut.xout.gn)) / (v(xdut.tia_out) - v(xdut.ref_out)))
let buffer_ratio = db((v(termp) - v(termn)) / (v(xdut.xout.gp) - v(xdut.xout.gn)))
meas ac input_db find input_ratio at=100meg
meas ac cell2_db find cell2_ratio at=100meg
meas ac cell3_db find cell3_ratio at=100meg
meas ac gain_stage_db find gain_ratio at=100meg
meas ac buffer_line_db find buffer_ratio at=100meg
let input_lower = input_db - 3
let cell2_lower = cell2_db - 3
let cell3_lower = cell3_db - 3
let gain_lower = gain_stage_db - 3
let buffer_lower = buffer_line_db - 3
meas ac input_pole when input_ratio=input_lower fall=1
meas ac cell2_pole when cell2_ratio=cell2_lower fall=1
meas ac cell3_pole when cell3_ratio=cell3_lower fall=1
meas ac gain_pole when gain_ratio=gain_lower fall=1
meas ac buffer_pole when buffer_ratio=buffer_lower fall=1
let input_pole_ghz = input_pole / 1e9
let cell2_pole_ghz = cell2_pole / 1e9
let cell3_pole_ghz = cell3_pole / 1e9
let gain_stage_pole_ghz = gain_pole / 1e9
let buffer_line_pole_ghz = buffer_pole / 1e9
print input_db input_pole_ghz cell2_db cell2_pole_ghz cell3_db cell3_pole_ghz
print gain_stage_db gain_stage_pole_ghz buffer_line_db buffer_line_pole_ghz

* dc levels with 50 uA drawn out of iin
alter isig dc = 50u
op
let tia_in_lit_v = v(iin)
let tia_out_lit_v = v(xdut.tia_out)
print tia_in_lit_v tia_out_lit_v
quit
.endc
.end
