* tia at tt with electrode E1: the sizer's predicted figures simulated on the netlist
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
.temp 27

xdut vdd 0 vref in out out tia
vdd vdd 0 dc 1.2 ac 0
vref vref 0 dc 0.6
cload out 0 {load}

* electrode: CP in series with RL parallel to CL, RL noiseless
vs e 0 dc 0.6 ac 1
cp e em {cp}
rl em in {rl} noisy=0
cl em in {cl}

.control
set filetype=binary
op
let idd_ua = -i(vdd) * 1e6

ac dec 40 10k 100meg
let zt = mag(v(out) / i(vs))
meas ac zt_10k find zt at=10k
let level = zt_10k / sqrt(2)
meas ac bw when zt=level fall=1
meas ac zt_100k find zt at=100k

noise v(out) vs lin 1 100k 100k
let out_100k = noise1.onoise_spectrum

alter vs ac=0
alter vdd ac=1
ac lin 1 100k 100k
let ripple = mag(v(out))

setplot new
let zt_10k_kohm = ac1.zt_10k / 1e3
let bw_mhz = ac1.bw / 1e6
let in_100k_pa = noise1.out_100k / ac1.zt_100k * 1e12
let ripple_100k_db = 20 * log10(ac2.ripple)
let idd_ua = op1.idd_ua
write out.raw zt_10k_kohm bw_mhz in_100k_pa ripple_100k_db idd_ua
.endc
.end
