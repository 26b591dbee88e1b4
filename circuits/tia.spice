* shunt-feedback inverter tia, main and replica
*
* pole placement against the 150 fF photodiode, typical corner:
* the inverter's own c_gd (about 24 fF at the operating point, mostly pmos
* overlap) already sits across r_f, so c_f is the smallest mim the kit allows
* and the loop is set by r_f, the inverter gain a (about 10), c_t = 150 fF +
* c_gs + wires, and the inverter's output pole against the gain stage input.
* b1 = r_f (c_f + c_gd) + (r_f c_t + tau_a) / (a + 1); the ac bench prints
* a, c_gd, c_gs and the b1 cap from the operating point at every corner.
* a larger r_f or c_f trades bandwidth for transimpedance one to one,
* so the rest of the gain is taken in the gain stage.
.subckt tia in out vdd vss
xinverter in out vdd vss tia_inverter
xfeedback in out vss tia_feedback
.ends tia
