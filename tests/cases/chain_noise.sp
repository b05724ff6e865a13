* tia and vga in a chain with electrode E1, the vga at one code: output noise and |Zt| at 100 kHz
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.include {tia}
.include {vga}
.include {electrodes}
.temp {temp}

xtia vdd 0 vref in mid mid tia
xvga vdd 0 vref mid out out s0 s1 s2 s3 vga
xelectrode e in electrode_e1_quiet
vdd vdd 0 dc {vdd}
vref vref 0 dc {vref}
vs e 0 dc {vref} ac 1
vs0 s0 0 dc {select0}
vs1 s1 0 dc {select1}
vs2 s2 0 dc {select2}
vs3 s3 0 dc {select3}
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
