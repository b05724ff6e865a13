# TIA design study

This study explains how the sized TIA of `designs/tia/sized.yaml` meets its rows, what extraction moves and
where the margins lie. `docs/sizer.md` describes the circuit and the sizer, and `docs/layout.md` the
layout. Figures come from these runs, all at commit 29c22a2:

| name | what was run | what it gives |
|---|---|---|
| *predicted* | the committed sized file, written by `make designs` | the sizer's figures |
| *schematic* | `signoff sim signoff/tia.toml BENCH --corner tt --schematic` for each sampled row's bench | tt, 40 mismatch samples |
| | `anthill-sizer corners signoff/tia.toml --schematic` | ss and ff |
| *extracted* | the `signoff tia` stage of a clean-clone `.ci/run` on 2 cores | tt's 40 samples, and the stretch rows and power-up rows at every corner, on the netlist that Magic extracts with `parasitics = "rc"` |
| | its `bench corners` stage | ss and ff on the same extraction |

## Rows on the schematic and after extraction

The worst figure over corners and samples:

| row | limit | schematic: tt 40 samples / ss / ff | extracted: tt 40 samples / ss / ff |
|---|---|---|---|
| supply current at 1.2 V (uA) | max 60 | 45.36 / 51.64 / 38.52 | 46.61 / 51.01 / 37.90 |
| transimpedance at 10 kHz (kOhm) | 80 to 120 | 99.44 / 111.97 / 89.05 | 99.49 / 112.03 / 89.11 |
| bandwidth (MHz) | min 1 | 2.783 / 2.261 / 3.507 | 2.819 / 2.293 / 3.562 |
| input noise at 100 kHz (pA/rtHz) | max 1 | 0.6971 / 0.8178 / 0.5848 | 0.6931 / 0.8213 / 0.5879 |
| phase margin (deg) | min 55 | 75.55 / 81.12 / 70.42 | 67.66 / 74.24 / 62.26 |
| supply ripple at 100 kHz (dB) | max −40 | −50.63 / −48.47 / −56.87 | −61.74 / −55.17 / −68.22 |

Every binding row is met after extraction at every corner and in every sample. The stretch rows after
extraction:

| stretch row | limit | extracted |
|---|---|---|
| offset sigma | 3 mV | 0.469 mV over 40 samples |
| output swing | at least 0.8 V | 0.974 V at ss, its worst corner |
| area | at most 20,000 um² | 18,390 um² |
| digital disturbance | at most 1 mV | 0.053 mV at ff, its worst corner; the transient took 79.9, 81.7 and 80.9 s at tt, ss and ff |
| phase margin with E2 | at least 55° | 23.3° at ff, 27.8° at ss, 26.0° at tt: not met |

