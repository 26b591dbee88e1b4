* nmos source follower driving one output line
.subckt buffer in out ncgm vdd vss

* follower at 2.6 mA at typ, 1/(gm + gmb) 35 ohm at typ and 41 ohm at slow_hot
* minimum length, for less load on the gain stage than at l = 0.2 um; its v_gs at typ is still
* 10 mV under that of the former 80 um at l = 0.2 um (operating point at typ), which the sink's
* floor at slow_hot_bcs needs
xmf vdd in src vss sg13_lv_nmos w=140u l=0.13u ng=28

* sink, 120 fingers of the 10 um low-vdsat diode in the bias block, 30 times the core current
xms src ncgm vss vss sg13_lv_nmos w=1200u l=0.3u ng=120

* series rppd, wide so that the follower sets most of the output resistance
* s22 -11.90 dB or better up to 2 GHz, worst at fast_cold (signoff run, s22)
xrs src out vss rppd w=48u l=0.5u b=0
.ends buffer
