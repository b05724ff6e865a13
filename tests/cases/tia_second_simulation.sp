* tia at one corner with electrode E1: the sizer's predicted figures simulated on the netlist
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.include {netlist}
.temp {temp}

xdut vdd 0 vref in out out tia
vdd vdd 0 dc {vdd} ac 0
vref vref 0 dc {vref}
cload out 0 {load}

* electrode: CP in series with RL parallel to CL, RL noiseless
vs e 0 dc {vref} ac 1
cp e em {cp}
rl em in {rl} noisy=0
cl em in {cl}

.control
set filetype=binary
op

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

* supply current at the supply row's own VDD
alter vdd dc={supply_vdd}
alter vref dc={supply_vref}
alter vs dc={supply_vref}
op
let idd = -i(vdd)

setplot new
let zt_10k_kohm = ac1.zt_10k / 1e3
let bw_mhz = ac1.bw / 1e6
let in_100k_pa = noise1.out_100k / ac1.zt_100k * 1e12
let ripple_100k_db = 20 * log10(ac2.ripple)
let idd_ua = op2.idd * 1e6
write out.raw zt_10k_kohm bw_mhz in_100k_pa ripple_100k_db idd_ua
.endc
.end
