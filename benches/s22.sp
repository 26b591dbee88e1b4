* samlux differential output reflection against 50 ohm a side
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/samlux_core.spice
.include $ROOT/circuits/samlux.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/trim_pins.spice

* supply, bench current and mid-scale code
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 100u
rshunt vdd ibias 1meg
xcode t4 t3 t2 t1 t0 vss trim_pins

xdut iin outp outn t4 t3 t2 t1 t0 ibias vdd vss samlux
xpd iin vss photodiode

* 50 ohm ports in place of the lines, driven in antiphase, dc blocked
vportp sp vss dc 0 ac 0.5
vportn sn vss dc 0 ac 0.5 180
rportp sp cp 50
rportn sn cn 50
cblockp cp outp 1u
cblockn cn outn 1u

.control
ac dec 40 1meg 2g
let s22 = 2 * (v(outp) - v(outn)) - 1
let s22_mag_db = db(s22)
meas ac s22_db max s22_mag_db
meas ac s22_low_db find s22_mag_db at=1meg
meas ac s22_2ghz_db find s22_mag_db at=2g
print s22_db s22_low_db s22_2ghz_db
quit
.endc
.end
