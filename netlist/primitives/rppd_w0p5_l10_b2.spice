* One-device schematic of primitive rppd_w0p5_l10_b2: rppd W 0.5 um, three segments of L 10 um, 2 bends.
.subckt rppd_w0p5_l10_b2 A B SUB
XR1 A B SUB rppd w=0.5u l=10u b=2 m=1
.ends
