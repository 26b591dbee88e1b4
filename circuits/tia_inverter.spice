* tia inverter, apart from the feedback so that the loop bench can open the loop at its output
.subckt tia_inverter in out vdd vss

* small inverter, so that its c_gd stays near 24 fF
* l = 0.25 um on the nmos lowers its threshold (halo), which holds v_m up at slow and cold
xmn out in vss vss sg13_lv_nmos w=16u l=0.25u ng=4
* pmos about 2.5x wider for a trip point near mid-supply
xmp out in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* estimated wire load, drain strap
cwout out vss 6f
.ends tia_inverter
