# Samlux

Samlux is a trimmed, pseudo-differential shunt-feedback transimpedance front end for a short-reach optical receiver on IHP SG13G2. Photocurrent from a 150 fF photodiode enters a shunt-feedback TIA, and an identical replica TIA, loaded with a matching 150 fF capacitor, gives the reference. One resistively loaded differential stage amplifies the difference, and two NMOS source followers drive two on-die 50 ohm lines into an AC-coupled 100 ohm termination. A 5-bit current-steering DAC between the two TIA inputs trims the output offset. The circuit runs from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C) and takes a 100 uA bias current from the bench.

```
 iin --+--> tia (main) ----------- tia_out --+
       |       ^                             +--> gain_stage --> buffer --> outp --> line --+
    trim_dac (trim4..trim0, nbias)           |                                              +--> AC coupling, 2 x 50 ohm, receiver
       |       v                             +--> gain_stage --> buffer --> outn --> line --+
       +--> tia (replica, 150 fF) -- ref_out-+
 ibias --> bias: nbias for the DAC, constant-gm core and low-V_dsat diode (ncgm) for the gain stage and followers
```

Each TIA is a three-stage amplifier inside one feedback loop: a cascoded NMOS common-source input stage into an rppd load, then two inverter cells loaded by diode-connected inverters. The rppd feedback resistor R_F and the cap_cmim feedback capacitor C_F are placed together with the amplifier's gain and poles against the photodiode's capacitance, and a second rppd from the input to ground lifts the output to a ratio of the two resistors above the input, where the gain stage's pair and saturated tail need it. The input stage departs from an inverter, because at ss, 1.14 V and -40 C an inverter's two thresholds leave it about 0.1 V of overdrive and a quarter of its typical current, while an NMOS stage needs one threshold. doc/design_notes.rst gives the figures of both. circuits/tia.spice states the pole placement.

