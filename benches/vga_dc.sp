* vga dc: supply current and output offset at code 3, input at VREF
* The select line has a source of its own, so that only the VGA's current is drawn from VDD.
xdut vdd 0 vref in out out 0 0 0 hi vga
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 {vdd/2}
cload out 0 1p

.control
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) / 8 - v(vref) / 8 - v(in) + v(vref)) * 1e3
print idd_ua vos_mv
.endc
.end
