* vga step: code 0 follower near the top of its swing, a 10 mV input step, and the ringing 2 us to 3 us later
xdut vdd 0 vref in out out hi 0 0 0 vga
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 pwl(0 {vdd/2 + 0.37} 10n {vdd/2 + 0.37} 11n {vdd/2 + 0.38})
cload out 0 1p

.control
save out

* The largest step of 0.5 ns resolves a ring at 100 MHz with 20 points a period.
tran 0.5n 3.01u 0 0.5n
meas tran high max v(out) from=2.01u to=3.01u
meas tran low min v(out) from=2.01u to=3.01u
let ring_mv = (high - low) * 1e3
print ring_mv
.endc
.end
