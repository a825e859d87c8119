bbamp follower with a 0 V source between OUT and INN, two transfer functions
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vin INP 0 {vcm}
xdut VDD VSS INP INN OUT IBIAS bbamp
Vx INN OUT dc 0
Cload OUT 0 1p

.control
tf v(out) vin
tf v(out) vx
let g1 = tf1.transfer_function
let g2 = tf2.transfer_function
* vout = Adm (vin - vout - vx) + Acm (vin + vout + vx)/2 gives Acm/Adm = 2 (g1 + g2)/(g1 - g2)
let ratio_tf = 2*(g1+g2)/(g1-g2)
print g1 g2 ratio_tf
.endc
.end
