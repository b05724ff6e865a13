* ideal vga loop whose gain follows the code and the input: 1000 (1 + V(IN) - V(VREF)) 2^code, a pole at 1 kHz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
bsense sensed vref v = 1000 * (1 + v(in,vref)) * (1 + v(s1) / v(vdd) + 3 * v(s2) / v(vdd) + 7 * v(s3) / v(vdd)) * v(vref,fb)
r1 sensed pole1 1k
c1 pole1 vref 159.155n
eout drive vref pole1 vref 1
rout drive out 1
rl fb vref 10k
.ends