The layout adds 1054 fF of wiring capacitance (signoff's `tia.wiring_fF`). The largest shares sit
on NBIAS (556 fF), TAIL (112 fF), IN (99 fF), OUT (94 fF), N1 and N2 (70 fF each), summed from signoff's
extracted netlist. Extraction lowers the phase margin by 7 to 8° at every corner. It lifts the supply rejection by 7 to 11 dB,
because the wiring on N2 and OUT shunts the supply's path through M6. The other binding rows move by less
than 3%.

## Phase margin after extraction: the attempts

The phase-margin row is the one that extraction threatened:

1. **Sizing without the wiring.** The design sized before the layout existed had a predicted margin of
   61.8° at ff. Its extracted layout (commit 91e48c9) measured 53.5° at ff, below the 55° limit.
   The miss was found by the corner check at ff. signoff's own run saw only tt's samples, whose worst was
   58.3°.
2. **Sizing with the wiring.** The extracted per-net capacitance of that layout went into `design.wiring`,
   and the sizer's grid gained a mirror at L 2 um, a fourth second-stage ratio, Cf up to 1.2 pF and RZ up to
   12/gm6. The network with that wiring predicted 53.8° at ff for the old design, close to the 53.5°
   measured. The re-sized design predicts 61.7° at ff and measures 62.3° after extraction of its own
   layout. A third sizing, with that layout's wiring, chose the same devices.

The cost is the stretch row with E2. The re-sized design keeps its E1 margin with a larger Cc (0.5 pF), a
smaller Cf (0.6 pF) and RZ = 8/gm6, and its margin with E2 falls from 34–38° (old design, extracted) to
23–28°.

## Power-up

`benches/powerup.sp` ramps VDD from 0 V with every node at 0 V (`uic`), in 1 us and in 100 us. VREF and the
electrode's far end follow VDD/2. It compares the supply current and V(OUT) 50 us after each ramp ends
with the operating point of a copy on a steady supply. Four rows of the project's own configuration in
`signoff/tia.toml` hold the current within 5% and V(OUT) within 10 mV at every corner.

| corner | current ratio, 1 us ramp | 100 us ramp | V(OUT) difference (mV), 1 us ramp | 100 us ramp |
|---|---|---|---|---|
| tt | 1.00001 | 1.00000 | −0.0001 | 0.0000 |
| ss | 0.99999 | 1.00000 | −0.0004 | 0.0000 |
| ff | 0.99998 | 1.00000 | 0.0001 | 0.0000 |

Two scratch copies of the schematic netlist show that the bench sees a bias that stays at zero. Both were
made outside the repository, with `signoff sim signoff/tia.toml powerup --corner tt --samples 0 --schematic`
at commit 91e48c9:
- **MS3 removed.** The start-up device MS3 was deleted from `netlist/tia.spice`. The bias still came up,
  with a current ratio of 0.99989 for the fast ramp and 1.0 for the slow one. Leakage from MB3 is enough to
  start this reference from 0 V.
- **MS3 removed and NBIAS held low.** A 2 MOhm resistor was added from NBIAS to VSS. The bias stayed at
  zero: the current ratio was 0.00098 and 0.00096, and V(OUT) was 101.8 mV off, so three of the four rows
  failed. With MS3 back in the same copy, the bias came up, at a ratio of 0.99999.

## Noise budget at 100 kHz

The input-referred noise adds as powers over its sources. The predicted share of each group
(`predicted.noise_budget` in the sized file), in pA/rtHz:

| source | tt | ss | ff |
|---|---|---|---|
| Rf thermal | 0.407 | 0.443 | 0.380 |
| input pair thermal | 0.305 | 0.375 | 0.252 |
| input pair flicker | 0.119 | 0.145 | 0.100 |
| mirror thermal | 0.347 | 0.441 | 0.278 |
| mirror flicker | 0.264 | 0.336 | 0.215 |
| all other devices | 0.043 | 0.059 | 0.034 |
| total | 0.682 | 0.818 | 0.585 |

Rf sets the floor. At ss its thermal noise is 0.443 pA/rtHz (112 kOhm at 125 °C), which leaves the op-amp
0.90 pA/rtHz before the row fails. The op-amp's voltage noise reaches the input as en·|1/Zs + 1/Zf|, about
2.7e-5 S at 100 kHz with E1.

The PMOS mirror contributes as much as the pair. PMOS channel noise at moderate inversion is high, and M3
and M4 run at gm/ID 14 (10.4 at ss) against the pair's 21 (14.9 at ss). The mirror's L of 2 um, chosen for
the phase margin after extraction, raises its flicker share at ss from 0.205 pA/rtHz (at L 4 um, in the
design of commit 6694041) to 0.336 pA/rtHz.

## Ripple budget and how the loop gain meets it

Supply ripple reaches OUT through the second stage. Above the dominant pole, CC holds N2 to OUT, and M6 acts
as a diode from VDD. The loop then divides the ripple by |1 + T|. Design review DR5 asks for
|T(100 kHz)| ≥ 100 at ss, which would give −40 dB if VDD reached OUT at 0 dB. The sizer holds that loop gain
as a constraint (`design.loop_gain_100k`).

| corner | \|T(100 kHz)\|, predicted | GBW as \|A(100 kHz)\|·100 kHz (MHz), predicted | ripple predicted (dB) | ripple, schematic (dB) | ripple, extracted (dB) |
|---|---|---|---|---|---|
| tt | 150.3 | 39.35 | −51.94 | −52.06 (nominal) | −61.74 (worst of 40 samples) |
| ss | 103.2 | 29.42 | −48.47 | −48.47 | −55.17 |
| ff | 219.8 | 52.89 | −56.76 | −56.87 | −68.22 |

At ss the ripple on the schematic is 8.1 dB below what |1 + T| alone gives (−40.3 dB). The open-loop
coupling from VDD to OUT is therefore near −8 dB, not 0 dB (review table S4.3). The loop-gain constraint,
not the bandwidth row, sets the op-amp's GBW. The GBW need from ripple is 38.5 MHz
(`search.gbw_need_mhz`), against the few MHz that a 1 MHz bandwidth asks for.

The DC gain limits |A(100 kHz)| at ss as much as the GBW does. The LV NMOS reaches gm/gds of only 25 to 55
even at L 10 um (review table S4.2), so the sink M7, the tail M5 and the reference run at L 10 um, and the
pair at L 4 um.

## Input common-mode headroom at ss

VREF is VDD/2, 0.54 V at ss. The operating point at ss (`operating_point.ss` in the sized file):

| device | VGS (V) | VDS (V) | VDSS (V) | VDS − VDSS (mV) |
|---|---|---|---|---|
| M1, M2 (pair) | 0.247 | 0.321 | 0.163 | 158 |
| M5 (tail) | 0.297 | 0.293 | 0.209 | 84 |
| M3, M4 (mirror) | 0.466 | 0.461 | 0.195 | 266 |

With VGS held, VREF could fall to about 0.456 V before the tail leaves saturation, and rise to about 0.70 V
before the pair does. The reference sits 84 mV above the low end and 158 mV below the high end at ss. An NMOS
pair suits this. A PMOS pair would put its tail at VREF plus its VSG, above 1.0 V, under a 1.08 V supply.

## Phase-margin plan

The op-amp is compensated by CC = 0.5 pF (18.2 um square cap_cmim) from N2 to OUT, through RZ = 8/gm6
(rppd, 19.15 um in three segments). RZ moves the Miller zero into the left half plane, near the second
stage's pole. CF = 0.6 pF across Rf adds the feedback zero and sets the bandwidth, 2.84 MHz at tt and
2.29 MHz at ss (predicted).

The loop bench (`benches/loop.sp`) measures the margin with Tian's probe between OUT and FB. It reads the
phase with `cph()` from 1 Hz to 10 GHz and refuses a run whose arg T at 1 Hz is more than 10° from 0 (DR10).
The worst corner is ff, where gm rises and the crossing moves up. With the compensation cap removed, the bench
reads −20.9° after extraction (fault `no_compensation_cap`, commit 91e48c9). A closed-loop step injected
where the probe sits gives a second reading (`tests/test_loop_probe.py`, on the committed schematic at tt):
it overshoots 3.73%, which reads as 66.3° for a second-order loop against the bench's 75.9°, 13% apart
and inside the test's 25%.

E2 loads IN with only 0.1 pF, against 2 pF for E1, so the feedback factor at high frequency rises and the
loop crosses higher. The margin with E2 is a stretch row and is not met (review table B5.4).

## Miller against indirect compensation

This comparison was run on the Miller design of commit 6694041, kept as `tests/cases/study/tia_miller.spice`.
Its figures are that design's and not the current one's.

`tests/cases/study/tia_indirect.spice` is a variant of it with indirect compensation:
- Two NMOS cascodes sit between the pair's drains and the mirror. One cascode alone leaves M1's drain following
  VDD and turns supply ripple into input offset.
- CC connects from OUT to the M2 side's cascode source, through an RZ of 30 um in one segment.
- The cascode gate is biased from a PMOS copy of MB4 into a diode to TAIL, decoupled by a 20 um square
  cap_cmim.

`make study` (`tests/cases/study/compare.py`) runs the psr, loop and dc benches on both netlists with the kit's
corner libraries. It then scales the variant's core down in steps of 0.1 and finds the least current that
still meets the Miller design's ripple at ss with 55° of phase margin at every corner.

| design, corner | supply current at 1.2 V (uA) | ripple at 100 kHz (dB) | \|T(100 kHz)\| | phase margin (deg) | with E2 (deg) | input noise (pA/rtHz) |
|---|---|---|---|---|---|---|
| Miller, tt | 43.37 | −50.12 | 147.9 | 67.6 | 43.4 | 0.671 |
| Miller, ss | 52.63 | −46.98 | 100.3 | 71.7 | 44.3 | 0.802 |
| Miller, ff | 39.37 | −54.18 | 218.6 | 63.1 | 41.0 | 0.577 |
| indirect, tt | 43.35 | −59.96 | 199.4 | 66.1 | 69.7 | 0.707 |
| indirect, ss | 52.62 | −52.69 | 138.1 | 68.7 | 68.9 | 0.840 |
| indirect, ff | 39.34 | −61.41 | 280.3 | 61.3 | 67.1 | 0.620 |

At the same current, indirect compensation gives 5.7 dB less ripple at ss and lifts the margin with E2 from
about 43° to about 69°. Scaled to m = 0.7, it meets the Miller design's ripple at ss with 37.82 uA at ss and
31.22 uA at tt, 28% less current, and keeps the noise row. At m = 0.6 it saves 38%, but its noise at ss is then
1.031 pA/rtHz, over the limit. The variant needs \|T(100 kHz)\| = 80.6 where Miller needs 100.3.

It has costs and risks of its own:
- It needs a cascode bias branch and a 400 um² decoupling cap.
- It has less headroom at ss, where M2 and the cascodes sit slightly below VDSS.
- It is more sensitive to RZ: a 40 um RZ left about 5° of margin with E2.

Transimpedance, bandwidth, swing and mismatch were not measured on the variant. The sizer does not size
indirect compensation, and the margin with E2 that it recovers makes it the next candidate topology.
