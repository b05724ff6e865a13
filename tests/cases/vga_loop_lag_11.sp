* ideal vga loop of arg T(1 Hz) = -11 deg: gain 1000, poles at 5.14 Hz and 1 MHz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
esense sensed vref vref fb 1000
r1 sensed pole1 1k
c1 pole1 vref 30.9364u
ebuffer buffered vref pole1 vref 1
r2 buffered pole2 1k
c2 pole2 vref 159.155p
eout drive vref pole2 vref 1
rout drive out 1
rl fb vref 10k
.ends
