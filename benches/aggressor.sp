* tia aggressor: eight sg13g2_inv_1 toggling at 10 MHz on a VDD shared with the tia through 10 ohm
.include $ROOT/benches/electrodes.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply supply 0 {vdd}
rshare supply vdd 10

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1
vref vref 0 {vdd/2}
vs e 0 {vdd/2}
cload out 0 1p

* the chain, driven by a 10 MHz clock through a gate's worth of resistance
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
rclock clock gate 1k
xinv1 n1 gate vdd 0 sg13g2_inv_1
xinv2 n2 n1 vdd 0 sg13g2_inv_1
xinv3 n3 n2 vdd 0 sg13g2_inv_1
xinv4 n4 n3 vdd 0 sg13g2_inv_1
xinv5 n5 n4 vdd 0 sg13g2_inv_1
xinv6 n6 n5 vdd 0 sg13g2_inv_1
xinv7 n7 n6 vdd 0 sg13g2_inv_1
xinv8 n8 n7 vdd 0 sg13g2_inv_1
cend n8 0 5f

.save v(out) v(vdd)

.control
* a 100 ps step keeps the extracted run near 1.5 min a corner; against 20 ps it read the peak 16% lower at ff
tran 100p 2u
let quiet = v(out)[0]
meas tran high max v(out)
meas tran low min v(out)
let disturb_mv = max(high - quiet, quiet - low) * 1e3
print disturb_mv
.endc
.end
