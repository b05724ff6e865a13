* One-device schematic of primitive ptap_ring_5x5: a closed substrate-tie ring around a 5 um x 5 um box.
.subckt ptap_ring_5x5 SUB
XT1 SUB SUB ptap1 w=0.3u l=22.4u
.ends
