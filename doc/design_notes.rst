Design notes
============

Each note records a design failure met while the front end was built, with its cause and the fix taken. Figures name the run that gave them.

Loop gain read with the wrong sign
----------------------------------

The first loop bench used Tian's closed formula with the probe current taken in ngspice's sign convention. At typical it gave a loop gain of -4.8 dB at 10 MHz with a phase of -180 degrees, which no shunt-feedback TIA with an inverter gain of 10 can have. The cause was the sign of the probe current and of the injected current against the orientation that the formula assumes. The bench now uses Middlebrook's double-injection form, T = (T_v T_i - 1) / (T_v + T_i + 2), with T_v and T_i taken as plain ratios of the probe voltages and currents, which leaves no sign to choose. Its 13.0 dB at 10 MHz (signoff sim, loop, typ) agrees with a hand solution of the same four probe values under a unilateral model of the break (inverter gain -5.98, source 1.15 kOhm, load 3.57 kOhm, T = 4.53 or 13.1 dB).

Outputs that had not settled after a microsecond
------------------------------------------------

With 1 nF coupling capacitors and a 1 kOhm bias resistor on the termination's centre tap, both outputs of the startup bench were still 5.4 mV from their operating-point values at 1 us (signoff sim, startup, typ). The coupling capacitors charge at power-up through the tap resistor and the follower's 50 ohm output, a time constant near 1 us, and their charging current flows through the follower's output resistance. The coupling capacitors are now 300 pF and the tap resistor about 30 ohm, which gives a time constant near 45 ns, and the droop over a PRBS7 run of seven ones stays near 6%. The outputs then settle within 1 mV 157 ns after the end of the ramps (signoff sim, startup, typ).

The startup bench does not prove the start-up device
----------------------------------------------------

With the start-up transistor of the constant-gm reference removed from a copy of the netlist, the reference still came up in the startup bench at typical, and every node settled within 198 ns. The displacement currents of the supply ramp start the loop on their own. The bench still catches a reference that stays off, because it judges ncgm and both outputs against the live operating point, but a slow ramp or a different corner could hide a missing start-up path. No bench covers that case yet.

rppd noise in .noise
--------------------

A lone rppd resistor (w = 1 um, l = 4 um, 1.098 kOhm at typical) gives 4.27 nV/sqrt(Hz) in .noise, which equals sqrt(4kTR) at 27 C to three digits, so the kit's resistors carry their thermal noise into the noise bench. This was run once by hand at typical and is not part of CI.
