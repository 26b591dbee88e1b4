* main tia, replica tia and trim dac
.subckt samlux_core iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 nbias vdd vss

xmain iin tia_out vdd vss tia
xreplica rin ref_out vdd vss tia

* replica input load in place of the 150 fF photodiode, 146.4 fF with its perimeter, so that both
* inputs carry 159.5 fF with the extracted wiring (9.5 fF on iin, 13.1 fF on rin)
xcpd rin vss cap_cmim w=9.825u l=9.825u

* dac leads through rppd, which keep the switches' triode channels and tails off both inputs
* full code drops 0.17 V across a lead at fast_cold, and the unit cells keep 18 mV of v_ds over
* v_dsat at fast_hot_low; a longer lead takes them into triode there
xrdac_main iin dac_main vss rppd w=0.5u l=14u b=0
xrdac_replica rin dac_replica vss rppd w=0.5u l=14u b=0
xdac dac_main dac_replica trim4 trim3 trim2 trim1 trim0 nbias vdd vss trim_dac
.ends samlux_core
