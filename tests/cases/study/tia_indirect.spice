.subckt tia VDD VSS VREF IN OUT FB
xopamp VDD VSS IN VREF OUT NBIAS PBIAS tia_opamp_indirect
xbias VDD VSS NBIAS PBIAS tia_bias_indirect
xfeedback IN FB VSS tia_feedback
.ends

.subckt tia_opamp_indirect VDD VSS INN INP OUT NBIAS PBIAS
* input pair, mirror and tail
XM1 NY INN TAIL VSS sg13_lv_nmos w=50u l=4u ng=10 m=1
XM2 NX INP TAIL VSS sg13_lv_nmos w=50u l=4u ng=10 m=1
XM3 N1 N1 VDD VDD sg13_lv_pmos w=30u l=4u ng=6 m=1
XM4 N2 N1 VDD VDD sg13_lv_pmos w=30u l=4u ng=6 m=1
XM5 TAIL NBIAS VSS VSS sg13_lv_nmos w=65u l=10u ng=13 m=1

* second stage
XM6 OUT N2 VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 m=1
XM7 OUT NBIAS VSS VSS sg13_lv_nmos w=100u l=10u ng=20 m=1

* cascode on each side
* With M2's cascode alone, M1's drain follows VDD through the mirror diode and M2's does not, and the pair
* turns supply ripple into input offset.
XMC1 N1 CASN NY VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMC2 N2 CASN NX VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* cascode gate above the tail
* The diode stands on TAIL so that CASN follows VREF and the corner as the pair's drains do. Its current
* comes out of the tail, and the pair carries one reference current less.
XMCP CASN PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMCD CASN CASN TAIL VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1

* gate decoupling
XCB CASN VSS cap_cmim w=20e-6 l=20e-6 m=1

* compensation into the cascode source
* RZ is under half the Miller design's length. The committed length turns the CC branch resistive below the
* crossing, and the loop then crosses up into the second pole pair.
XRZ NX NC VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XCC NC OUT cap_cmim w=16.28e-6 l=16.28e-6 m=1
.ends

.subckt tia_bias_indirect VDD VSS NBIAS PBIAS
XMB1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=5u l=10u ng=1 m=1
XMB2 PBIAS NBIAS NR VSS sg13_lv_nmos w=5u l=10u ng=1 m=4
XMB3 NBIAS PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMB4 PBIAS PBIAS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XRB NR VSS VSS rppd w=0.5e-6 l=17.77e-6 m=1 b=6
XMS1 ST VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMS2 ST NBIAS VSS VSS sg13_lv_nmos w=40u l=10u ng=8 m=1
XMS3 PBIAS ST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
.ends

.subckt tia_feedback IN FB VSS
XRF FB IN VSS rppd w=0.5e-6 l=19.01e-6 m=1 b=9
XCF IN FB cap_cmim w=23.04e-6 l=23.04e-6 m=1
.ends
