* ideal vga follower at 64 MHz with damping 0.7, settled long before 2 us
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
ein drive vref in vref 1
rtank drive tank 563
ltank tank held 1u
ctank held vref 6.18415p
eout out vref held vref 1
.ends
