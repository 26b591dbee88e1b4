* supply and bench current
* flat pwl so that the start-up bench can ramp both with alter
vsup vdd ripple dc {vdd} pwl(0 {vdd} 1 {vdd})
vgnd vss 0 0
ibias vdd ibias dc 100u pwl(0 100u 1 100u)
rshunt vdd ibias 1meg

* supply ripple in series, silent unless a bench sets its amplitude with alter
vripple ripple 0 dc 0 sin(0 0 150meg)
