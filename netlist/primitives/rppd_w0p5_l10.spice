* One-device schematic of primitive rppd_w0p5_l10: rppd W 0.5 um, L 10 um, straight.
.subckt rppd_w0p5_l10 A B SUB
XR1 A B SUB rppd w=0.5u l=10u b=0 m=1
.ends
