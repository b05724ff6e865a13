* vga alone at one code, IN driven at VREF by an ideal source: output noise and gain at 100 kHz
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.include {vga}
.temp {temp}

xvga vdd 0 vref in out out s0 s1 s2 s3 vga
vdd vdd 0 dc {vdd}
vref vref 0 dc {vref}
vin in 0 dc {vref} ac 1
vs0 s0 0 dc {select0}
vs1 s1 0 dc {select1}
vs2 s2 0 dc {select2}
vs3 s3 0 dc {select3}
cload out 0 {load}

.control
set filetype=binary
ac lin 1 100k 100k
let transfer = mag(v(out) / v(in))
noise v(out) vin lin 1 100k 100k

setplot new
let onoise = noise1.onoise_spectrum
let gain = ac1.transfer
write out.raw onoise gain
.endc
.end
