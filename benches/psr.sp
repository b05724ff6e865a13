* tia psr: V(OUT) over V(VDD) at 100 kHz with the source and VREF quiet
.include $ROOT/benches/electrodes.inc

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1
vdd vdd 0 dc {vdd} ac 1
vref vref 0 {vdd/2}
vs e 0 {vdd/2}
cload out 0 1p

.control
ac lin 1 100k 100k
let ripple_100k_db = db(v(out) / v(vdd))
print ripple_100k_db
.endc
.end
