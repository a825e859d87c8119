sg13_lv_nmos drain current at one bias point
Vg g 0 0.45
Vd d 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
op
let id_ua = -i(vd)*1e6
print id_ua
.endc
.end
