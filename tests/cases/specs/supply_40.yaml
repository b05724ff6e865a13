block: tia
reason: >-
  A tighter supply limit of 40 uA at every corner and at 125 C, two thirds of the shipped one.
kit: ihp-sg13g2

electrode:
  cases: tests/cases/electrodes.yaml
  case: E1
  stability: [E2, E3]
load: 1 pF
vref: 0.5

corners:
  tt: {process: tt, vdd: 1.2 V, temp: 27 degC, res: typ, cap: typ}
  ss: {process: ss, vdd: 1.08 V, temp: 125 degC, res: wcs, cap: wcs}
  ff: {process: ff, vdd: 1.32 V, temp: -40 degC, res: bcs, cap: bcs}
  # the reference's current peaks where fast or slow devices meet low passives when hot
  ss_bcs: {process: ss, vdd: 1.08 V, temp: 125 degC, res: bcs, cap: bcs}
size_at: [tt, ss, ff, ss_bcs]

rows:
  supply_current: {figure: dc.idd_ua, unit: uA, max: 40 uA, vdd: 1.2 V}
  supply_current_hot: {figure: dc.idd_ua, unit: uA, max: 40 uA, vdd: 1.2 V, temp: 125 degC}
  transimpedance: {figure: ac.zt_10k_kohm, unit: kOhm, min: 80 kOhm, max: 120 kOhm}
  bandwidth: {figure: ac.bw_mhz, unit: MHz, min: 1 MHz}
  input_noise: {figure: noise.in_100k_pa, unit: pA/rtHz, max: 1 pA/rtHz}
  phase_margin: {figure: loop.pm_deg, unit: deg, min: 55 deg}
  supply_ripple: {figure: psr.ripple_100k_db, unit: dB, max: -40 dB}
  offset_sigma: {figure: dc.vos_mv, unit: mV, max: 3 mV, stretch: true}
  output_swing: {figure: swing.vout_pp_v, unit: V, min: 0.8 V, stretch: true}
  area: {figure: tia.area_um2, unit: um2, max: 20000 um2, stretch: true}
  digital_disturbance: {figure: aggressor.disturb_mv, unit: mV, max: 1 mV, stretch: true}
  phase_margin_e2: {figure: loop.pm_e2_deg, unit: deg, min: 55 deg, stretch: true}
  phase_margin_e3: {figure: loop_e3.pm_e3_deg, unit: deg, min: 55 deg, stretch: true}

# The sizer's own choices. Each margin keeps its prediction that far inside the limit, because the
# prediction is held to the schematic's simulation only within 25%.
design:
  feedback_resistor: 100 kOhm
  candidates: 1500
  # wiring capacitance to substrate per net, from signoff's extraction of the layout of commit 5efadd7 (build/signoff/tia/
  # netlists/tia.spice), so that the phase margin after extraction is planned for
  wiring: {IN: 99 fF, OUT: 94 fF, FB: 14 fF, N1: 70 fF, N2: 70 fF, TAIL: 112 fF, NBIAS: 556 fF, PBIAS: 36 fF,
           NR: 38 fF, ST: 47 fF}
  margins:
    supply_current: 8%
    supply_current_hot: 8%
    transimpedance: 5%
    bandwidth: 30%
    input_noise: 15%
    phase_margin: 5 deg
    supply_ripple: 2 dB
    phase_margin_e2: 8 deg
    phase_margin_e3: 8 deg
