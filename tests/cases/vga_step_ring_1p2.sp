* ideal vga follower ringing at 64 MHz with damping 0.00348, about 1.2 mV peak to peak from 2 us to 3 us after a 10 mV step
.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3
ein drive vref in vref 1
rtank drive tank 2.801
ltank tank held 1u
ctank held vref 6.18415p
eout out vref held vref 1
.ends
