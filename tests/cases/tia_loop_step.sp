* tia at tt with electrode E1 and a 1 mV step injected in the loop, in series between OUT and FB
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
.include {electrodes}
.temp 27

xdut vdd 0 vref in out fb tia
vdd vdd 0 1.2
vref vref 0 0.6
cload out 0 1p
xelectrode e in electrode_e1
vs e 0 0.6

* step 100 ns after the operating point, 1 ns edges, where the loop bench puts its probe
vstep fb out pulse(0 1m 100n 1n 1n 10u 20u)

.control
set filetype=binary
tran 0.2n 2u 0 0.2n
write out.raw v(out)
.endc
.end
