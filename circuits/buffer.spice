* nmos source follower driving one output line
.subckt buffer in out ncgm vdd vss

* follower at 2.6 mA at typ, 1/(gm + gmb) 43 ohm at typ and 54 ohm at slow_hot
* l = 0.2 um for a lower threshold than at the minimum length, with a c_gs that the source bootstraps
xmf vdd in src vss sg13_lv_nmos w=80u l=0.2u ng=16

* sink, 120 fingers of the 10 um low-vdsat diode in the bias block, 30 times the core current
xms src ncgm vss vss sg13_lv_nmos w=1200u l=0.3u ng=120

* series rppd, wide so that the follower sets most of the output resistance
* s22 stays at -13.5 dB or better up to 2 GHz at every corner, fast_cold included
xrs src out vss rppd w=48u l=0.5u b=0

* estimated wire load, source strap
cwsrc src vss 15f
.ends buffer
