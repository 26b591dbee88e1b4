* trim reference, the bench current into fingers of the trim unit's own device
.subckt trim_reference nbias vss

* 1 um x 20 um fingers with no mirror between them and the units, so the bench pin is nbias
* itself; each unit carries 785 to 803 nA over the corners
* the count sets the trim step against the chain's dc gain; 128 leaves 86.5 mV of span at
* slow_hot_bcs and a residual bound of 3.73 mV at fast_cold (signoff run, dac)
xmnb nbias nbias vss vss sg13_lv_nmos w=128u l=20u ng=128
.ends trim_reference
