* vga gain: gain at each code at 10 kHz, the largest step error, and the -3 dB bandwidth at code 3
* One VGA for each code, all driven by the same input; a quiet source gives the select lines their high level.
xc0 vdd 0 vref in out0 out0 hi 0 0 0 vga
xc1 vdd 0 vref in out1 out1 0 hi 0 0 vga
xc2 vdd 0 vref in out2 out2 0 0 hi 0 vga
xc3 vdd 0 vref in out3 out3 0 0 0 hi vga
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p
cload3 out3 0 1p

.control
ac dec 20 1k 100meg
let gain0 = mag(v(out0))
let gain1 = mag(v(out1))
let gain2 = mag(v(out2))
let gain3 = mag(v(out3))
meas ac a0 find gain0 at=10k
meas ac a1 find gain1 at=10k
meas ac a2 find gain2 at=10k
meas ac a3 find gain3 at=10k
let level = a3 / sqrt(2)
meas ac bw3 when gain3=level fall=1
let g0_db = 20 * log10(a0)
let g1_db = 20 * log10(a1)
let g2_db = 20 * log10(a2)
let g3_db = 20 * log10(a3)
let ideal = 20 * log10(2)
let step_err_db = abs(g1_db - g0_db - ideal)
if abs(g2_db - g1_db - ideal) > step_err_db
  let step_err_db = abs(g2_db - g1_db - ideal)
end
if abs(g3_db - g2_db - ideal) > step_err_db
  let step_err_db = abs(g3_db - g2_db - ideal)
end
let bw3_mhz = bw3 / 1e6
print g0_db g1_db g2_db g3_db step_err_db bw3_mhz
.endc
.end
