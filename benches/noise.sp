bbamp input-referred noise in a unity-gain follower
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vin INP 0 dc {vcm} ac 1
xdut VDD VSS INP OUT OUT IBIAS bbamp
Cload OUT 0 1p

.control
* The spectra are densities in V/sqrt(Hz) only while sqrnoise is unset, so it is cleared here.
* meas does not read noise plots, so the sweep is the single point 1 kHz.
unset sqrnoise
noise v(out) vin lin 1 1k 1k
setplot noise1
let vn_1khz = inoise_spectrum*1e9
print vn_1khz
.endc
.end
