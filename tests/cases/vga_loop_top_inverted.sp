* ideal vga loop of gain 1000 (1 - 3 (V(IN) - V(VREF))) and a pole at 1 kHz, whose sense reverses above VREF + 0.333 V
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
bsense sensed vref v = 1000 * (1 - 3 * v(in,vref)) * v(vref,fb)
r1 sensed pole1 1k
c1 pole1 vref 159.155n
eout drive vref pole1 vref 1
rout drive out 1
rl fb vref 10k
.ends
