* samlux transimpedance, bandwidth and peaking
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

* unit ac current drawn out of iin
isig iin vss dc 0 ac 1

* lone copy of the feedback network, whose dc current into rfout is v(rfin) / r_f alone
xrfcheck rfin rfout vss tia_feedback
vrfin rfin vss dc 0.1
vrfout rfout vss dc 0

.control
op

* inverter small-signal values at the operating point, for the pole placement
let gm_total = @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[gm] + @n.xdut.xcore.xmain.xinverter.xmp.nsg13_lv_pmos[gm]
let gds_total = @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xmain.xinverter.xmp.nsg13_lv_pmos[gds]
let cgd_n = @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[cgdol]
let cgd_p = @n.xdut.xcore.xmain.xinverter.xmp.nsg13_lv_pmos[cgd] + @n.xdut.xcore.xmain.xinverter.xmp.nsg13_lv_pmos[cgdol]
let cgs_n = @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[cgsol]
let cgs_p = @n.xdut.xcore.xmain.xinverter.xmp.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xmain.xinverter.xmp.nsg13_lv_pmos[cgsol]
let tia_gain = gm_total / gds_total
let tia_cgd_ff = (cgd_n + cgd_p) * 1e15
let tia_cgs_ff = (cgs_n + cgs_p) * 1e15
let tia_current_ua = @n.xdut.xcore.xmain.xinverter.xmn.nsg13_lv_nmos[ids] * 1e6
let tia_rf_kohm = 0.1 / i(vrfout) / 1e3
print tia_gain tia_cgd_ff tia_cgs_ff tia_current_ua tia_rf_kohm

ac dec 40 10meg 20g
let tz = vdb(termp, termn)
let tz_tia = vdb(xdut.tia_out)
meas ac tz_dbohm find tz at=100meg
meas ac tz_peak max tz
let peaking_whole_db = tz_peak - tz_dbohm
let tz_lower = tz_dbohm - 3
meas ac bw when tz=tz_lower fall=last
let bw_ghz = bw / 1e9
meas ac tia_dbohm find tz_tia at=100meg
meas ac tia_peak max tz_tia
let peaking_db = tia_peak - tia_dbohm
let tia_lower = tia_dbohm - 3
meas ac tia_bw when tz_tia=tia_lower fall=last
let tia_bw_ghz = tia_bw / 1e9
print tz_dbohm bw_ghz peaking_db peaking_whole_db tia_dbohm tia_bw_ghz

* pole placement check, b1 from r_f, c_f + c_gd and c_t = 150 fF + c_gs + 8 fF of wiring
let r_f = op1.tia_rf_kohm * 1e3
let c_f = 1.14e-6 * 1.14e-6 * 1.5e-3
let c_t = 150e-15 + op1.tia_cgs_ff * 1e-15 + 8e-15
let b1 = r_f * (c_f + op1.tia_cgd_ff * 1e-15) + r_f * c_t / (op1.tia_gain + 1)
let tia_b1_ps = b1 * 1e12
let tia_pole_cap_ghz = sqrt(2) / (2 * pi * b1) / 1e9
print tia_b1_ps tia_pole_cap_ghz
quit
.endc
.end
