* vga loop gain by Tian's probe between OUT and FB, at rest and at both ends of each code's swing
* Each probe is a voltage source vp from OUT to FB and a current source ip into FB. The first run injects
* the voltage and the second the current. T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(out)/v(fb) from the
* first run and Ti = i(vp)/(1 - i(vp)) from the second, so T is positive real at 1 Hz for negative feedback.
* Code k is held with IN at VREF and at VREF +- 0.38 V / 2^k, the ends of its output swing.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 {vdd/2}

* inputs at the ends of each code's swing
vin_c0_top in_c0_top 0 {vdd/2 + 0.38}
vin_c0_bottom in_c0_bottom 0 {vdd/2 - 0.38}
vin_c1_top in_c1_top 0 {vdd/2 + 0.19}
vin_c1_bottom in_c1_bottom 0 {vdd/2 - 0.19}
vin_c2_top in_c2_top 0 {vdd/2 + 0.095}
vin_c2_bottom in_c2_bottom 0 {vdd/2 - 0.095}
vin_c3_top in_c3_top 0 {vdd/2 + 0.0475}
vin_c3_bottom in_c3_bottom 0 {vdd/2 - 0.0475}

* code 0
xc0 vdd 0 vref in out_c0 fb_c0 hi 0 0 0 vga
cload_c0 out_c0 0 1p
vp_c0 fb_c0 out_c0 dc 0 ac 1
ip_c0 0 fb_c0 dc 0 ac 0
xc0_top vdd 0 vref in_c0_top out_c0_top fb_c0_top hi 0 0 0 vga
cload_c0_top out_c0_top 0 1p
vp_c0_top fb_c0_top out_c0_top dc 0 ac 1
ip_c0_top 0 fb_c0_top dc 0 ac 0
xc0_bottom vdd 0 vref in_c0_bottom out_c0_bottom fb_c0_bottom hi 0 0 0 vga
cload_c0_bottom out_c0_bottom 0 1p
vp_c0_bottom fb_c0_bottom out_c0_bottom dc 0 ac 1
ip_c0_bottom 0 fb_c0_bottom dc 0 ac 0

* code 1
xc1 vdd 0 vref in out_c1 fb_c1 0 hi 0 0 vga
cload_c1 out_c1 0 1p
vp_c1 fb_c1 out_c1 dc 0 ac 1
ip_c1 0 fb_c1 dc 0 ac 0
xc1_top vdd 0 vref in_c1_top out_c1_top fb_c1_top 0 hi 0 0 vga
cload_c1_top out_c1_top 0 1p
vp_c1_top fb_c1_top out_c1_top dc 0 ac 1
ip_c1_top 0 fb_c1_top dc 0 ac 0
xc1_bottom vdd 0 vref in_c1_bottom out_c1_bottom fb_c1_bottom 0 hi 0 0 vga
cload_c1_bottom out_c1_bottom 0 1p
vp_c1_bottom fb_c1_bottom out_c1_bottom dc 0 ac 1
ip_c1_bottom 0 fb_c1_bottom dc 0 ac 0

* code 2
xc2 vdd 0 vref in out_c2 fb_c2 0 0 hi 0 vga
cload_c2 out_c2 0 1p
vp_c2 fb_c2 out_c2 dc 0 ac 1
ip_c2 0 fb_c2 dc 0 ac 0
xc2_top vdd 0 vref in_c2_top out_c2_top fb_c2_top 0 0 hi 0 vga
cload_c2_top out_c2_top 0 1p
vp_c2_top fb_c2_top out_c2_top dc 0 ac 1
ip_c2_top 0 fb_c2_top dc 0 ac 0
xc2_bottom vdd 0 vref in_c2_bottom out_c2_bottom fb_c2_bottom 0 0 hi 0 vga
cload_c2_bottom out_c2_bottom 0 1p
vp_c2_bottom fb_c2_bottom out_c2_bottom dc 0 ac 1
ip_c2_bottom 0 fb_c2_bottom dc 0 ac 0

