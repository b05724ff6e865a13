* ideal loop whose arg T bottoms out at -179 deg: gain 1000, a pole at 1 kHz, two lags from 3 MHz to 17.06 MHz
.subckt tia VDD VSS VREF IN OUT FB
esense sensed vref vref fb 1000
r1 sensed pole1 1k
c1 pole1 vref 159.155n
ebuffer1 buffered1 vref pole1 vref 1
rlag1 buffered1 lag1 4.68768k
rzero1 lag1 zero1 1k
clag1 zero1 vref 9.32746p
ebuffer2 buffered2 vref lag1 vref 1
rlag2 buffered2 lag2 4.68768k
rzero2 lag2 zero2 1k
clag2 zero2 vref 9.32746p
eout drive vref lag2 vref 1
rout drive out 1
rl fb vref 10k
* dc path for the electrode, outside the loop
rin in vref 1meg
.ends
