* One-device schematic of primitive ntap_ring_5x5: a closed well-tie ring in its NWell around a 5 um x 5 um box.
.subckt ntap_ring_5x5 WELL
XT1 WELL WELL ntap1 w=0.3u l=22.4u
.ends
