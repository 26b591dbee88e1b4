* tia inverter, apart from the feedback so that the loop bench can open the loop at its output
.subckt tia_inverter in out vdd vss

* about 0.5 mA at typical, small so that its c_gd stays near 25 fF
* l = 0.35 um lowers the nmos threshold (halo), which holds v_m up at slow and cold
xmn out in vss vss sg13_lv_nmos w=20u l=0.35u ng=5
* twice the nmos width for a trip point near 0.5 V
* l = 0.16 um sets the output about 20 mV lower than 0.13 um, which gives the follower sink
* about 9 mV more at 50 uA, slow and hot
xmp out in vdd vdd sg13_lv_pmos w=40u l=0.16u ng=8

* estimated wire load, drain strap
cwout out vss 6f
.ends tia_inverter
