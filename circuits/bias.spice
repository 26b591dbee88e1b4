* bench current mirror and constant-gm reference
.subckt bias ibias nbias ncgm pcgm vdd vss

* bench current, 100 uA into a long nmos diode
* ten 1 um fingers, so the 1 um copy below is an exact tenth with no narrow-width error
xmin ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=10

* one tenth to a pmos diode, then four times that back down to the trim unit reference
xmdown pmir ibias vss vss sg13_lv_nmos w=1u l=1u
xmpd pmir pmir vdd vdd sg13_lv_pmos w=4u l=1u
xmpup nbias pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* 32 fingers of the trim unit's own 1 um x 20 um, so the unit current is 40 uA / 32
* 40 uA rather than 10 uA slews the 9 pF of unit gates within about 130 ns at power-up
xmnb nbias nbias vss vss sg13_lv_nmos w=32u l=20u ng=32

* constant-gm core, k = 4 with r_s about 1 kohm sets about 100 uA
xm1 ncgm ncgm vss vss sg13_lv_nmos w=10u l=0.5u
xm2a pcore ncgm src vss sg13_lv_nmos w=10u l=0.5u
xm2b pcore ncgm src vss sg13_lv_nmos w=10u l=0.5u
xm2c pcore ncgm src vss sg13_lv_nmos w=10u l=0.5u
xm2d pcore ncgm src vss sg13_lv_nmos w=10u l=0.5u
xrs src vss vss rppd w=2u l=7u b=0
xmp1 ncgm pcore vdd vdd sg13_lv_pmos w=16u l=0.5u
xmp2 pcore pcore vdd vdd sg13_lv_pmos w=16u l=0.5u

* start-up, 2 uA from the bench mirror pulled out of the pmos diode
* keeps the zero-current state from being stable whenever the bench current is on
xmstart pcore ibias vss vss sg13_lv_nmos w=0.2u l=1u

* pmos reference at the bleed length, 100 uA from an nmos copy of the core
xmpn pcgm ncgm vss vss sg13_lv_nmos w=10u l=0.5u
xmpp pcgm pcgm vdd vdd sg13_lv_pmos w=6u l=0.2u

* estimated wire loads
cwncgm ncgm vss 20f
cwpcgm pcgm vss 20f
cwnbias nbias vss 10f
.ends bias
