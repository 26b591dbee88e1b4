# Samlux

Samlux is a trimmed, pseudo-differential shunt-feedback transimpedance front end for a short-reach optical receiver on IHP SG13G2. Photocurrent from a 150 fF photodiode enters a shunt-feedback TIA, and an identical replica TIA, loaded with a capacitor that matches the photodiode and the drawn input's wiring, gives the reference. One resistively loaded differential stage amplifies the difference, and two NMOS source followers drive two on-die 50 ohm lines. A 5-bit current-steering DAC between the two TIA inputs trims the output offset. The circuit runs from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C) and takes a bias current of 100 uA +-5% from the bench, which enters the DAC's trim reference in the core. Its eye is specified with 20 mV peak to peak of 150 MHz ripple on vdd as well as with a quiet supply.

```
 iin --+--> tia (main) ----------- tia_out --+
       |       ^                             +--> gain_stage --> buffer --> outp --> line --+
    trim_dac (trim4..trim0, nbias)           |                                              +--> off-die: 1 nF DC blocks, 2 x 50 ohm
       |       v                             +--> gain_stage --> buffer --> outn --> line --+
       +--> tia (replica, matched cap) - ref_out
 ibias --> trim reference in the core (nbias for the DAC), and bias: constant-gm core and low-V_dsat diode (ncgm) for the gain stage and followers
```

Each TIA is a three-stage amplifier inside one feedback loop: a cascoded NMOS common-source input stage into an rppd load, then two common-source cells into diode loads, an NMOS into a PMOS diode and a PMOS into an NMOS diode. The rppd feedback resistor R_F and the cap_cmim feedback capacitor C_F are placed together with the amplifier's gain and poles against the photodiode's capacitance, and a second rppd from the input to ground lifts the output to a ratio of the two resistors above the input, where the gain stage's pair and saturated tail need it. The specification asks for an inverter-based TIA. Samlux departs from it, because at ss, 1.14 V and -40 C an inverter's two thresholds leave it about 0.1 V of overdrive and a quarter of its typical current, while an NMOS stage needs one threshold; the best inverter-input chain reached 1.16 to 1.55 GHz over the corners. The departure is listed in signoff/pending, and doc/attempts/bandwidth_inverter_input.rst gives the inverter attempts' figures. circuits/tia.spice states the pole placement. Each DAC line reaches its TIA input through an rppd lead, which keeps the DAC's switches and tails off the input node.

Samlux is specified into an off-die AC-coupled 100 ohm load at the far end of its lines: a 1 nF DC block on each line ahead of a 50 ohm input to ground with 50 fF of input capacitance, as a receiver or an instrument with DC blocks presents it. The benches model these parts as ideal off-die elements (benches/lib/far_end.spice). A smaller coupling droops more over a PRBS7 run and closes the eye; doc/datasheet.rst gives the eye at slow_cold against the coupling.

The front end is drawn as three leaves, each by a short klayout.db script under layout/ with the kit's PCells and its sizes read from circuits/, and each checked by the kit's DRC deck and by Magic and netgen with a configuration of its own in signoff/:

| Leaf | Contents | Size | Row on the leaf alone |
|---|---|---|---|
| samlux_core | main and replica TIA, the replica's input capacitor, the DAC leads, the trim DAC and its reference, whose 128 fingers lie in tiers beside the unit array and share its nbias line and ground | 97.2 x 268.4 um | the TIA's transimpedance and bandwidth at tia_out |
| samlux_output | gain stage (pair interdigitated with dummies, loads split and interleaved), both followers beside their sinks with their series rppd, the two sides mirrored | 92.0 x 53.3 um | bandwidth from its input into the lines, gain printed beside it |
| bias | constant-gm core (xm1 among the four xm2 in one row with dummies), PMOS mirror, start-up and low-V_dsat diode | 36.0 x 38.2 um | held-zero start-up |

Every whole-circuit bench simulates the three extracted netlists. The wiring between the leaves is not drawn yet, so circuits/samlux.spice carries it as estimated capacitors sized from this floorplan at about 0.15 fF per um of route: 15 fF on tia_out and on ref_out, 2 fF on ncgm, and 2 fF on outp and on outn.

