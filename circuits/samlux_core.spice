* main tia, replica tia and trim dac
.subckt samlux_core iin tia_out ref_out trim4 trim3 trim2 trim1 trim0 nbias vdd vss

xmain iin tia_out vdd vss tia
xreplica rin ref_out vdd vss tia

* replica input load, 150 fF in place of the photodiode
xcpd rin vss cap_cmim w=10u l=10u

xdac iin rin trim4 trim3 trim2 trim1 trim0 nbias vdd vss trim_dac
.ends samlux_core
