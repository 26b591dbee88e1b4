* trim dac unit cell, a '1' steers its current out of the main tia input
.subckt trim_unit main replica bit nbias vdd vss

* long channel for unit matching
xmcell tail nbias vss vss sg13_lv_nmos w=1u l=20u

* steering pair, minimum size because it only has to pass 0.785 to 0.803 uA (dac bench, unit_current_na)
xmon main bit tail vss sg13_lv_nmos w=0.5u l=0.13u
xmoff replica bitb tail vss sg13_lv_nmos w=0.5u l=0.13u

* local bit inverter
xmin bitb bit vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip bitb bit vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends trim_unit