```
                 +----------+
                 |   bias   |   5 um above the output leaf, ncgm facing its strap
       +---------+--ncgm----+---------+
 outn <| samlux_output (turned over)  |> outp    the lines start at the leaf's sides
       +------inp------------inn------+
               |              |      99 um of route each, past the feedback passives
       +-------|--------------|-------+
       |    tia_out        ref_out    |
       |  main TIA    |   replica TIA |
       |  samlux_core                 |
       |  trim DAC with its reference |
       +------------------------------+
```

![the three drawn leaves, samlux_core, samlux_output and bias](doc/layout.png)

## Results

Figures are from `signoff run` on this revision (make signoff), on each configuration in signoff/. In the whole-circuit benches the three drawn leaves are their extracted netlists, and the wiring between them is the floorplan's estimate. The loop and floors benches probe devices by name, which the flat extracted netlists do not keep, so they run on the leaves' schematics, the loop with the core's drawn wiring taken from the extraction. The worst corner of each row is given, and the margin is the distance of the worst figure from the limit, as a share of the limit. A pending row is listed, with its reason, in signoff/pending.

| Row | Limit | Worst | At | Source | Margin | Status |
|---|---|---|---|---|---|---|
| function_typ, bit errors | 0 | 0 | typ | extracted leaves | - | met |
| function, bit errors | 0 | 0 | every corner | extracted leaves | - | met |
| eye height, PRBS7 from 0 to 50 uA | at least 60 mV | 61.9 mV | slow_cold | extracted leaves | 3.1% | met; the project's aim of 10% is listed |
| transimpedance | at least 66 dBOhm | 66.50 dBOhm | slow_cold | extracted leaves | 0.50 dB | met |
| bandwidth | at least 2 GHz | 1.61 GHz | slow_hot | extracted leaves | -20% | out of reach on three recorded attempt groups, listed; met at fast_cold (2.06) |
| TIA peaking | at most 1 dB | 0.83 dB | slow_hot_bcs | extracted leaves | 0.17 dB | met |
| loop phase margin | at least 55 deg | 59.0 deg | fast_cold | leaf schematics, core's drawn wiring | 7.3% | met; the project's aim of 10% is listed |
| input-referred noise to 2 GHz | at most 0.6 uA | 0.299 uA | slow_hot_bcs | extracted leaves | 50% | met |
| offset after trim, 20 samples | at most 4 mV | 3.63 mV | fast_cold | extracted leaves | 9.3% | met; the project's aim of 10% is listed |
| offset before trim, 20 samples | printed | 12.6 mV | fast_cold | extracted leaves | - | stretch, no limit |
| trim span | at least 80 mV | 86.5 mV | slow_hot_bcs | extracted leaves | 8.1% | met |
| trim residual bound, half the largest step plus the DNL (the project's own row) | at most 4 mV | 3.73 mV | fast_cold | extracted leaves | 6.8% | met |
| trim span at a 95 uA bench current (own row) | at least 80 mV | 82.3 mV | slow_hot_bcs | extracted leaves | 2.9% | met |
| trim residual bound at a 105 uA bench current (own row) | at most 4 mV | 3.95 mV | slow_cold | extracted leaves | 1.2% | met |
| S22, 1 MHz to 2 GHz | at most -10 dB | -11.90 dB | fast_cold | extracted leaves | 1.90 dB | met |
| supply power | at most 35 mW | 15.8 mW | typ | extracted leaves | 55% | met |
| start-up settling | at most 500 ns | 179.5 ns | slow_hot | extracted leaves | 64% | met |
| floors, V_ds minus V_dsat (own row) | at least 0 mV | 17.5 mV | slow_hot_bcs, 50 uA drawn | leaf schematics | 17.5 mV | met |
| eye under 20 mV pp of 150 MHz ripple on vdd (own row) | at least 60 mV | 58.7 mV | slow_cold | extracted leaves | -2.3% | missed at slow_cold only, listed |
| supply rejection, dark, 10 MHz to 2 GHz (own row) | at most -10.5 dB | -18.44 dB | slow_cold | extracted leaves | 7.9 dB | met |
| supply rejection, 50 uA drawn, 10 MHz to 2 GHz (own row) | at most -10.5 dB | -10.96 dB | slow_hot_bcs | extracted leaves | 0.46 dB | met |
| model against transistors, TZ x BW | at most 10% | 7.72% | fast_cold | model against extracted leaves | 23% | met |
| bandwidth stretch | at least 3 GHz | 1.61 GHz | slow_hot | extracted leaves | - | stretch, missed |
| noise stretch | at most 0.35 uA | 0.299 uA | slow_hot_bcs | extracted leaves | 15% | stretch, met |

The calibration logic's five rows (loop_logic, loop_reset, loop_routed_violations, loop_setup_slack, loop_hold_slack) belong to the automatic offset-cancellation mode, which is not built yet, and are listed as such.

Each leaf passes DRC in the kit's deck and LVS on its own configuration, and its own row is judged on its extracted netlist alone:

| Leaf | LVS | Row | Limit | Figures, typ / slow_hot / slow_cold / fast_cold / slow_hot_bcs | Status |
|---|---|---|---|---|---|
| samlux_core | 179 devices, 11 ports | core_transimpedance at tia_out | at least 64.5 dBOhm | 65.94 / 66.70 / 66.76 / 65.10 / 64.88 | met |
| samlux_core | | core_bandwidth at tia_out | at least 2.45 GHz | 2.45 / 2.13 / 2.43 / 2.77 / 2.43 | missed at slow_hot, slow_cold and slow_hot_bcs, listed |
| samlux_output | 11 devices, 7 ports | output_bandwidth into the lines | at least 3.4 GHz | 2.23 / 2.03 / 1.87 / 2.46 / 2.47 (gain 2.3 / 0.9 / -0.3 / 3.9 / 1.8 dB) | missed at every corner, listed |
| bias | 16 devices, 4 ports | bias_startup, held-zero start | at most 500 ns | 15.8 / 20.9 / 16.1 / 11.4 / 18.9 | met |

layout/rules.py finds no LU.b or wide-metal spacing violation on any leaf (make layout-rules).

Five planted faults are run by signoff, and each is caught: swapped gain stage drains, patched in the circuit and the output leaf's script alike (by function_typ), a one-finger low-V_dsat diode in the bias block (by floors), the feedback capacitor drawn at half its length (by peaking), the constant-gm reference without its start-up (by the bias block's own bias_startup row, whose held-zero start holds the core at zero current and then releases it) and swapped steering drains in the DAC layout (by LVS). Each drawn leaf's fault is drawn again from its patched files, so it reaches the extracted netlist that its row simulates.

