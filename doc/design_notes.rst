Design notes
============

Each note records a design failure met while the front end was built, with its cause and the fix taken. Figures name the run that gave them.

Bandwidth of the three-stage chain
----------------------------------

The front end as now built holds the eye, the transimpedance, the peaking, the phase margin, the noise, the residual offset, the trim span, the output match, the power, the start-up and every DC floor at the five corners, but its bandwidth misses 2 GHz at slow_hot and slow_cold. The figures below are from the signoff run of this revision (``signoff run signoff/samlux.toml -j 8``), with the extracted core in the ac and eye benches and the core's schematic with the extracted wiring in the loop bench.

.. list-table:: Chain figures at the five corners (signoff run, extracted core)
   :header-rows: 1

   * - Corner
     - tz (dBOhm)
     - bw (GHz)
     - eye (mV)
     - TIA peaking (dB)
     - margin (deg)
   * - typ
     - 68.35
     - 2.11
     - 114.8
     - 0.73
     - 59.4
   * - slow_hot
     - 67.65
     - 1.83
     - 77.5
     - 0.57
     - 63.0
   * - slow_cold
     - 66.52
     - 1.91
     - 63.6
     - 0.46
     - 61.7
   * - fast_cold
     - 69.05
     - 2.37
     - 130.7
     - 0.77
     - 56.9
   * - slow_hot_bcs
     - 66.65
     - 2.10
     - 88.1
     - 0.87
     - 60.3

The TIA's own response, loaded by the gain stage, reaches 2.20 GHz at slow_hot and 2.43 to 2.89 GHz at the other corners (signoff run, ac, tia_bw_ghz). The gain stage adds 7.5 to 9.8 dB with its pole at 2.47 to 3.35 GHz, and the follower into the line loses 5.9 to 7.6 dB with its pole at 7.5 to 10.5 GHz (signoff run, ac, gain_stage_db, buffer_line_db and their poles). The chain therefore keeps 0.79 to 0.86 of the TIA's bandwidth, and 2 GHz at slow_hot needs a TIA of about 2.4 GHz there. The wider follower that holds the transimpedance at slow_hot_bcs (see Attempts on the gain stage and the follower) lowers the gain stage's pole, so the chain at slow_hot reads 1.83 GHz where the core's attempt 38 alone gave 1.86 GHz.

Limit of the TIA
~~~~~~~~~~~~~~~~

