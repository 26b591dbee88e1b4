Bandwidth with an inverter-input TIA
====================================

This record holds the first attempt group at the bandwidth row: the three-stage TIA with an inverter as its input stage, attempts 1 to 13. Each figure names the run that gave it.

Limit
-----

A shunt-feedback TIA of transimpedance R_T and flat bandwidth f against an input capacitance C_T needs an amplifier gain-bandwidth of about 2 pi R_T C_T f^2 (Saeckinger, The Transimpedance Limit, IEEE Transactions on Circuits and Systems I, 2010). With R_T near 2.2 kOhm and C_T near 250 fF (photodiode, the input device's gate and the wiring), 2.4 GHz asks for about 20 GHz, spread over the whole amplifier with its later poles well above the crossing.

The first revision used an inverter for the input stage (attempts 1 to 13 below). With tia_out held at 0.72 to 0.80 V, one half of each inverter cell carries under 5 uA at every corner, so each cell runs as a common-source device into a diode at about unity gain, and the loop gain comes from the input inverter alone. Its gain-bandwidth, read as the gain into node a times the pole at a, was 22.4 GHz at typ, 14.8 GHz at slow_hot and slow_hot_bcs, 11.5 GHz at slow_cold and 33.4 GHz at fast_cold (signoff sim, ac, input_db and input_pole_ghz), because the inverter's current falls from 721 uA at typ to 199 uA at slow_cold, where its two thresholds leave about 0.1 V of overdrive. That capped the TIA near 2.0 GHz at slow_hot and 1.76 GHz at slow_cold before the later poles and the Miller effect of the inverter's 35 fF of C_gd were counted, and the chain reached 1.16 to 1.55 GHz with the drawn core (signoff run of that revision).

Attempts
--------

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
