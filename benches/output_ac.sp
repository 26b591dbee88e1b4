* samlux_output bandwidth and gain into the lines and far end, the extracted leaf alone
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_reference.spice
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/tia_amplifier.spice
.include $ROOT/circuits/tia_feedback.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* ncgm from the bias block, on the bench current into the trim reference
ibench vdd nbias dc 100u
xref nbias vss trim_reference
xbias nbias ncgm vdd vss bias

* dark tias set the input levels, each with the mid-scale dac current drawn out of its input
* (16 units into the main input, 15 into the replica's, about 0.79 uA a unit)
xmainlevel mainin mainlevel vdd vss tia
xreflevel refin reflevel vdd vss tia
idacmain mainin vss dc 12.6u
idacref refin vss dc 11.9u

* inputs differential about those levels, each through 200 ohm of source resistance
emainlevel maincopy vss mainlevel vss 1
ereflevel refcopy vss reflevel vss 1
vsigp sigp maincopy dc 0 ac 0.5
vsign sign refcopy dc 0 ac 0.5 180
rsrcp sigp inp 200
rsrcn sign inn 200

xdut inp inn outp outn ncgm vdd vss samlux_output
xload outp outn termp termn vss output_load

.control
op
let input_level_v = v(inp)
let output_level_v = v(outp)
print input_level_v output_level_v

ac dec 40 10meg 50g

* from the leaf's own inputs, so the source's pole against the input capacitance stays the tia's
let ratio = db((v(termp) - v(termn)) / (v(inp) - v(inn)))
meas ac output_gain_db find ratio at=100meg
let ratio_lower = output_gain_db - 3
meas ac output_bw when ratio=ratio_lower fall=1
let output_bw_ghz = output_bw / 1e9

* the gain stage and the follower with the lines apart, as in the whole circuit's ac bench
let gain_ratio = db((v(xdut.gp) - v(xdut.gn)) / (v(inp) - v(inn)))
let buffer_ratio = db((v(termp) - v(termn)) / (v(xdut.gp) - v(xdut.gn)))
meas ac gain_stage_db find gain_ratio at=100meg
meas ac buffer_line_db find buffer_ratio at=100meg
let gain_lower = gain_stage_db - 3
let buffer_lower = buffer_line_db - 3
meas ac gain_pole when gain_ratio=gain_lower fall=1
meas ac buffer_pole when buffer_ratio=buffer_lower fall=1
let gain_stage_pole_ghz = gain_pole / 1e9
let buffer_line_pole_ghz = buffer_pole / 1e9
print gain_stage_db gain_stage_pole_ghz buffer_line_db buffer_line_pole_ghz

* from the source, for reference
let driven = db(v(termp) - v(termn))
meas ac driven_db find driven at=100meg
let driven_lower = driven_db - 3
meas ac driven_bw when driven=driven_lower fall=1
let driven_bw_ghz = driven_bw / 1e9
print output_bw_ghz output_gain_db driven_bw_ghz
quit
.endc
.end
