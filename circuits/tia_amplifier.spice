* three-stage inverter amplifier of the tia, apart from the feedback so that the loop bench can open it at out
.subckt tia_amplifier in out vdd vss

* input inverter, about 26 dB into node a, the only high-impedance node
* l = 0.17 and 0.18 um lower both thresholds (halo), which holds its current up at slow and cold
* its gate, about 70 fF at typical, is about a quarter of the input node with the photodiode
xmn1 a in vss vss sg13_lv_nmos w=36u l=0.17u ng=18
xmp1 a in vdd vdd sg13_lv_pmos w=52u l=0.18u ng=26

* second cell, nmos into the pmos diode
* tia_out near 0.75 V leaves b near 0.4 to 0.5 V and a near 0.7 V, where xmp2 and xmnd2 carry
* under 5 uA at every corner, so they stay at one small finger to keep node a fast
xmn2 b a vss vss sg13_lv_nmos w=16.8u l=0.13u ng=8
xmp2 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmnd2 b b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpd2 b b vdd vdd sg13_lv_pmos w=25u l=0.13u ng=10

* third cell, pmos into the nmos diode, about unity gain into the gain stage pair
* out sits above the load's trip point, so xmn3 and xmpd3 are off for the same reason
* with 50 uA drawn xmp3 comes 52 mV into triode at slow_hot and xmn2 14 mV (ac bench operating point)
xmn3 out b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 out b vdd vdd sg13_lv_pmos w=54u l=0.13u ng=27
xmnd3 out out vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xmpd3 out out vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.ends tia_amplifier
