bbamp supply rejection from VDD at 1 Hz, open loop held by a DC servo
Vdd VDD 0 dc {vdd} ac 0
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
xdut VDD VSS INP INN OUT IBIAS bbamp
Cload OUT 0 1p

* DRIVE
Vcm drive 0 dc {vcm} ac 0
Vdp INP drive dc 0 ac 0
Vdn sense drive dc 0 ac 0

* SERVO
* The servo corner is 1/(2 pi sqrt(L C)). Its leak into INN is removed by solving from the pin voltages.
.param fservo=1m
.param lservo=1e9
.param cservo={1/(lservo*(6.283185307179586*fservo)*(6.283185307179586*fservo))}
Lservo OUT INN {lservo}
Cservo INN sense {cservo}

.control
alter @vdp[acmag]=0.5
alter @vdn[acmag]=0.5
alter @vdn[acphase]=180
ac lin 1 1 1
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vdn[acphase]=0
alter @vcm[acmag]=1
ac lin 1 1 1
alter @vcm[acmag]=0
alter @vdd[acmag]=1
ac lin 1 1 1

* vout = Adm vd + Acm vc + Avdd vdd, with vd = INP - INN and vc = (INP + INN)/2.
* The first two runs give Adm and Acm, the third (vdd = 1) leaves Avdd.
let vd1 = ac1.v(inp)-ac1.v(inn)
let vc1 = (ac1.v(inp)+ac1.v(inn))/2
let vo1 = ac1.v(out)
let vd2 = ac2.v(inp)-ac2.v(inn)
let vc2 = (ac2.v(inp)+ac2.v(inn))/2
let vo2 = ac2.v(out)
let vd3 = ac3.v(inp)-ac3.v(inn)
let vc3 = (ac3.v(inp)+ac3.v(inn))/2
let vo3 = ac3.v(out)
let determinant = vd1*vc2-vd2*vc1
let adm = (vo1*vc2-vo2*vc1)/determinant
let acm = (vd1*vo2-vd2*vo1)/determinant
let avdd = vo3-adm*vd3-acm*vc3
let ratio = avdd/adm
let psrr_inv = real(ratio)
let psrr_inv_imag = imag(ratio)
let psrr_db = -db(ratio)
print psrr_inv psrr_inv_imag psrr_db
.endc
.end
