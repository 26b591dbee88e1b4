Samlux transimpedance front end
===============================

Samlux converts the photocurrent of a 150 fF photodiode into a differential voltage on two on-die 50 ohm lines, for a short-reach optical receiver on IHP SG13G2. A shunt-feedback TIA takes the photocurrent, and an identical replica TIA loaded with a matching capacitor sets the reference, so the pair is pseudo-differential. Each TIA's amplifier is a cascoded NMOS common-source stage into an rppd load followed by two common-source cells into diode loads, closed by an rppd R_F and a cap_cmim C_F that are placed together with the amplifier's gain and poles against the photodiode. One resistively loaded differential stage amplifies the difference of the two TIA outputs, and two NMOS source followers drive the lines. A 5-bit current-steering DAC between the two TIA inputs trims the output offset.

Note that the TIA is not inverter-based. An inverter input needs two thresholds of headroom, and at ss, 1.14 V and -40 C its current falls to about a quarter of typical, so the inverter-input TIA missed the bandwidth at every corner. The departure is listed among the open items, with the inverter attempts' figures in the design notes.

The circuit runs from a single 1.2 V supply and takes a 100 uA bias current from the bench, which enters the trim DAC's reference in the core and starts the bias block. The static trim is specified for a bench current of 100 uA +-5%, because every unit of the DAC copies that current exactly, so the trim step follows it. The trim code is set on pins and nothing digital acts during operation, so the IP contains no logic, and no RTL, reset test or place-and-route flow belongs to it.

