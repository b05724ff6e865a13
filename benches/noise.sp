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

* the input noise density over frequency, in the run's folder for the datasheet; the 100 kHz noise
* analysis above, with one point, left no integrated plot, so the sweep's spectrum is noise2
ac dec 10 100 10meg
let zt_sweep = mag(v(out) / i(vs))
noise v(out) vs dec 10 100 10meg
setplot noise2
let in_sweep_pa = onoise_spectrum / ac2.zt_sweep * 1e12
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt in_sweep_pa
.endc
.end
