bbamp at one corner in one run: follower with Tian probe, open loop with DC servo
* The two copies share only ground, so each analysis solves both and the figures of one
* are not touched by the other's sources. contra_mode.batch puts the cell before this
* circuit and writes the control section after it.

* FOLLOWER (dc and loop benches)
Vddf fvdd 0 {vdd}
Vssf fvss 0 0
Ibiasf fvdd fibias {ibias}
Vinf finp 0 {vcm}
xfol fvdd fvss finp finn fout fibias bbamp
Cloadf fout 0 {cload}
Vprobe finn fout dc 0 ac 0
Iprobe 0 fout dc 0 ac 0

* OPEN LOOP (cm and psrr benches)
Vdd VDD 0 dc {vdd} ac 0
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
xdut VDD VSS INP INN OUT IBIAS bbamp
Cload OUT 0 1p
Vcm drive 0 dc {vcm} ac 0
Vdp INP drive dc 0 ac 0
Vdn sense drive dc 0 ac 0
.param fservo=1m
.param lservo=1e9
.param cservo={1/(lservo*(6.283185307179586*fservo)*(6.283185307179586*fservo))}
Lservo OUT INN {lservo}
Cservo INN sense {cservo}
