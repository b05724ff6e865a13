* One-device schematic of primitive pmos_w10_l1_ng4: sg13_lv_pmos W 10 um, L 1 um, 4 fingers.
.subckt pmos_w10_l1_ng4 D G S B
XM1 D G S B sg13_lv_pmos w=10u l=1u ng=4 m=1
.ends
