* A0 = 1000, poles at 1 kHz and 1 MHz
.subckt bbamp VDD VSS INP INN OUT IBIAS
Ein x 0 INP INN 1000
R1 x y 1k
C1 y 0 159.1549431n
Ebuf z 0 y 0 1
R2 z w 1k
C2 w 0 159.1549431p
Eout OUT 0 w 0 1
.ends
