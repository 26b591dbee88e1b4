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

RESULTS_TABLE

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
| `make devices` | the sg13_lv sweep behind doc/devices.csv and doc/devices.png |
| `make line`, `make prbs` | the generated benches/lib/line.spice and benches/lib/prbs7.spice |

`python3 -m samlux.schematic` writes benches/lib/samlux_schematic.spice and benches/lib/tia_open.spice, the schematic top and the opened TIA that the floors and loop benches take, because the extracted core is flat. While a block is being changed, `signoff sim signoff/samlux.toml BENCH --corner typ` runs one bench at one corner.

The project needs ngspice 45, KLayout, Magic and netgen with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), the sign-off command `signoff`, and the Python packages pinned in requirements.txt. Every package that the specification names is served, so none is replaced. `signoff run` ends in one verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The trim code is set on pins and nothing digital acts during a run, so the project has no logic.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: tia (with tia_amplifier and tia_feedback), trim_dac (with trim_unit), samlux_core, gain_stage, buffer, bias, samlux |
| layout/ | samlux_core.py (the drawn core), rules.py (LU.b and wide-metal spacing), picture.py |
| benches/ | ngspice decks: function, eye, ac, loop, noise, floors, s22, startup, and core_ac for the core alone |
| benches/lib/ | the shared fixture, photodiode, line (generated), far end, output load, PRBS7 source (generated), the schematic top and opened TIA (generated), trim pins for core_ac |
| samlux/ | line, PRBS and schematic generators, eye measurement, trim search and DAC figures (the dac and trim benches), the crossings run, device sweep, plots |
| signoff/ | the locked limits, the whole circuit's configuration, the drawn core's configuration and the pending list |
| crossings/ | the configuration of the crossings run |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design notes, crossings, device table and plots |

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | main TIA input, photocurrent drawn out of the pin (photodiode cathode on iin) |
| outp, outn | output | follower outputs to the lines |
| trim4 ... trim0 | input | trim code, CMOS levels, trim4 is the MSB; a higher code raises outp - outn |
| ibias | input | 100 uA into the pin from the bench |
| vdd, vss | supply | 1.2 V and ground |
