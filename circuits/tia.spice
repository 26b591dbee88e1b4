* three-stage shunt-feedback tia, main and replica
*
* pole placement against the 150 fF photodiode and the drawn input's 9.5 fF of wiring. a
* cascoded nmos common-source stage into an rppd load carries most of the loop gain into node a,
* and two common-source cells into diode loads follow it with little gain.
* the loop is the input node, the poles at a, b and out, and the zero of r_f c_f,
* and c_f (3.15 um square, about 15.5 fF) is placed for 0.83 dB of peaking at slow_hot_bcs, the
* least damped corner, with the drawn output leaf on out. figures from the ac and loop benches
* (signoff run, extracted leaves for ac, the leaves' schematics with the core's drawn wiring for loop):
*
* corner         loop at 10 MHz  crossing  margin  input stage      poles b, out  r_f        tia bw    peaking
* typ            16.5 dB         1.32 GHz  61.3    13.6 dB, 3.3 GHz  4.1, 5.2 GHz  2.31 kohm  2.36 GHz  0.44 dB
* slow_hot       15.7 dB         1.15 GHz  63.8    12.8 dB, 3.1 GHz  3.6, 4.4 GHz  2.55 kohm  2.06 GHz  0.36 dB
* slow_cold      16.8 dB         1.35 GHz  60.9    13.8 dB, 3.0 GHz  4.4, 5.4 GHz  2.51 kohm  2.35 GHz  0.35 dB
* fast_cold      17.3 dB         1.47 GHz  59.0    14.2 dB, 3.5 GHz  4.6, 6.0 GHz  2.07 kohm  2.66 GHz  0.49 dB
* slow_hot_bcs   14.8 dB         1.24 GHz  59.8    11.9 dB, 3.7 GHz  3.9, 4.6 GHz  2.10 kohm  2.33 GHz  0.83 dB
*
* the margin in degrees is the lower of the main and replica loops.
.subckt tia in out vdd vss
xamplifier in out vdd vss tia_amplifier
xfeedback in out vss tia_feedback
.ends tia
