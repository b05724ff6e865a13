* ideal vga loop with two late bands under 45 deg, the larger |T| in the second: gain 1000, a pole at 100 Hz, a lag from 1 MHz to 10 MHz, three leads from 30 MHz to 600 MHz, two all-pass sections at 100 MHz
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
esense sensed vref vref fb 1000
r1 sensed pole1 1k
c1 pole1 vref 1.59155u
ebuffer1 buffered1 vref pole1 vref 1
rlag1 buffered1 lag1 9k
rzero1 lag1 zero1 1k
clag1 zero1 vref 15.9155p
ebuffer2 buffered2 vref lag1 vref 1
rlead1 buffered2 lead1 19k
clead1 buffered2 lead1 279.219f
rshunt1 lead1 vref 1k
ebuffer3 buffered3 vref lead1 vref 20
rlead2 buffered3 lead2 19k
clead2 buffered3 lead2 279.219f
rshunt2 lead2 vref 1k
ebuffer4 buffered4 vref lead2 vref 20
rlead3 buffered4 lead3 19k
clead3 buffered4 lead3 279.219f
rshunt3 lead3 vref 1k
ebuffer5 buffered5 vref lead3 vref 20
rallpass1 buffered5 allpass1 1k
callpass1 allpass1 vref 1.59155p
eallpass1 twice1 vref allpass1 vref 2
edirect1 delayed1 twice1 buffered5 vref -1
ebuffer6 buffered6 vref delayed1 vref 1
rallpass2 buffered6 allpass2 1k
callpass2 allpass2 vref 1.59155p
eallpass2 twice2 vref allpass2 vref 2
edirect2 delayed2 twice2 buffered6 vref -1
eout drive vref delayed2 vref 1
rout drive out 1
rl fb vref 10k
.ends
