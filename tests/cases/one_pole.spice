* A0 = 1000, one pole at 1 kHz
.subckt bbamp VDD VSS INP INN OUT IBIAS
Ein x 0 INP INN 1000
R1 x y 1k
C1 y 0 159.1549431n
Eout OUT 0 y 0 1
.ends
