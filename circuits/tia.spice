* three-stage shunt-feedback tia, main and replica
*
* pole placement against the 150 fF photodiode and the drawn input's 9.5 fF of wiring. a
* cascoded nmos common-source stage into an rppd load carries most of the loop gain into node a,
* and two common-source cells into diode loads follow it with little gain.
* the loop is the input node, the poles at a, b and out, and the zero of r_f c_f,
* and c_f (2.55 um square, about 10 fF) is placed for 0.9 dB of peaking at fast_cold, the
* least damped corner. figures from the ac and loop benches (signoff sim, extracted core for ac,
* the core's schematic with the wiring of samlux/schematic.py for loop):
*
* corner         loop at 10 MHz  crossing  margin  input stage      poles b, out  r_f        tia bw    peaking
* typ            16.1 dB         1.33 GHz  59.6    13.6 dB, 3.3 GHz  4.7, 7.2 GHz  2.31 kohm  2.57 GHz  0.82 dB
* slow_hot       15.0 dB         1.12 GHz  64.0    12.6 dB, 3.0 GHz  4.1, 6.2 GHz  2.55 kohm  2.19 GHz  0.63 dB
* slow_cold      15.9 dB         1.27 GHz  62.1    13.5 dB, 3.0 GHz  5.1, 7.7 GHz  2.51 kohm  2.43 GHz  0.56 dB
* fast_cold      17.0 dB         1.52 GHz  56.6    14.2 dB, 3.5 GHz  5.3, 8.3 GHz  2.07 kohm  2.92 GHz  0.89 dB
* slow_hot_bcs   13.9 dB         1.19 GHz  61.8    11.6 dB, 3.7 GHz  4.4, 6.6 GHz  2.10 kohm  2.42 GHz  0.84 dB
*
* the margin in degrees is the lower of the main and replica loops.
.subckt tia in out vdd vss
xamplifier in out vdd vss tia_amplifier
xfeedback in out vss tia_feedback
.ends tia
