Design review
=============

The plan of the front end was reviewed by reading and hand calculation against the specification, and a second set of cases was found later by reading the plan and the specification again. The first cut as built was then read and rerun (L rows), the plan revised after it was reviewed once more (P rows), and the chain as drawn and extracted was read and rerun again (Q and X rows), and once more after its repairs (the last section). The table keeps each fault that held, the fix taken in the design, and the test or run that covers it. A row whose test does not run yet, or whose run shows a miss, says so.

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
     - In the first cut, a small inverter with the smallest MIM as C_F. The revised TIA has a three-stage amplifier whose cascoded input stage keeps its C_gd off the node that follows the output, so no device capacitance lies across R_F. The ac bench prints R_F from a lone copy of the feedback network and each stage's gain and pole.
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
     - A resistor lift for the TIA output, the gain stage's tail and the follower sinks mirrored from a low-V_dsat diode, a follower with a series rppd. The PMOS bleeds of the first cut were dropped, because a '1' leaves them no V_sd.
     - floors bench (floor_margin_mv, V_ds minus V_dsat of every source and sink, dark and at 50 uA) and s22 at every corner
     - yes, met (13.3 mV worst, slow_hot_bcs at 50 uA)
   * - R4
     - Photocurrent into iin worked against the lift current, so a '1' at slow and cold pulled the tail and the low line below their floors.
     - serious
     - The photodiode cathode is on iin, so the photocurrent is drawn out of iin and adds to the lift.
     - floors bench at every corner, with 50 uA drawn out of iin
     - yes, met
   * - R5
     - The trim step depended on rppd three times and on gm at a fixed current, so its spread over the corners was wider than the span and residual allow together.
     - fatal
     - Constant-gm bias on rppd for the gain stage and the followers, and a step window of 5.3 to 7.2 mV at the outputs.
     - dac bench (span_mv, step_min_mv, step_max_mv) at every corner; trim bench with 20 samples at every corner
     - yes; residual 3.67 mV worst over the samples and 3.76 mV as a bound, span 86.4 mV or more, step 5.49 to 7.20 mV, all met
   * - R6
     - With bcs rppd at fast and cold the transimpedance fell about 2.5 dB through three resistors.
     - serious
     - With the constant-gm bias the loss follows R_F alone.
     - ac bench at fast_cold and at slow_hot_bcs, now a locked corner
     - yes, 66.65 dBOhm at slow_hot_bcs, met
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
     - Every node of the far end has a DC path. The coupling capacitors now sit ahead of the termination (case S3), which gives the receiver input its path through the termination to ground.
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
     - startup bench at every corner; the planted fault tests/faults/no_startup_device.patch, which the startup row catches at every corner with the held-zero case (Q2)
     - yes
   * - S2
     - No run puts the extracted core back into the whole circuit, so a 20 fF wiring load on the TIA input could take the bandwidth below 2 GHz while every schematic row passes.
     - serious
     - samlux_core is drawn, and its extracted netlist stands in every whole-circuit bench of signoff/samlux.toml. signoff/samlux_core.toml of kind analog holds DRC, LVS and the core's own transimpedance and bandwidth rows.
     - signoff run on both configurations
     - yes
   * - S3
     - With the termination DC-coupled, the follower's DC gain halves, so the step and the offset read across the termination are half of what the specified AC-coupled load shows at the outputs.
     - serious
     - The coupling capacitors sit ahead of the 100 ohm termination. The offset, the step and the span are read as the DC voltage between outp and outn, and the unit current is set for the step window there.
     - dac and trim benches
     - yes

