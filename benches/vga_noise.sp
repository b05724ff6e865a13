* vga noise: input-referred noise density at 100 kHz, one VGA at each code with IN at VREF
xc0 vdd 0 vref in0 out0 out0 hi 0 0 0 vga
xc1 vdd 0 vref in1 out1 out1 0 hi 0 0 vga
xc2 vdd 0 vref in2 out2 out2 0 0 hi 0 vga
xc3 vdd 0 vref in3 out3 out3 0 0 0 hi vga
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vref vref 0 {vdd/2}
vin0 in0 0 dc {vdd/2} ac 1
vin1 in1 0 dc {vdd/2} ac 1
vin2 in2 0 dc {vdd/2} ac 1
vin3 in3 0 dc {vdd/2} ac 1
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p
cload3 out3 0 1p

.control
noise v(out0) vin0 lin 1 100k 100k
noise v(out1) vin1 lin 1 100k 100k
noise v(out2) vin2 lin 1 100k 100k
noise v(out3) vin3 lin 1 100k 100k

* a run at one frequency leaves its spectrum alone, so code k's is plot noise(k+1)
let in_c0_nv = noise1.inoise_spectrum * 1e9
let in_c1_nv = noise2.inoise_spectrum * 1e9
let in_c2_nv = noise3.inoise_spectrum * 1e9
let in_c3_nv = noise4.inoise_spectrum * 1e9
print in_c0_nv in_c1_nv in_c2_nv in_c3_nv
.endc
.end
