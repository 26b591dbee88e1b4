* three-stage shunt-feedback tia, main and replica
*
* pole placement against the 150 fF photodiode and the drawn input's 26 fF of wiring. a
* cascoded nmos common-source stage into an rppd load carries most of the loop gain into node a,
* and two common-source cells into diode loads follow it with little gain.
* the loop is the input node, the poles at a, b and out, and the zero of r_f c_f,
* and c_f (2.8 um square, about 12 fF) is placed for 0.8 dB of peaking at slow_hot_bcs, the
* least damped corner. figures from the ac and loop benches (signoff run, extracted core for ac,
* the core's schematic with the drawn wiring for loop):
*
* corner         loop at 10 MHz  crossing  margin  input stage      poles b, out  r_f        tia bw    peaking
* typ            16.3 dB         1.26 GHz  59.9    13.6 dB, 4.4 GHz  3.9, 5.7 GHz  2.31 kohm  2.31 GHz  0.34 dB
* slow_hot       15.2 dB         1.09 GHz  62.3    12.6 dB, 4.1 GHz  3.4, 4.9 GHz  2.55 kohm  2.02 GHz  0.49 dB
* slow_cold      16.1 dB         1.26 GHz  61.7    13.5 dB, 4.1 GHz  4.2, 6.1 GHz  2.51 kohm  2.29 GHz  0.42 dB
* fast_cold      17.2 dB         1.40 GHz  57.8    14.2 dB, 4.5 GHz  4.5, 6.5 GHz  2.07 kohm  2.46 GHz  0.30 dB
* slow_hot_bcs   14.1 dB         1.16 GHz  60.0    11.6 dB, 5.1 GHz  3.7, 5.2 GHz  2.10 kohm  2.25 GHz  0.81 dB
*
* the margin in degrees is the lower of the main and replica loops.
.subckt tia in out vdd vss
xamplifier in out vdd vss tia_amplifier
xfeedback in out vss tia_feedback
.ends tia
