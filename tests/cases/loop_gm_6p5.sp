* ideal loop of 6.5 dB gain margin: gain 1000, poles at 1 kHz and twice 1.05 MHz
.subckt tia VDD VSS VREF IN OUT FB
esense sensed vref vref fb 1000
r1 sensed pole1 1k
c1 pole1 vref 159.155n
ebuffer1 buffered1 vref pole1 vref 1
r2 buffered1 pole2 1k
c2 pole2 vref 150.907p
ebuffer2 buffered2 vref pole2 vref 1
r3 buffered2 pole3 1k
c3 pole3 vref 150.907p
eout drive vref pole3 vref 1
rout drive out 1
rl fb vref 10k
* dc path for the electrode, outside the loop
rin in vref 1meg
.ends
