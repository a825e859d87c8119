bbamp operating point in a unity-gain follower
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vin INP 0 {vcm}
xdut VDD VSS INP OUT OUT IBIAS bbamp
Cload OUT 0 1p

.control
op
let idd = -i(vdd)*1e6
let vos_mv = (v(out)-v(inp))*1e3
let balance_mv = (v(xdut.stage1)-v(xdut.mirror))*1e3
print idd vos_mv balance_mv
.endc
.end
