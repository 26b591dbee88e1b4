* samlux differential output reflection against 50 ohm a side
.include $ROOT/benches/lib/fixture.spice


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

* curve for the datasheet
set wr_vecnames
set wr_singlescale
wrdata s22.txt s22_mag_db
quit
.endc
.end