At the crossings that no locked corner covers, doc/crossings.rst gives every row and each leaf's own row (make crossings, outside CI). signoff/pending lists what misses there with its figures.

## Error model and datasheet

samlux/model.py is the chain as equations: the TIA's closed loop from its open-loop gain, poles and right-half-plane zero, R_F, C_F and C_T, with the trim DAC's side of the input behind its rppd lead, the replica's output pulled by the gain stage's tail, the gain stage's gain and poles, the buffers' gain and output impedance, the line as a distributed RLC and the far end's coupling and termination, the noise of each source with both TIAs counted, and the trim step, span and residual. The model bench (samlux/blocks.py) simulates each block on its own at the corner through the sign-off netlist, fits the parameters, and simulates the whole chain to compare the transimpedance-bandwidth product, which the model_agreement row holds to 10%. It meets it at 4.0 to 7.7% over the five corners, with the midband transimpedance within 0.09 dB of the ac bench's and the input noise within 2.0% (signoff run, model and ac). The model's blocks come from the extracted leaves, except the buffers alone, which sit inside the drawn output leaf and are taken from their schematic.

doc/datasheet.rst is the reference manual: every row of the specification at each corner with its source and run, the model's parameters, the error budget (offset before and after trim, noise by source, ISI and noise closure of the eye, gain error), the long PRBS7 and PRBS15 eyes, the supply rejection dark and lit, the eye against the far end's coupling, and the curves. It is written by `make datasheet` from the last `make signoff`, `make long-eyes` and `make coupling`.

doc/design_review.rst keeps each fault found in review, the fix taken and the run or test that covers it. doc/design_notes.rst records every attempt at the missed rows with its figures, and doc/attempts/ keeps the three attempt groups at the bandwidth row, each with the analysis of its limit. The pytest suite carries one listed miss, a strict xfail of the trim search on a synthetic DAC with a weak MSB, listed in signoff/pending.

![eye at typical](doc/eye_typ.png)

## Use

```
make                         # the eye at the typical corner, and doc/eye_typ.png
make bench BENCH=eye         # one bench at one corner (CORNER=typ unless given, CONFIG=signoff/samlux.toml)
make test                    # pytest, the layout rules, the wiring check, then signoff run on every configuration in signoff/
```