Cases of the review of the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Runs
   * - L1
     - At ss, 1.14 V, 85 C with bcs passives the span was 52 mV and the transimpedance 56.9 dBOhm, because the step followed the chain's DC gain and the gain stage's tail was in triode.
     - fatal
     - slow_hot_bcs is a locked corner. The tail is saturated and mirrored from a low-V_dsat diode, and the unit current stays on the bench's fixed current.
     - dac and trim benches at slow_hot_bcs; make crossings (doc/crossings.rst)
     - yes; span 86.4 mV and transimpedance 66.65 dBOhm there, both met
   * - L2
     - The noise figure took the output noise over the 100 MHz transimpedance without saying so, and the input-referred density read higher.
     - serious
     - The noise bench prints irn_ua, the output noise to 2 GHz over the midband transimpedance with its definition cited, and irn_density_ua, ngspice's input-referred density integrated to 2 GHz, beside it.
     - noise bench at every corner
     - yes
   * - L3
     - The gain stage's tail had 110 mV of V_ds at slow_hot and carried 68% of its mirrored current.
     - serious
     - Every source and sink is judged as V_ds minus its own V_dsat, dark and with 50 uA drawn.
     - floors bench and its row at every corner; the planted fault one_finger_sink_diode, which the floors row catches
     - yes
   * - L4
     - The eye started from a dark operating point, and the far-end coupling settled within the pattern.
     - serious
     - The pattern's 1 ns lead-in sits at its mean photocurrent, where the operating point is taken.
     - eye bench; tests/test_eye.py (the committed pattern's lead-in)
     - yes
   * - L5
     - The decoder returned no bit errors for a flat source with a flat output and for a source stuck at 50 uA.
     - serious
     - samlux.eye fails a run whose source holds one level over the decoded bits or whose output spans less than 5 mV.
     - tests/test_eye.py (flat source and output, stuck source, spans below and above the floor, the command line)
     - yes
   * - L6
     - Start-up settled quickly only because the far end's centre tap went to ground through 30 ohm.
     - serious
     - The centre tap was biased at half the supply through about 1 kOhm, and the far end is now the off-die load, 50 ohm to ground behind each DC block (Q3). Settling is judged on ncgm, nbias, tia_out, ref_out and the differential output.
     - startup bench at every corner
     - yes; the planted start-up fault is caught again by the held-zero case (Q2)
   * - L7
     - Pole placement was claimed, but the loop sat at 77 to 84 degrees, and b1 used the unloaded gain.
     - serious
     - The ac bench prints the TIA's Q from its closed-loop response, each stage's gain and pole, and C_F is placed at the least damped corners.
     - ac bench (tia_q, peaking_db) at every corner
     - yes
   * - L8
     - The replica's margin, the lower one, was judged by no row.
     - minor
     - phase_margin_deg is the lower of the two loops.
     - loop bench
     - yes
   * - L9
     - The loop bench retyped the top level, so a change in circuits/samlux.spice never reached it.
     - minor
     - The loop bench includes a schematic top and an opened TIA that samlux/schematic.py generates from the circuit files, so it differs from them only at the break and in the drawn wiring it adds.
     - tests/test_schematic.py (the generated files are fresh and differ only in the renamed core and the break)
     - yes
   * - L10
     - The line model put air above the TopMetal2 strip and gave 61 ohm.
     - serious (wrong model)
     - The oxide and nitride over the strip are counted by a 2-d field solution, 54.2 ohm and an effective permittivity of 3.51.
     - tests/test_line.py (closed forms for the uncovered strip, a buried strip, the covered line)
     - yes
   * - L11
     - Every deck and the trim script retyped the same fixture.
     - minor
     - benches/lib/fixture.spice holds the supply, bias current, trim pins, DUT and photodiode, and every deck and samlux/trim.py include it.
     - read at review; tests/test_trim.py (the trim deck includes the fixture)
     - yes

The start-up fault of the first cut (S1) went uncaught for a time. With the revised constant-gm core, a copy without the start-up device left its zero-current state at every corner, because the bench's ramped start coupled the core out of it. The held-zero case of the startup bench (Q2) catches it again at every corner, and doc/design_notes.rst, section Start-up device that no corner needs, gives the runs.

Cases of the review of the revised plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Runs
   * - P1
     - A unit current from the constant-gm reference would spread the step 2.3 to 1 over the corners.
     - fatal
     - The unit current is copied from the bench's fixed 100 uA.
     - dac bench at the five corners
     - yes; the unit current now comes from the bench current with no mirror between (Q5), and the step is 5.49 to 7.20 mV, inside the window
   * - P2
     - A constant-gm lift current would put tia_out under the pair's and tail's 0.72 V at slow_cold.
     - serious
     - Resistor lift, tia_out = V_in (1 + R_F / R_lift), 0.77 to 0.84 V dark over the corners.
     - floors bench at every corner, dark and at 50 uA
     - yes
   * - P3
     - C_F placed at slow_cold left slow_hot_bcs at 52 degrees.
     - serious
     - C_F is placed at the least damped of the five corners, and every corner is checked.
     - loop and ac benches at slow_hot_bcs
     - yes; 60.3 degrees and 0.87 dB there
   * - P4
     - The budget's gains summed 1 dB high, and a flat 2.6 GHz TIA with later poles at 5 and 6 GHz gives 2.17 GHz.
     - serious
     - The ac bench prints each block's measured gain and pole, and doc/design_notes.rst works the chain from them.
     - ac bench at every corner
     - yes
   * - P5
     - Measuring a later PRBS period instead of starting settled would cost about 21 CPU minutes a run.
     - minor
     - Operating point at the pattern's mean photocurrent.
     - CI wall time
     - yes

Cases of the review of the chain as drawn and extracted
-------------------------------------------------------

The landed chain, with its core drawn and extracted, was read again as netlists, benches and waveforms, and its benches were rerun at single corners and at the crossing fast_hot_low (Q and X rows). The figures in the last column are from this revision's signoff run unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Runs
   * - Q1
     - The second and third cells' complementary halves were 0.5 um devices that carried under 8 uA at typ, so the cells were common-source stages into diodes and the TIA was not inverter-based, while the README called them inverter cells.
     - serious
     - The dead halves are removed (attempt 27 of the input stage in doc/design_notes.rst). The README, the datasheet and circuits/tia.spice describe the TIA as it is, and the departure from the specification's inverter-based TIA is listed in signoff/pending with the inverter-input attempts' best figures.
     - ac and eye benches at typ and slow_cold before and after the removal; the listed item tia_inverter_departure
     - yes; 67.60 to 67.58 dBOhm and 1.91 to 1.89 GHz at typ, 62.4 to 62.5 mV of eye at slow_cold (signoff sim, ac and eye)
   * - Q2
     - The startup row could not fail: the bench's all-zero start under a supply ramp coupled the constant-gm core out of its zero-current state, so a copy without the start-up device passed. The start-up device never turned off and raised the core current by 3.3 to 6.4%.
     - serious
     - The startup bench has a held-zero case (supply and bias current up, the core's diode held at zero, then released). The start-up is a switch that a sense of the core current turns off, and the bench prints its current in the live state.
     - startup bench at every corner with the planted fault no_startup_device
     - yes; caught at every corner, startup_current_na 0.00004 to 0.087 nA live
   * - Q3
     - The slow_cold eye passed only on a 1 nF on-die far-end coupling, an 816 by 816 um cap_cmim a side, and its '1' level was compressed.
     - serious
     - The far end is stated as the load that Samlux is specified into, an off-die AC-coupled 100 ohm load (1 nF DC blocks ahead of 50 ohm inputs with 50 fF), and is modelled as ideal off-die parts. The datasheet gives the eye at slow_cold against the coupling. The constant-gm resistors were shortened by 5% for eye margin, and the compression's cost is given in doc/design_notes.rst, section Eye margin at slow_cold.
     - eye bench at every corner; make coupling (eye at slow_cold with 100 pF, 300 pF and 1 nF)
     - yes; 63.6 mV at slow_cold with 1 nF, 61.8 mV with 300 pF and 56.3 mV with 100 pF (make coupling); the project's 10% aim on the eye is listed in signoff/pending
   * - Q4
     - The loop bench's typed wiring matched the main TIA only and tied the node-to-node couplings to ground, nothing checked it against a new extraction, and the replica's input carried 11 fF more than the main input, which unbalanced the pair against the supply (-9.3 dB at 1 GHz at slow_cold).
     - serious
     - ``make schematic`` writes the opened TIAs from the drawn core's extraction, each TIA with its own wiring and couplings, and ``make wiring-check``, part of ``make test``, fails when a node's total has moved more than 5%. The replica's capacitor is 9.825 um square, so that both inputs carry 159.5 fF. A supply bench of the project's own gives the rejection at every corner in the datasheet.
     - tests/test_schematic.py; make wiring-check; the supply bench (make supply) at every corner
     - yes; supply rejection -18.1 dB at worst at slow_cold, -25.4 dB at typ (make supply)
   * - Q5
     - The trim unit current followed the corners (858.9 nA at fast_cold, 766.4 nA at slow_hot_bcs), because the mirror chain ran at unequal V_ds, and the fast_cold residual held only for the 20 seeds.
     - serious
     - The unit cells copy the bench current straight from 128 fingers of the unit's own device, with no mirror between. The dac bench prints the unit current, the DNL and half the largest step plus the DNL, and the project's row trim_residual_bound holds that bound to 4 mV at every corner.
     - dac and trim benches at the five corners; the row trim_residual_bound
     - yes; unit current 785.4 to 803.0 nA, span 86.4 mV or more, bound 3.76 mV at worst (fast_cold)
   * - Q6
     - circuits/trim_unit.spice said that the steering pair passes 1.25 uA, where the unit carried 0.77 to 0.86 uA.
     - minor
     - The comment gives the unit current that the dac bench prints.
     - the comment compared with the dac bench's unit_current_na at the five corners
     - yes
   * - Q7
     - With 50 uA drawn, the third cell's xmp3 was 97 mV into triode at slow_cold, and the cascode xmc1 was 82 mV under V_dsat at typ in the dark. The floors row judged neither.
     - serious
     - The floors bench prints both margins, dark and lit, beside the sources and sinks that its row judges. They are not resized: a lift lowered to hold xmp3 saturated costs bandwidth, and the row does not judge them, because they compress the '1' level rather than break the bias. The eye row judges the '1' level, and doc/design_notes.rst gives the compression's cost in eye. The case is listed in signoff/pending.
     - floors bench at the five corners (signal_third_cell_mv, signal_cascode_mv); eye bench
     - yes; printed, xmp3 100.3 mV into triode at slow_cold with 50 uA drawn, xmc1 168.3 mV under V_dsat at fast_cold in the dark; listed
   * - X1
     - At the crossing fast_hot_low (ff, 1.14 V, 85 C, wcs passives) the chain reached 1.30 GHz, under every locked corner, because the trim DAC's on-switches hung 47.5 fF on the input and the cascode xmc1 sat deep in triode.
     - serious
     - Each DAC line reaches its TIA input through an rppd lead of 0.5 by 14 um, which takes the DAC's switches and tails off the input. The cascode's triode at that crossing stays, because node a cannot hold two saturated devices at that corner's current and load. The crossing is listed in signoff/pending with its figures.
     - make crossings (doc/crossings.rst), with the eye and function benches added to it
     - yes; 1.59 GHz at fast_hot_low (make crossings), under the worst locked corner (1.83 GHz at slow_hot); listed
   * - X2
     - .ci/run installed the pinned packages with pip into the first python3 on PATH, which a system python3 refuses, and ``make`` alone installed nothing.
     - serious
     - ``make`` and ``make test`` build a virtual environment under build/ from requirements.txt on first use, and .ci/run calls ``make test``.
     - .ci/run on a clean clone with an empty HOME and only the system's PATH
     - yes
   * - X3
     - On a fresh clone ``make`` simulated before the drawn core's GDS existed and stopped.
     - serious
     - Every make target builds what it simulates first (the venv and the GDS).
     - ``make`` on a fresh clone with an empty HOME
     - yes

Cases of the review of the chain after the third review's repairs
------------------------------------------------------------------

The chain with its core drawn was read again as netlists and waveforms, its benches were rerun at single corners on copies with one change each, and CI was run on a clean clone (R and X rows of this section; the R rows of the first review above are other cases). The figures in the last column are from this revision's signoff run unless another run is named.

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
     - 20 mV peak to peak of 150 MHz ripple on vdd closes the slow_cold eye by about 4 mV (58.8 against 55.1 mV with the leaves extracted, before the repairs of this section, signoff sim eye and eye_ripple). On a '1' the pair is nearly fully steered, so the TIAs' common-mode ripple and the ripple on the tail's bias become a differential signal, and the datasheet gave the rejection dark only.
     - serious
     - The supply bench has a lit case (50 uA drawn), the rows supply_rejection_dark and supply_rejection_lit hold both at -10.5 dB or better at every corner, and the eye under 20 mV peak to peak of 150 MHz ripple is the row eye_ripple. Five attempts at lowering the conversion are recorded in doc/design_notes.rst (Supply ripple on a '1'); none lowered the worst lit figure by more than 0.6 dB, so the paths stay, and the eye under ripple, 1.3 mV short at slow_cold on the extracted leaves, is listed with its attempts.
     - supply bench dark and lit, and the eye_ripple bench, at the five corners; the datasheet's supply table and curves
     - yes; lit -10.96 dB at worst (slow_hot_bcs), dark -18.44 dB (slow_cold); eye under ripple 58.7 mV at slow_cold and 66.0 mV or more elsewhere, listed
   * - R2
     - The unit current follows the bench current exactly, so the trim step does too, and no tolerance of the bench current was stated. The span and the residual bound sit within about 8% of their limits at 100 uA (signoff run, dac).
     - serious
     - The static trim is specified for 100 uA +-5% in the ports tables of the README and the datasheet. The dac bench reads every code again at 95 and 105 uA, and the rows trim_span_95ua and trim_residual_bound_105ua hold the span at 80 mV and half the largest step plus the DNL at 4 mV there.
     - dac bench at the five corners; tests/test_trim.py (the tolerance ends parsed apart from the nominal codes, a missing code at 105 uA fails)
     - yes; span at 95 uA 82.3 mV at worst (slow_hot_bcs), bound at 105 uA 3.95 mV at worst (slow_cold)
   * - R3
     - circuits/bias.spice held an ideal 0 V source as a current monitor, which no IP block may hold and which LVS of the drawn bias would refuse.
     - minor
     - Removed. The startup bench judges the nodes, and the bias block's own bench judges its held-zero start on ncgm and nbias.
     - LVS of the drawn bias (signoff/bias.toml); startup and bias_startup benches
     - yes; bias LVS 16 devices and 4 ports; bias_startup 11.4 to 20.9 ns, startup 105.7 to 179.5 ns; the missing start-up caught by bias_startup
   * - R4
     - The gain stage's outputs carried an estimated 8 fF each, on the net that sets the eye's margin. The drawn leaf's extraction gives 26.6 fF, and the slow_cold eye fell from 63.6 mV (signoff run of the revision before) to 58.8 mV (signoff sim, eye, extracted leaves).
     - serious
     - The gain stage and both followers are drawn as the leaf samlux_output, whose extracted netlist stands in every whole-circuit bench. Its extraction gives 26.6 fF on each output, and the eye at slow_cold and the TIA's peaking at slow_hot_bcs were won back with a lower lift and a larger C_F (doc/design_notes.rst, Eye and peaking with the leaves extracted).
     - eye and ac benches at the five corners with the extracted leaves; signoff/samlux_output.toml with DRC, LVS and the output_bandwidth row
     - yes; gp and gn 26.6 fF each; eye 61.9 mV at slow_cold, peaking 0.83 dB at slow_hot_bcs and 0.92 dB at the crossing slow_cold_bcs; output_bandwidth 1.87 to 2.47 GHz against its 3.4 GHz share, listed
   * - R5
     - The 128-finger trim reference sat in the undrawn bias block, away from the DAC's unit array, so a ground difference between them moved the unit current.
     - minor
     - The reference is its own subcircuit inside samlux_core, drawn as 128 fingers in tiers beside the unit array, four under each unit slot, on the array's nbias line and ground.
     - dac bench with the extracted core at the five corners; LVS of the core
     - yes; core LVS 179 devices; unit current 785.4 to 803.3 nA, DNL 0.45 mV at worst (slow_cold)
   * - X4
     - The README's one-bench command failed on a fresh clone for the Python benches, because their commands call the first python3 on PATH while the pinned packages live in build/venv.
     - serious
     - ``make bench BENCH=NAME CORNER=CORNER`` builds the venv and the leaves' GDS and runs ``signoff sim`` with build/venv/bin first on PATH; the README names it.
     - ``make bench BENCH=model`` on a fresh clone with only the system python3 on PATH
     - yes; ``make bench BENCH=model`` on a fresh clone with an empty HOME and PATH of /usr/local/bin:/usr/bin:/bin (system python3) printed model_agreement met at typ, on the revision before the last C_F change
   * - X5
     - The bandwidth row's out_of_reach entries were prose, which signoff reads as names of record files, and the pending row called that a fault of signoff.
     - minor
     - The three attempt groups are kept as records of their own under doc/attempts/, which the locked row names, and the pending row is corrected.
     - signoff run: the bandwidth row reads as out of reach
     - yes; the row is reported unmet and recorded as out of reach
   * - X6
     - The documents gave neither the trim search's last comparison nor the eye stimulus's '0' level, which the offset and eye rows depend on.
     - minor
     - Both stated in the README and datasheet.
     - none; the text alone changed
     - no run
