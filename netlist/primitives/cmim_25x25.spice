* One-device schematic of primitive cmim_25x25: cap_cmim 25 um x 25 um.
.subckt cmim_25x25 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=25u l=25u m=1
.ends
