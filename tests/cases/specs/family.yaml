# The sizer's family of specifications and what the sizer must do with each: size it (met), or stop with
# the rows it names (stops). tests/test_sizer_family.py holds each to this list.
family:
  - spec: specs/tia.yaml
    met: true
  - spec: tests/cases/specs/zt_30k.yaml
    met: true
  - spec: tests/cases/specs/zt_50k.yaml
    met: true
  - spec: tests/cases/specs/zt_200k.yaml
    met: true
  - spec: tests/cases/specs/zt_300k.yaml
    stops: [supply_current]
    why: At 300 kOhm the feedback factor at 100 kHz falls to about 0.15 with E1, so the ripple row asks for about twice the shipped GBW, and with it the current.
  - spec: tests/cases/specs/noise_floor.yaml
    stops: [input_noise]
    why: Rf alone makes 0.44 pA/rtHz at ss, over the 0.4 pA/rtHz limit.
  - spec: tests/cases/specs/supply_20.yaml
    stops: [supply_current]
    why: The reference draws 1.6 times its tt current at ss with bcs passives, so 20 uA there leaves under 13 uA at tt, too little for the noise row's gm1 and a second stage that holds the phase margin.
  - spec: tests/cases/specs/supply_30.yaml
    stops: [supply_current]
    why: As supply_20, with 30 uA.
  - spec: tests/cases/specs/supply_40.yaml
    stops: [supply_current]
    why: 40 uA at ss with bcs passives leaves about 26 uA at tt, and below that current no candidate holds the 60 deg that the phase-margin row asks with its margin at ss with bcs passives.
  - spec: tests/cases/specs/source_e2.yaml
    met: true
  - spec: tests/cases/specs/source_e3.yaml
    met: true
  - spec: tests/cases/specs/source_e4.yaml
    stops: [supply_current]
    why: E4's 5 kOhm at 100 kHz lets the op-amp's voltage noise reach the input about ten times as strongly as E1 does, so the noise row needs a gm1 that costs over 250 uA.
  - spec: tests/cases/specs/source_e5.yaml
    met: true
