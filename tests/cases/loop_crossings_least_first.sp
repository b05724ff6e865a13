* ideal loop whose arg T crosses -180 deg twice going down, the smaller gain margin first: gain 1000, a pole at 1 kHz, all-pass sections at 3 MHz and 300 MHz, two leads from 20 MHz to 200 MHz
.subckt tia VDD VSS VREF IN OUT FB
esense sensed vref vref fb 1000
r1 sensed pole1 1k
c1 pole1 vref 159.155n
ebuffer1 buffered1 vref pole1 vref 1
rallpass1 buffered1 allpass1 1k
callpass1 allpass1 vref 53.0516p
eallpass1 twice1 vref allpass1 vref 2
edirect1 delayed1 twice1 buffered1 vref -1
ebuffer2 buffered2 vref delayed1 vref 1
rlead1 buffered2 lead1 9k
clead1 buffered2 lead1 884.194f
rshunt1 lead1 vref 1k
ebuffer3 buffered3 vref lead1 vref 10
rlead2 buffered3 lead2 9k
clead2 buffered3 lead2 884.194f
rshunt2 lead2 vref 1k
ebuffer4 buffered4 vref lead2 vref 10
rallpass2 buffered4 allpass2 1k
callpass2 allpass2 vref 530.516f
eallpass2 twice2 vref allpass2 vref 2
edirect2 delayed2 twice2 buffered4 vref -1
eout drive vref delayed2 vref 1
rout drive out 1
rl fb vref 10k
* dc path for the electrode, outside the loop
rin in vref 1meg
.ends