* code 3
xc3 vdd 0 vref in out_c3 fb_c3 0 0 0 hi vga
cload_c3 out_c3 0 1p
vp_c3 fb_c3 out_c3 dc 0 ac 1
ip_c3 0 fb_c3 dc 0 ac 0
xc3_top vdd 0 vref in_c3_top out_c3_top fb_c3_top 0 0 0 hi vga
cload_c3_top out_c3_top 0 1p
vp_c3_top fb_c3_top out_c3_top dc 0 ac 1
ip_c3_top 0 fb_c3_top dc 0 ac 0
xc3_bottom vdd 0 vref in_c3_bottom out_c3_bottom fb_c3_bottom 0 0 0 hi vga
cload_c3_bottom out_c3_bottom 0 1p
vp_c3_bottom fb_c3_bottom out_c3_bottom dc 0 ac 1
ip_c3_bottom 0 fb_c3_bottom dc 0 ac 0

.control
set cases = ( _c0 _c0_top _c0_bottom _c1 _c1_top _c1_bottom _c2 _c2_top _c2_bottom _c3 _c3_top _c3_bottom )
save none
foreach tag $cases
  save out$tag fb$tag i(vp$tag)
end

* 80 points a decade, because at 20 the gain margin at the top of code 0's swing read 1.4 dB high at tt
ac dec 80 1 10g
foreach tag $cases
  alter vp$tag acmag=0
  alter ip$tag acmag=1
end
ac dec 80 1 10g
let hertz = real(frequency)
let top = length(hertz) - 1

* The figure names are put together from pieces, because ngspice reads "_" as part of a variable's name.
set fall = _fall
set deg = _deg
set db = _db
set mhz = _mhz

* A case that fails prints no figures of its own, and its rows then fail as unmeasured.
foreach tag $cases
  let tv = -ac1.v(out$tag) / ac1.v(fb$tag)
  let ti = ac2.i(vp$tag) / (1 - ac2.i(vp$tag))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = mag(loop)
  let phase = cph(loop) * 180 / pi

  * arg T at 1 Hz must sit within 10 deg of 0, or the phase below is not the loop's
  let start = phase[0]
  if abs(start) > 10
    echo pm$tag$deg and gm$tag$db are not printed: arg T at 1 Hz is $&start deg and more than 10 deg from 0
    continue
  end

  * phase margin at every fall of |T| through 1, interpolated in log |T|. An entry that is no fall keeps
  * a fraction of 0 and is lifted out of vecmin's reach by 1e9 deg or 1e12 Hz.
  let falling = (gain[0,top-1] ge 1) * (gain[1,top] lt 1)
  let falls = mean(falling) * top
  if falls < 0.5
    echo pm$tag$deg and gm$tag$db are not printed: |T| never falls through 1 from 1 Hz to 10 GHz
    continue
  end
  let above = log10(gain[0,top-1])
  let below = log10(gain[1,top])
  let fraction = falling * above / (falling * (above - below) + 1 - falling)
  let margins = 180 + phase[0,top-1] + fraction * (phase[1,top] - phase[0,top-1])
  let crossings = hertz[0,top-1] * (hertz[1,top] / hertz[0,top-1]) ^ fraction

  * each fall in order of frequency
  let previous = 0
  let k = 0
  while k < falls - 0.5
    let k = k + 1
    let next = vecmin(crossings + 1e12 * (1 - falling * (crossings gt previous)))
    let chosen = falling * (crossings eq next)
    let margin = vecmin(margins + 1e9 * (1 - chosen))
    echo pm$tag$fall$&k$deg = $&margin
    let previous = next
  end
  let least = vecmin(margins + 1e9 * (1 - falling))
  let crossing = vecmin(crossings + 1e12 * (1 - falling))
  let ugf = crossing / 1e6
  echo pm$tag$deg = $&least
  echo ugf$tag$mhz = $&ugf

  * gain margin as the sizer's check: the largest |T| above the first fall wherever 180 deg + arg T is under
  * 45 deg. Where no swept frequency is late, -20 log10 |T| at 10 GHz is printed instead, so that the row is
  * judged rather than left unmeasured.
  let late = (hertz gt crossing) * ((180 + phase) lt 45)
  if mean(late) = 0
    let largest = gain[top]
    echo gm$tag$db: 180 deg + arg T stays at 45 deg or more above the crossover, so |T| at 10 GHz is read
  else
    let largest = vecmax(gain * late)
  end
  let margin = -20 * log10(largest)
  echo gm$tag$db = $&margin
end
.endc
.end
