* One-device schematic of primitive pmos_w0p15_l0p13: sg13_lv_pmos W 0.15 um, L 0.13 um, 1 finger.
.subckt pmos_w0p15_l0p13 D G S B
XM1 D G S B sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
