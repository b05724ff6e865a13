cases:
  - name: E1
    CP: "100 pF"
    RL: "50 kOhm"
    CL: "2 pF"
    reason: Source of every binding bench row, standing for a cell-culture microelectrode pair about 30 µm across in culture medium, drawn as the network of CMOS Lab-on-a-Chip Devices for Individual Cell Biology, section 4.4.1, with round values that no reference document gives.
  - name: E2
    CP: "3.36 pF"
    RL: "1.83 MOhm"
    CL: "0.1 pF"
    reason: "Stability case for the 2 µm × 5 µm electrode (type A) of Integrated Electronics for Molecular Biosensing, section 6.3, with CP its double-layer capacitance from Table 6.2, RL the base solution resistance that its row of Table 6.4 implies (1.1 kOhm being 0.06% of it), and CL an assumed coupling between the electrodes, for which the thesis gives no number."
  - name: E3
    CP: "11.7 fF"
    RL: "240 MOhm"
    CL: "2.2 fF"
    reason: Stability case for the pixel electrode fitted in CMOS Lab-on-a-Chip Devices for Individual Cell Biology, section 4.4.2, taking the values of CP, RL and CL extracted there from the sensor output against sampling time as printed.
