* ideal loop of arg T(1 Hz) = +9 deg: gain 1000, a high pass at 0.16 Hz and a pole at 1 kHz
.subckt tia VDD VSS VREF IN OUT FB
esense sensed vref vref fb 1000
chigh sensed highpass 1u
rhigh highpass vref 998.402k
ebuffer buffered vref highpass vref 1
r1 buffered pole1 1k
c1 pole1 vref 159.155n
eout drive vref pole1 vref 1
rout drive out 1
rl fb vref 10k
* dc path for the electrode, outside the loop
rin in vref 1meg
.ends
