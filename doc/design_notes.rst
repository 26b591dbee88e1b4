Design notes
============

Each note records a design failure met while the front end was built, with its cause and the fix taken. Figures name the run that gave them.

Transimpedance and bandwidth short of the specification
-------------------------------------------------------

No sizing of the planned chain has reached 66 dBOhm and 2 GHz together at any corner, typical included. The signoff run of this revision gives 60.9 to 63.1 dBOhm and 1.24 to 1.68 GHz over the four corners, with slow_hot the worst for both. Four attempts are recorded.

1. First cut (inverter 16/40 um, R_F of 5.5 squares, pair 40 um at minimum length, 420 ohm loads). The ac bench gave 61.6 dBOhm and 1.67 GHz at typ and 60.1 dBOhm and 1.40 GHz at slow_cold (signoff sim, ac). With 50 uA drawn out of iin, the bleed kept only 0.105 V at slow_cold and the follower source fell to 0.148 V at slow_hot, so the DC floors did not hold.
2. A sizing search over 15 device and resistor sizes, about 1000 operating-point and AC evaluations of a scratch copy of the chain at typ and slow_cold with the DC floors enforced. The product of transimpedance and bandwidth never rose above about 2 THzOhm at typical, where the specification needs 4 (2 kOhm at 2 GHz). The sizes now in circuits/ are its best balanced point, the only one found with every floor held. Scaling R_L, R_F and R_LS together along that point gave the trade-off below.
3. Capacitive degeneration of the gain stage (split tails with an rppd R_S and a cap_cmim C_S between the sources), to put a zero on the TIA's pole. It gave 57.9 dBOhm at 2.45 GHz with 1.3 dB of peaking, or 61.1 dBOhm at 1.82 GHz, at typical. The product stayed near 1.9 THzOhm, because the gain stage's own gm against the capacitance of its output node sets it.
4. Single changes on scratch copies, each run through the ac bench and a DC operating point in the dark and at 50 uA drawn, at typ, slow_hot and slow_cold. The follower at l = 0.13 um gave 2.03 THzOhm at typical but took the sink below 120 mV at slow_hot. The pair at l = 0.25 um gave 2.14 THzOhm. An inverter at 0.6 of its width lowered the TIA's own bandwidth to 1.86 GHz (1.73 THzOhm), and with R_F and R_LS lengthened by a third it gave 64.6 dBOhm at 1.30 GHz (2.20 THzOhm). A pair of 30 um gave 2.20 THzOhm with the sink at 85 mV at slow_hot. Twice the gain stage's current, with the pair, bleeds and load widths doubled, gave 2.25 THzOhm at 13.5 mW, because the wider pair loads the TIA output as much as it speeds up the stage. The follower's gate, about 41 fF of C_gd and 106 fF of C_gs at typical, is most of the gain stage's output load, and the pair's gate is most of the TIA's. No single change moved the product by more than 15%, so the planned chain is left as it is and a faster one needs a change of architecture with its own review.

.. list-table:: Trade-off along the chosen point (scratch copy of the chain, ac analysis)
   :header-rows: 1

   * - R_L, R_F, R_LS length (um)
     - typ (dBOhm, GHz)
     - slow_cold (dBOhm, GHz)
     - first floor to fail
   * - 4.75, 3.64, 6.51
     - 53.7, 2.11
     - 52.9, 1.74
     - bleed, slow_cold, 50 uA
   * - 8.07, 4.68, 8.37
     - 60.2, 1.65
     - 59.9, 1.40
     - bleed, slow_cold, 50 uA
   * - 9.5, 5.2, 9.3 (chosen)
     - 62.3, 1.50
     - 62.2, 1.28
     - none
   * - 12.35, 6.5, 11.62
     - 65.1, 1.25
     - 66.2, 1.09
     - follower sink, slow_hot, 50 uA

The TIA alone gives 60.9 dBOhm at 1.94 GHz at typical (signoff run, ac, tia_bw_ghz). Its inverter's C_gd of 26 fF lies across R_F, and its output pole against the gain stage input leaves the loop overdamped at 79 degrees (signoff run, loop, typ). The gain stage adds 9.2 dB, with an output pole that R_L and the operating-point capacitances put near 2.1 GHz, and the follower into the back-matched line loses 7.7 dB (ac analysis at typical, read at the gain stage outputs of a scratch copy). At slow_hot the whole swing, about 1.1 kOhm times 50 uA or 55 mV, is already below the 60 mV eye, which is 18.0 mV there (signoff run, eye). The transimpedance, bandwidth and eye rows stay in signoff/pending with these figures. Scaling the loads and R_F by 0.8 to 1.1 around the chosen point moved the eye at slow_hot only between 16.5 and 18.2 mV (signoff sim, eye, slow_hot, on scratch copies).