A shunt-feedback TIA of transimpedance R_T and flat bandwidth f against an input capacitance C_T needs an amplifier gain-bandwidth of about 2 pi R_T C_T f^2 (Saeckinger, The Transimpedance Limit, IEEE Transactions on Circuits and Systems I, 2010). With R_T near 2.2 kOhm and C_T near 250 fF (photodiode, the input device's gate and the wiring), 2.4 GHz asks for about 20 GHz, spread over the whole amplifier with its later poles well above the crossing.

The first revision used an inverter for the input stage (attempts 1 to 13 below). With tia_out held at 0.72 to 0.80 V, one half of each inverter cell carries under 5 uA at every corner, so each cell runs as a common-source device into a diode at about unity gain, and the loop gain comes from the input inverter alone. Its gain-bandwidth, read as the gain into node a times the pole at a, was 22.4 GHz at typ, 14.8 GHz at slow_hot and slow_hot_bcs, 11.5 GHz at slow_cold and 33.4 GHz at fast_cold (signoff sim, ac, input_db and input_pole_ghz), because the inverter's current falls from 721 uA at typ to 199 uA at slow_cold, where its two thresholds leave about 0.1 V of overdrive. That capped the TIA near 2.0 GHz at slow_hot and 1.76 GHz at slow_cold before the later poles and the Miller effect of the inverter's 35 fF of C_gd were counted, and the chain reached 1.16 to 1.55 GHz with the drawn core (signoff run of that revision).

The cascoded NMOS input stage needs one threshold of headroom, so its current holds at slow and cold (0.92 mA at slow_cold), and its gain-bandwidth is about 21.6 GHz there (attempt 14). Its gain, about gm1 R_L1, is bounded by the drop that R_L1 may take: node a is the gate of the second cell's NMOS, 0.59 V at slow_hot and 0.67 V at slow_cold, which leaves 0.47 to 0.55 V across the load, and with the measured gm/I of about 8 per volt the stage gives 4.3 to 4.7 (12.6 to 13.6 dB, signoff run, ac, input_db). A larger load raised the gain but lowered the pole at a, so C_F had to grow and the chain stayed at 1.78 to 1.81 GHz at slow_hot (attempt 20). The later cells cannot be made faster within the current budget: the second cell's pole is 4.1 GHz at slow_hot with a gain of 1.4 (signoff sim, ac, cell2_pole), and 30 to 40% more speed in every stage costs about as much more current, which would take fast_cold past 4 mA for each TIA. Three common-source stages with rppd loads, each about 9 GHz of gain-bandwidth, leave no margin at all (attempt 18). The gain stage's pole, 3.0 GHz at slow_hot, is the other half of the gap: with an ideal gain stage the TIA and the follower would reach only about 2.0 GHz there.

Attempts on the TIA
~~~~~~~~~~~~~~~~~~~

Each attempt is a design change run through the ac and loop benches on a scratch copy (signoff sim, ac and loop), at the corners named.

1. Balanced cells (input 12/24 um, cells 10/20 um and 15/30 um at 0.13 um, R_F 2.18 kOhm, R_lift 5.2 kOhm, C_F 2 fF). At typ 66.4 dBOhm with 16.8 dB of peaking, Q 6.9 and 7 degrees of margin. tia_out at 0.90 V pushed the cells off balance (cell 3 gain 1.03).
2. C_F from 6 to 37 fF on the same cells. 6 to 20 degrees at typ, and 4 dB of peaking at 3.7 GHz with 37 fF.
3. Lift for 0.78 V at slow_hot with complementary cells whose idle halves were full size. TIA 2.22 GHz with 3.6 dB of peaking and 34 degrees at slow_hot, 2.86 GHz and 43 degrees at typ, 28 degrees at slow_cold.
4. Idle halves at one finger. The pole at a rose from 0.55 to 0.81 GHz at slow_hot. With C_F of 24 fF, 31.6 degrees at slow_cold and 55.6 at typ, and 38 degrees at slow_cold with 37.5 fF.
5. A search over 270 sizings with an earlier gain stage. At 60 degrees or more, the TIA reached 1.50 GHz at typ, 1.77 GHz at slow_cold and 2.03 GHz at slow_hot_bcs.
6. Balanced cells at a low lift (tia_out 0.64 to 0.68 V). Cell gains 1.4 to 1.8, but poles at 1.5 to 3.4 GHz at the slow corners and -11 to 18 degrees.
7. A search over 280 sizings with the 77.5 um pair, which gave the sizes now in circuits/tia_amplifier.spice.
8. Cells scaled 1.5 and 2 times. 3 degrees more margin and no bandwidth at equal margin.
9. Forward body bias of the PMOS n-wells, 0.3 V below vdd from an ideal source (one of the two levers that the plan named). 6 to 7 degrees more at the slow corners and no bandwidth at equal C_F.
10. A diode load at node a (two devices added). Loop gain 10 to 15 dB and TIA bandwidth 0.98 to 1.56 GHz.
11. Floors held at 50 uA drawn (xmp3 100 um, R_lift 28 um). The slow_hot eye reached 60.5 mV, but with 39 to 50 degrees of margin, and 45.8 degrees at slow_hot_bcs with C_F of 35 fF because the pole at b fell to 2.2 GHz.
12. A search with every cell device held 25 mV out of triode at 50 uA and 57.5 degrees of margin, over 110 sizings. TIA 1.19 GHz at typ and a slow_hot eye of 34.9 mV.
13. xmp3 at 66 um. 55.2 degrees at slow_hot_bcs, but xmp3 31 mV into triode at slow_hot with 50 uA drawn.

Attempts on the input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan named NMOS common-source cells with rppd loads inside the loop as a lever not yet tried, because such a stage needs one threshold of headroom where an inverter needs two. These attempts were run on scratch copies of the chain with the inverter TIA above as the reference (signoff sim, ac, loop and noise, schematic with estimated wiring of 20 fF on the input unless stated). Attempts 27 to 39 were run on the drawn core itself, and attempt 38 is the TIA now in circuits/.

14. An NMOS input stage (48 um at 0.13 um into a 4 by 6.7 um rppd) with the inverter cells, R_lift 50 um and C_F 25 fF. The stage gives 11.9 dB at 6.7 GHz (26 GHz of gain-bandwidth) at typ and 11.5 dB at 5.7 GHz (21.6 GHz) at slow_cold, twice the inverter's there, but the loop gain falls to about 10 dB and the chain to 0.87 and 0.77 GHz.
15. The same without C_F. 1.23 and 1.12 GHz at typ and slow_cold, 91 and 94 degrees.
16. A 32 um input into about 0.93 kOhm, no C_F. 1.58 and 1.51 GHz, 79 and 80 degrees.
17. A cascode (32 um, gate on vdd) added to attempt 16. 1.96 and 1.86 GHz with 1.7 dB of peaking and 61 and 65 degrees. The cascode takes the input device's C_gd (about 0.6 fF per um) off node a, which follows the output through the unity-gain cells and so acts as feedback capacitance beside C_F.
18. Three NMOS common-source stages with rppd loads and no inverter cells. 32.7 dB of loop gain but -10 to 6 degrees, because each stage's gain-bandwidth is about 9 GHz and three poles near 2 to 3 GHz leave no margin at a 1.5 GHz crossing.
19. The input inverter kept and both cells as NMOS stages with rppd loads. 43 to 45 dB and -1 to -44 degrees for every C_F from 25 to 60 fF.
20. Sweeps of the cascoded input's width, load, cascode width and C_F with the inverter cells, about 130 runs. Every point with at most 1 dB of peaking at every corner lay on one frontier, 1.70 to 1.81 GHz at slow_hot.
21. The cascode gate from an rppd divider at 0.8 or 0.86 of the supply, to keep the cascode saturated. 1.68 and 1.74 GHz at slow_hot, with the input device only 30 to 130 mV out of triode.
22. The best point (48 um input, 16 um cascode with its gate on vdd, 470 ohm load, cells resized, R_F 8.7 um, R_lift 56 um, C_F about 11 fF). Chain 2.02, 1.77, 1.92, 2.23 and 2.01 GHz at typ, slow_hot, slow_cold, fast_cold and slow_hot_bcs, TIA peaking 0.57 to 0.97 dB, margin 59.9 to 64.3 degrees, eye 64.8 to 112.6 mV. The trim span fell to 79.3 mV at slow_hot_bcs, because the DC loop gain is 16 dB where the inverter TIA had 23 dB.
23. Attempt 22 with the drawn core's wiring in place of the estimates (40 fF on the input, 17 fF on a, 20 fF on b, 23 fF on the output). 1.95, 1.70, 1.86, 2.16 and 1.91 GHz, with 1.01 to 1.32 dB of peaking at four corners. C_F was raised to 3 by 3 um (13.5 fF), which gave 0.54 to 1.02 dB and 1.66 to 2.12 GHz.
24. R_F raised 15% (10 um) with R_lift scaled alike. The transimpedance at slow_hot_bcs rose only to 65.9 dBOhm, the chain fell to 1.48 GHz at slow_hot and the eye there to 51.0 mV.
25. The gain stage's pair, tail and loads 1.5 times wider on attempt 23 with C_F at 3.1 um. The stage's pole rose from 3.0 to 3.8 GHz at slow_hot, but the wider pair loads tia_out, the TIA's peaking rose to 1.14 and 1.36 dB at fast_cold and slow_hot_bcs, and the chain did not move (1.67 GHz at slow_hot).
26. C_F at 3.1 um (14.4 fF) and 32 fF of input wiring. 1.92, 1.67, 1.81, 2.13 and 1.90 GHz, peaking at most 0.98 dB, margin 59.6 to 64.1 degrees, eye 58.4 to 58.8 mV at the three slow corners with the 300 pF coupling of the first far end.
27. The complementary halves of the two cells removed (xmp2 and xmnd2 in cell 2, xmn3 and xmpd3 in cell 3, each 0.5 um and carrying under 8 uA at typ). The cells lost a little gain (cell 2 from 2.97 to 2.90 dB, cell 3 from 0.60 to 0.54 dB at typ) and the drawn wiring on b and out fell from 17.9 and 19.9 fF to 15.3 and 18.1 fF. The chain went from 67.60 dBOhm, 1.91 GHz and 0.34 dB of TIA peaking to 67.58 dBOhm, 1.89 GHz and 0.25 dB at typ, and from 66.65 dBOhm, 1.83 GHz and 0.42 dB to 66.65 dBOhm, 1.82 GHz and 0.34 dB at slow_cold. The eye went from 93.6 to 92.3 mV at typ and from 62.4 to 62.5 mV at slow_cold (signoff sim, ac and eye, extracted core, before and after). The lower peaking leaves room for a smaller C_F.
28. An rppd lead of 0.5 by 14 um between each TIA input and its DAC line, drawn beside the DAC so that the DAC's lines, switches and tails lie behind it. The trim DAC's on-switches sit in triode and hang each unit's tail on the input. The extracted wiring on iin fell from 26.0 to 9.5 fF and on rin from 37.3 to 13.5 fF, with 17.5 and 24.9 fF left on the DAC's side. The chain reached 2.09, 1.79, 1.92, 2.37 and 2.03 GHz at typ, slow_hot, slow_cold, fast_cold and slow_hot_bcs with 0.22 to 0.67 dB of TIA peaking (signoff sim, ac, extracted core), against 1.89 and 1.82 GHz at typ and slow_cold before. A lead of 18 um gave 1.80 GHz at slow_hot, but at full code (31 units on one side) its drop took the unit cells 30 mV into triode at the crossing fast_hot_low, where 14 um leaves them 19 mV out of it (floors deck of signoff sim at that crossing, run with every trim pin high).
29. The second and third cells 1.5 times wider (xmn2 37.5 um, xmpd2 22.5 um, xmp3 80 um, xmnd3 18 um), which keeps their operating points. Chain 2.13, 1.82, 1.94, 2.41 and 2.08 GHz, TIA peaking 0.35 to 0.72 dB, margin 57.4 to 64.8 degrees, against 56.6 to 64.3 degrees after attempt 28.
30. C_F at 2.6 um on attempt 29. 2.17, 1.86, 1.99, 2.45 and 2.10 GHz, with 0.95 dB of peaking and 55.9 degrees at fast_cold.
31. C_F at 2.65 um. 2.16, 1.85, 1.98, 2.44 and 2.10 GHz, peaking at most 0.89 dB, 56.2 degrees at fast_cold, and an eye of 72.6 mV at slow_hot (signoff sim, eye).
32. Both cells twice as wide. The wider xmn2 loads node a, and the chain stayed at 1.85 GHz at slow_hot with 1.07 and 1.08 dB of peaking at fast_cold and slow_hot_bcs.
33. The input device at 56 um, the cascode at 18 um and the load 4.65 um wide, for the same drop. At C_F of 2.65 um the loop was better damped (0.52 dB, 59.5 degrees) but slower (1.77 GHz at slow_hot), and with C_F at 2.4 um it gave 1.82 GHz with 0.78 dB and 57.8 degrees.
34. The input device at 40 um, the cascode at 14 um and the load 3.35 um wide. 1.92 GHz at slow_hot with 1.39 dB of peaking and 52.4 degrees at fast_cold, and with C_F at 3.0 um 1.85 GHz with 0.92 dB and 55.1 degrees.
35. The second cell back at its first width beside the wider third cell. 1.83 GHz, 1.01 dB and 54.5 degrees at fast_cold. The second cell at twice its width gave 1.84 GHz, 0.96 dB and 56.6 degrees.
36. The third cell at 1.25 times its first width (xmp3 66 um, xmnd3 15 um) with the second at 1.5 times. 1.83 GHz with peaking at most 0.77 dB and 57.3 degrees, and with C_F at 2.55 um 2.16, 1.85, 1.98, 2.44 and 2.10 GHz with at most 0.89 dB and 56.6 degrees. The third cell at its first width with C_F at 2.45 um peaked 1.09 dB at fast_cold.
37. The cascode width on attempt 36. At 12 um the input device loses headroom at the slow corners and the chain fell to 1.77 GHz at slow_hot. At 20 um it reached 1.89 GHz there but peaked 1.12 dB at slow_hot_bcs, and C_F at 2.7 and 2.75 um brought that to 0.95 and 0.90 dB with 1.86 and 1.85 GHz and 57.1 and 57.5 degrees.
38. The cascode at 18 um with C_F at 2.65 um, the sizes now in circuits/. 2.15, 1.86, 1.97, 2.42 and 2.12 GHz, TIA peaking 0.50 to 0.89 dB, margin 56.9 to 63.8 degrees and eye 68.4 to 118.9 mV over the five corners (signoff sim, ac, loop and eye).
39. R_L1 at 7.5 um on attempt 38. 1.89 GHz at slow_hot, but 1.27 dB of peaking at slow_hot_bcs and 55.1 degrees at fast_cold, which C_F can only buy back along the same frontier.

Attempts 29 to 39 ran the ac bench on the extracted core and the loop bench on the core's schematic with wiring constants of the earlier drawing (26.1 fF on the input and 8.4, 17.9 and 20.0 fF on a, b and out, all to ground). The loop bench now takes each TIA's wiring and the couplings between its nodes from the extracted core (see Loop wiring from the extraction), and reads 56.9 to 63.0 degrees over the five corners (signoff run, loop).

At the crossing fast_hot_low (ff, 1.14 V, 85 C, wcs) the chain read 1.30 GHz before the DAC leads. With the leads and the cells of attempt 38 it reads 1.62 GHz with 68.74 dBOhm and 0.07 dB of TIA peaking (signoff sim crossings/samlux.toml, ac, fast_hot_low). Node a still sits at 0.456 V there, and the cascode stays 217 mV under its V_dsat (operating point of the core's schematic, dark), because the load's drop at that corner's current and resistance leaves no room for two saturated devices. A shorter load would lift node a at every corner and cost loop gain where the bandwidth row is judged. On this revision, with the constant-gm resistors 5% shorter, make crossings reads 1.59 GHz, 69.46 dBOhm and 0.07 dB of TIA peaking at fast_hot_low, and the floors bench there prints xmc1 217 mV under its V_dsat in the dark. The crossing stays under the worst locked corner and is listed in signoff/pending. The same run gives the two other misses at the crossings: at fast_hot_low the trim step reaches 7.82 mV and its residual bound 4.08 mV, and at slow_cold_bcs the transimpedance reads 65.68 dBOhm, both from the gain stage's spread (9.44 and 7.72 dB there); doc/crossings.rst gives every row.

Attempts on the gain stage and the follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. A scratch stand-in with the inputs driven at a 0.72 V common mode through 300 ohm, with the line and the far end. The pair at the constant-gm device's current density gave 7.8 dB at 2.6 GHz at typ and 6.4 to 8.7 dB over the corners. A tail mirror at l = 0.2 um lost 15 to 29% of its current to the difference in V_ds, so the diode and the sinks moved to l = 0.3 um. The sinks at l = 0.5 um took the follower's pole from 14.7 to 8.1 GHz.
2. Two random searches over pair, follower, sink and load sizes (100 points each, fixed seeds, five corners). No point with every floor at 20 mV or more and S22 at -11 dB or better reached 9 dB at 5 GHz. The stage's gain-bandwidth stayed near 6 GHz at slow_hot, set by the follower's 33 fF of C_gd and its bootstrapped C_gs. PMOS bleeds had no V_sd left on a '1' (102 mV under the supply at slow_hot, 23 mV at slow_cold) and were dropped, and with them the negative-capacitance cell, whose current the output common mode had no room for.
3. Pair, tail and loads scaled 1.5, 2 and 3 times. The stage's pole rose to 4.35, 4.67 and 5.68 GHz at typ, but the wider pair loads tia_out, and the TIA's peaking at slow_hot_bcs rose to 0.76 and 1.23 dB at 1.5 and 2 times while the margin fell to 55.0 degrees. 1.25 times (97.5 um) is kept.
4. The follower at 120 um and l = 0.13 um in place of 80 um at l = 0.2 um, on the stage and core of that time. The follower's loss into the line fell from 8.27 to 7.09 dB at slow_hot_bcs and the chain rose to 68.40, 67.92, 67.31, 68.88 and 65.91 dBOhm with the bandwidth held within 0.02 GHz (1.69 GHz at slow_hot), the sink's floor at slow_hot_bcs stayed thin (12.7 mV against 9.2 mV), and S22 was -12.4 dB at worst, at fast_cold near DC (ngspice on the ac bench's deck with the blocks replaced, and signoff sim, s22). At l = 0.2 um the same width kept 47.5 mV of floor but lost 0.07 GHz at slow_hot, since its C_gd and C_gs load the gain stage's output. 140 um at l = 0.13 um gave 66.14 dBOhm at slow_hot_bcs and 1.67 GHz at slow_hot.
5. An RC source degeneration on the stage of that time: each source into the shared tail through 26 ohm of rppd (20 by 1.7 um), about 51 ohm between the sources, with 2.41 pF of cap_cmim (40 by 40 um) across them, and the 120 um follower at l = 0.13 um. The stage fell to 7.28, 6.61, 6.41, 8.03 and 6.53 dB with its pole at 3.4 to 4.4 GHz, and the chain gave 2.07, 1.83, 1.98, 2.22 and 2.05 GHz at 66.61, 66.29, 65.75, 66.89 and 64.24 dBOhm. The eye rose to 68.1, 64.5 and 66.2 mV at slow_hot, slow_cold and slow_hot_bcs, the floors were at least 30.5 mV, and the step 4.37 to 6.33 mV with a span of 68.3 mV at slow_hot_bcs (signoff sim, ac, eye, floors and dac, extracted core). Against the follower alone (attempt 4) the zero buys 0.14 GHz at slow_hot for 1.8 dB of the stage's DC gain, which the sinks' floor does not let R_L win back.
6. The same RC degeneration on the present core and follower. The chain gave 2.03, 1.80, 1.93, 2.17 and 2.03 GHz at 66.61, 66.34, 65.45, 66.87 and 64.55 dBOhm, with the stage at 6.06 to 7.87 dB. The eye was 66.6, 59.7 and 67.3 mV at slow_hot, slow_cold and slow_hot_bcs, the floors at least 38.0 mV, and the step 4.43 to 6.25 mV with a span of 69.2 mV at slow_hot_bcs (signoff sim, ac, eye, floors and dac, extracted core). The eye at slow_cold misses 60 mV, and the transimpedance misses 66 dBOhm at slow_cold and slow_hot_bcs.
7. The tail at 80 fingers with R_L at 5.5 um, with 0.64 of R_S in rhigh and the 140 um follower: 1.75 GHz at slow_hot for 65.47 and 65.63 dBOhm at slow_cold and slow_hot_bcs (ngspice on the ac bench's deck with the blocks replaced). Like the RC zero, it trades the DC gain for the stage's pole at 0.08 to 0.11 GHz per dB.
8. The pair at l = 0.15 um on the present core and follower. At 39 fingers the TIA's peaking at slow_hot_bcs fell from 0.80 to 0.71 dB and the stage's spread from 2.27 to 2.11 dB, with the chain at 68.25, 68.16, 66.65, 68.37 and 66.41 dBOhm and 1.67 GHz at slow_hot. At 48 fingers the chain rose to 66.90 dBOhm at slow_hot_bcs with the peaking back at 0.81 dB, but fell to 1.62 GHz at slow_hot (ngspice on the ac bench's deck with the blocks replaced). The pair then leaves the core's length, which the copy of gm R_S assumes, for no gain on the same trade.

The follower of 140 um at l = 0.13 um is kept with 0.45 of R_S in rhigh, because the transimpedance and the trim span then hold at every corner (see Transimpedance at slow_hot_bcs). It lowers the gain stage's pole at slow_hot from 3.00 to 2.74 GHz and raises the follower's from 7.07 to 8.04 GHz, and the chain at slow_hot loses 0.02 GHz (1.67 GHz). S22 is -12.0 dB at worst, at fast_cold near DC, the input noise at most 0.331 uA at slow_hot_bcs and the power 15.4 mW at typ (signoff sim, ac, s22, noise and eye, extracted core). The RC zero is not kept, because every point of it that added bandwidth at slow_hot took the transimpedance at slow_cold or slow_hot_bcs under 66 dBOhm.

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

No attempt held the stage's gain over the corners within the headroom that the follower sinks have at slow_hot_bcs. The design now puts 0.45 of R_S's conductance in rhigh (rppd 2 by 13.7 um, rhigh 1 by 1.38 um) and takes a 140 um follower at l = 0.13 um (see Attempts on the gain stage and the follower), whose lower output resistance recovers about 1.4 dB of the line's loss at slow_hot_bcs.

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

