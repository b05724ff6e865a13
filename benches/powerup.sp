* tia power-up: every node from 0 V, VDD ramped in 1 us and in 100 us, against the operating point
.include $ROOT/benches/electrodes.inc

* fast ramp
vdd1 vdd1 0 pwl(0 0 1u {vdd})
eref1 vref1 0 vdd1 0 0.5
xfast vdd1 0 vref1 in1 out1 out1 tia
xelectrode1 e1 in1 electrode_e1
es1 e1 0 vdd1 0 0.5
cload1 out1 0 1p

* slow ramp
vdd2 vdd2 0 pwl(0 0 100u {vdd})
eref2 vref2 0 vdd2 0 0.5
xslow vdd2 0 vref2 in2 out2 out2 tia
xelectrode2 e2 in2 electrode_e1
es2 e2 0 vdd2 0 0.5
cload2 out2 0 1p

* a copy on a steady supply, whose operating point is the reference
vdd3 vdd3 0 {vdd}
xsteady vdd3 0 vref3 in3 out3 out3 tia
vref3 vref3 0 {vdd/2}
xelectrode3 e3 in3 electrode_e1
vs3 e3 0 {vdd/2}
cload3 out3 0 1p

.control
op
let idd_op = -i(vdd3)
let vout_op = v(out3)

* from every node at 0 V; each ramp is read 50 us after it ends
tran 10n 150u 0 100n uic
meas tran idd_fast find i(vdd1) at=51u
meas tran vout_fast find v(out1) at=51u
meas tran idd_slow find i(vdd2) at=150u
meas tran vout_slow find v(out2) at=150u
let powerup_idd_fast = -idd_fast / op1.idd_op
let powerup_idd_slow = -idd_slow / op1.idd_op
let powerup_vout_fast_mv = (vout_fast - op1.vout_op) * 1e3
let powerup_vout_slow_mv = (vout_slow - op1.vout_op) * 1e3
print powerup_idd_fast powerup_idd_slow powerup_vout_fast_mv powerup_vout_slow_mv
.endc
.end
