* tia at one corner with its source case: the phase margin by Tian's probe between OUT and FB
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.include {netlist}
.temp {temp}

xdut vdd 0 vref in out fb tia
vdd vdd 0 dc {vdd}
vref vref 0 dc {vref}
cload out 0 {load}

* electrode: CP in series with RL parallel to CL
vs e 0 dc {vref}
cp e em {cp}
rl em in {rl}
cl em in {cl}

* probe: a voltage and then a current injection
vp fb out dc 0 ac 1
ip 0 fb dc 0 ac 0

.control
set filetype=binary
ac dec 20 1 10g
alter vp acmag=0
alter ip acmag=1
ac dec 20 1 10g
let tv = -ac1.v(out) / ac1.v(fb)
let ti = ac2.i(vp) / (1 - ac2.i(vp))
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = mag(t)
let phase = cph(t) * 180 / pi
meas ac crossing when gain=1 fall=1
meas ac phase_at find phase at=crossing

setplot new
let pm_deg = 180 + ac2.phase_at
write out.raw pm_deg
.endc
.end
