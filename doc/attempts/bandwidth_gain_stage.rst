Bandwidth of the gain stage and the follower
============================================

This record holds the third attempt group at the bandwidth row: the gain stage and the output follower scaled, searched and equalised against the TIA of the second group. Each figure names the run that gave it.

Attempts
--------

1. A scratch stand-in with the inputs driven at a 0.72 V common mode through 300 ohm, with the line and the far end. The pair at the constant-gm device's current density gave 7.8 dB at 2.6 GHz at typ and 6.4 to 8.7 dB over the corners. A tail mirror at l = 0.2 um lost 15 to 29% of its current to the difference in V_ds, so the diode and the sinks moved to l = 0.3 um. The sinks at l = 0.5 um took the follower's pole from 14.7 to 8.1 GHz.
2. Two random searches over pair, follower, sink and load sizes (100 points each, fixed seeds, five corners). No point with every floor at 20 mV or more and S22 at -11 dB or better reached 9 dB at 5 GHz. The stage's gain-bandwidth stayed near 6 GHz at slow_hot, set by the follower's 33 fF of C_gd and its bootstrapped C_gs. PMOS bleeds had no V_sd left on a '1' (102 mV under the supply at slow_hot, 23 mV at slow_cold) and were dropped, and with them the negative-capacitance cell, whose current the output common mode had no room for.
3. Pair, tail and loads scaled 1.5, 2 and 3 times. The stage's pole rose to 4.35, 4.67 and 5.68 GHz at typ, but the wider pair loads tia_out, and the TIA's peaking at slow_hot_bcs rose to 0.76 and 1.23 dB at 1.5 and 2 times while the margin fell to 55.0 degrees. 1.25 times (97.5 um) is kept.
4. The follower at 120 um and l = 0.13 um in place of 80 um at l = 0.2 um, on the stage and core of that time. The follower's loss into the line fell from 8.27 to 7.09 dB at slow_hot_bcs and the chain rose to 68.40, 67.92, 67.31, 68.88 and 65.91 dBOhm with the bandwidth held within 0.02 GHz (1.69 GHz at slow_hot), the sink's floor at slow_hot_bcs stayed thin (12.7 mV against 9.2 mV), and S22 was -12.4 dB at worst, at fast_cold near DC (ngspice on the ac bench's deck with the blocks replaced, and signoff sim, s22). At l = 0.2 um the same width kept 47.5 mV of floor but lost 0.07 GHz at slow_hot, since its C_gd and C_gs load the gain stage's output. 140 um at l = 0.13 um gave 66.14 dBOhm at slow_hot_bcs and 1.67 GHz at slow_hot.
5. An RC source degeneration on the stage of that time: each source into the shared tail through 26 ohm of rppd (20 by 1.7 um), about 51 ohm between the sources, with 2.41 pF of cap_cmim (40 by 40 um) across them, and the 120 um follower at l = 0.13 um. The stage fell to 7.28, 6.61, 6.41, 8.03 and 6.53 dB with its pole at 3.4 to 4.4 GHz, and the chain gave 2.07, 1.83, 1.98, 2.22 and 2.05 GHz at 66.61, 66.29, 65.75, 66.89 and 64.24 dBOhm. The eye rose to 68.1, 64.5 and 66.2 mV at slow_hot, slow_cold and slow_hot_bcs, the floors were at least 30.5 mV, and the step 4.37 to 6.33 mV with a span of 68.3 mV at slow_hot_bcs (signoff sim, ac, eye, floors and dac, extracted core). Against the follower alone (attempt 4) the zero buys 0.14 GHz at slow_hot for 1.8 dB of the stage's DC gain, which the sinks' floor does not let R_L win back.
6. The same RC degeneration on the present core and follower. The chain gave 2.03, 1.80, 1.93, 2.17 and 2.03 GHz at 66.61, 66.34, 65.45, 66.87 and 64.55 dBOhm, with the stage at 6.06 to 7.87 dB. The eye was 66.6, 59.7 and 67.3 mV at slow_hot, slow_cold and slow_hot_bcs, the floors at least 38.0 mV, and the step 4.43 to 6.25 mV with a span of 69.2 mV at slow_hot_bcs (signoff sim, ac, eye, floors and dac, extracted core). The eye at slow_cold misses 60 mV, and the transimpedance misses 66 dBOhm at slow_cold and slow_hot_bcs.
7. The tail at 80 fingers with R_L at 5.5 um, with 0.64 of R_S in rhigh and the 140 um follower: 1.75 GHz at slow_hot for 65.47 and 65.63 dBOhm at slow_cold and slow_hot_bcs (ngspice on the ac bench's deck with the blocks replaced). Like the RC zero, it trades the DC gain for the stage's pole at 0.08 to 0.11 GHz per dB.
8. The pair at l = 0.15 um on the present core and follower. At 39 fingers the TIA's peaking at slow_hot_bcs fell from 0.80 to 0.71 dB and the stage's spread from 2.27 to 2.11 dB, with the chain at 68.25, 68.16, 66.65, 68.37 and 66.41 dBOhm and 1.67 GHz at slow_hot. At 48 fingers the chain rose to 66.90 dBOhm at slow_hot_bcs with the peaking back at 0.81 dB, but fell to 1.62 GHz at slow_hot (ngspice on the ac bench's deck with the blocks replaced). The pair then leaves the core's length, which the copy of gm R_S assumes, for no gain on the same trade.

The follower of 140 um at l = 0.13 um is kept with 0.45 of R_S in rhigh, because the transimpedance and the trim span then hold at every corner (see Transimpedance at slow_hot_bcs). It lowers the gain stage's pole at slow_hot from 3.00 to 2.74 GHz and raises the follower's from 7.07 to 8.04 GHz, and the chain at slow_hot loses 0.02 GHz (1.67 GHz). S22 is -12.0 dB at worst, at fast_cold near DC, the input noise at most 0.331 uA at slow_hot_bcs and the power 15.4 mW at typ (signoff sim, ac, s22, noise and eye, extracted core). The RC zero is not kept, because every point of it that added bandwidth at slow_hot took the transimpedance at slow_cold or slow_hot_bcs under 66 dBOhm.
