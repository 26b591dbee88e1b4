* bench current mirror and constant-gm reference
.subckt bias ibias nbias ncgm vdd vss

* bench current, 100 uA into a long nmos diode
* ten 1 um fingers, so the 1 um copy below is an exact tenth with no narrow-width error
xmin ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=10

* one tenth to a pmos diode, then four times that back down to the trim unit reference
xmdown pmir ibias vss vss sg13_lv_nmos w=1u l=1u
xmpd pmir pmir vdd vdd sg13_lv_pmos w=4u l=1u
xmpup nbias pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* 52 fingers of the trim unit's own 1 um x 20 um, so the unit current is 40 uA / 52
* the step spreads 1.55 to 1 over the corners, so no count holds both the span at slow_hot_bcs
* and the residual at fast_cold; 52 keeps the residual, 51 left one sample at 4.10 mV
* 40 uA rather than 10 uA slews the unit gates, so nbias settles within 270 ns of the ramps
xmnb nbias nbias vss vss sg13_lv_nmos w=52u l=20u ng=52

* constant-gm core, k = 4 with r_s about 1 kohm sets 80 uA at typ and 45 uA at slow_cold
* 2.5 um fingers at l = 0.2 um, the gain stage pair's own
xm1 ncore ncore vss vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2a pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2b pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2c pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
xm2d pcgm ncore src vss sg13_lv_nmos w=12.5u l=0.2u ng=5
* 0.45 of the conductance of r_s in rhigh, whose negative temperature coefficient and wider
* corner spread raise the gain at slow_hot_bcs, where r_f is lowest, and lower it at fast_cold;
* 0.64 lost the eye at slow_cold, where the tail falls to 0.6 mA and the pair compresses a '1'
* the two sit in parallel, because in series they left a singular matrix in some mismatch
* samples of the trim bench at slow_hot and slow_cold
xrs src vss vss rppd w=2u l=13.7u b=0
xrh src vss vss rhigh w=1u l=1.38u b=0
xmp1 ncore pcgm vdd vdd sg13_lv_pmos w=16u l=0.5u
xmp2 pcgm pcgm vdd vdd sg13_lv_pmos w=16u l=0.5u

* start-up, 2 uA from the bench mirror pulled out of the pmos diode
* the l = 0.2 um core also leaves its zero-current state on its own leakage at every corner,
* even under a 5 us supply ramp, so this device is a guard rather than the only start-up path
xmstart pcgm ibias vss vss sg13_lv_nmos w=0.2u l=1u

* low-vdsat diode for the tail and the follower sinks, one copy of the core current
* into four 10 um fingers, about 2 uA/um, where v_dsat is near its weak-inversion floor
xmsn ncgm pcgm vdd vdd sg13_lv_pmos w=16u l=0.5u
xmsd ncgm ncgm vss vss sg13_lv_nmos w=40u l=0.3u ng=4

* estimated wire loads
cwncgm ncgm vss 20f
cwpcgm pcgm vss 20f
cwnbias nbias vss 10f
.ends bias
