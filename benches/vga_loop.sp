* vga loop gain by Tian's probe between OUT and FB, one VGA at each code
* Each probe is a voltage source vp from OUT to FB and a current source ip into FB. The first run injects
* the voltage and the second the current. T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(out)/v(fb) from the
* first run and Ti = i(vp)/(1 - i(vp)) from the second, so T is positive real at 1 Hz for negative feedback.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 {vdd/2}

xc0 vdd 0 vref in out0 fb0 hi 0 0 0 vga
cload0 out0 0 1p
vp0 fb0 out0 dc 0 ac 1
ip0 0 fb0 dc 0 ac 0

xc1 vdd 0 vref in out1 fb1 0 hi 0 0 vga
cload1 out1 0 1p
vp1 fb1 out1 dc 0 ac 1
ip1 0 fb1 dc 0 ac 0

xc2 vdd 0 vref in out2 fb2 0 0 hi 0 vga
cload2 out2 0 1p
vp2 fb2 out2 dc 0 ac 1
ip2 0 fb2 dc 0 ac 0

xc3 vdd 0 vref in out3 fb3 0 0 0 hi vga
cload3 out3 0 1p
vp3 fb3 out3 dc 0 ac 1
ip3 0 fb3 dc 0 ac 0

.control
ac dec 20 1 10g
alter vp0 acmag=0
alter vp1 acmag=0
alter vp2 acmag=0
alter vp3 acmag=0
alter ip0 acmag=1
alter ip1 acmag=1
alter ip2 acmag=1
alter ip3 acmag=1
ac dec 20 1 10g

* loop gain at each code
let tv0 = -ac1.v(out0) / ac1.v(fb0)
let ti0 = ac2.i(vp0) / (1 - ac2.i(vp0))
let t0 = (tv0 * ti0 - 1) / (tv0 + ti0 + 2)
let tv1 = -ac1.v(out1) / ac1.v(fb1)
let ti1 = ac2.i(vp1) / (1 - ac2.i(vp1))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -ac1.v(out2) / ac1.v(fb2)
let ti2 = ac2.i(vp2) / (1 - ac2.i(vp2))
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tv3 = -ac1.v(out3) / ac1.v(fb3)
let ti3 = ac2.i(vp3) / (1 - ac2.i(vp3))
let t3 = (tv3 * ti3 - 1) / (tv3 + ti3 + 2)
let hertz = real(frequency)
let points = length(hertz)

* The figure names are put together from pieces, because ngspice reads "_" as part of a variable's name.
set fall = _fall
set deg = _deg
set mhz = _mhz

* A code that fails prints no figures of its own, and its row then fails as unmeasured.
foreach case 0 1 2 3
  set tag = _c$case
  let gain = mag(t$case)
  let phase = cph(t$case) * 180 / pi

  * arg T at 1 Hz must sit within 10 deg of 0, or the phase below is not the loop's
  let start = phase[0]
  if abs(start) > 10
    echo code $case prints no figures: arg T at 1 Hz is $&start deg and more than 10 deg from 0
    continue
  end

  * phase margin at every fall of |T| through 1
  let falls = 0
  let least = 0
  let i = 0
  while i < points - 1
    if gain[i] >= 1 & gain[i + 1] < 1
      let above = log10(gain[i])
      let below = log10(gain[i + 1])
      let fraction = above / (above - below)
      let margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
      let falls = falls + 1
      echo pm$tag$fall$&falls$deg = $&margin
      if falls = 1
        let least = margin
        let ugf = hertz[i] * (hertz[i + 1] / hertz[i]) ^ fraction / 1e6
      end
      if margin < least
        let least = margin
      end
    end
    let i = i + 1
  end
  if falls = 0
    echo code $case has no phase margin: |T| never falls through 1 from 1 Hz to 10 GHz
  else
    echo pm$tag$deg = $&least
    echo ugf$tag$mhz = $&ugf
  end
end
.endc
.end
