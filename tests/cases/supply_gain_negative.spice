* linear amplifier: Adm = 1e4, Acm = 1, Avdd = -0.5
.subckt bbamp VDD VSS INP INN OUT IBIAS
Eout OUT 0 vol='1e4*(v(INP)-v(INN)) + 1*(v(INP)+v(INN))/2 - 0.5*v(VDD)'
.ends
