* three-stage inverter tia, main and replica
*
* pole placement against the 150 fF photodiode. the input inverter carries the loop gain, and
* its output a is the amplifier's dominant pole. tia_out held near 0.75 V puts both cells off
* balance, so they run as complementary common-source stages into diodes at about unity gain
* and only shift the level, with poles well above the loop's crossing. the loop is then the input
* node, the pole at a and the zero of r_f c_f, and c_f (4.1 um square, about 25 fF) is placed
* for about 60 degrees at slow_hot_bcs and slow_cold, the least damped corners. every other
* corner is overdamped. figures from the ac and loop benches (signoff sim, each corner):
*
* corner         loop at 10 MHz  crossing  margin  pole a    cell poles b, out  r_f        q
* typ            23.4 dB         1.16 GHz  77 deg  1.07 GHz  7.5, 9.3 GHz       2.18 kohm  0.70
* slow_hot       23.1 dB         1.02 GHz  69 deg  0.75 GHz  5.6, 6.7 GHz       2.41 kohm  0.80
* slow_cold      25.3 dB         1.06 GHz  62 deg  0.47 GHz  6.0, 7.1 GHz       2.37 kohm  0.90
* fast_cold      24.0 dB         1.31 GHz  82 deg  1.49 GHz  9.9, 12.4 GHz      1.95 kohm  0.63
* slow_hot_bcs   23.2 dB         1.15 GHz  60 deg  0.75 GHz  5.6, 6.6 GHz       1.98 kohm  0.98
*
* the margin is the lower of the main and replica loops. q is read at the 90 degree point of
* tia_out, which the cell poles pull in, so it reads high: 0.98 comes with 0.28 dB of peaking.
.subckt tia in out vdd vss
xamplifier in out vdd vss tia_amplifier
xfeedback in out vss tia_feedback
.ends tia
