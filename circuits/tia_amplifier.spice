* three-stage amplifier of the tia, apart from the feedback so that the loop bench can open it at out
.subckt tia_amplifier in out vdd vss

* input stage, cascoded nmos into an rppd load, about 13 dB into node a
* an nmos stage needs one threshold of headroom where an inverter needs two, so its current
* holds at slow and cold (0.92 mA at slow_cold against the inverter's 0.20 mA)
* the cascode takes xmn1's c_gd off node a, which follows the output through the unity-gain
* cells and would otherwise add to c_f
xmn1 ca in vss vss sg13_lv_nmos w=48u l=0.13u ng=24
* the gate on vdd leaves xmc1 at the edge of triode at typ and fast_cold; a divider-biased
* gate kept it saturated but took xmn1 to within 30 mV of triode and lost 0.03 to 0.09 GHz at slow_hot
xmc1 a vdd ca vss sg13_lv_nmos w=16u l=0.13u ng=8
* about 470 ohm at typ, the drop that the gate of xmn2 leaves below the supply
xrl1 vdd a vss rppd w=4u l=7u b=0

* second cell, nmos into the pmos diode, about 3 dB
* node a near 0.6 V and b near 0.4 to 0.5 V leave xmp2 and xmnd2 under 5 uA at every corner,
* so they stay at one small finger
xmn2 b a vss vss sg13_lv_nmos w=25u l=0.13u ng=12
xmp2 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmnd2 b b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpd2 b b vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6

* third cell, pmos into the nmos diode, about unity gain into the gain stage pair
* out sits above the load's trip point, so xmn3 and xmpd3 are off for the same reason
xmn3 out b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 out b vdd vdd sg13_lv_pmos w=54u l=0.13u ng=27
xmnd3 out out vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmpd3 out out vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.ends tia_amplifier
