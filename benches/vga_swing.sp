* vga swing: a follower at code 0 driven by 0.8 Vpp at 10 kHz about VREF
* err_mv is the largest distance of V(OUT) from V(IN) over the second period, less the offset at rest, so
* that it shows where either input pair or the output stage runs out of room.
xdut vdd 0 vref in out out hi 0 0 0 vga
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 dc {vdd/2} sin({vdd/2} 0.4 10k)
cload out 0 1p

.control
op
let rest = v(out) - v(in)
tran 0.1u 200u
let error = abs(v(out) - v(in) - op1.rest)
meas tran largest max error from=100u to=200u
meas tran top max v(out) from=100u to=200u
meas tran bottom min v(out) from=100u to=200u
let err_mv = largest * 1e3
let out_pp_v = top - bottom
print err_mv out_pp_v
.endc
.end
