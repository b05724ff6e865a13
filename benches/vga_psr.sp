* vga psr: V(OUT) over V(VDD) at 100 kHz at code 3, with the input and VREF quiet
xdut vdd 0 vref in out out 0 0 0 hi vga
vdd vdd 0 dc {vdd} ac 1
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 {vdd/2}
cload out 0 1p

.control
ac lin 1 100k 100k
let ripple_100k_db = db(v(out) / v(vdd))
print ripple_100k_db
.endc
.end
