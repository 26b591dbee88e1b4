Bandwidth with a cascoded NMOS input stage
==========================================

This record holds the second attempt group at the bandwidth row: a cascoded NMOS common-source input stage into an rppd load in place of the inverter, attempts 14 to 39. Attempt 38 is the TIA in circuits/. Each figure names the run that gave it.

Limit
-----

The cascoded NMOS input stage needs one threshold of headroom, so its current holds at slow and cold (0.92 mA at slow_cold), and its gain-bandwidth is about 21.6 GHz there (attempt 14). Its gain, about gm1 R_L1, is bounded by the drop that R_L1 may take: node a is the gate of the second cell's NMOS, 0.59 V at slow_hot and 0.67 V at slow_cold, which leaves 0.47 to 0.55 V across the load, and with the measured gm/I of about 8 per volt the stage gives 4.3 to 4.7 (12.6 to 13.6 dB, signoff run, ac, input_db). A larger load raised the gain but lowered the pole at a, so C_F had to grow and the chain stayed at 1.78 to 1.81 GHz at slow_hot (attempt 20). The later cells cannot be made faster within the current budget: the second cell's pole is 4.1 GHz at slow_hot with a gain of 1.4 (signoff sim, ac, cell2_pole), and 30 to 40% more speed in every stage costs about as much more current, which would take fast_cold past 4 mA for each TIA. Three common-source stages with rppd loads, each about 9 GHz of gain-bandwidth, leave no margin at all (attempt 18). The gain stage's pole, 3.0 GHz at slow_hot, is the other half of the gap: with an ideal gain stage the TIA and the follower would reach only about 2.0 GHz there.

Attempts
--------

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