Every target first builds what it needs: a virtual environment in build/venv from requirements.txt, and the drawn leaves' GDS where a bench simulates them. `make bench` runs `signoff sim` with build/venv/bin first on PATH, so the Python benches (model, trim, dac, eye, function) find their packages on a fresh clone; `make bench BENCH=model CORNER=slow_hot` is one example, and `make bench CONFIG=signoff/bias.toml BENCH=bias_startup` runs a leaf's own bench.

| Target | What it makes |
|---|---|
| `make venv` | build/venv with the packages pinned in requirements.txt |
| `make gds` | build/gds/samlux_core.gds, samlux_output.gds and bias.gds from their scripts in layout/ (never committed) |
| `make signoff` | `signoff run` on every configuration in signoff/, reports under build/signoff |
| `make layout-rules` | LU.b and the wide-metal spacing rules measured on every drawn leaf by layout/rules.py |
| `make layout-png` | doc/layout.png, the three leaves side by side |
| `make schematic` | benches/lib/samlux_schematic.spice and benches/lib/tia_open.spice, the schematic top with every leaf's schematic under a name of its own and the opened TIAs that the floors and loop benches take, with each TIA's wiring and couplings from the drawn core's extraction |
| `make wiring-check` | fails when a node's wiring in the committed benches/lib/tia_open.spice is more than 5% off the drawn core's extraction |
| `make crossings` | every row, the eye and the function bench at the two crossings that no locked corner covers, into doc/crossings.rst (outside CI) |
| `make long-eyes` | the model bench at the five corners, then PRBS7 and PRBS15 eyes of at least 32,768 bits with seeded noise, into build/long_eyes/long_eyes.json (outside CI) |
| `make coupling` | the eye at slow_cold with 100 pF, 300 pF and 1 nF of far-end coupling, into build/coupling/coupling.json (outside CI) |
| `make datasheet` | doc/datasheet.rst and its curves, from build/signoff, build/long_eyes and build/coupling |
| `make devices` | the sg13_lv sweep behind doc/devices.csv and doc/devices.png |
| `make line`, `make prbs` | the generated benches/lib/line.spice and benches/lib/prbs7.spice |

The project needs ngspice 45, KLayout, Magic and netgen with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), Python 3 with its venv module, the sign-off command `signoff`, and the Python packages pinned in requirements.txt, which make installs into build/venv. Every package that the specification names is served, so none is replaced. `signoff run` ends in one verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The trim code is set on pins and nothing digital acts during a run, so the project has no logic, and no RTL, reset test or place-and-route flow is built.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: tia (with tia_amplifier and tia_feedback), trim_dac (with trim_unit), trim_reference, samlux_core, gain_stage, buffer, samlux_output, bias, samlux |
| layout/ | samlux_core.py, samlux_output.py and bias.py (one script a drawn leaf), drawing.py (the placement, via, tie and writing helpers that they share), rules.py (LU.b and wide-metal spacing), picture.py |
| benches/ | ngspice decks: function, eye, eye_ripple, ac, loop, noise, floors, s22, startup, supply, and each leaf's own bench (core_ac, output_ac, bias_startup); the model bench writes its own block decks |
| benches/lib/ | the shared fixture, photodiode, line (generated), off-die far end, output load, supply source, PRBS7 source (generated), the schematic top and opened TIAs (generated), trim pins for core_ac |
| samlux/ | the error model (model.py) and its block runs (blocks.py), the long eyes, the datasheet generator, line, PRBS and schematic generators, eye measurement, trim search and DAC figures (the dac and trim benches), the crossings and coupling runs, device sweep, plots |
| signoff/ | the locked limits, the whole circuit's configuration, one configuration for each drawn leaf and the pending list |
| crossings/ | the configurations of the crossings run, the whole circuit's and each leaf's |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet (generated from doc/datasheet.in.rst), design review, design notes, the bandwidth row's three attempt records (doc/attempts/), crossings, device table and plots |

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | main TIA input, photocurrent drawn out of the pin (photodiode cathode on iin) |
| outp, outn | output | follower outputs to the lines |
| trim4 ... trim0 | input | trim code, CMOS levels, trim4 is the MSB; a higher code raises outp - outn; found by a binary search on the sign, then the nearer to zero of the last code and the one above it |
| ibias | input | 100 uA +-5% into the pin from the bench; the static trim's span and residual bound are held at 95 and 105 uA |
| vdd, vss | supply | 1.2 V and ground |
