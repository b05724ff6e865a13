# TIA design study

This study explains how the sized TIA of `designs/tia/sized.yaml` meets its binding rows, and where its
margins lie. The circuit and the sizer are described in `docs/sizer.md`. Figures marked *predicted* come from
the committed sized file, which `make designs` writes. Figures marked *measured* come from the benches on
the schematic, in the stages of one clean-clone `.ci/run` of commit 2b17d8d on 2 cores:

- *signoff run*: the `signoff tia` stage, `signoff run signoff/tia.toml -v`, 248 s. It runs each sampled row
  at tt's 40 mismatch samples and the stretch rows at tt, ss and ff.
- *corner run*: the `bench corners` stage, `anthill-sizer corners signoff/tia.toml`, 13 s. It runs each
  sampled row's bench at ss and ff through `signoff sim`.

## Measured rows

| row | limit | tt, worst of 40 samples | ss | ff |
|---|---|---|---|---|
| supply current at 1.2 V (uA) | max 60 | 46.44 | 52.63 | 39.37 |
| transimpedance at 10 kHz (kOhm) | 80 to 120 | 99.43 | 111.94 | 89.04 |
| bandwidth (MHz) | min 1 | 2.054 | 1.669 | 2.582 |
| input noise at 100 kHz (pA/rtHz) | max 1 | 0.6895 | 0.8016 | 0.5767 |
| phase margin (deg) | min 55 | 66.82 | 71.66 | 63.14 |
| supply ripple at 100 kHz (dB) | max −40 | −48.95 | −46.99 | −54.18 |

Every binding row is met on the schematic. The tt column is from the signoff run, and the ss and ff columns are
from the corner run.

The stretch rows were measured in the signoff run:

| stretch row | limit | measured |
|---|---|---|
| offset sigma | 3 mV | 0.315 mV over 40 samples |
| output swing | at least 0.8 V | 0.961 V at ss, its worst corner |
| digital disturbance | at most 1 mV | 0.040 mV at ff, its worst corner; the transient took 46.7, 49.1 and 43.8 s at tt, ss and ff (`aggressor_seconds`) |
| phase margin with E2 | at least 55° | 41.0° at ff, 44.3° at ss, 43.4° at tt |

The phase margin with E2 is not met. The area row waits for the layout.

## Noise budget at 100 kHz

The input-referred noise adds as powers over its sources. The predicted share of each group (`predicted.
noise_budget` in the sized file), in pA/rtHz:

| source | tt | ss | ff |
|---|---|---|---|
| Rf thermal | 0.407 | 0.443 | 0.380 |
| input pair thermal | 0.338 | 0.415 | 0.280 |
| input pair flicker | 0.131 | 0.160 | 0.109 |
| mirror thermal | 0.354 | 0.449 | 0.283 |
| mirror flicker | 0.160 | 0.205 | 0.129 |
| all other devices | 0.053 | 0.072 | 0.042 |
| total, predicted | 0.671 | 0.802 | 0.577 |
| total, measured | 0.671 (nominal, second simulation) | 0.8016 | 0.5767 |

Rf sets the floor. At ss its thermal noise is 0.443 pA/rtHz (112 kOhm at 125 °C), which leaves the op-amp
0.90 pA/rtHz before the row fails. The op-amp's voltage noise reaches the input as en·|1/Zs + 1/Zf|, about
2.7e-5 S at 100 kHz with E1. The PMOS mirror contributes as much as the pair: PMOS channel noise at moderate
inversion is high, and M3 and M4 run at gm/ID 12 (8.7 at ss) against the pair's 21 (15 at ss). Flicker noise is
a minor part at 100 kHz because the pair and the mirror are both at L 4 um, with a W·L of 200 and 120 um²
per device.

## Ripple budget and how the loop gain meets it

Supply ripple reaches OUT through the second stage. Above the dominant pole, CC holds N2 to OUT, and M6 acts
as a diode from VDD. The loop then divides the ripple by |1 + T|. Design review DR5 asks for
|T(100 kHz)| ≥ 100 at ss, which gives −40 dB if VDD reached OUT at 0 dB. The sizer holds that loop gain as a
constraint.

| corner | \|T(100 kHz)\|, predicted | GBW as \|A(100 kHz)\|·100 kHz (MHz), predicted | ripple predicted (dB) | ripple measured (dB) |
|---|---|---|---|---|
| tt | 147.7 | 38.53 | −50.28 | −50.12 (second simulation) |
| ss | 100.5 | 28.5 | −47.22 | −46.99 |
| ff | 217.6 | 52.24 | −54.38 | −54.18 |

At ss the measured ripple is 7.0 dB below what |1 + T| alone gives (−40.1 dB). The open-loop coupling from
VDD to OUT is therefore near −7 dB, not 0 dB (review table S4.3). The ripple row is met with 7 dB to spare
because of that. The loop-gain constraint, not the bandwidth row, sets the op-amp's GBW. The GBW need from
ripple is 38.5 MHz (`search.gbw_need_mhz`), against the few MHz that a 1 MHz bandwidth asks for.

The DC gain limits |A(100 kHz)| at ss as much as the GBW does. The LV NMOS reaches gm/gds of only 25 to 55
even at L 10 um (review table S4.2). The sink M7, the tail M5 and the reference run at L 10 um, and the pair at
L 4 um, for that reason.

## Input common-mode headroom at ss

VREF is VDD/2, 0.54 V at ss. The input pair's operating point at ss (`operating_point.ss` in the sized file)
is:

