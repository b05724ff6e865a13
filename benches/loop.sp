* tia loop gain by Tian's probe between OUT and FB, with electrode E1 and with E2
* Each probe is a voltage source vp from OUT to FB and a current source ip into FB. The first run injects
* the voltage and the second the current. T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(out)/v(fb) from the
* first run and Ti = i(vp)/(1 - i(vp)) from the second, so T is positive real at 1 Hz for negative feedback.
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

* loop gain of each case
let tv1 = -ac1.v(out1) / ac1.v(fb1)
let ti1 = ac2.i(vp1) / (1 - ac2.i(vp1))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -ac1.v(out2) / ac1.v(fb2)
let ti2 = ac2.i(vp2) / (1 - ac2.i(vp2))
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let hertz = real(frequency)
let points = length(hertz)

* The figure names are put together from pieces, because ngspice reads "_" as part of a variable's name.
set fall = _fall
set cross = _cross
set deg = _deg
set db = _db
set mhz = _mhz

* A failed E1 case ends the run with exit 1 after E2 has printed, because phase_margin binds and a figure
* left unprinted would read as not measured. A failed E2 case leaves only its own figures unprinted.
let e1_failed = 0
foreach case 1 2
  if $case = 1
    set tag = ""
  else
    set tag = _e2
  end
  let gain = mag(t$case)
  let phase = cph(t$case) * 180 / pi

  * arg T at 1 Hz must sit within 10 deg of 0, or the phase below is not the loop's
  let start = phase[0]
  if abs(start) > 10
    echo E$case prints no figures: arg T at 1 Hz is $&start deg and more than 10 deg from 0
    if $case = 1
      let e1_failed = 1
    end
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
    echo E$case has no phase margin: |T| never falls through 1 from 1 Hz to 10 GHz
    if $case = 1
      let e1_failed = 1
    end
  else
    echo pm$tag$deg = $&least
    echo ugf$tag$mhz = $&ugf
  end

  * gain margin wherever arg T crosses -180 deg going down
  let level = db(gain)
  let crossings = 0
  let i = 0
  while i < points - 1
    if phase[i] > -180 & phase[i + 1] <= -180
      let fraction = (phase[i] + 180) / (phase[i] - phase[i + 1])
      let margin = -(level[i] + fraction * (level[i + 1] - level[i]))
      let crossings = crossings + 1
      echo gain_margin$tag$cross$&crossings$db = $&margin
      if crossings = 1
        let least = margin
      end
      if margin < least
        let least = margin
      end
    end
    let i = i + 1
  end
  if crossings = 0
    echo E$case has no gain margin: arg T stays above -180 deg from 1 Hz to 10 GHz
  else
    echo gain_margin$tag$db = $&least
  end
end

if e1_failed
  quit 1
end
.endc
.end
