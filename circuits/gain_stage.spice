* resistively loaded nmos differential gain stage
.subckt gain_stage inp inn outp outn ncgm vdd vss

* pair at the constant-gm core's length and current per finger, so gm r_l follows r_l / r_s
* 0.62 mA a side at typ
* inp drains into outn, so the stage does not invert from the tia to the lines
xmp outn inp tail vss sg13_lv_nmos w=97.5u l=0.2u ng=39
xmn outp inn tail vss sg13_lv_nmos w=97.5u l=0.2u ng=39

* tail, 62 fingers of the 10 um low-vdsat diode in the bias block, 1.23 mA at typ
xmt tail ncgm vss vss sg13_lv_nmos w=620u l=0.3u ng=62

* loads about 380 ohm at typ
* no pmos bleeds, because with 50 uA drawn the rising side sits only 113 mV under the supply
* at slow_hot and 29 mV at slow_cold, below a bleed's own v_dsat
xrlp vdd outp vss rppd w=5u l=7.1u b=0
xrln vdd outn vss rppd w=5u l=7.1u b=0
.ends gain_stage
