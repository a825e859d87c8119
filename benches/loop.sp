bbamp loop gain in a unity-gain follower, Tian probe between OUT and INN
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vin INP 0 {vcm}
xdut VDD VSS INP INN OUT IBIAS bbamp
Cload OUT 0 {cload}

* PROBE
Vprobe INN OUT dc 0 ac 0
Iprobe 0 OUT dc 0 ac 0

.control
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g

* Middlebrook's Tv = -v(OUT)/v(INN) of the first run and Ti = -(1 + i)/i of the second,
* combined as (Tv Ti - 1)/(Tv + Ti + 2) and multiplied out so that an ideal gate (i = 0) divides by nothing
let vout1 = ac1.v(out)
let iprobe2 = ac2.i(vprobe)
let t = (iprobe2-vout1)/(1+vout1-iprobe2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=1
meas ac ugb find frequency when tdb=0 cross=1
meas ac phase_ugb find tph when tdb=0 cross=1
let ugb_mhz = ugb/1e6
let pm_deg = 180+phase_ugb
print gain_db ugb_mhz pm_deg
.endc
.end
