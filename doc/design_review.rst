Design review
=============

The plan of the front end was reviewed by reading and hand calculation against the specification, and a second set of cases was found later by reading the plan and the specification again. The table keeps each fault that held, the fix taken in the design, and the test or run that covers it. A row whose test does not run yet says so.

Cases of the first review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Runs
   * - R1
     - The inverter's C_gd lies across C_F. A large inverter (about 1.5 mA) gives C_gd of at least 19 fF, so b1 reaches 123 ps and the TIA stops near 1.8 GHz. A model that takes the drawn C_F misses the transistors by far more than 10%.
     - fatal
     - Small inverter (0.45 mA typical), C_F the smallest MIM, and the rest of the gain moved to the gain stage. The ac bench prints the inverter's gain, C_gd and C_gs from the operating point, and R_F from a lone copy of the feedback network, with the b1 that they give.
     - ac bench (tia_bw_ghz, bw_ghz) at every corner; model_agreement row
     - ac yes, model no
   * - R2
     - Q was placed at typical, but the self-biased inverter is slowest at slow and cold, where Q rose to about 1.26 (2.7 dB of peaking, 43 degrees).
     - fatal
     - The loop is judged at every corner, on the main TIA and on the replica.
     - ac (peaking_db) and loop (phase_margin_deg, phase_margin_replica_deg) at every corner
     - yes
   * - R3
     - The DC chain did not close at slow and cold. A 3 mA follower left its sink in triode, and the pair's tail kept 0.04 V.
     - fatal
     - PMOS bleeds in the gain stage, lift through R_F, follower with a series rppd, and every stage sized from the device sweep (doc/devices.csv).
     - eye bench prints tail_vds_min_mv and sink_vds_min_mv over the pattern at every corner; s22 at every corner
     - yes
   * - R4
     - Photocurrent into iin worked against the lift current, so a '1' at slow and cold pulled the tail and the low line below their floors.
     - serious
     - The photodiode cathode is on iin, so the photocurrent is drawn out of iin and adds to the lift.
     - eye bench at slow_cold with the printed floors
     - yes
   * - R5
     - The trim step depended on rppd three times and on gm at a fixed current, so its spread over the corners was wider than the span and residual allow together.
     - fatal
     - Constant-gm bias on rppd for the gain stage and the followers, and a step window of 5.3 to 7.2 mV at the outputs.
     - dac bench (span_mv, step_min_mv, step_max_mv) at every corner; trim bench with 20 samples at every corner
     - yes
   * - R6
     - With bcs rppd at fast and cold the transimpedance fell about 2.5 dB through three resistors.
     - serious
     - With the constant-gm bias the loss follows R_F alone.
     - ac bench at fast_cold; the crossing ss, 85 C, bcs outside CI
     - ac yes, crossing no
   * - R7
     - The function bench sampled at the source's bit centres, so the chain delay of about half a bit gave false errors, and the eye scan over one bit missed the best phase.
     - fatal as written
     - samlux.eye finds the chain delay by cross-correlation with the source pattern, slices at mid-range at the delayed centres, and scans phases over two bit periods.
     - tests/test_eye.py (outputs delayed by 0.5 and 1.2 bit periods)
     - yes
   * - R8
     - The offset before trim was read at code 10000, which steers one unit more to one side, so it carried half a step of the DAC.
     - serious (wrong figure)
     - The offset before trim is the mean of codes 01111 and 10000.
     - tests/test_trim.py (synthetic DAC with a known offset and step)
     - yes
   * - R9
     - The receiver input behind the coupling capacitor touched only capacitors, so no operating point could be found.
     - minor
     - Every node of the far end has a DC path. The coupling capacitors now sit ahead of the termination (case S3), which gives the receiver input its path through the termination and the tap resistor.
     - every bench's operating point at typ
     - yes

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Runs
   * - S1
     - A start-up row judged on the termination voltage against its own final value passes when the constant-gm reference never starts, because both outputs then sit at the same level.
     - serious
     - The startup bench runs two copies of the circuit, one with the bias current ramped before the supply and one after it. It judges each output voltage and the reference node ncgm against their values at the live operating point, and a node still outside 1 mV at the end of the run counts as never settled.
     - startup bench at every corner; the planted fault tests/faults/no_startup_device.patch, which the startup row catches at slow_cold
     - yes
   * - S2
     - No run puts the extracted core back into the whole circuit, so a 20 fF wiring load on the TIA input could take the bandwidth below 2 GHz while every schematic row passes.
     - serious
     - A samlux_core configuration of kind analog, running ac and eye with the extracted core at every corner, comes with the drawn core.
     - listed in signoff/pending
     - no
   * - S3
     - With the termination DC-coupled, the follower's DC gain halves, so the step and the offset read across the termination are half of what the specified AC-coupled load shows at the outputs.
     - serious
     - The coupling capacitors sit ahead of the 100 ohm termination. The offset, the step and the span are read as the DC voltage between outp and outn, and the unit current is set for the step window there.
     - dac and trim benches
     - yes
