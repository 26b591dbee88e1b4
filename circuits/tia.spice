* shunt-feedback inverter tia, main and replica
*
* pole placement against the 150 fF photodiode, typical corner:
* the inverter's own c_gd (about 18 fF from the operating point) already
* sits across r_f, so c_f is the smallest mim the kit allows and the loop
* is set by r_f, the inverter gain a (about 5) and c_t = 150 fF + c_gs + wires.
* b1 = r_f (c_f + c_gd) + r_f c_t / (a + 1) is about 62 ps at r_f = 1.5 kohm,
* which places the closed-loop poles near 2.5 GHz with q about 0.7.
* a larger r_f or c_f trades bandwidth for transimpedance one to one,
* so the rest of the gain is taken in the gain stage.
.subckt tia in out vdd vss

* inverter, small so that its c_gd stays near 18 fF
* l = 0.25 um on the nmos lowers its threshold (halo), which holds v_m up at slow and cold
xmn out in vss vss sg13_lv_nmos w=16u l=0.25u ng=4
* pmos about 2.5x wider for a trip point near mid-supply
xmp out in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* feedback, r_f about 1.5 kohm typical
xrf in out vss rppd w=1u l=5.5u b=0
* smallest mim, about 2 fF, so c_f + c_gd is about 20 fF
xcf in out cap_cmim w=1.14u l=1.14u

* lift, draws v_m / r_ls through r_f and raises the output by about 0.35 V
xrls in vss vss rppd w=1u l=8u b=0

* estimated wire loads
cwin in vss 8f
cwout out vss 6f
.ends tia
