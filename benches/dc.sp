* tia dc: supply current and output offset, electrode E1 at rest
.include $ROOT/benches/electrodes.inc

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vs e 0 {vdd/2}
cload out 0 1p

.control
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) - v(vref)) * 1e3
print idd_ua vos_mv
.endc
.end
