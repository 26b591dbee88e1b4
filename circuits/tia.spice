* shunt-feedback inverter tia, main and replica
*
* pole placement against the 150 fF photodiode: the inverter's own c_gd
* (26 fF at typical, mostly pmos overlap) already lies across r_f, so c_f is
* the smallest mim and r_f, the inverter gain a and c_t = 150 fF + c_gs + wires
* set the loop. the ac bench prints a (15), c_gd, c_gs (91 fF), r_f (1.41 kohm,
* read off a lone copy of the feedback network) and
* b1 = r_f (c_f + c_gd) + r_f c_t / (a + 1), 62 ps or a 3.6 GHz cap, from the
* operating point at every corner. the measured 1.9 GHz sits below that cap,
* which leaves out tau_a / (a + 1), the inverter's output pole against the gain
* stage input. the loop is overdamped, 79 degrees at typical (loop bench).
.subckt tia in out vdd vss
xinverter in out vdd vss tia_inverter
xfeedback in out vss tia_feedback
.ends tia
