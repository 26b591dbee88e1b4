* both output lines and their far end
.subckt output_load outp outn termp termn vss
xlinep outp farp vss line
xlinen outn farn vss line
xfar farp farn termp termn vss far_end
.ends output_load
