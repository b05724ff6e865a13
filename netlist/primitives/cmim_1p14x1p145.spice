* One-device schematic of primitive cmim_1p14x1p145: cap_cmim 1.14 um x 1.145 um, the smallest that MIM.a and MIM.f allow.
.subckt cmim_1p14x1p145 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=1.14u l=1.145u m=1
.ends
