* ideal loop of |T| = 1.02 at 1 Hz: gain 1.02, a pole at 1 kHz
.subckt tia VDD VSS VREF IN OUT FB
esense sensed vref vref fb 1.02
r1 sensed pole1 1k
c1 pole1 vref 159.155n
eout drive vref pole1 vref 1
rout drive out 1
rl fb vref 10k
* dc path for the electrode, outside the loop
rin in vref 1meg
.ends
