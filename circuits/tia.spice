* shunt-feedback inverter tia, main and replica
*
* pole placement against the 150 fF photodiode: the inverter's own c_gd
* (26 fF at typical, mostly pmos overlap) already lies across r_f, so c_f is
* the smallest mim and r_f, the inverter gain a and c_t = 150 fF + c_gs + wires
* set the loop. the ac bench prints a (15), c_gd, c_gs (91 fF) and
* b1 = r_f (c_f + c_gd) + r_f c_t / (a + 1), 52 ps or a 4.3 GHz cap, from the
* operating point at every corner. the measured 1.9 GHz sits below that cap
* because the inverter's output pole against the gain stage input, tau_a / (a + 1),
* adds about as much again, which leaves the loop overdamped (78 degrees).
.subckt tia in out vdd vss
xinverter in out vdd vss tia_inverter
xfeedback in out vss tia_feedback
.ends tia
