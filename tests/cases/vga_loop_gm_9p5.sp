* ideal vga loop whose 180 deg + arg T dips to 44 deg at 3.16 MHz, where |T| is about 9.5 dB under 1: gain 1684, a pole at 1 kHz, a lag from 1.28 MHz to 7.83 MHz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
esense sensed vref vref fb 1684
r1 sensed pole1 1k
c1 pole1 vref 159.155n
ebuffer1 buffered1 vref pole1 vref 1
rlag1 buffered1 lag1 5.13k
rzero1 lag1 zero1 1k
clag1 zero1 vref 20.3278p
eout drive vref lag1 vref 1
rout drive out 1
rl fb vref 10k
.ends
