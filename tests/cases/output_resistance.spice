* linear amplifier with 200 kOhm output resistance: Adm = 1e4, Acm = 1
.subckt bbamp VDD VSS INP INN OUT IBIAS
Eopen x 0 vol='1e4*(v(INP)-v(INN)) + 1*(v(INP)+v(INN))/2'
Rout x OUT 200k
.ends
