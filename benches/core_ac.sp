* samlux_core transimpedance and bandwidth at tia_out, extracted core alone
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/trim_pins.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* bench current straight into the trim reference, shunted as in benches/lib/supply.spice
ibias vdd nbias dc 100u
rshunt vdd nbias 1meg

* mid-scale code 10000 through 100 ohm of pad resistance
xpins t4 t3 t2 t1 t0 vss trim_pins

xdut iin tia_out ref_out t4 t3 t2 t1 t0 nbias vdd vss samlux_core
xpd iin vss photodiode

* gain stage input, about 134 fF on each side (c_gs + c_gd of its pair at typical)
xloadmain tia_out vss cap_cmim w=9.45u l=9.45u
xloadref ref_out vss cap_cmim w=9.45u l=9.45u

* unit ac current drawn out of iin
isig iin vss dc 0 ac 1

.control
ac dec 40 10meg 20g
let tz = vdb(tia_out)
meas ac core_tz_dbohm find tz at=100meg
let tz_lower = core_tz_dbohm - 3
meas ac core_bw when tz=tz_lower fall=last
let core_bw_ghz = core_bw / 1e9
print core_bw_ghz
quit
.endc
.end