Trim unit current a third short
-------------------------------

The first trim DAC drew 0.33 uA a unit where 0.625 uA was planned, so its step was 1.72 mV and its span 27 mV at typical (signoff sim, dac). The 1 um wide unit cells copied a 16 um wide diode, and the 100 uA to 10 uA mirror copied a 10 um device with a 1 um one, so narrow-width effects took about a third of the current. Every copy in the bias block is now built from fingers of the same width as the device that it copies (ng on the wide device), and the unit current is 40 uA over 32 unit fingers, 1.25 uA, which gives a step of 6.5 mV at typical. The second review had asked for a unit current near 0.6 uA, but that figure rested on the plan's chain gain. The chain built here has a DC transimpedance of about 2.6 kOhm to the outputs, so the step window needs the larger current.

Trim reference slow to charge at power-up
-----------------------------------------

With 10 uA into the trim reference, both outputs took 571 ns to settle at slow_hot (signoff run, startup), against the 500 ns limit. The 39 gates of 1 um by 20 um on nbias, about 5.5 pF, slewed from 10 uA and reached their value only after 800 ns. The reference current is now 40 uA into 32 unit fingers, which leaves the unit current unchanged, and the slowest node settles in 329 ns at slow_cold.

Trim search stopped by a split result line
------------------------------------------

At slow_cold one mismatch sample of the trim bench failed with no offset for code 25. ngspice printed its gmin-stepping notes on stderr while the result line went to stdout, and with both streams merged the notes landed inside "offset_code_25 = ...". samlux.trim now reads the two streams apart and checks both for failure messages.

Planted fault not caught by the function bench
----------------------------------------------

With the gain stage's drains swapped in a copy, the function bench did not report bit errors but failed to measure. The cross-correlation found its peak near its 1 ns search limit, and the run ended before the decoded window did, which counts as a failed run rather than a caught fault. The function run now ends 1 ns after the last decoded bit, the longest delay that samlux.eye searches, and the eye run ends 1.25 ns after its second period for the same reason. The fault then gives bit errors at typical.

Loop gain read with the wrong sign
----------------------------------

The first loop bench used Tian's closed formula with the probe current taken in ngspice's sign convention. At typical it gave a loop gain of -4.8 dB at 10 MHz with a phase of -180 degrees, which no shunt-feedback TIA with an inverter gain of 10 can have. The cause was the sign of the probe current and of the injected current against the orientation that the formula assumes. The bench now uses Middlebrook's double-injection form, T = (T_v T_i - 1) / (T_v + T_i + 2), with T_v and T_i taken as plain ratios of the probe voltages and currents, which leaves no sign to choose. At the first sizing its 13.0 dB at 10 MHz (signoff sim, loop, typ) agreed with a closed-form solution of the same four probe values under a unilateral model of the break (inverter gain -5.98, source 1.15 kOhm, load 3.57 kOhm, T = 4.53 or 13.1 dB). The present sizing gives 16.2 dB at 10 MHz and a phase margin of 79 degrees (signoff run, loop, typ).

Outputs that had not settled after a microsecond
------------------------------------------------

With 1 nF coupling capacitors and a 1 kOhm bias resistor on the termination's centre tap, both outputs of the startup bench were still 5.4 mV from their operating-point values at 1 us (signoff sim, startup, typ). The coupling capacitors charge at power-up through the tap resistor and the follower's 50 ohm output, a time constant near 1 us, and their charging current flows through the follower's output resistance. The coupling capacitors are now 300 pF and the tap resistor about 30 ohm, which gives a time constant near 45 ns, and the droop over a PRBS7 run of seven ones stays near 6%. The outputs then settle within 1 mV 172 ns after the end of the ramps (signoff run, startup, typ).

Start-up device proven at one corner only
-----------------------------------------

With the start-up transistor of the constant-gm reference removed from a copy of the netlist, the reference still came up at typ, slow_hot and fast_cold, and every node settled within 233, 273 and 187 ns (signoff sim, startup, each corner). The displacement currents of the supply ramp start the loop on their own there. At slow_cold the same copy left both outputs and ncgm outside 1 mV at the end of the run, so the startup row fails. The planted fault tests/faults/no_startup_device.patch keeps that case. A slower supply ramp, which no bench runs, could still hide a missing start-up path at the other corners.

rppd noise in .noise
--------------------

A lone rppd resistor (w = 1 um, l = 4 um, 1.098 kOhm at typical) gives 4.27 nV/sqrt(Hz) in .noise, which equals sqrt(4kTR) at 27 C to three digits, so the kit's resistors carry their thermal noise into the noise bench. This was run once outside CI, at typical.