The front end is drawn as three leaves: samlux_core (both TIAs, the replica's input capacitor, the DAC with its reference and the DAC leads), samlux_output (the gain stage and both followers) and bias (the constant-gm reference with its start-up and the low-V_dsat diode). Each is checked by the kit's DRC deck and by Magic and netgen, and every whole-circuit figure below simulates the three extracted netlists. The wiring between the leaves (tia_out, ref_out, ncgm, outp and outn) is an estimate from their floorplan until the top level is drawn.

Ports
-----

====== ========= ==============================================================================
Port   Direction Function
====== ========= ==============================================================================
iin    input     main TIA input; the photocurrent is drawn out of this pin (photodiode cathode)
outp   output    follower output driving the positive line
outn   output    follower output driving the negative line
trim4  input     trim code MSB, CMOS levels
trim3  input     trim code
trim2  input     trim code
trim1  input     trim code
trim0  input     trim code LSB
ibias  input     100 uA +-5% bias current, sourced into the pin by the bench
vdd    supply    1.2 V, 1.14 to 1.26 V
vss    supply    ground
====== ========= ==============================================================================

A photocurrent drawn out of iin raises outp against outn, and so does a higher trim code. The offset before trim is the mean of the offsets at the mid-scale codes 01111 and 10000, and each code step moves the output offset by the trim step given under Error model. The step follows the bench current, so the dac bench reads every code again at 95 and 105 uA: the span must hold 80 mV at 95 uA, and half the largest step plus the DNL must stay under 4 mV at 105 uA (the rows trim_span_95ua and trim_residual_bound_105ua). The code is found by a binary search on the sign of outp - outn from trim4 down, which ends on the last code at or below zero, and the code above it is then taken wherever its offset lies nearer to zero. A search on the sign alone, as a comparator-driven trim does, can leave a whole step, and while the span row holds 80 mV on each side of mid-scale, 15.5 steps, the mean step is at least 5.1 mV, above the 4 mV that the offset row allows.

Output load
-----------

Samlux is specified into an off-die AC-coupled 100 ohm differential load at the far end of its lines: a 1 nF DC block on each line ahead of a 50 ohm input to ground, as a receiver or an instrument with DC blocks presents it, with 50 fF of input capacitance a side. These parts are off the die and are modelled as ideal elements. The lines themselves are on-die TopMetal2 microstrips over Metal3, each a lumped RLGC model built with scikit-rf. A smaller coupling droops more over the long runs of a PRBS7 pattern and closes the eye. The eye at slow_cold, the worst corner of the eye row, against the coupling:

@coupling@

Operating conditions
--------------------

Every figure is given at the five corners below, which span the supply and temperature range with the kit's slow and fast transistors and its worst- and best-case passives (rppd resistors and cap_cmim capacitors).

@corners@

Runs behind the figures
-----------------------

Every figure in the tables below was printed by one of these runs and copied into the tables by ``python3 -m samlux.datasheet``. The whole-circuit benches simulate the three leaves' extracted netlists. The loop and floors benches probe devices by name, which the flat extracted netlists do not keep, so they run on the leaves' schematics, the loop with the core's drawn wiring added.

@runs@

Figures of the specification
----------------------------

Each row gives its value at every corner and the netlist that produced it. The rows of the specification come first, then the project's own rows: the trim residual bound, the DC floors of every current source and sink, the eye under supply ripple, the trim span and residual bound at both ends of the bench current's tolerance, and the supply rejection dark and lit. A mismatch row (offset before and after trim) gives the worst of its 20 fixed-seed samples at each corner. The eye, eye_ripple and function rows are driven with PRBS7 at 4 Gb/s from 0 to 50 uA with 25 ps edges at code 10000, so a '0' carries no photocurrent. A '0' above zero at the same 50 uA swing, as from a source with a finite extinction ratio, raises the '1' above the 50 uA at which the slow corners already compress it, and the eye row is not held for that source. A row that is missed at any corner is listed with its analysis in the project's open items (signoff/pending) and in the design notes.

@specification@

Each drawn leaf alone, extracted, with its own row: the core's TIA at tia_out against the gain stage's input capacitance, the output leaf's bandwidth into the lines with its gain beside it, and the bias block's start-up from zero current.

@leaves@

Error model
-----------

The Python model (samlux/model.py) builds the chain from its blocks. The TIA is a three-pole amplifier with a right-half-plane zero, closed by R_F and C_F against the input node's capacitance C_T. The gain stage is a two-pole gain, and each buffer is a one-pole gain behind its output impedance, driving the line (a distributed RLC) into the far end's coupling capacitor and termination. The replica TIA does not hold ref_out perfectly still, because the gain stage's pair and tail couple the main output's swing into it through the replica's closed-loop output impedance, and the model carries that as well.

Every parameter is read from simulations of the blocks at the same corner by the model bench (``model`` in signoff/samlux.toml), never from a typed figure or another bench. The TIA's open loop and input node come from the core in place, the feedback network from its own netlist alone, the gain stage from the extracted output leaf in a deck of its own, loaded by both followers and the lines, the buffers from their schematic in a deck of their own with their outputs open and their inputs driven in antiphase, because the drawn leaf does not let them be reached alone, the line and the far end from their own AC runs, and the trim step from the DAC held at the TIA input level. The same bench simulates the whole chain and compares the model's transimpedance-bandwidth product with the transistors' (the model_agreement row).

@model@

The model bench also prints the model TIA's own bandwidth and peaking. They describe the model and stand for no row, since the ac bench measures the peaking row on the transistors.

Error budget
------------

Offsets come from the trim run's 20 fixed-seed mismatch samples at each corner. The model's figure after trim is half its largest code step. It holds no mismatch, so a sample of the trim run can lie above it. Noise is integrated from 1 MHz to 2 GHz at the termination and divided by the midband transimpedance, both TIAs counted. The ISI closure is the ideal swing (model transimpedance times 50 uA) less the noise-free eye of the long PRBS records, and the noise closure is the eye height that a slicer loses at a bit error ratio of 1e-12 (7.03 sigma a side).

@budget@

The model is linear, and the long eyes are therefore small-signal eyes. The transistors compress a full-scale '1' at the slow corners, so the eye bench reads below the model's PRBS7 eye there (the two eye rows of the budget). The design notes, section Long eyes above the transistors, give the run with a smaller pattern that separates the compression from the model's own error. The eye row is judged on the transistors.

Long eye records
----------------

The model runs PRBS7 and PRBS15 at 4 Gb/s, 0 to 50 uA with 25 ps edges, for at least 32,768 bits at each corner (``make long-eyes``, outside CI). The record is periodic, so the far end's coupling is in its steady state. Gaussian noise with the model's output noise density is added from a fixed seed. The BER estimate is taken at the slicer from the noise-free samples and the noise sigma at the best sampling phase.

@long_eyes@

Supply rejection
----------------

The supply bench drives vdd with an AC source and reads the differential output across the termination at the mid-scale code, dark and with 50 uA drawn out of iin, which is a '1' at full swing. On a '1' the gain stage's pair is nearly fully steered, so supply ripple that reaches the tail's current, and the difference between the lit main TIA's supply gain and the dark replica's, appear as a differential signal. The project's rows hold both cases at -10.5 dB or better, so that 20 mV peak to peak on vdd moves the differential output by at most 6 mV peak to peak, the 10% of eye margin that the project aims to keep. The eye_ripple row asks for an eye of 60 mV with 20 mV peak to peak of 150 MHz ripple on vdd at every corner, and is missed at slow_cold, where it is listed among the open items.

@supply@

Curves
------

.. image:: datasheet_transimpedance.png

.. image:: datasheet_eye.png

.. image:: datasheet_noise.png

.. image:: datasheet_trim.png

.. image:: datasheet_s22.png

.. image:: datasheet_supply.png
