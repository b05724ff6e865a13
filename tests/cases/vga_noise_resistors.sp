* ideal vga of gain 2^code, with 96.7 kOhm parallel to 16.459 pF (a pole at 100 kHz) before it and 9.65 kOhm after it: about 31.0, 29.0, 28.5 and 28.4 nV/rtHz at IN at 100 kHz and 27 C
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
rinput in sensed 96.7k
cinput in sensed 16.459p
bgain amplified vref v = (1 + v(s1) / v(vdd) + 3 * v(s2) / v(vdd) + 7 * v(s3) / v(vdd)) * v(sensed,vref)
routput amplified out 9.65k
.ends
