# Samlux

Samlux is a trimmed, pseudo-differential shunt-feedback transimpedance front end for a short-reach optical receiver on IHP SG13G2. Photocurrent from a 150 fF photodiode enters an inverter-based TIA, and an identical replica TIA, loaded with a matching 150 fF capacitor, gives the reference. One resistively loaded differential stage amplifies the difference, and two NMOS source followers drive two on-die 50 ohm lines into an AC-coupled 100 ohm termination. A 5-bit current-steering DAC between the two TIA inputs trims the output offset. The circuit runs from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C) and takes a 100 uA bias current from the bench.

```
 iin --+--> tia (main) ----------- tia_out --+
       |       ^                             +--> gain_stage --> buffer --> outp --> line --+
    trim_dac (trim4..trim0, nbias)           |                                              +--> AC coupling, 2 x 50 ohm, receiver
       |       v                             +--> gain_stage --> buffer --> outn --> line --+
       +--> tia (replica, 150 fF) -- ref_out-+
 ibias --> bias: nbias for the DAC, constant-gm ncgm / pcgm for the gain stage and followers
```

The TIA's pole placement, R_F and C_F against the photodiode with the inverter's own C_gd counted, is written out in circuits/tia.spice, and the ac bench prints the inverter's gain, C_gd, C_gs, R_F and the b1 coefficient that they give at each corner.

## Results

Figures are from `signoff run signoff/samlux.toml -j 8` on this revision, all on the schematic with estimated wire loads (no block is drawn yet). The worst corner of each row is given. A pending row is listed, with its reason, in signoff/pending.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typ, bit errors | 0 | 0 | typ | met |
| function, bit errors | 0 | 0 | every corner | met |
| eye height | at least 60 mV | 18.0 mV | slow_hot | pending |
| transimpedance | at least 66 dBOhm | 60.9 dBOhm | slow_hot | pending |
| bandwidth | at least 2 GHz | 1.24 GHz | slow_hot | pending |
| TIA peaking | at most 1 dB | 0.003 dB | fast_cold | met |
| loop phase margin | at least 55 deg | 76.7 deg | slow_cold | met |
| input-referred noise to 2 GHz | at most 0.6 uA | 0.42 uA | slow_hot | met |
| offset after trim, 20 samples | at most 4 mV | 3.3 mV | typ | met |
| offset before trim, 20 samples | printed | 22.3 mV | fast_cold | stretch, no limit |
| trim span | at least 80 mV | 81.4 mV | slow_hot | met |
| S22, 1 MHz to 2 GHz | at most -10 dB | -14.7 dB | slow_cold | met |
| supply power | at most 35 mW | 10.8 mW | typ | met |
| start-up settling | at most 500 ns | 329 ns | slow_cold | met |
| model against transistors | at most 10% | | | pending, no model yet |
| bandwidth stretch | at least 3 GHz | 1.24 GHz | slow_hot | stretch, missed |
| noise stretch | at most 0.35 uA | 0.42 uA | slow_hot | stretch, missed |

The transimpedance-bandwidth product of the chain is about half of what the specification needs. doc/design_notes.rst records the four sizing attempts and the trade-off between the two rows.

The pytest suite carries one listed miss, a strict xfail: on a synthetic DAC with a weak MSB the trim search does not end on the code closest to zero, though its residual stays within the bound that the other cases check. It is listed in signoff/pending.

![eye at typical](doc/eye_typ.png)

## Use

```
make          # the eye at the typical corner, and doc/eye_typ.png
make test     # pytest, then signoff run on every configuration in signoff/
```

Further targets are `make devices` (the sg13_lv sweep behind doc/devices.csv and doc/devices.png), `make line` (benches/lib/line.spice from samlux/line.py) and `make prbs` (benches/lib/prbs7.spice). While a block is being changed, `signoff sim signoff/samlux.toml BENCH --corner typ` runs one bench at one corner.

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), the sign-off command `signoff`, and the Python packages pinned in requirements.txt. Every package that the specification names is served, so none is replaced. `signoff run` ends in one verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: tia (with tia_inverter and tia_feedback), trim_dac (with trim_unit), samlux_core, gain_stage, buffer, bias, samlux |
| benches/ | ngspice decks: function, eye, ac, loop, noise, s22, startup |
| benches/lib/ | photodiode, line (generated), far end, output load, trim pins, PRBS7 source (generated) |
| samlux/ | device sweep, line and PRBS generators, eye measurement, trim search and DAC figures (the dac and trim benches), plots |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design notes, device table and plots |

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | main TIA input, photocurrent drawn out of the pin (photodiode cathode on iin) |
| outp, outn | output | follower outputs to the lines |
| trim4 ... trim0 | input | trim code, CMOS levels, trim4 is the MSB; a higher code raises outp - outn |
| ibias | input | 100 uA into the pin from the bench |
| vdd, vss | supply | 1.2 V and ground |
