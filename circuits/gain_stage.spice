* resistively loaded differential gain stage with pmos bleeds
.subckt gain_stage inp inn outp outn ncgm pcgm vdd vss

* pair at 1 mA a side, gm/id about 10 at minimum length
* inp drains into outn, so the stage does not invert from the tia to the lines
xmp outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=8
xmn outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=8

* tail, twenty copies of the 100 uA constant-gm diode
xmt tail ncgm vss vss sg13_lv_nmos w=200u l=0.5u ng=20

* loads about 420 ohm, so a2 = gm r_l is about 4 and the pole stays near 4 GHz
xrlp vdd outp vss rppd w=4u l=6u b=0
xrln vdd outn vss rppd w=4u l=6u b=0

* bleeds take 0.4 mA a side, so the loads drop only about 0.25 V
xmbp outp pcgm vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4
xmbn outn pcgm vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4

* estimated wire loads
cwtail tail vss 10f
cwoutp outp vss 8f
cwoutn outn vss 8f
.ends gain_stage
