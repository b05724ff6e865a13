* ideal vga loop of |T| = 0.98 at 1 Hz: gain 0.98, a pole at 1 kHz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
esense sensed vref vref fb 0.98
r1 sensed pole1 1k
c1 pole1 vref 159.155n
eout drive vref pole1 vref 1
rout drive out 1
rl fb vref 10k
.ends
