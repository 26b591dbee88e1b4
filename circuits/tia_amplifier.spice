* three-stage amplifier of the tia, apart from the feedback so that the loop bench can open it at out
.subckt tia_amplifier in out vdd vss

* input stage, cascoded nmos into an rppd load, about 13 dB into node a
* an nmos stage needs one threshold of headroom where an inverter needs two, so its current
* holds at slow and cold (0.92 mA at slow_cold against the inverter's 0.20 mA)
* the cascode takes xmn1's c_gd off node a, which follows the output through the low-gain
* cells and would otherwise add to c_f
xmn1 ca in vss vss sg13_lv_nmos w=48u l=0.13u ng=24
* the gate on vdd leaves xmc1 in triode at typ and fast_cold (v_ds 87 and 168 mV under v_dsat,
* core schematic, dark), where it still shields node a; a divider-biased gate kept it saturated
* but took xmn1 to within 30 mV of triode and lost 0.03 to 0.09 GHz at slow_hot
xmc1 a vdd ca vss sg13_lv_nmos w=18u l=0.13u ng=9
* about 470 ohm at typ, the drop that the gate of xmn2 leaves below the supply
xrl1 vdd a vss rppd w=4u l=7u b=0

* second cell, common-source nmos into a pmos diode, about 3 dB
xmn2 b a vss vss sg13_lv_nmos w=37.5u l=0.13u ng=18
xmpd2 b b vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=9

* third cell, common-source pmos into an nmos diode, about unity gain into the gain stage pair
* with 50 uA drawn, tia_out rises about 0.1 V and xmp3 comes 28 mV into triode at slow_hot_bcs and
* 37 mV at slow_cold, which still compresses the '1' level that the eye row judges
xmp3 out b vdd vdd sg13_lv_pmos w=66u l=0.13u ng=33
xmnd3 out out vss vss sg13_lv_nmos w=15u l=0.13u ng=6

.ends tia_amplifier
