* three-stage shunt-feedback tia, main and replica
*
* pole placement against the 150 fF photodiode and the drawn input's 9.5 fF of wiring. a
* cascoded nmos common-source stage into an rppd load carries most of the loop gain into node a,
* and two common-source cells into diode loads follow it with little gain.
* the loop is the input node, the poles at a, b and out, and the zero of r_f c_f,
* and c_f (2.65 um square, about 11 fF) is placed for 0.9 dB of peaking at slow_hot_bcs, the
* least damped corner. figures from the ac and loop benches (signoff run, extracted core for ac,
* the core's schematic with the wiring of samlux/schematic.py for loop):
*
* corner         loop at 10 MHz  crossing  margin  input stage      poles b, out  r_f        tia bw    peaking
* typ            16.2 dB         1.38 GHz  59.4    13.6 dB, 3.2 GHz  4.6, 7.4 GHz  2.31 kohm  2.56 GHz  0.73 dB
* slow_hot       15.1 dB         1.17 GHz  63.0    12.7 dB, 3.0 GHz  4.1, 6.3 GHz  2.55 kohm  2.20 GHz  0.57 dB
* slow_cold      15.9 dB         1.33 GHz  61.7    13.5 dB, 2.9 GHz  5.1, 7.9 GHz  2.51 kohm  2.43 GHz  0.46 dB
* fast_cold      17.0 dB         1.55 GHz  56.9    14.2 dB, 3.4 GHz  5.3, 8.4 GHz  2.07 kohm  2.89 GHz  0.77 dB
* slow_hot_bcs   14.1 dB         1.25 GHz  60.3    11.8 dB, 3.6 GHz  4.4, 6.6 GHz  2.10 kohm  2.45 GHz  0.87 dB
*
* the margin in degrees is the lower of the main and replica loops.
.subckt tia in out vdd vss
xamplifier in out vdd vss tia_amplifier
xfeedback in out vss tia_feedback
.ends tia
