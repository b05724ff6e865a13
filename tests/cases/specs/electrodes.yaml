cases:
  - name: E4
    CP: "1 nF"
    RL: "5 kOhm"
    CL: "20 pF"
    reason: A macro-electrode about 300 µm across in culture medium, scaled up from E1's round values by the area; its low impedance multiplies the op-amp's voltage noise at 100 kHz, so it is a case that cannot be met at 1 pA/rtHz.
  - name: E5
    CP: "20 pF"
    RL: "300 kOhm"
    CL: "0.5 pF"
    reason: A microelectrode about 15 µm across, between E1 and E2, scaled down from E1's round values by the area; it loads IN with 0.5 pF, between E1's 2 pF and E2's 0.1 pF.
