* ideal vga loop falling through 1 twice, the smaller margin second: gain 5000, poles at 1 kHz, 30 kHz, 30 MHz and 100 MHz, three leads from 1 MHz to 40 MHz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
esense sensed vref vref fb 5000
r1 sensed pole1 1k
c1 pole1 vref 159.155n
ebuffer1 buffered1 vref pole1 vref 1
r2 buffered1 pole2 1k
c2 pole2 vref 5.30516n
ebuffer2 buffered2 vref pole2 vref 1
rlead1 buffered2 lead1 39k
clead1 buffered2 lead1 4.0809p
rshunt1 lead1 vref 1k
ebuffer3 buffered3 vref lead1 vref 40
rlead2 buffered3 lead2 39k
clead2 buffered3 lead2 4.0809p
rshunt2 lead2 vref 1k
ebuffer4 buffered4 vref lead2 vref 40
rlead3 buffered4 lead3 39k
clead3 buffered4 lead3 4.0809p
rshunt3 lead3 vref 1k
ebuffer5 buffered5 vref lead3 vref 40
r3 buffered5 pole3 1k
c3 pole3 vref 5.30516p
ebuffer6 buffered6 vref pole3 vref 1
r4 buffered6 pole4 1k
c4 pole4 vref 1.59155p
eout drive vref pole4 vref 1
rout drive out 1
rl fb vref 10k
.ends