samlux_core, the two TIAs and the trim DAC, is drawn by layout/samlux_core.py (klayout.db with the kit's PCells, sizes read from circuits/), checked by the kit's DRC deck and by Magic and netgen, and its extracted netlist stands in every whole-circuit bench.

![samlux_core as drawn](doc/layout.png)

## Results

Figures are from `signoff run` on this revision, on each configuration in signoff/. In the whole-circuit benches the core is its extracted netlist and the blocks outside it (gain stage, buffers, bias) are schematics, which is the netlist that signoff judges. The loop and floors benches probe inside the core, which its flat extracted netlist does not allow, so they run on the core's schematic, the loop with the drawn wiring added. The worst corner of each row is given. A pending row is listed, with its reason, in signoff/pending.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| function_typ, bit errors | 0 | 0 | typ | extracted core | met |
| function, bit errors | 0 | 0 | every corner | extracted core | met |
| eye height | at least 60 mV | 62.4 mV | slow_cold | extracted core | met |
| transimpedance | at least 66 dBOhm | 64.7 dBOhm | slow_hot_bcs | extracted core | pending, met at the other four corners |
| bandwidth | at least 2 GHz | 1.69 GHz | slow_hot | extracted core | pending, met at fast_cold only |
| TIA peaking | at most 1 dB | 0.81 dB | slow_hot_bcs | extracted core | met |
| loop phase margin | at least 55 deg | 57.8 deg | fast_cold | core schematic, drawn wiring | met |
| input-referred noise to 2 GHz | at most 0.6 uA | 0.334 uA | slow_hot_bcs | extracted core | met |
| offset after trim, 20 samples | at most 4 mV | 3.97 mV | fast_cold | extracted core | met |
| offset before trim, 20 samples | printed | 15.0 mV | fast_cold | extracted core | stretch, no limit |
| trim span | at least 80 mV | 79.3 mV | slow_hot_bcs | extracted core | pending, met at the other four corners |
| S22, 1 MHz to 2 GHz | at most -10 dB | -13.6 dB | slow_cold | extracted core | met |
| supply power | at most 35 mW | 15.6 mW | typ | extracted core | met |
| start-up settling | at most 500 ns | 268 ns | slow_hot | extracted core | met |
| floors, V_ds minus V_dsat (the project's own row) | at least 0 mV | 9.1 mV | slow_hot_bcs, 50 uA drawn | core schematic | met |
| model against transistors, TZ x BW | at most 10% | 5.44% | fast_cold | model against extracted core | met |
| bandwidth stretch | at least 3 GHz | 1.69 GHz | slow_hot | extracted core | stretch, missed |
| noise stretch | at most 0.35 uA | 0.334 uA | slow_hot_bcs | extracted core | stretch, met |

The core alone (signoff/samlux_core.toml, extracted) passes DRC in the kit's deck and LVS, and its TIA gives 64.8 to 66.7 dBOhm and 2.09 to 2.57 GHz at tia_out against 134 fF of gain stage input. The core's bandwidth row, the project's own 2.45 GHz share of the chain budget, is pending and met at fast_cold only. layout/rules.py finds no LU.b or wide-metal spacing violation on the drawn core.

Four planted faults are run by signoff: swapped gain stage drains (caught by function_typ), a one-finger low-V_dsat diode in the bias block (caught by floors), the feedback capacitor drawn at half its length (caught by peaking, and read by the model as a C_F of about half) and swapped steering drains in the DAC layout (caught by LVS). A fifth, the constant-gm reference without its start-up device, is not caught, because the revised reference leaves its zero-current state on its own leakage at every corner, and it stays as a listed miss.

## Error model and datasheet

samlux/model.py is the chain as equations: the TIA's closed loop from its open-loop gain, poles and right-half-plane zero, R_F, C_F and C_T, the replica's output pulled by the gain stage's tail, the gain stage's gain and poles, the buffers' gain and output impedance, the line as a distributed RLC and the far end's coupling and termination, the noise of each source with both TIAs counted, and the trim step, span and residual. The model bench (samlux/blocks.py) simulates each block on its own at the corner through the sign-off netlist, fits the parameters, and simulates the whole chain to compare the transimpedance-bandwidth product, which the model_agreement row holds to 10%. It meets it at 2.3 to 5.4% over the five corners, with the midband transimpedance within 0.11 dB and the input noise within 3.1% (signoff run, model).

doc/datasheet.rst is the reference manual: every row of the specification at each corner with its source and run, the model's parameters, the error budget (offset before and after trim, noise by source, ISI and noise closure of the eye, gain error), the long PRBS7 and PRBS15 eyes, and the curves. It is written by `make datasheet` from the last `signoff run` and `make long-eyes`.

doc/design_notes.rst records every attempt at the missed rows with its figures and the analysis of the bandwidth limit. doc/crossings.rst gives every row at the two crossings outside the locked corners (make crossings, outside CI). The pytest suite carries one listed miss, a strict xfail of the trim search on a synthetic DAC with a weak MSB, listed in signoff/pending.

![eye at typical](doc/eye_typ.png)

## Use

```
make          # the eye at the typical corner, and doc/eye_typ.png
make test     # pytest, the layout rules, then signoff run on every configuration in signoff/
```

| Target | What it makes |
|---|---|
| `make gds` | build/gds/samlux_core.gds from layout/samlux_core.py (never committed) |
| `make layout-rules` | LU.b and the wide-metal spacing rules measured on the drawn core by layout/rules.py |
| `make layout-png` | doc/layout.png |
| `make crossings` | every row at the two crossings that no locked corner covers, into doc/crossings.rst (outside CI) |
| `make long-eyes` | the model bench at the five corners, then PRBS7 and PRBS15 eyes of at least 32,768 bits with seeded noise, into build/long_eyes/long_eyes.json (outside CI) |
| `make datasheet` | doc/datasheet.rst and its curves, from build/signoff and build/long_eyes (run `make signoff` and `make long-eyes` first) |
| `make devices` | the sg13_lv sweep behind doc/devices.csv and doc/devices.png |
| `make line`, `make prbs` | the generated benches/lib/line.spice and benches/lib/prbs7.spice |

`python3 -m samlux.schematic` writes benches/lib/samlux_schematic.spice and benches/lib/tia_open.spice, the schematic top and the opened TIA that the floors and loop benches take, because the extracted core is flat. While a block is being changed, `signoff sim signoff/samlux.toml BENCH --corner typ` runs one bench at one corner.

The project needs ngspice 45, KLayout, Magic and netgen with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), the sign-off command `signoff`, and the Python packages pinned in requirements.txt. Every package that the specification names is served, so none is replaced. `signoff run` ends in one verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The trim code is set on pins and nothing digital acts during a run, so the project has no logic, and no RTL, reset test or place-and-route flow is built.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: tia (with tia_amplifier and tia_feedback), trim_dac (with trim_unit), samlux_core, gain_stage, buffer, bias, samlux |
| layout/ | samlux_core.py (the drawn core), rules.py (LU.b and wide-metal spacing), picture.py |
| benches/ | ngspice decks: function, eye, ac, loop, noise, floors, s22, startup, and core_ac for the core alone; the model bench writes its own block decks |
| benches/lib/ | the shared fixture, photodiode, line (generated), far end, output load, PRBS7 source (generated), the schematic top and opened TIA (generated), trim pins for core_ac |
| samlux/ | the error model (model.py) and its block runs (blocks.py), the long eyes, the datasheet generator, line, PRBS and schematic generators, eye measurement, trim search and DAC figures (the dac and trim benches), the crossings run, device sweep, plots |
| signoff/ | the locked limits, the whole circuit's configuration, the drawn core's configuration and the pending list |
| crossings/ | the configuration of the crossings run |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet (generated from doc/datasheet.in.rst), design review, design notes, crossings, device table and plots |

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | main TIA input, photocurrent drawn out of the pin (photodiode cathode on iin) |
| outp, outn | output | follower outputs to the lines |
| trim4 ... trim0 | input | trim code, CMOS levels, trim4 is the MSB; a higher code raises outp - outn |
| ibias | input | 100 uA into the pin from the bench |
| vdd, vss | supply | 1.2 V and ground |
