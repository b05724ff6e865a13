* tia loop gain by Tian's probe between OUT and FB, with electrode E1 and with E2
* Each probe is a voltage source vp from OUT to FB and a current source ip into FB. The first run injects
* the voltage, the second the current; T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(out)/v(fb) from the first
* and Ti = i(vp)/(1 - i(vp)) from the second, so T is positive real at 1 Hz for negative feedback.
.include $ROOT/benches/electrodes.inc

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

xe1 vdd 0 vref in1 out1 fb1 tia
xelectrode1 e1 in1 electrode_e1
vs1 e1 0 {vdd/2}
cload1 out1 0 1p
vp1 fb1 out1 dc 0 ac 1
ip1 0 fb1 dc 0 ac 0

xe2 vdd 0 vref in2 out2 fb2 tia
xelectrode2 e2 in2 electrode_e2
vs2 e2 0 {vdd/2}
cload2 out2 0 1p
vp2 fb2 out2 dc 0 ac 1
ip2 0 fb2 dc 0 ac 0

.control
ac dec 20 1 10g
alter vp1 acmag=0
alter vp2 acmag=0
alter ip1 acmag=1
alter ip2 acmag=1
ac dec 20 1 10g

* loop gain of each case, its continuous phase and the margin where |T| falls through 1
let tv1 = -ac1.v(out1) / ac1.v(fb1)
let ti1 = ac2.i(vp1) / (1 - ac2.i(vp1))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -ac1.v(out2) / ac1.v(fb2)
let ti2 = ac2.i(vp2) / (1 - ac2.i(vp2))
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let gain1 = mag(t1)
let phase1 = cph(t1) * 180 / pi
let gain2 = mag(t2)
let phase2 = cph(t2) * 180 / pi

* arg T at 1 Hz must sit within 10 deg of 0, or the phase below is not the loop's
let start1 = phase1[0]
let start2 = phase2[0]
if abs(start1) > 10 | abs(start2) > 10
  echo error: arg T at 1 Hz is $&start1 deg with E1 and $&start2 deg with E2 and not within 10 deg of 0
  quit 1
end

meas ac ugf1 when gain1=1 fall=1
meas ac crossing1 find phase1 when gain1=1 fall=1
meas ac crossing2 find phase2 when gain2=1 fall=1
let pm_deg = 180 + crossing1
let pm_e2_deg = 180 + crossing2
let ugf_mhz = ugf1 / 1e6
print pm_deg pm_e2_deg ugf_mhz
.endc
.end
