* nmos source follower driving one output line
.subckt buffer in out ncgm vdd vss

* follower at 2 mA, 1/(gm + gmb) about 45 ohm
xmf vdd in src vss sg13_lv_nmos w=60u l=0.13u ng=12

* sink, twenty copies of the 100 uA constant-gm diode
xms src ncgm vss vss sg13_lv_nmos w=200u l=0.5u ng=20

* series rppd, brings the output resistance up to about 50 ohm
xrs src out vss rppd w=10u l=0.2u b=0

* estimated wire loads
cwsrc src vss 15f
.ends buffer
