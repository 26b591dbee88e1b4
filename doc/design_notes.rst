Design notes
============

Each note records a design failure met while the front end was built, with its cause and the fix taken. Figures name the run that gave them.

Bandwidth of the three-stage chain
----------------------------------

The front end as now built holds the eye, the transimpedance, the peaking, the phase margin, the noise, the residual offset, the trim span, the output match, the power, the start-up and every DC floor at the five corners, but its bandwidth misses 2 GHz at every corner but fast_cold. The figures below are from the signoff run of this revision (``signoff run signoff/samlux.toml -j 8``), with the three leaves extracted in the ac and eye benches and the leaves' schematics with the core's extracted wiring in the loop bench.

.. list-table:: Chain figures at the five corners (signoff run, extracted leaves)
   :header-rows: 1

   * - Corner
     - tz (dBOhm)
     - bw (GHz)
     - eye (mV)
     - TIA peaking (dB)
     - margin (deg)
   * - typ
     - 68.29
     - 1.84
     - 98.5
     - 0.44
     - 61.3
   * - slow_hot
     - 67.63
     - 1.61
     - 68.1
     - 0.36
     - 63.8
   * - slow_cold
     - 66.50
     - 1.71
     - 61.9
     - 0.35
     - 60.9
   * - fast_cold
     - 68.96
     - 2.06
     - 124.1
     - 0.49
     - 59.0
   * - slow_hot_bcs
     - 66.66
     - 1.90
     - 81.6
     - 0.83
     - 59.8

The TIA's own response, loaded by the drawn output leaf, reaches 2.06 GHz at slow_hot and 2.33 to 2.66 GHz at the other corners (signoff run, ac, tia_bw_ghz). The gain stage adds 7.3 to 9.7 dB with its pole at 2.06 to 2.75 GHz, and the follower into the line loses 5.8 to 7.6 dB with its pole at 5.9 to 8.3 GHz (signoff run, ac, gain_stage_db, buffer_line_db and their poles). The chain therefore keeps 0.73 to 0.82 of the TIA's bandwidth, and 2 GHz at slow_hot would need a TIA of about 2.6 GHz there. Drawing the output leaf lowered the gain stage's pole from 2.47 to 3.35 GHz over the corners (signoff run of the revision before) to 2.06 to 2.75 GHz, because its outputs carry 26.6 fF of wiring where 8 fF had been estimated, and the lower lift and larger C_F that won back the eye and the peaking cost the TIA about 6% at slow_hot (see Eye and peaking with the leaves extracted). Before the leaves were drawn the chain read 1.83 GHz at slow_hot.

Limit of the TIA
~~~~~~~~~~~~~~~~

