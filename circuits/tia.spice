* three-stage shunt-feedback tia, main and replica
*
* pole placement against the 150 fF photodiode and the drawn input's 9.7 fF of wiring. a
* cascoded nmos common-source stage into an rppd load carries most of the loop gain into node a,
* and two common-source cells into diode loads follow it with little gain.
* the loop is the input node, the poles at a, b and out, and the zero of r_f c_f,
* and c_f (2.65 um square, about 11 fF) is placed for 0.9 dB of peaking at fast_cold, the
* least damped corner. figures from the ac and loop benches (signoff sim, extracted core for ac,
* the core's schematic with the wiring of samlux/schematic.py for loop):
*
* corner         loop at 10 MHz  crossing  margin  input stage      poles b, out  r_f        tia bw    peaking
* typ            16.1 dB         1.33 GHz  59.3    13.6 dB, 3.3 GHz  3.9, 8.2 GHz  2.31 kohm  2.54 GHz  0.81 dB
* slow_hot       15.0 dB         1.12 GHz  63.7    12.6 dB, 3.1 GHz  3.5, 6.9 GHz  2.55 kohm  2.17 GHz  0.62 dB
* slow_cold      16.0 dB         1.28 GHz  61.6    13.5 dB, 3.0 GHz  4.3, 8.5 GHz  2.51 kohm  2.42 GHz  0.55 dB
* fast_cold      17.0 dB         1.52 GHz  56.2    14.1 dB, 3.5 GHz  4.5, 9.4 GHz  2.07 kohm  2.88 GHz  0.89 dB
* slow_hot_bcs   13.9 dB         1.19 GHz  61.3    11.6 dB, 3.8 GHz  3.8, 7.4 GHz  2.10 kohm  2.40 GHz  0.87 dB
*
* the margin in degrees is the lower of the main and replica loops.
.subckt tia in out vdd vss
xamplifier in out vdd vss tia_amplifier
xfeedback in out vss tia_feedback
.ends tia