| device | VGS (V) | VDS (V) | VDSS (V) | VDS − VDSS (mV) |
|---|---|---|---|---|
| M1, M2 (pair) | 0.246 | 0.273 | 0.163 | 110 |
| M5 (tail) | 0.295 | 0.294 | 0.209 | 85 |
| M3, M4 (mirror) | 0.513 | 0.509 | 0.219 | 290 |

With VGS held, VREF could fall to about 0.455 V before the tail leaves saturation, and rise to about
0.65 V before the pair does. The reference therefore has 85 mV of room below it and 110 mV above it at ss. An
NMOS pair suits this. A PMOS pair would put its tail at VREF plus its VSG, above 1.0 V, under a 1.08 V supply.

## Phase-margin plan

The op-amp is compensated by CC = 0.4 pF (16.3 um square cap_cmim) from N2 to OUT, through RZ = 10/gm6
(rppd, 36.6 kOhm at tt, with gm6 taken at ss). RZ moves the Miller zero into the left half plane, near the second stage's pole, and the
sizer chose the factor 10 over 8, 6 and 5 for phase margin. CF = 0.8 pF across Rf adds the feedback zero and
sets the bandwidth, 2.06 MHz at tt and 1.67 MHz at ss.

The loop bench (`benches/loop.sp`) measures the margin with Tian's probe between OUT and FB. It reads the
phase with `cph()` from 1 Hz to 10 GHz and refuses a run whose arg T at 1 Hz is more than 10° from 0 (DR10).

| phase margin (deg) | tt | ss | ff |
|---|---|---|---|
| E1, predicted | 66.34 | 70.51 | 61.83 |
| E1, measured (`signoff sim signoff/tia.toml loop --schematic --samples 0`) | 67.57 | 71.66 | 63.14 |
| E2, predicted | 48.17 | 50.36 | 45.22 |
| E2, measured | 43.36 | 44.35 | 40.96 |

The worst corner is ff, where gm rises and the crossing moves up to 14.4 MHz. Mismatch moves the margin little:
the 40 samples at tt span 66.8° to 68.0°. A closed-loop step injected where the probe sits overshoots 4.28%,
which reads as 65.6° for a second-order loop (`tests/test_loop_probe.py`). With the compensation cap removed,
the bench reads −21.5° (fault `no_compensation_cap`).

E2 loads IN with only 0.1 pF, against 2 pF for E1, so the feedback factor at high frequency rises and the
loop crosses higher. The margin with E2 is a stretch row and is not met (review table B5.4). Raising it would
take a larger second-stage current, or a CF that costs bandwidth at ss.

## Miller against indirect compensation

`tests/cases/study/tia_indirect.spice` is a variant of the committed `tia` with indirect compensation:
- Two NMOS cascodes sit between the pair's drains and the mirror. One cascode alone leaves M1's drain following
  VDD and turns supply ripple into input offset.
- CC connects from OUT to the M2 side's cascode source, through an RZ of 30 um in one segment.
- The cascode gate is biased from a PMOS copy of MB4 into a diode to TAIL, decoupled by a 20 um square
  cap_cmim.

Every other device keeps its committed size. `make study` (`tests/cases/study/compare.py`) runs the psr, loop
and dc benches on both netlists with the kit's corner libraries. It then scales the variant's core (pair, mirror,
cascodes, tail, second stage and sink, through m) down in steps of 0.1, and finds the least current that still
meets the Miller design's ripple at ss with 55° of phase margin at every corner.

| design, corner | supply current at 1.2 V (uA) | ripple at 100 kHz (dB) | \|T(100 kHz)\| | phase margin (deg) | with E2 (deg) | input noise (pA/rtHz) |
|---|---|---|---|---|---|---|
| Miller, tt | 43.37 | −50.12 | 147.9 | 67.6 | 43.4 | 0.671 |
| Miller, ss | 52.63 | −46.98 | 100.3 | 71.7 | 44.3 | 0.802 |
| Miller, ff | 39.37 | −54.18 | 218.6 | 63.1 | 41.0 | 0.577 |
| indirect, tt | 43.35 | −59.96 | 199.4 | 66.1 | 69.7 | 0.707 |
| indirect, ss | 52.62 | −52.69 | 138.1 | 68.7 | 68.9 | 0.840 |
| indirect, ff | 39.34 | −61.41 | 280.3 | 61.3 | 67.1 | 0.620 |

At the same current, indirect compensation gives 5.7 dB less ripple at ss and lifts the margin with E2 from
about 43° to about 69°. Scaled at m 0.6, it meets the Miller design's ripple at ss (−47.36 dB against
−46.98 dB) with 32.88 uA at ss and 27.18 uA at tt. That is 38% and 37% less current than Miller, but its
noise at ss is then 1.031 pA/rtHz, over the limit. Keeping the noise row, m 0.7 is the least. It runs at
37.82 uA at ss and 31.22 uA at tt, 28% less at both corners.

Part of the saving comes from the cascodes' extra first-stage gain, and part from the smaller coupling of VDD
to OUT. The variant needs \|T(100 kHz)\| = 80.6 where Miller needs 100.3.

The variant has costs and risks:
- A cascode bias branch and a 400 um² decoupling cap.
- Less headroom at ss. M2 and the cascodes sit slightly below VDSS there, and the ripple at ss depends on it.
- Its stability depends on RZ more sharply. A 40 um RZ left about 5° of margin with E2.

Transimpedance, bandwidth, swing and mismatch were not measured on the variant. The sizer does not yet size
indirect compensation. This comparison is a study and not a design choice for the signed-off block.
