* the 54 deg vga loop with its sense reversed: positive feedback at 1 Hz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
esense sensed vref fb vref 1000
r1 sensed pole1 1k
c1 pole1 vref 159.155n
ebuffer buffered vref pole1 vref 1
r2 buffered pole2 1k
c2 pole2 vref 143.444p
eout drive vref pole2 vref 1
rout drive out 1
rl fb vref 10k
.ends
