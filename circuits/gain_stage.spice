* resistively loaded differential gain stage with pmos bleeds
.subckt gain_stage inp inn outp outn ncgm pcgm vdd vss

* pair at about 1.15 mA a side
* l = 0.35 um lowers the threshold (halo), so the tail keeps 0.1 V at slow and hot
* inp drains into outn, so the stage does not invert from the tia to the lines
xmp outn inp tail vss sg13_lv_nmos w=20u l=0.35u ng=4
xmn outp inn tail vss sg13_lv_nmos w=20u l=0.35u ng=4

* tail, 23 copies of the 100 uA constant-gm diode
xmt tail ncgm vss vss sg13_lv_nmos w=230u l=0.5u ng=23

* loads about 630 ohm, output pole near 2 GHz against about 120 fF, mostly the follower gate
* a2 stays below gm r_l (3.7) because of the pair's and bleeds' output conductance
* the 0.4 V drop leaves the rising side 0.2 V across its bleed at 50 uA, slow and cold
xrlp vdd outp vss rppd w=4u l=9.5u b=0
xrln vdd outn vss rppd w=4u l=9.5u b=0

* bleeds, 0.4 mA a side from four times the 100 uA pmos reference
xmbp outp pcgm vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4
xmbn outn pcgm vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4

* estimated wire loads
cwtail tail vss 10f
cwoutp outp vss 8f
cwoutn outn vss 8f
.ends gain_stage
