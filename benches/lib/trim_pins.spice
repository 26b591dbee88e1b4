* trim code pins, driven to the rails through 100 ohm pad resistance
.subckt trim_pins t4 t3 t2 t1 t0 vss b4=1 b3=0 b2=0 b1=0 b0=0
vt4 d4 vss {b4 * vdd}
vt3 d3 vss {b3 * vdd}
vt2 d2 vss {b2 * vdd}
vt1 d1 vss {b1 * vdd}
vt0 d0 vss {b0 * vdd}
rt4 d4 t4 100
rt3 d3 t3 100
rt2 d2 t2 100
rt1 d1 t1 100
rt0 d0 t0 100
.ends trim_pins
