* tia noise: output noise at 100 kHz over |Zt| there, electrode E1 with RL noiseless
.include $ROOT/benches/electrodes.inc

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1_quiet
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vs e 0 dc {vdd/2} ac 1
cload out 0 1p

.control
ac lin 1 100k 100k
let zt_100k = mag(v(out) / i(vs))
noise v(out) vs lin 1 100k 100k
let in_100k_pa = noise1.onoise_spectrum / ac1.zt_100k * 1e12
print in_100k_pa
.endc
.end
