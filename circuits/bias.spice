* constant-gm reference with its start-up and the low-vdsat diode
.subckt bias nbias ncgm vdd vss

* constant-gm core, k = 4 with r_s about 0.9 kohm
* 2.5 um fingers at l = 0.2 um, the gain stage pair's own
xm1 ncore ncore vss vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2a pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2b pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2c pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2d pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
* 0.45 of the conductance of r_s in rhigh, whose negative temperature coefficient and wider
* corner spread raise the gain at slow_hot_bcs, where r_f is lowest, and lower it at fast_cold;
* 0.64 left 52.9 mV of eye at slow_cold, where the tail falls to about 0.6 mA
* the two sit in parallel, because in series they left a singular matrix in some mismatch
* samples of the trim bench at slow_hot and slow_cold
* both 5% shorter than at 13.7 and 1.38 um, for more core current: the eye at slow_cold rose
* from 60.4 to 63.6 mV, and the follower sink keeps 13 mV at slow_hot_bcs
xrs src vss vss rppd w=2u l=13.0u b=0
xrh src vss vss rhigh w=1u l=1.31u b=0
xmp1 ncore pcgm vdd vdd sg13_lv_pmos w=16u l=0.5u
xmp2 pcgm pcgm vdd vdd sg13_lv_pmos w=16u l=0.5u

* start-up, pulls the pmos diode down while the core is dead
* a unit's worth of bench current pulls kick up and a fifth of the core current pulls it
* down to a few mV once the core runs, so xmstart then passes under 0.1 nA
xmdown pmir nbias vss vss sg13_lv_nmos w=1u l=20u
xmpd pmir pmir vdd vdd sg13_lv_pmos w=1u l=2u
xmpup kick pmir vdd vdd sg13_lv_pmos w=1u l=2u
xmsense kick ncore vss vss sg13_lv_nmos w=2.5u l=0.2u
xmstart pcgm kick vss vss sg13_lv_nmos w=0.2u l=1u

* low-vdsat diode for the tail and the follower sinks, one copy of the core current
* into four 10 um fingers, about 2 uA/um, where v_dsat is near its weak-inversion floor
xmsn ncgm pcgm vdd vdd sg13_lv_pmos w=16u l=0.5u
xmsd ncgm ncgm vss vss sg13_lv_nmos w=40u l=0.3u ng=4

.ends bias