A shunt-feedback TIA of transimpedance R_T and flat bandwidth f against an input capacitance C_T needs an amplifier gain-bandwidth of about 2 pi R_T C_T f^2 (Saeckinger, The Transimpedance Limit, IEEE Transactions on Circuits and Systems I, 2010). With R_T near 2.2 kOhm and C_T near 250 fF (photodiode, the input device's gate and the wiring), 2.4 GHz asks for about 20 GHz, spread over the whole amplifier with its later poles well above the crossing.

The three attempt groups are kept as records of their own, each with its figures, its runs and the analysis of its limit: doc/attempts/bandwidth_inverter_input.rst (the inverter-input TIA, attempts 1 to 13), doc/attempts/bandwidth_cascoded_input.rst (the cascoded NMOS input stage, attempts 14 to 39) and doc/attempts/bandwidth_gain_stage.rst (the gain stage and the follower). The bandwidth row is locked out of reach on these three records, and signoff reports it measured, unmet and pending.

First cut short of the specification
------------------------------------

The first cut had a single inverter in its TIA, a gain stage with PMOS bleeds and an l = 0.17 um follower. No sizing of it reached 66 dBOhm and 2 GHz together at any corner, typical included. The signoff run of that revision gave 60.9 to 63.1 dBOhm and 1.24 to 1.68 GHz over the four corners, with slow_hot the worst for both. Four attempts are recorded.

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

The first trim DAC drew 0.33 uA a unit where 0.625 uA was planned, so its step was 1.72 mV and its span 27 mV at typical (signoff sim, dac). The 1 um wide unit cells copied a 16 um wide diode, and the 100 uA to 10 uA mirror copied a 10 um device with a 1 um one, so narrow-width effects took about a third of the current. Every copy in the bias block is now built from fingers of the same width as the device that it copies (ng on the wide device). The first cut then took 40 uA over 32 unit fingers, 1.25 uA, for a step of 6.5 mV at typical, and the revised chain, with its higher DC transimpedance, took 40 uA over 52 fingers (see Trim step and its window). Even with equal widths the chain of three mirrors ran its devices at unequal V_ds, and the unit carried 766.4 nA at slow_hot_bcs, 808.1 nA at typ and 858.9 nA at fast_cold (signoff sim dac with the unit probe on the revision before). The bench current now flows straight into 128 fingers of the unit's own 1 um by 20 um device, with no PMOS turn-around, and the unit carries 785 to 803 nA over the five corners (signoff run, dac, unit_current_na).

Trim reference slow to charge at power-up
-----------------------------------------

With 10 uA into the trim reference, both outputs took 571 ns to settle at slow_hot (signoff run, startup), against the 500 ns limit. The 39 gates of 1 um by 20 um on nbias, about 5.5 pF, slewed from 10 uA and reached their value only after 800 ns. The reference current was raised to 40 uA into the unit fingers, and the slowest node of the first cut then settled in 329 ns at slow_cold. With the whole 100 uA now charging nbias, about 156 gates of 1 um by 20 um (the 124 reference fingers, the 31 units and the start-up's copy), nbias settles within 171 ns of the ramps at slow_hot and slow_hot_bcs and stays the slowest node (signoff sim startup, every corner, run design_final2).

Trim search stopped by a split result line
------------------------------------------

At slow_cold one mismatch sample of the trim bench failed with no offset for code 25. ngspice printed its gmin-stepping notes on stderr while the result line went to stdout, and with both streams merged the notes landed inside "offset_code_25 = ...". samlux.trim now reads the two streams apart and checks both for failure messages.

Planted fault not caught by the function bench
----------------------------------------------

With the gain stage's drains swapped in a copy, the function bench did not report bit errors but failed to measure. The cross-correlation found its peak near its 1 ns search limit, and the run ended before the decoded window did, which counts as a failed run rather than a caught fault. The function run now ends 1 ns after the last decoded bit, the longest delay that samlux.eye searches, and the eye run ends 1.25 ns after its second period for the same reason. The fault then gives bit errors at typical.

Loop gain read with the wrong sign
----------------------------------

The first loop bench used Tian's closed formula with the probe current taken in ngspice's sign convention. At typical it gave a loop gain of -4.8 dB at 10 MHz with a phase of -180 degrees, which no shunt-feedback TIA with an inverter gain of 10 can have. The cause was the sign of the probe current and of the injected current against the orientation that the formula assumes. The bench now uses Middlebrook's double-injection form, T = (T_v T_i - 1) / (T_v + T_i + 2), with T_v and T_i taken as plain ratios of the probe voltages and currents, which leaves no sign to choose. At the first sizing its 13.0 dB at 10 MHz (signoff sim, loop, typ) agreed with a closed-form solution of the same four probe values under a unilateral model of the break (inverter gain -5.98, source 1.15 kOhm, load 3.57 kOhm, T = 4.53 or 13.1 dB). The first cut's final sizing gave 16.2 dB at 10 MHz and a phase margin of 79 degrees (signoff run, loop, typ); circuits/tia.spice gives the present figures.

Outputs that had not settled after a microsecond
------------------------------------------------

With 1 nF coupling capacitors and a 1 kOhm bias resistor on the termination's centre tap, both outputs of the startup bench were still 5.4 mV from their operating-point values at 1 us (signoff sim, startup, typ). The coupling capacitors charge at power-up through the tap resistor and the follower's 50 ohm output, a time constant near 1 us, and their charging current flows through the follower's output resistance. The first cut then took 300 pF and a tap resistor of about 30 ohm, a time constant near 45 ns with a droop near 6% over a PRBS7 run of seven ones, and its outputs settled within 1 mV 172 ns after the end of the ramps (signoff run, startup, typ). Both were replaced later (see Start-up judged on a far end that no receiver has and Coupling of the far end).

Third cell out of saturation on a '1'
-------------------------------------

With 50 uA drawn out of iin, tia_out rises about 0.1 V, and the third cell's PMOS, xmp3, comes 86 mV into triode at slow_hot, 100 mV at slow_cold and 84 mV at slow_hot_bcs, while it keeps 59 to 255 mV of V_ds above V_dsat in the dark. The cascode xmc1, whose gate is on vdd, sits 87 mV under its V_dsat at typ and 168 mV at fast_cold in the dark, and 30 and 119 mV under it with 50 uA drawn. The floors bench prints both beside the sources and sinks that its row judges (signal_third_cell_mv and signal_cascode_mv, dark and lit, signoff run, floors), but the row does not judge them, because they compress the large signal rather than break the bias. The eye row judges the '1' level at every corner in transient and holds. A wider xmp3 was tried on the inverter TIA (attempts 11 and 13) and cost phase margin, a divider-biased cascode gate cost bandwidth (attempt 21), and a lower lift, which keeps more of xmp3's V_ds, costs peaking margin and, with C_F raised to hold the peaking, bandwidth. The compression's cost in eye and the run with a lower lift are given in Eye margin at slow_cold.

Transimpedance at slow_hot_bcs
------------------------------

The transimpedance row held at four corners and missed at slow_hot_bcs (64.72 dBOhm), where the bcs rppd puts R_F about 10% under typical and the gain stage's gm R_L is near its lowest. The gain stage gave 7.97 to 10.02 dB over the five corners (signoff sim, ac, extracted core), because the constant-gm core's gm R_S runs from 0.94 at slow_hot_bcs to 1.21 at fast_cold (xm1's gm times R_S at the ac bench's operating point) and R_S mixes rhigh into rppd. Six attempts are recorded. The fourth to sixth aim at a gain that holds over the corners and give the gain stage, the chain, the eye at the slow corners, the floors and the trim step at all five corners (signoff sim, ac, eye, floors and dac, extracted core), in the order typ, slow_hot, slow_cold, fast_cold, slow_hot_bcs.

1. R_F and R_lift 13% longer on the inverter TIA (9.3 and 28.3 um), with the unit fingers raised to 59 to hold the trim step. 66.12 dBOhm at slow_hot_bcs, but the chain fell from 1.55 to 1.39 GHz there and from 1.28 to 1.12 GHz at fast_cold, and the fast_cold eye, the only one then met, fell from 60.2 to 51.8 mV (signoff sim, ac and eye, extracted core).
2. The same with C_F 14% smaller to win the bandwidth back. 66.13 dBOhm, but 1.07 GHz and a 19.5 mV eye at slow_hot (signoff sim, ac and eye).
3. R_F 15% longer on the cascoded TIA (attempt 24 above). 65.9 dBOhm at slow_hot_bcs, and the eye at the slow corners fell from 57 to 50 mV.
4. R_S all rppd (2 by 6.9 um), so that R_L / R_S holds. The gain stage gave 9.21, 8.35, 8.43, 10.13 and 7.91 dB, a spread of 2.22 dB against 2.05 dB before, since what is left is the core's own gm R_S (0.96 to 1.20). The chain gave 67.76, 66.97, 67.30, 68.42 and 64.33 dBOhm at 1.91, 1.69, 1.83, 2.04 and 1.93 GHz, the eye 63.4, 67.5 and 59.9 mV at slow_hot, slow_cold and slow_hot_bcs, the floors 97.9, 28.1, 144.8, 183.2 and 31.4 mV, and the step 4.90 to 7.91 mV with a span of 77.0 mV at slow_hot_bcs. A core of two fingers a device and one of ten, each with an rppd R_S, left the stage's spread at 2.17 and 2.29 dB (ngspice on the ac bench's deck with the blocks replaced).
5. Source degeneration by a ratio: each source into the shared tail through 51 ohm of rppd (10 by 1.7 um), about 100 ohm between the sources, which for the differential signal is the split tail joined by R_S and keeps the one tail that the floors bench reads, with R_L raised to 10.5 um to win the gain back. The stage held within 1.38 dB (8.51, 7.89, 7.95, 9.19 and 7.81 dB), but the chain fell to 66.80, 66.21, 66.47, 67.27 and 63.96 dBOhm at 1.68, 1.52, 1.59, 1.79 and 1.77 GHz, the eye to 49.2, 52.6 and 48.5 mV and the floors to 34.2, -35.2, 114.4, 119.6 and -60.9 mV. The step was 4.70 to 7.07 mV with a span of 73.8 mV at slow_hot_bcs. The pair's gm/I is about 11.5 per volt at slow_hot_bcs and R_L may drop about 0.25 V there, so gm R_L cannot pass about 3, and each unit of gm R_S / 2 is paid for in gain or in the sinks' floor.
6. 0.64 of R_S's conductance in rhigh (rppd 2 by 22.9 um, rhigh 1 by 0.99 um), which trades the stage's spread against R_F's. rhigh's negative temperature coefficient and wider corner spread raise the gain at slow_hot_bcs and lower it at the cold corners. The stage gave 8.64, 7.89, 7.02, 9.52 and 8.25 dB, the chain 67.02, 66.36, 65.32, 67.64 and 64.77 dBOhm at 1.91, 1.69, 1.82, 2.04 and 1.93 GHz, and the eye 59.4, 52.9 and 62.7 mV, with the tail at about 0.6 mA at slow_cold; how much of that eye was lost to compression was not measured. The floors were 140.8, 62.5, 220.9, 212.1 and 6.2 mV, and the step 5.07 to 7.42 mV with a span of 79.6 mV at slow_hot_bcs.

No attempt held the stage's gain over the corners within the headroom that the follower sinks have at slow_hot_bcs. The design now puts 0.45 of R_S's conductance in rhigh (rppd 2 by 13.7 um, rhigh 1 by 1.38 um) and takes a 140 um follower at l = 0.13 um (doc/attempts/bandwidth_gain_stage.rst), whose lower output resistance recovers about 1.4 dB of the line's loss at slow_hot_bcs.

.. list-table:: The chosen stage on the core of that time, before the DAC leads and the wider cells (signoff sim, extracted core)
   :header-rows: 1

   * - Corner
     - gain stage (dB)
     - tz (dBOhm)
     - bw (GHz)
     - eye (mV)
     - floors (mV)
     - step (mV)
     - span (mV)
   * - typ
     - 8.90
     - 68.37
     - 1.87
     - 99.0
     - 127.7
     - 6.95 to 7.18
     - 110.0
   * - slow_hot
     - 8.10
     - 67.95
     - 1.67
     - 69.5
     - 55.6
     - 6.48 to 6.68
     - 102.5
   * - slow_cold
     - 7.55
     - 66.94
     - 1.78
     - 61.4
     - 182.1
     - 5.85 to 6.40
     - 96.2
   * - fast_cold
     - 9.82
     - 68.82
     - 1.98
     - 117.8
     - 206.5
     - 7.51 to 7.83
     - 119.6
   * - slow_hot_bcs
     - 8.28
     - 66.23
     - 1.91
     - 72.8
     - 19.7
     - 5.34 to 5.44
     - 83.8

The transimpedance then held 66 dBOhm at every corner and the trim span 80 mV, with the step at 5.34 to 7.83 mV, 1.47 to 1 against 1.55 to 1 before. The bandwidth at slow_hot fell from 1.69 to 1.67 GHz. The eye at slow_cold, the lowest of the five, is what limits a larger share of rhigh (attempt 6).

With the redrawn core (attempts 27 to 38 of the TIA), the switched start-up and the constant-gm resistors 5% shorter (see Eye margin at slow_cold), the signoff run of this revision gives 66.52 to 69.05 dBOhm, the lowest at slow_cold, and the row is met at every corner. The gain stage still spreads from 7.51 dB at slow_cold to 9.82 dB at fast_cold (signoff run, ac, gain_stage_db).

Coupling of the far end
-----------------------

The first far end coupled the lines through 300 pF, chosen so that the capacitors charged within about 0.25 us through the 30 ohm centre tap. With the tap at half the supply through about 1 kOhm and start-up judged on the front end's own nodes, that reason was gone, and 300 pF left a PRBS7 run of seven bits to droop about 6% against the 100 ohm loop (tau about 30 ns). The coupling was raised to 1 nF (tau about 100 ns, under 2% of droop), drawn as an 816 by 816 um cap_cmim a side, which no receiver die can afford, and the eye row at slow_cold then passed on it alone (62.4 mV, against 60.6 mV with 300 pF and 55.5 mV with 100 pF).

The far end is now stated as the load that Samlux is specified into: an off-die AC-coupled 100 ohm load, a 1 nF DC block on each line ahead of a 50 ohm input to ground with 50 fF of input capacitance, as a receiver or an instrument presents it. Its parts are off the die and are modelled as ideal elements. The kit's rppd termination had read about 10% above 50 ohm at the wcs corners, so the ideal termination took the slow_cold eye of the revision before from 62.4 to 59.7 mV (signoff sim, eye, slow_cold), and the eye margin was won back in the chain (see Eye margin at slow_cold). On this revision the slow_cold eye is 63.6 mV with 1 nF, 56.3 mV with 100 pF and 61.8 mV with 300 pF (make coupling), and the datasheet gives the eye against the coupling.

Start-up device that no corner needs
------------------------------------

In the first cut, a copy of the netlist without the constant-gm reference's start-up transistor stayed in its zero-current state at slow_cold, so the startup row caught the planted fault tests/faults/no_startup_device.patch there. The revised reference uses l = 0.2 um devices, and the same copy left its zero-current state at every corner, even under a 5 us supply ramp, and settled in 148 to 260 ns as the intact circuit did, so the signoff run of that revision reported the fault as not caught. Two things hid it. The bench started every node at zero under a supply ramp, and the ramp itself couples the core out of its zero-current state. The start-up device, a 0.2 um by 1 um NMOS with its gate on the bench current's diode, never turned off and raised the core current by 4.8% at typ, 5.4% at fast_cold and 3.3% at slow_hot_bcs (operating points of the dac bench's decks before and after the change, run with ngspice outside signoff).

The startup bench now has a third case. The supply and the bias current are up from the start, the core's diode node (ncore) is held at zero by an initial condition, and the core is released at the first time point. Every transient stops after 20,000 time points (a 1 us run takes about 5,000), and a run cut short, like a node still outside 1 mV of its live value at 1 us, counts as never settled, which puts its settling at the full run. The held case also checks that ncore starts below 10 mV, and a held case that does not start there counts as never settled, so a hold that no longer reaches the core cannot let a missing start-up pass. A scratch copy of the bench without the hold read 1000 ns at slow_cold (signoff sim startup on that copy).

The start-up is now a switch. xmstart pulls the PMOS diode (pcgm) down while its gate, kick, is high. A PMOS copy of one unit's share of the bench current (xmdown, xmpd, xmpup, 0.83 to 0.86 uA) pulls kick up, and xmsense, one 2.5 um finger of the core's diode, pulls it down with a fifth of the core current. In the live state kick sits at 3.3 to 6.0 mV and the core carries 79.4 uA at typ and 46.1 uA at slow_cold (operating point of the startup bench's deck, run with ngspice outside signoff). The bench reads the start-up current through a 0 V monitor in its source. The fault patch removes the whole start-up and leaves the monitor, so that the faulted copy is judged on its settling and not on a missing device.

.. list-table:: Startup row with the switched start-up and with the planted fault (signoff sim startup at every corner, on the design and on a patched copy, with 124 trim fingers)
   :header-rows: 1

   * - Corner
     - settle_ns
     - slowest node
     - held case (ns)
     - startup_current_na
     - settle_ns, fault
     - held case, fault (ns)
   * - typ
     - 134.1
     - nbias, supply first
     - 28.8
     - 0.055
     - 1000
     - never
   * - slow_hot
     - 169.9
     - nbias, supply first
     - 36.0
     - 0.087
     - 781.3
     - 781.3
   * - slow_cold
     - 100.3
     - nbias, supply first
     - 28.4
     - 0.00004
     - 1000
     - never
   * - fast_cold
     - 99.3
     - nbias, supply first
     - 22.0
     - 0.017
     - 1000
     - never
   * - slow_hot_bcs
     - 169.9
     - nbias, supply first
     - 32.0
     - 0.083
     - 738.3
     - 738.3

The faulted copy leaves its zero-current state on its own leakage only at the two hot corners, after about 740 ns, and never within the run at the other three, so the startup row catches the fault at every corner. Its two ramped cases still settle in 98 to 168 ns, as the intact circuit's do. The first version of the new bench set each case's release time with let before the transient, and the transient's new plot hid the vector, so every run was voided on an invalid expression. The release time is now held in a control variable.

With the always-on current gone, the gain stage's tail and the followers, which copy the core current, carry less. The eye read 58.99 mV at slow_cold, where the revision before read 62.39 mV, and 60.67 mV at slow_hot and 60.95 mV at slow_hot_bcs (signoff sim eye), so the eye row missed at slow_cold. The constant-gm resistors were then shortened, which restores the core current (see Eye margin at slow_cold). The signoff run of this revision gives 100.9 to 170.9 ns of settling over the five corners, and its fault check finds the planted fault caught.

A second circuit fault, tests/faults/one_finger_sink_diode.patch, draws the low-V_dsat diode of the bias block as one finger instead of four, so the tail and the sinks copy four times the core current, and the floors row catches it (-159 mV at typ, signoff sim, floors, on the faulted copy).

Start-up judged on a far end that no receiver has
--------------------------------------------------

The first startup bench settled in 172 to 329 ns only because the termination's centre tap went to ground through about 30 ohm, which charged the coupling capacitors quickly. The far end then biased its centre tap at half the supply through about 1 kOhm, as a receiver input would (the off-die far end of this revision has 50 ohm to ground behind each DC block), and the bench judges settling on the front end's own nodes (ncgm, nbias, tia_out, ref_out) and on the differential output, in both orders of supply and bias current, so the common-mode charging of the coupling capacitors through the tap no longer counts. The slowest node is nbias, which settled within 268 ns of the ramps at slow_hot with the mirror chain (signoff run, startup) and within 171 ns with the bench current straight into the reference fingers (signoff run, startup).

Operating point of the eye bench
--------------------------------

The eye bench took its operating point in the dark, and the far-end coupling then settled for about 30 ns within the pattern, which read the first cut's fast_cold eye at 45.6 mV where a settled one gave 50.0 mV. The PRBS7 source now starts with 1 ns at the pattern's mean photocurrent (25.2 uA), so the operating point, and with it the charge of the coupling capacitors, is the one that the pattern keeps. Together with the covered line model below, this raised the first cut's eye at typ from 32.7 to 37.8 mV (signoff sim, eye, typ, before and after both changes).

Line model with air above the strip
-----------------------------------

The first line model put air above the TopMetal2 strip, because the closed-form microstrip of scikit-rf has no cover layer, and gave 61.1 ohm with an effective permittivity of 2.78. The strip is covered by 1.5 um of passivation oxide and 0.4 um of nitride (SG13G2 Process Specification, section 2.16 and fig. 1.1.1). samlux/line.py now finds C and the air-filled C of the covered strip by a 2-d finite-volume field solution and gives 54.2 ohm and 3.51. The same solver gives 61.1 ohm for the uncovered strip, where the closed form gives 61.1, and 68.0 ohm for a strip of no thickness, where Pozar's closed form gives 68.4 (tests/test_line.py). The conductor loss still comes from scikit-rf.

Loop margin read without the inner wiring
-----------------------------------------

The drawn core carries 16.8 fF of wiring on node a and 19.5 fF on node b of each TIA, where the schematic had estimated 4 fF each. The loop bench cannot open the extracted core, so it runs on the core's schematic, and a first version added the drawn wiring only at the TIA's input and output. A scratch copy of that run with the inner wiring added read 55.9 degrees at slow_hot_bcs where the bench read 60.0 degrees (signoff sim, loop, slow_hot_bcs, and ngspice on the copied deck). The loop bench now takes an opened TIA generated from the amplifier's own netlist with the drawn wiring on every node (benches/lib/tia_open.spice, written by samlux/schematic.py), and read 55.9 degrees there with the inverter TIA of that revision. Those wiring figures were typed from the main TIA's extraction and tied every node to ground, so the replica's input, with 37.4 fF where the main one had 26.1 fF, and the couplings between nodes (1.9 fF from b to out, 2.1 fF from ca to a, 0.4 fF from the input to the output across C_F) were not as drawn. ``make schematic`` now writes benches/lib/tia_open.spice from the drawn core's extraction, each TIA with its own wiring to ground and the couplings between its own nodes, and ``make wiring-check``, part of ``make test``, fails when a node's total has moved more than 5% from the committed file. On the drawing of that time the margins moved from 59.9 to 61.3 degrees at typ and from 57.8 to 59.2 degrees at fast_cold (signoff sim, loop, before and after).

The same 11 fF unbalanced the two halves of the pseudo-differential pair, and the supply bench (differential output across the termination per volt on vdd, dark, mid-scale code) read -34.9 dB at 150 MHz at typ but -22.2 dB at 150 MHz, -9.3 dB at 1 GHz and -8.9 dB at its worst between 10 MHz and 2 GHz at slow_cold (signoff sim, supply, typ and slow_cold, on the revision before the core was redrawn). The replica's capacitor is now 9.825 um square (146.4 fF), so that both inputs carry 159.5 fF with the extracted wiring (9.5 fF on iin beside the 150 fF photodiode, 13.1 fF on rin), and the supply bench reads -32.7 dB at 150 MHz and -25.4 dB at worst at typ, and -23.8 dB at 150 MHz, -19.6 dB at 1 GHz and -18.1 dB at worst at slow_cold (make supply).

Trim step and its window
------------------------

The trim step is 2 I_u Z_DC, with I_u copied from the bench's fixed 100 uA (now 100 uA over 128 unit fingers, 0.79 uA). Z_DC is R_F times the gain stage's gm R_L times the follower's loss, and the gain stage's gm R_L follows the constant-gm core's gm R_S, which runs from 1.00 at slow_hot_bcs to 1.31 at fast_cold for every ratio, width and length of the core tried (K of 2, 4 and 8, 5 to 25 um, 0.2 to 1 um), because in weak and moderate inversion gm R_S is about ln K / n and carries the slope factor n of the corner. With R_F's own spread, the step ran from 5.05 mV at slow_hot_bcs to 7.82 mV at fast_cold through the mirror chain (signoff run, dac), 1.55 to 1 against the 1.36 that the 5.3 to 7.2 mV window allows, and ran from 5.27 to 7.36 mV, 1.40 to 1, with the reference fingers on the bench current (signoff sim dac). Five attempts are recorded.

1. 32 unit fingers (1.25 uA) with the first chain's gain stage (77.5 um pair, 1 mA tail, 450 ohm loads) gave 9.85 to 11.93 mV, and 45 fingers gave 5.28 to 8.53 mV with 4.11 mV after trim at fast_cold (signoff sim, dac and trim).
2. rhigh, whose temperature coefficient is negative, for a fifth of R_S in series with the rppd improved the ratio of the fast_cold step to the slow_hot_bcs span by about 4%. rsil in series with R_L did better (7.78 mV at fast_cold against an 83.8 mV span at slow_hot_bcs), but the dac bench failed at slow_hot on a singular matrix, and the series rppd and rhigh failed some trim samples the same way.
3. rppd and rhigh in parallel (0.3 of R_S's conductance in rhigh) and R_L of 7.1 um, the sizes now in circuits/. With the inverter TIA and 52 unit fingers the step was 5.22 to 7.98 mV, the span at least 82.0 mV and the offset after trim at most 3.79 mV over 20 samples (signoff run, dac and trim).

The cascoded TIA has 16 dB of DC loop gain where the inverter TIA had 23 dB, which lowers the step at slow_hot_bcs more than at fast_cold. With it, 50 unit fingers gave a span of 82.3 mV at slow_hot_bcs and 4.03 mV after trim in one fast_cold sample, 51 gave 80.8 mV and 3.97 mV on one run and 4.10 mV in one fast_cold sample on the next, after the core was redrawn, and 52 gave 79.3 mV and 3.97 mV (signoff sim and signoff run, dac and trim). Part of that spread came from the mirror chain, whose devices ran at unequal V_ds, so the unit carried 12% more at fast_cold than at slow_hot_bcs, and at 52 fingers the residual bound defined below was 4.11 mV at fast_cold (signoff sim dac with the bound added to the bench).

4. The bench current straight into fingers of the unit's own 1 um by 20 um device, with the PMOS turn-around removed and nbias on the diode's gate. The unit carries 810 to 828 nA over the corners, which the dac bench reads from a lone trim unit on the core's nbias with both outputs at the main TIA input's level (unit_current_na). 125 fingers gave a span of 82.17 mV at slow_hot_bcs and a residual bound of 3.83 mV at fast_cold (signoff sim dac), and 124 fingers gave 82.81 mV and 3.86 mV, with at most 3.60 mV after trim at fast_cold (signoff sim dac and trim, every corner).

The dac bench judges the residual by a bound as well as by the 20 samples of the trim bench. A monotonic DAC trimmed by the search leaves at most half of the step at its crossing, and the bound adds the DNL, the largest departure of a step from the mean step, for the mismatch that moves a step away from its nominal size. Both the span and the bound scale with the unit current, so the count is chosen to leave about equal margin to both limits. The count is the one parameter trim_fingers in circuits/bias.spice, and it must be chosen again when the chain's DC gain changes.

.. list-table:: Trim DAC at 124 fingers (signoff sim dac, run dac_final, and signoff sim trim over 20 samples, run n124_trim)
   :header-rows: 1

   * - Corner
     - unit (nA)
     - step min (mV)
     - step max (mV)
     - span (mV)
     - DNL (mV)
     - bound (mV)
     - after trim, worst (mV)
   * - typ
     - 820.3
     - 6.83
     - 7.07
     - 108.32
     - 0.15
     - 3.69
     - 3.43
   * - slow_hot
     - 811.8
     - 6.55
     - 6.78
     - 103.84
     - 0.15
     - 3.54
     - 3.27
   * - slow_cold
     - 810.3
     - 6.13
     - 6.77
     - 101.51
     - 0.42
     - 3.80
     - 3.31
   * - fast_cold
     - 828.3
     - 7.08
     - 7.36
     - 112.52
     - 0.18
     - 3.86
     - 3.60
   * - slow_hot_bcs
     - 812.0
     - 5.27
     - 5.39
     - 82.81
     - 0.08
     - 2.77
     - 2.49

5. 128 fingers on the chain of this revision, whose gain stage, follower and constant-gm resistors changed (see Transimpedance at slow_hot_bcs and Eye margin at slow_cold). The figures below are from the signoff run. The span keeps 8% over its limit at slow_hot_bcs and the bound 6% under its limit at fast_cold, and the step, 5.49 to 7.20 mV, now lies inside the 5.3 to 7.2 mV window, with 0.003 mV to spare at fast_cold. The 10% aims on the offset after trim (3.6 mV) and the span are not both in reach while the step spreads 1.31 to 1.

.. list-table:: Trim DAC at 128 fingers (signoff run, dac and trim over 20 samples)
   :header-rows: 1

   * - Corner
     - unit (nA)
     - step min (mV)
     - step max (mV)
     - span (mV)
     - bound (mV)
     - after trim, worst (mV)
   * - typ
     - 795.2
     - 6.75
     - 6.98
     - 106.96
     - 3.64
     - 3.20
   * - slow_hot
     - 786.9
     - 6.58
     - 6.83
     - 104.50
     - 3.58
     - 3.27
   * - slow_cold
     - 785.4
     - 5.92
     - 6.56
     - 98.21
     - 3.70
     - 3.42
   * - fast_cold
     - 803.0
     - 6.94
     - 7.20
     - 110.14
     - 3.76
     - 3.67
   * - slow_hot_bcs
     - 787.1
     - 5.49
     - 5.63
     - 86.45
     - 2.90
     - 2.60

Error model against the transistors
-----------------------------------

The model (samlux/model.py) takes every parameter from block runs of the model bench at the corner, and the bench compares its transimpedance-bandwidth product with the whole chain's in the same command. Its versions missed for the five reasons below. The first four were found by composing the measured block responses of one model bench run at typ and comparing them with the chain run of the same bench.

1. The buffer was first characterised as one follower driven alone. Its gain then fell from 0.78 at DC to about 0.55 between 0.5 and 2 GHz, because the sink's gate node ncgm, shared with the other follower and the tail, followed the output through the sink's C_gd. In the chain the two followers move in antiphase and ncgm stays still. The composed chain read 2167 ohm where the transistors gave 2399 ohm at 100 MHz. Both followers are now driven in antiphase, which gives 0.78 at DC and 0.76 at 1 GHz, and the buffer, line and far end composed from their block runs match the chain's own ratio of termination to gain stage output within 0.1% up to 3 GHz.
2. The buffer's output impedance was first taken as half the differential figure, although the bench drives half a unit current into each output, so the difference is already a side's impedance. The model read 69.8 dBOhm against 67.6 dBOhm.
3. Three real poles could not fit the TIA's open loop in place. The fit ended with three equal poles at 4.37 GHz and a residual of 0.080 (rms of the log error), because the measured loop loses 10% of its gain by 1 GHz with 43 degrees of lag, more lag than poles give for that loss. A right-half-plane zero, which the cells' C_gd feeding forward produces, brought the residual to 0.004 (poles at 2.27, 7.73 and 7.73 GHz, zero at 13.8 GHz), and the model TIA's bandwidth to 2.26 GHz against 2.31 GHz in place.
4. The gain stage sees tia_out minus ref_out, and ref_out is not still. The pair's tail couples the main output's swing into the replica's output, whose closed-loop impedance rises to about 157 ohm near 2 GHz. ref_out then carries 17% of tia_out at 2 GHz, and the difference is 0.93 of tia_out there. Without this the model read 2.02 GHz against 1.91 GHz at typ (4.9% on the product). The model now takes the coupling capacitance and its pole from the gain stage's inputs, one held while the other is driven, and the replica's output impedance as the amplifier's own output resistance, with the gain stage's input capacitance across it, divided by one plus the model's loop gain. That gives 0.95 at 2 GHz and 2.3% on the product at typ.

With these four the model met the model_agreement row at 2.3 to 5.4% over the five corners on the revision before the DAC leads, its midband transimpedance within 0.11 dB of the transistors' and its input noise within 3.1% (signoff run of that revision, model), and it read the bandwidth 3.3 to 6.6% high at every corner. At typ the error was spread over the blocks: each block's model put in place of its measured response in the composed chain raised the bandwidth by 1.6% (TIA), 1.4% (replica pull) and 1.0% (buffer and line), and the gain stage's lowered it by 0.4% (composition of the block runs of the model bench at typ).

5. After the core was redrawn, an rppd lead (0.5 by 14 um, about 7 kOhm) joins each TIA input, iin and rin, to the trim DAC. The DAC's switches and wiring load the input at low frequency, but the lead isolates them above a few hundred MHz. C_T was still read from the input admittance at 100 MHz, where the DAC's side counts in full, and came to 355 fF at typ. The model's bandwidth then read about 9.5% low, and the signoff run gave 9.67% at typ and 9.87% at fast_cold against the 10% limit (7.82, 1.42 and 7.10% at slow_hot, slow_cold and slow_hot_bcs). The input admittance is now G_T + s C_T + s C_DAC / (1 + s R_lead C_DAC), the DAC's side (C_DAC) behind a lumped lead (R_lead), and C_T, C_DAC and R_lead are fitted by least squares to the relative error of its real and imaginary parts from 10 MHz to 5 GHz. A fit whose rms error exceeds 10% stops the bench. The fits are within 1.6 to 3.6% rms. R_lead comes out under the drawn 7 kOhm because one lumped resistor stands for the distributed lead and its own capacitance. The lead's thermal noise is counted with G_T's, from the real part of the admittance, and the model's input noise lies within 1.7% of the transistors'. The model now meets the model_agreement row at 3.7 to 6.2% and again reads the bandwidth high, by 4.4 to 6.8%, with its transimpedance within 0.11 dB (signoff sim, model, every corner).

   ============  =================  ===============  =====================  =================  =======================  ========  ==========  =============
   Corner        TZ x BW error (%)  BW, model (GHz)  BW, transistors (GHz)  TZ, model (dBOhm)  TZ, transistors (dBOhm)  C_T (fF)  C_DAC (fF)  R_lead (kOhm)
   ============  =================  ===============  =====================  =================  =======================  ========  ==========  =============
   typ           5.45               2.246            2.115                  68.29              68.35                    263.4     101.3       4.16
   slow_hot      5.11               1.938            1.829                  67.58              67.65                    254.0     81.6        5.43
   slow_cold     3.84               2.008            1.910                  66.41              66.52                    246.3     53.4        2.87
   fast_cold     6.20               2.530            2.369                  69.00              69.05                    274.5     116.5       2.56
   slow_hot_bcs  3.72               2.195            2.102                  66.59              66.65                    252.3     67.7        4.19
   ============  =================  ===============  =====================  =================  =======================  ========  ==========  =============

Long eyes above the transistors at the slow corners
---------------------------------------------------

On an earlier revision, the model's PRBS7 eye without noise was 99.8 mV at typ and 119.1 mV at fast_cold, within 7% of the eye bench (93.6 and 114.1 mV), but 73.8, 90.4 and 70.8 mV at slow_hot, slow_cold and slow_hot_bcs, where the eye bench read 62.6, 62.4 and 62.4 mV (make long-eyes and signoff run, eye), and the eye bench's slow_cold deck with the pattern scaled to 10 uA gave 16.4 mV, which is 82.0 mV at 50 uA. On this revision the model's PRBS7 eye without noise is 122.1, 96.8, 92.9, 128.9 and 98.9 mV at typ, slow_hot, slow_cold, fast_cold and slow_hot_bcs (make long-eyes), where the eye bench reads 114.8, 77.5, 63.6, 130.7 and 88.1 mV (signoff run, eye). The eye bench with the pattern scaled to 10 uA gives 120.8, 90.7 and 86.0 mV at 50 uA at typ, slow_hot and slow_cold (see Eye margin at slow_cold), so at slow_cold about a quarter of the eye is lost to compression of a full-scale '1', and the rest of the difference, 86.0 against 92.9 mV, lies between model and transistors at small signal (8%). The model is linear and is not changed. The datasheet gives both eyes, and the eye row stays judged on the transistors.

rppd noise in .noise
--------------------

A lone rppd resistor (w = 1 um, l = 4 um, 1.098 kOhm at typical) gives 4.27 nV/sqrt(Hz) in .noise, which equals sqrt(4kTR) at 27 C to three digits, so the kit's resistors carry their thermal noise into the noise bench. This was run once outside CI, at typical.

Eye margin at slow_cold
-----------------------

With the switched start-up, the ideal far end and the gain stage of this revision, the eye at slow_cold read 60.4 mV against its 60 mV limit (signoff sim, eye, every corner). The '1' level is compressed there. The eye bench with the pattern scaled to 10 uA, on a scratch copy, gave 17.2 mV at slow_cold, 18.1 mV at slow_hot and 24.2 mV at typ, which is 86.0, 90.7 and 120.8 mV at 50 uA against the 63.6, 77.5 and 114.8 mV that the full pattern gives on this revision (signoff sim, eye, both). At slow_cold 26% of the eye is lost to compression of the '1', where the floors bench shows the third cell's xmp3 100 mV into triode with 50 uA drawn (see Third cell out of saturation on a '1'). How the loss splits between the TIA and the gain stage was not measured.

The constant-gm resistors were shortened by 5% (rppd 2 by 13.0 um, rhigh 1 by 1.31 um), which raises the core current, and with it the tail and the follower sinks, by about 10%. The eye at slow_cold rose from 60.4 to 63.6 mV and the transimpedance there from 66.15 to 66.52 dBOhm, while the follower sink's floor at slow_hot_bcs fell from 30.1 to 13.3 mV and the trim step grew, so the trim reference went from 124 to 128 fingers to hold the residual bound (3.79 mV at fast_cold before, 3.76 mV after) (signoff sim, ac, eye, floors and dac, every corner, before and after). The eye stays short of the project's 10% aim (66 mV), which is listed with the other aims in signoff/pending.

A lower lift was run on a scratch copy. R_lift at 70 um instead of 56 um takes tia_out from 0.789 to 0.772 V at slow_hot, and with 50 uA drawn at slow_cold xmp3 comes 66.2 mV into triode instead of 100.3 mV (floors). The eye at slow_cold rose from 63.6 to 68.8 mV and the bandwidth at slow_hot read 1.824 GHz against 1.827 GHz, but the input node's lighter load raised the TIA peaking at slow_hot_bcs to 1.08 dB, over its 1 dB limit, and the margin at fast_cold fell from 56.9 to 56.2 degrees. With C_F at 2.75 um as well, the peaking at slow_hot_bcs came back to 0.97 dB and the margin at fast_cold to 56.9 degrees, the eye at slow_cold read 67.7 mV, and the bandwidth fell to 1.805 GHz at slow_hot and 2.084 GHz at slow_hot_bcs (signoff sim on the copy: ac at slow_hot and slow_hot_bcs, eye at slow_cold, loop at fast_cold, floors at slow_cold). That would meet the eye's 10% aim for 1.2% of bandwidth at slow_hot, where the bandwidth row is already missed, and would leave the peaking 3% from its limit, so it is not taken, and the aim stays listed.

Floors at the ends of the trim range
------------------------------------

The floors row is judged at the mid-scale code, dark and with 50 uA drawn. With every trim pin high and 50 uA drawn, the low side's follower sink, xbufn.xms, falls 22.0 mV under its V_dsat at slow_hot_bcs and keeps 13.6 mV at slow_hot and 84 mV or more at the other corners. With every pin low it keeps at least 55 mV (signoff sim, floors, every corner, on copies of the fixture with the pins set). At the crossing fast_hot_low the same sink falls 11.3 mV under its V_dsat with every pin high and keeps 43.6 mV with every pin low, and the unit cells of the fuller side keep 27.0 mV over theirs (signoff sim crossings/samlux.toml, floors, fast_hot_low, on the same copies). At code 11111 with no mismatch, the output carries half the trim span of offset, about 43 mV at slow_hot_bcs, and the '1' adds its own swing on top. A trimmed part does not sit there, because the code that cancels an input offset leaves the gain stage's outputs balanced, and the offsets before trim over the mismatch run stay under 14.5 mV (signoff run, trim). The case is listed in signoff/pending rather than judged by the row.

With every leaf drawn and the lift of this revision, the same copies give 18.8 mV under V_dsat at slow_hot_bcs and 17.4 mV over it at slow_hot with every pin high, and 60.5 and 108.4 mV with every pin low (signoff sim at those two corners; the other corners and the crossing were not run again), and the offsets before trim stay under 16.4 mV (signoff run, trim).


Eye and peaking with the leaves extracted
-----------------------------------------

Drawing the gain stage and the followers showed that the estimates inside them were low. The extracted output leaf carries 26.6 fF on each gain stage output (gp, gn) against the 8 fF that the schematic had assumed, 164 fF on each follower source and 95 fF on the tail (signoff extract signoff/samlux_output.toml). About 10 fF of each output's load is the coupling of the pair's drain columns to the source columns in the kit's finger layout, and moving the drain straps from Metal2 to Metal3 took 1.4 fF off. With the three leaves extracted and the TIA of the revision before (C_F 2.65 um, R_lift 56 um), the eye at slow_cold fell from 63.6 to 58.8 mV, the eye under supply ripple read 55.1 mV there, and the TIA's peaking at slow_hot_bcs rose from 0.87 to 1.003 dB, over its limit (signoff sim, eye, eye_ripple and ac, extracted leaves).

The eye at slow_cold is set by the compression of the '1', where xmp3 sits 100 mV into triode, and the peaking at slow_hot_bcs by the damping of the loop, so the attempts below trade one against the other. Each is a design change on a scratch copy of the tree with its leaves drawn again and extracted, run through the eye and eye_ripple benches at slow_cold, the ac bench at slow_hot_bcs, fast_cold and slow_hot, and the loop bench at fast_cold (signoff sim on the copy). The columns give the eye and the eye under ripple at slow_cold, the TIA's peaking at slow_hot_bcs, the loop's margin at fast_cold and the chain's bandwidth at slow_hot.

.. list-table:: Attempts at the eye and the peaking with the leaves extracted
   :header-rows: 1

   * - Change
     - eye (mV)
     - under ripple (mV)
     - peaking (dB)
     - margin (deg)
     - bw (GHz)
   * - none (C_F 2.65 um, R_lift 56 um)
     - 58.8
     - 55.1
     - 1.003
     - 56.9
     - 1.719
   * - C_F 2.7 um
     - 58.4
     - 54.8
     - 0.95
     - 57.2
     - 1.708
   * - xmp3 80 um, C_F 2.75 um
     - 66.5
     - 62.6
     - 1.60
     - 52.7
     - 1.787
   * - xmp3 90 um, C_F 2.9 um
     - 69.9
     - 65.9
     - 1.88
     - 50.7
     - 1.800
   * - xmp3 80 um, C_F 3.0 um
     -
     - 60.2
     - 1.27
     - 54.6
     - 1.739
   * - xmp3 80 um, R_lift 64 um, C_F 2.9 um
     -
     - 64.1
     - 1.55
     - 53.4
     - 1.754
   * - xmp3 72 um, R_lift 70 um, C_F 2.9 um
     -
     - 61.5
     - 1.23
     - 55.8
     - 1.708
   * - xmnd3 12 um, C_F 2.75 um
     - 67.6
     - 63.6
     - 1.73
     - 52.3
     - 1.779
   * - xmnd3 13 um, R_lift 70 um, C_F 3.05 um
     - 65.5
     - 62.0
     - 1.26
     - 55.7
     - 1.689
   * - xmnd3 13 um, R_lift 80 um, C_F 3.15 um
     - 65.9
     - 62.5
     - 1.22
     - 56.1
     - 1.662
   * - xmnd3 14 um, R_lift 80 um, C_F 3.05 um
     - 64.4
     - 61.0
     - 1.09
     - 57.1
     - 1.659
   * - xmnd3 14 um, R_lift 90 um, C_F 3.1 um
     - 64.8
     - 61.5
     - 1.10
     - 57.2
     - not run
   * - R_lift 70 um, C_F 2.75 um
     - 62.9
     - 59.3
     - 1.11
     - 56.9
     - 1.699
   * - R_lift 70 um, C_F 2.85 um
     -
     - 58.4
     - 0.996
     - 57.6
     - 1.679
   * - R_lift 70 um, C_F 2.9 um
     - 61.5
     - 58.0
     - 0.94
     - 58.0
     - 1.668
   * - R_lift 80 um, C_F 2.95 um
     - 62.8
     - 59.4
     - 0.97
     - 58.0
     - 1.655
   * - R_lift 90 um, C_F 3.05 um
     - 62.9
     - 59.6
     - 0.92
     - 58.4
     - 1.630
   * - R_lift 90 um, C_F 3.15 um (taken)
     - 61.9
     - 58.7
     - 0.83
     -
     -
   * - R_lift 90 um, C_F 3.3 um
     - 60.3
     - 57.2
     - 0.66
     -
     -

A wider xmp3 or a narrower xmnd3 keeps xmp3 out of triode on a '1' and wins the most eye, but each slows a node of the loop (b or out), and no C_F that was tried with them (up to 3.0 um with a wider xmp3, 3.15 um with a narrower xmnd3) brought the peaking at slow_hot_bcs back under 1 dB. A lower lift keeps xmp3 out of triode as well, with less cost in damping, but its gain stops near R_lift of 80 um. Every point with the eye under ripple at 60 mV or more peaks over 1 dB at slow_hot_bcs, so the eye under ripple is listed in signoff/pending with its best figure on the taken point. R_lift at 90 um with C_F at 3.05 um held the eye and the peaking at the five corners, but make crossings then read 1.07 dB of peaking at the crossing slow_cold_bcs. C_F at 3.15 um brings that crossing to 0.92 dB and slow_hot_bcs to 0.83 dB for 1 mV of eye at slow_cold, and C_F at 3.3 um to 0.72 and 0.66 dB for 2.6 mV (signoff sim crossings/samlux.toml ac at slow_cold_bcs, and the rows above, on the copies). The design takes R_lift at 90 um and C_F at 3.15 um, which costs about 6% of bandwidth at slow_hot against the revision before, where that row was already locked out of reach. The scratch runs above had 10 fF of wiring on tia_out and ref_out, and the floorplan then gave 15 fF; this revision's figures are those of its signoff run (Bandwidth of the three-stage chain above). xmp3 now comes 28 mV into triode at slow_hot_bcs and 37 mV at slow_cold with 50 uA drawn (signoff sim floors on the copy), against 84 and 100 mV before.

Supply ripple on a '1'
----------------------

With 50 uA drawn out of iin the gain stage's pair is nearly fully steered, and supply ripple then reaches the differential output through two paths that cancel in the dark: the lit main TIA's supply gain differs from the dark replica's, and ripple on ncgm moves the tail current, which goes almost wholly to one side. On the schematic at slow_cold the differential output per volt on vdd was -11.8 dB lit at worst against -18.3 dB dark, and -13.3 dB lit at 150 MHz (signoff sim supply --schematic, slow_cold). Two diagnostics on scratch copies split it: with ncgm held by an ideal 1 uF capacitor, the lit figure at 10 and 150 MHz fell to -19.2 dB, and with the core alone on an ideal quiet supply it fell to -18.4 and -16.6 dB, its worst to -16.4 dB (the same bench, each copy). Both paths carry a share, and neither alone sets the worst, which lies between 1 and 2 GHz.

The supply bench now has the lit case, and the rows supply_rejection_dark and supply_rejection_lit hold both at -10.5 dB or better, so that 20 mV peak to peak on vdd moves the differential output by at most 6 mV peak to peak, the eye margin that the project aims to keep. The eye under 20 mV peak to peak of 150 MHz ripple is the project's row eye_ripple. Each attempt below is a design change on a scratch copy, run on the schematic at slow_cold (signoff sim supply, eye_ripple and the ac bench's transimpedance part at slow_hot, --schematic).

1. The lift lowered (R_lift 70 um, C_F 2.75 um), to keep xmp3 out of triode on a '1' and bring the lit main TIA's supply gain nearer the replica's. The lit worst moved from -11.79 to -11.64 dB and 150 MHz from -13.32 to -14.01 dB, the eye under ripple rose from 64.0 to 68.1 mV, and the chain fell from 1.897 to 1.873 GHz at slow_hot.
2. xmp3 at 90 um instead of 66 um, for the same reason. The lit worst read -11.24 dB, the eye under ripple 77.9 mV, but the TIA peaked 1.57 and 1.89 dB at slow_hot and fast_cold.
3. The tail's gate fed from ncgm through a 10 kOhm rppd (0.5 by 20 um), so that the followers' sinks, whose drains follow the supply through the loads, cannot kick the tail's gate through their C_gd. 150 MHz improved from -13.3 to -15.2 dB and the eye under ripple rose to 69.0 mV, but the worst rose to -9.55 dB at 1.4 GHz, where the filtered gate no longer holds the tail still.
4. The constant-gm mirror and the low-V_dsat source (xmp1, xmp2 and xmsn) at l = 1 um and twice the width, for more output resistance. On the extracted leaves the lit worst moved from -10.78 to -11.37 dB and 150 MHz from -13.72 to -14.58 dB, but the longer devices lowered the core current, and the eye at slow_cold fell from 58.8 to 53.3 mV (signoff sim supply and eye, slow_cold).
5. A cap_cmim of 5 pF and of 10 pF from ncgm to vss in the output leaf. 150 MHz improved to -15.4 and -16.4 dB, the worst stayed near -11.8 dB, and the eye under ripple moved only from 65.3 to 65.6 and 65.7 mV (schematic of the revision of that time, before the lift and C_F changes of Eye and peaking with the leaves extracted).

None lowered the worst conversion by more than 0.6 dB, and the eye under ripple moved with the eye itself rather than with the conversion, so the circuit keeps its paths as they are. The rows hold the conversion and the eye, and the lit conversion's figures at each corner are in the datasheet.

On this revision the conversion reads -10.96 dB lit at worst (slow_hot_bcs) and -18.44 dB dark (slow_cold), and the eye under ripple 58.7 mV at slow_cold, 1.3 mV under its row, with 66.0 mV or more at the other corners (signoff run, supply and eye_ripple). At the crossing slow_cold_bcs the lit conversion reads -9.97 dB near 1.3 GHz (make crossings), which is listed. The eye under ripple is listed in signoff/pending with the attempts above and those of Eye and peaking with the leaves extracted.

Bench current tolerance of the static trim
------------------------------------------

Every unit of the trim DAC copies the bench current exactly, so the trim step follows it, and the 5-bit window, whose span and residual bound each sit within about 8% of their limits at 100 uA, holds only for a narrow tolerance of the bench current. The static trim is therefore specified for 100 uA +-5%, and the dac bench reads all 32 codes again at 95 and 105 uA in the same session, after ``alter ibias``. On this revision the span at 95 uA is 82.3 mV at worst (slow_hot_bcs) and half the largest step plus the DNL at 105 uA is 3.95 mV at worst (slow_cold), against 86.5 mV and 3.73 mV at 100 uA (signoff run, dac). The residual bound at 105 uA keeps 1.2% of margin, so the tolerance cannot grow without a finer step, which the automatic mode's half and quarter cells give.

Drawing the output leaf and the bias block
------------------------------------------

The kit's DRC deck found five faults in the first drawings, each mended in the scripts. Metal1 gate pads of 0.3 by 0.26 um and lone 0.3 by 0.3 um Metal2 and Metal3 pads under risers broke the minimum areas (M1.d, M2.d, M3.d), so the pads grew to 0.32 um and 0.4 um. PMOS placed 0.6 um apart left their pSD 0.24 um apart against 0.31 um (pSD.b), so their actives sit 0.75 um apart. Drain vias 0.2 um from the shared transistor's own via broke V1.b and now step at 0.5 um. A one-finger diode's drain via at the end of its gate strap lacked its Metal1 end cap (V1.c1), which showed only in the planted one-finger fault's drawing. The shared Transistor refused xmstart (w = 0.2 um), because it checked the finger width before the kit widens a finger under 0.3 um to 0.3 um at its contacts; it now checks the drawn height, and the core draws the same GDS as before.

The drawn reference's 128 fingers add 96 gate straps to nbias, which carries 866 fF in the extraction against 248 fF before, and each DAC line carries 3 fF more from its longer Metal5 riser. The input nodes keep 9.50 and 13.10 fF, so the TIAs' loops did not move (signoff extract signoff/samlux_core.toml). The bias block's extraction gives 9.9 fF on ncgm, 21.3 fF on pcgm and 7.2 fF on nbias against the 20, 20 and 10 fF that had been estimated.

Two layout runs at once
-----------------------

Two ``make gds`` runs started together, on scratch copies, stopped with a missing file in /tmp: the kit's PCell library writes a preprocessed module under a fixed name into the temporary folder as it loads and deletes it afterwards, so a second klayout removes the first one's file. Every klayout run of the Makefile now has a temporary folder of its own (TMPDIR from mktemp), which fault copies and parallel makes need.
