* nmos source follower driving one output line
.subckt buffer in out ncgm vdd vss

* follower at 2.5 mA, 1/(gm + gmb) about 39 ohm
* wide and slightly long for a low v_gs, so the sink keeps 0.15 V at 50 uA, slow and hot
xmf vdd in src vss sg13_lv_nmos w=105u l=0.17u ng=21

* sink, 25 copies of the 100 uA constant-gm diode
xms src ncgm vss vss sg13_lv_nmos w=250u l=0.5u ng=25

* series rppd at the 0.5 um minimum length, brings the output resistance up to about 50 ohm
xrs src out vss rppd w=16u l=0.5u b=0

* estimated wire load, source strap
cwsrc src vss 15f
.ends buffer
