* 10 uA from VDD, 1 mV input offset, stage1 10 mV above mirror
.subckt bbamp VDD VSS INP INN OUT IBIAS
Rsupply VDD VSS 120k
Rbias IBIAS VSS 100k
Voffset INP inp_shifted 1m
Eout OUT 0 inp_shifted INN 1e6
Vstage1 stage1 0 0.71
Vmirror mirror 0 0.70
.ends
