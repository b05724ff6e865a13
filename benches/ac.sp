* tia ac: transimpedance at 10 kHz and its -3 dB bandwidth, electrode E1 driven by 1 V
.include $ROOT/benches/electrodes.inc

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vs e 0 dc {vdd/2} ac 1
cload out 0 1p

.control
ac dec 20 1k 100meg
let zt = mag(v(out) / i(vs))
meas ac zt_10k find zt at=10k
let level = zt_10k / sqrt(2)
meas ac bw when zt=level fall=1
let zt_10k_kohm = zt_10k / 1e3
let bw_mhz = bw / 1e6
print zt_10k_kohm bw_mhz

* |Zt| and its phase, I(IN) taken into IN, in the run's folder for the datasheet
let zt_phase_deg = cph(-v(out) / i(vs)) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata zt_sweep.txt zt zt_phase_deg
.endc
.end
