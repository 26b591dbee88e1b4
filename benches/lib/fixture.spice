* bench fixture: the front end with its supply, bench current, trim pins and photodiode
* samlux_core comes from the sign-off netlist, extracted from the drawn core
.include $ROOT/circuits/samlux.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/line.spice
.include $ROOT/benches/lib/far_end.spice
.include $ROOT/benches/lib/output_load.spice
.include $ROOT/benches/lib/supply.spice

* trim pins through 100 ohm of pad resistance, mid-scale code 10000
vt4 d4 vss {vdd}
vt3 d3 vss 0
vt2 d2 vss 0
vt1 d1 vss 0
vt0 d0 vss 0
rt4 d4 t4 100
rt3 d3 t3 100
rt2 d2 t2 100
rt1 d1 t1 100
rt0 d0 t0 100

xdut iin outp outn t4 t3 t2 t1 t0 ibias vdd vss samlux
xpd iin vss photodiode
