* A0 = 1000 with a pole at 1 kHz, behind 1 kOhm, 1 kOhm from INN to ground: the loop gain is 500
.subckt bbamp VDD VSS INP INN OUT IBIAS
Ein a 0 INP INN 1000
R1 a b 1k
C1 b 0 159.1549431n
Ebuf x 0 b 0 1
Rout x OUT 1k
Rin INN 0 1k
.ends
