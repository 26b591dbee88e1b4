* main tia, replica tia, trim dac and its reference
.subckt samlux_core iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 nbias vdd vss

xmain iin tia_out vdd vss tia
xreplica rin ref_out vdd vss tia

* replica input load in place of the 150 fF photodiode, 146.4 fF with its perimeter, so that both
* inputs carry 159.5 fF with the extracted wiring (9.5 fF on iin, 13.1 fF on rin)
xcpd rin vss cap_cmim w=9.825u l=9.825u

* dac leads through rppd, which keep the switches' triode channels and tails off both inputs
* at full code the unit cells keep 27 mV of v_ds over v_dsat at the crossing fast_hot_low (floors
* bench with every trim pin high); an 18 um lead took them into triode there
xrdac_main iin dac_main vss rppd w=0.5u l=14u b=0
xrdac_replica rin dac_replica vss rppd w=0.5u l=14u b=0
xdac dac_main dac_replica trim4 trim3 trim2 trim1 trim0 nbias vdd vss trim_dac

* the bench current enters here, beside the units that copy it
xref nbias vss trim_reference
.ends samlux_core
