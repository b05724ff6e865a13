* tia swing: output range over which dV(OUT)/dI(IN) stays within 10% of its value at zero input current
.include $ROOT/benches/electrodes.inc

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vs e 0 {vdd/2}
cload out 0 1p
iin 0 in dc 0

.control
dc iin -10u 10u 0.05u
let slope = deriv(v(out))
let points = length(slope)
let middle = floor(points / 2)
let reference = slope[middle]

* walk out from zero input current while the slope stays within 10%
let low = middle
while low > 0
  if abs(slope[low - 1] / reference - 1) > 0.1
    break
  end
  let low = low - 1
end
let high = middle
while high < points - 1
  if abs(slope[high + 1] / reference - 1) > 0.1
    break
  end
  let high = high + 1
end
let outputs = v(out)
let vout_pp_v = abs(outputs[high] - outputs[low])
print vout_pp_v
.endc
.end
