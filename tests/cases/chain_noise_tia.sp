* tia alone with electrode E1, loaded as benches/noise.sp loads it: output noise and |Zt| at 100 kHz
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.include {tia}
.include {electrodes}
.temp {temp}

xtia vdd 0 vref in out out tia
xelectrode e in electrode_e1_quiet
vdd vdd 0 dc {vdd}
vref vref 0 dc {vref}
vs e 0 dc {vref} ac 1
cload out 0 {load}

.control
set filetype=binary
ac lin 1 100k 100k
let transfer = mag(v(out) / i(vs))
noise v(out) vs lin 1 100k 100k

setplot new
let onoise = noise1.onoise_spectrum
let zt = ac1.transfer
write out.raw onoise zt
.endc
.end
