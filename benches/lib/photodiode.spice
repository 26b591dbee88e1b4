* photodiode junction and bond capacitance, cathode on the TIA input
.subckt photodiode cathode anode
cj cathode 1 150f
rs 1 anode 20
.ends photodiode
