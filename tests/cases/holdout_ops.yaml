# Operating points that no table was built from: L, VGS and VDS off the grid, finger widths between grid
# widths, 1, 4 and 10 fingers, some with VSB above zero. Voltages are magnitudes for either polarity.
points:
  - name: nmos_tt_pair
    device: nmos
    corner: tt
    w_um: 30.0
    l_um: 1.2
    ng: 10
    m: 1
    vgs: 0.347
    vds: 0.55
    vsb: 0.33
    why: input pair of the TIA's op-amp in moderate inversion, source lifted by the tail; 3 um fingers sit between the 2 and 5 um grid widths
  - name: nmos_tt_tail
    device: nmos
    corner: tt
    w_um: 6.0
    l_um: 2.6
    ng: 4
    m: 1
    vgs: 0.374
    vds: 0.27
    vsb: 0.0
    why: tail current source with little headroom, a few tens of mV past its saturation voltage, where gds changes fast with VDS
  - name: nmos_tt_weak
    device: nmos
    corner: tt
    w_um: 4.0
    l_um: 7.5
    ng: 1
    m: 1
    vgs: 0.131
    vds: 0.45
    vsb: 0.0
    why: long bias device of the constant-gm reference in weak inversion, between the 4 and 10 um grid lengths
  - name: nmos_tt_switch
    device: nmos
    corner: tt
    w_um: 8.8
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 1.137
    vds: 0.035
    vsb: 0.13
    why: VGA ladder tap switch in deep triode at near-zero VDS with its source above ground, gate at the corner's supply
  - name: nmos_tt_short
    device: nmos
    corner: tt
    w_um: 0.7
    l_um: 0.2
    ng: 1
    m: 1
    vgs: 0.813
    vds: 0.66
    vsb: 0.0
    why: near-minimum length in strong inversion, where short-channel effects bend every quantity
  - name: nmos_tt_cascode
    device: nmos
    corner: tt
    w_um: 2.2
    l_um: 0.45
    ng: 1
    m: 1
    vgs: 0.474
    vds: 0.83
    vsb: 0.57
    why: cascode with strong body bias, VSB between the 0.4 and 0.6 V grid values
  - name: nmos_ss_pair
    device: nmos
    corner: ss
    w_um: 30.0
    l_um: 1.2
    ng: 10
    m: 1
    vgs: 0.318
    vds: 0.49
    vsb: 0.33
    why: input pair of the TIA's op-amp in moderate inversion, source lifted by the tail; 3 um fingers sit between the 2 and 5 um grid widths
  - name: nmos_ss_tail
    device: nmos
    corner: ss
    w_um: 6.0
    l_um: 2.6
    ng: 4
    m: 1
    vgs: 0.342
    vds: 0.27
    vsb: 0.0
    why: tail current source with little headroom, a few tens of mV past its saturation voltage, where gds changes fast with VDS
  - name: nmos_ss_weak
    device: nmos
    corner: ss
    w_um: 4.0
    l_um: 7.5
    ng: 1
    m: 1
    vgs: 0.087
    vds: 0.45
    vsb: 0.0
    why: long bias device of the constant-gm reference in weak inversion, between the 4 and 10 um grid lengths
  - name: nmos_ss_switch
    device: nmos
    corner: ss
    w_um: 8.8
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 1.063
    vds: 0.035
    vsb: 0.13
    why: VGA ladder tap switch in deep triode at near-zero VDS with its source above ground, gate at the corner's supply
  - name: nmos_ss_short
    device: nmos
    corner: ss
    w_um: 0.7
    l_um: 0.2
    ng: 1
    m: 1
    vgs: 0.738
    vds: 0.66
    vsb: 0.0
    why: near-minimum length in strong inversion, where short-channel effects bend every quantity
  - name: nmos_ss_cascode
    device: nmos
    corner: ss
    w_um: 2.2
    l_um: 0.45
    ng: 1
    m: 2
    vgs: 0.458
    vds: 0.83
    vsb: 0.57
    why: cascode with strong body bias, VSB between the 0.4 and 0.6 V grid values
  - name: nmos_ff_pair
    device: nmos
    corner: ff
    w_um: 30.0
    l_um: 1.2
    ng: 10
    m: 1
    vgs: 0.343
    vds: 0.61
    vsb: 0.33
    why: input pair of the TIA's op-amp in moderate inversion, source lifted by the tail; 3 um fingers sit between the 2 and 5 um grid widths
  - name: nmos_ff_tail
    device: nmos
    corner: ff
    w_um: 6.0
    l_um: 2.6
    ng: 4
    m: 1
    vgs: 0.376
    vds: 0.27
    vsb: 0.0
    why: tail current source with little headroom, a few tens of mV past its saturation voltage, where gds changes fast with VDS
  - name: nmos_ff_weak
    device: nmos
    corner: ff
    w_um: 4.0
    l_um: 7.5
    ng: 1
    m: 1
    vgs: 0.142
    vds: 0.45
    vsb: 0.0
    why: long bias device of the constant-gm reference in weak inversion, between the 4 and 10 um grid lengths
  - name: nmos_ff_switch
    device: nmos
    corner: ff
    w_um: 8.8
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 1.288
    vds: 0.035
    vsb: 0.13
    why: VGA ladder tap switch in deep triode at near-zero VDS with its source above ground, gate at the corner's supply
  - name: nmos_ff_short
    device: nmos
    corner: ff
    w_um: 0.7
    l_um: 0.2
    ng: 1
    m: 1
    vgs: 0.887
    vds: 0.66
    vsb: 0.0
    why: near-minimum length in strong inversion, where short-channel effects bend every quantity
  - name: nmos_ff_cascode
    device: nmos
    corner: ff
    w_um: 2.2
    l_um: 0.45
    ng: 1
    m: 1
    vgs: 0.462
    vds: 0.83
    vsb: 0.57
    why: cascode with strong body bias, VSB between the 0.4 and 0.6 V grid values
  - name: pmos_tt_load
    device: pmos
    corner: tt
    w_um: 6.0
    l_um: 2.6
    ng: 4
    m: 1
    vgs: 0.563
    vds: 0.563
    vsb: 0.0
    why: diode-connected mirror load (VDS = VGS) of the first stage
  - name: pmos_tt_second
    device: pmos
    corner: tt
    w_um: 40.0
    l_um: 0.6
    ng: 10
    m: 1
    vgs: 0.463
    vds: 0.55
    vsb: 0.0
    why: second-stage common-source device, output near mid-supply; 4 um fingers between the 2 and 5 um grid widths
  - name: pmos_tt_pair
    device: pmos
    corner: tt
    w_um: 22.0
    l_um: 1.2
    ng: 10
    m: 1
    vgs: 0.462
    vds: 0.45
    vsb: 0.33
    why: PMOS input pair, the alternative to the NMOS pair, with its well at VDD and source below it
  - name: pmos_tt_weak
    device: pmos
    corner: tt
    w_um: 3.0
    l_um: 6.0
    ng: 1
    m: 1
    vgs: 0.293
    vds: 0.27
    vsb: 0.0
    why: long PMOS current source of the bias in weak inversion
  - name: pmos_tt_short
    device: pmos
    corner: tt
    w_um: 0.4
    l_um: 0.16
    ng: 1
    m: 1
    vgs: 0.741
    vds: 0.97
    vsb: 0.0
    why: near-minimum length and narrow finger at high VDS, the corner of the grid where narrow- and short-channel effects meet
  - name: pmos_tt_switch
    device: pmos
    corner: tt
    w_um: 2.8
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 1.137
    vds: 0.035
    vsb: 0.0
    why: PMOS half of a transmission-gate switch in deep triode
  - name: pmos_ss_load
    device: pmos
    corner: ss
    w_um: 6.0
    l_um: 2.6
    ng: 4
    m: 1
    vgs: 0.537
    vds: 0.537
    vsb: 0.0
    why: diode-connected mirror load (VDS = VGS) of the first stage
  - name: pmos_ss_second
    device: pmos
    corner: ss
    w_um: 40.0
    l_um: 0.6
    ng: 10
    m: 1
    vgs: 0.447
    vds: 0.49
    vsb: 0.0
    why: second-stage common-source device, output near mid-supply; 4 um fingers between the 2 and 5 um grid widths
  - name: pmos_ss_pair
    device: pmos
    corner: ss
    w_um: 22.0
    l_um: 1.2
    ng: 10
    m: 1
    vgs: 0.452
    vds: 0.45
    vsb: 0.33
    why: PMOS input pair, the alternative to the NMOS pair, with its well at VDD and source below it
  - name: pmos_ss_weak
    device: pmos
    corner: ss
    w_um: 3.0
    l_um: 6.0
    ng: 1
    m: 1
    vgs: 0.281
    vds: 0.27
    vsb: 0.0
    why: long PMOS current source of the bias in weak inversion
  - name: pmos_ss_short
    device: pmos
    corner: ss
    w_um: 0.4
    l_um: 0.16
    ng: 1
    m: 1
    vgs: 0.663
    vds: 0.83
    vsb: 0.0
    why: near-minimum length and narrow finger at high VDS, the corner of the grid where narrow- and short-channel effects meet
  - name: pmos_ss_switch
    device: pmos
    corner: ss
    w_um: 2.8
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 1.063
    vds: 0.035
    vsb: 0.0
    why: PMOS half of a transmission-gate switch in deep triode
  - name: pmos_ff_load
    device: pmos
    corner: ff
    w_um: 6.0
    l_um: 2.6
    ng: 4
    m: 1
    vgs: 0.518
    vds: 0.518
    vsb: 0.0
    why: diode-connected mirror load (VDS = VGS) of the first stage
  - name: pmos_ff_second
    device: pmos
    corner: ff
    w_um: 40.0
    l_um: 0.6
    ng: 10
    m: 2
    vgs: 0.442
    vds: 0.61
    vsb: 0.0
    why: second-stage common-source device, output near mid-supply; 4 um fingers between the 2 and 5 um grid widths
  - name: pmos_ff_pair
    device: pmos
    corner: ff
    w_um: 22.0
    l_um: 1.2
    ng: 10
    m: 1
    vgs: 0.443
    vds: 0.45
    vsb: 0.33
    why: PMOS input pair, the alternative to the NMOS pair, with its well at VDD and source below it
  - name: pmos_ff_weak
    device: pmos
    corner: ff
    w_um: 3.0
    l_um: 6.0
    ng: 1
    m: 1
    vgs: 0.274
    vds: 0.27
    vsb: 0.0
    why: long PMOS current source of the bias in weak inversion
  - name: pmos_ff_short
    device: pmos
    corner: ff
    w_um: 0.4
    l_um: 0.16
    ng: 1
    m: 1
    vgs: 0.817
    vds: 1.13
    vsb: 0.0
    why: near-minimum length and narrow finger at high VDS, the corner of the grid where narrow- and short-channel effects meet
  - name: pmos_ff_switch
    device: pmos
    corner: ff
    w_um: 2.8
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 1.288
    vds: 0.035
    vsb: 0.0
    why: PMOS half of a transmission-gate switch in deep triode
  - name: pmos_tt_narrow_short
    device: pmos
    corner: tt
    w_um: 1.9425
    l_um: 0.1486
    ng: 10
    m: 1
    vgs: 0.5585
    vds: 0.4734
    vsb: 0.0417
    why: found by predict --draw 1500 --seed 7, the worst of that draw; 0.19 um fingers at near-minimum length, where the width axis (0.15 to 0.3 um) is coarse against the narrow-width effect
  - name: nmos_ff_narrow_short
    device: nmos
    corner: ff
    w_um: 0.2121
    l_um: 0.14995
    ng: 1
    m: 1
    vgs: 0.4362
    vds: 0.4408
    vsb: 0.4245
    why: found by predict --draw 1500 --seed 7; a 0.21 um finger near threshold with body bias at minimum length, the same coarse corner of the width axis
  - name: nmos_ff_draw_narrow
    device: nmos
    corner: ff
    w_um: 0.2201
    l_um: 0.14391
    ng: 1
    m: 1
    vgs: 0.3063
    vds: 0.9391
    vsb: 0.0137
    why: found by predict --draw 40 --seed 777123, gm 19.1% and gds 15.7% off on the six-width grid; a 0.22 um finger near threshold at minimum length
  - name: nmos_tt_narrow_minimum
    device: nmos
    corner: tt
    w_um: 0.16
    l_um: 0.135
    ng: 1
    m: 1
    vgs: 0.612
    vds: 0.83
    vsb: 0.0
    why: one grid step above the minimum finger at near-minimum length in strong inversion, where gm per finger falls fastest with width
  - name: pmos_ss_narrow_weak
    device: pmos
    corner: ss
    w_um: 0.74
    l_um: 0.165
    ng: 4
    m: 1
    vgs: 0.318
    vds: 0.57
    vsb: 0.12
    why: 0.185 um fingers near threshold at the slow corner, with the source a little above the well
  - name: nmos_ss_narrow_triode
    device: nmos
    corner: ss
    w_um: 0.46
    l_um: 0.19
    ng: 2
    m: 1
    vgs: 1.06
    vds: 0.085
    vsb: 0.21
    why: a small switch of two 0.23 um fingers in triode with its source lifted, as a VGA tap switch drawn at minimum size
  - name: pmos_ff_narrow_saturated
    device: pmos
    corner: ff
    w_um: 2.7
    l_um: 0.24
    ng: 10
    m: 1
    vgs: 0.71
    vds: 1.13
    vsb: 0.0
    why: ten 0.27 um fingers in strong inversion at a large VDS, cold, where the narrow-width effect meets velocity saturation
  - name: nmos_tt_narrow_body
    device: nmos
    corner: tt
    w_um: 0.26
    l_um: 0.2
    ng: 1
    m: 1
    vgs: 0.455
    vds: 0.33
    vsb: 0.36
    why: a 0.26 um finger in moderate inversion with body bias, between the 0.2 and 0.3 um columns
  - name: pmos_tt_narrow_cascode
    device: pmos
    corner: tt
    w_um: 0.62
    l_um: 0.25
    ng: 4
    m: 1
    vgs: 0.52
    vds: 0.215
    vsb: 0.58
    why: 0.155 um fingers with little VDS and a large source-to-well voltage, as a cascode stacked high in the well
  - name: nmos_ss_narrow_deep
    device: nmos
    corner: ss
    w_um: 1.9
    l_um: 0.14
    ng: 10
    m: 1
    vgs: 0.87
    vds: 1.27
    vsb: 0.0
    why: ten 0.19 um fingers in strong inversion near the top of VDS, hot, where gds is largest and falls with width
  - name: pmos_ff_narrow_minimum
    device: pmos
    corner: ff
    w_um: 0.165
    l_um: 0.137
    ng: 1
    m: 1
    vgs: 0.405
    vds: 0.61
    vsb: 0.27
    why: a lone 0.165 um finger at near-minimum length, cold, between the 0.15 and 0.17 um columns
  - name: nmos_ff_narrow_high_body
    device: nmos
    corner: ff
    w_um: 1.12
    l_um: 0.16
    ng: 4
    m: 1
    vgs: 0.378
    vds: 0.49
    vsb: 0.71
    why: 0.28 um fingers near threshold with the source 0.71 V above the substrate, as the input pair's source sits at ff
