* 40 kOhm in series with INP ahead of a noiseless gain of 1e6
.subckt bbamp VDD VSS INP INN OUT IBIAS
Rinput INP x 40k
Eout OUT 0 x INN 1e6
.ends
