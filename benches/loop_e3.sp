* tia loop gain by Tian's probe between OUT and FB, with electrode E3
* The probe and T are as in loop.sp. E3 loads IN with about 2 fF, so the feedback factor at high frequency
* is the largest of the three cases.
.include $ROOT/benches/electrodes.inc

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

xe3 vdd 0 vref in out fb tia
xelectrode e in electrode_e3
vs e 0 {vdd/2}
cload out 0 1p
vp fb out dc 0 ac 1
ip 0 fb dc 0 ac 0

.control
ac dec 20 1 10g
alter vp acmag=0
alter ip acmag=1
ac dec 20 1 10g

* loop gain
let tv = -ac1.v(out) / ac1.v(fb)
let ti = ac2.i(vp) / (1 - ac2.i(vp))
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = mag(t)
let phase = cph(t) * 180 / pi
let hertz = real(frequency)
let points = length(hertz)

* arg T at 1 Hz must sit within 10 deg of 0, or the phase below is not the loop's
let start = phase[0]
if abs(start) > 10
  echo E3 prints no figures: arg T at 1 Hz is $&start deg and more than 10 deg from 0
  quit 1
end

* The figure names are put together from pieces, because ngspice reads "_" as part of a variable's name.
set fall = _fall
set cross = _cross
set deg = _deg
set db = _db

* phase margin at every fall of |T| through 1, and the least
let falls = 0
let least = 0
let i = 0
while i < points - 1
  if gain[i] >= 1 & gain[i + 1] < 1
    let fraction = log10(gain[i]) / (log10(gain[i]) - log10(gain[i + 1]))
    let margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
    let falls = falls + 1
    echo pm_e3$fall$&falls$deg = $&margin
    if falls = 1 | margin < least
      let least = margin
    end
    if falls = 1
      let ugf = hertz[i] * (hertz[i + 1] / hertz[i]) ^ fraction / 1e6
    end
  end
  let i = i + 1
end
if falls = 0
  echo E3 has no phase margin: |T| never falls through 1 from 1 Hz to 10 GHz
  quit 1
end
echo pm_e3_deg = $&least
echo ugf_e3_mhz = $&ugf

* gain margin wherever arg T crosses -180 deg going down
let level = db(gain)
let crossings = 0
let i = 0
while i < points - 1
  if phase[i] > -180 & phase[i + 1] <= -180
    let fraction = (phase[i] + 180) / (phase[i] - phase[i + 1])
    let margin = -(level[i] + fraction * (level[i + 1] - level[i]))
    let crossings = crossings + 1
    echo gain_margin_e3$cross$&crossings$db = $&margin
    if crossings = 1 | margin < least
      let least = margin
    end
  end
  let i = i + 1
end
if crossings = 0
  echo E3 has no gain margin: arg T stays above -180 deg from 1 Hz to 10 GHz
else
  echo gain_margin_e3_db = $&least
end
.endc
.end
