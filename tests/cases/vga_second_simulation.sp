* vga at one corner: the sizer's predicted figures simulated on the netlist, one VGA at each code
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.include {netlist}
.temp {temp}

xc0 vdd 0 vref in out0 out0 hi 0 0 0 vga
xc1 vdd 0 vref in out1 out1 0 hi 0 0 vga
xc2 vdd 0 vref in out2 out2 0 0 hi 0 vga
xc3 vdd 0 vref in out3 out3 0 0 0 hi vga
vdd vdd 0 dc {vdd}
vhi hi 0 dc {vdd}
vref vref 0 dc {vref}
vin in 0 dc {vref} ac 1
cload0 out0 0 {load}
cload1 out1 0 {load}
cload2 out2 0 {load}
cload3 out3 0 {load}

.control
set filetype=binary
ac dec 40 1k 100meg
let gain0 = mag(v(out0))
let gain1 = mag(v(out1))
let gain2 = mag(v(out2))
let gain3 = mag(v(out3))
meas ac a0 find gain0 at=10k
meas ac a1 find gain1 at=10k
meas ac a2 find gain2 at=10k
meas ac a3 find gain3 at=10k
let level = a3 / sqrt(2)
meas ac bw3 when gain3=level fall=1

* supply current of the four at the supply row's own VDD, a quarter each
alter vdd dc={supply_vdd}
alter vhi dc={supply_vdd}
alter vref dc={supply_vref}
alter vin dc={supply_vref}
op
let idd = -i(vdd) / 4

setplot new
let g0_db = 20 * log10(ac1.a0)
let g1_db = 20 * log10(ac1.a1)
let g2_db = 20 * log10(ac1.a2)
let g3_db = 20 * log10(ac1.a3)
let bw3_mhz = ac1.bw3 / 1e6
let idd_ua = op1.idd * 1e6
write out.raw g0_db g1_db g2_db g3_db bw3_mhz idd_ua
.endc
.end
