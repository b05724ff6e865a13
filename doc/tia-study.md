# TIA design study

This study explains how the sized TIA of `designs/tia/sized.yaml` meets its rows, what extraction moves and
where the margins lie. `doc/sizer.md` describes the circuit and the sizer, and `doc/layout.md` the
layout. Figures come from these runs:

| name | what was run | what it gives |
|---|---|---|
| *predicted* | the committed sized file, written by `make designs` and held equal to a fresh sizing by signoff's `rebuilt` check | the sizer's figures |
| *schematic* | `signoff sim signoff/tia.toml dc ac noise psr loop --schematic` at commit 6e7d544 | each binding row at tt, ss and ff, and its twin over tt's 40 mismatch samples |
| *extracted* | the `signoff tia` stage of the clean-clone `.ci/run` of commit 5efadd7 on 2 cores | every row at tt, ss and ff and over tt's 40 samples, on the netlist that Magic extracts with `parasitics = "rc"` |

## Rows on the schematic and after extraction

Each binding row is judged at the three corners and, as its `_mismatch` twin, in each of 40 mismatch
samples at tt. The table gives each corner's figure and the worst of the 40 samples:

| row | limit | schematic: tt / ss / ff / 40 samples | extracted: tt / ss / ff / 40 samples |
|---|---|---|---|
| supply current at 1.2 V (uA) | max 60 | 42.47 / 51.64 / 38.52 / 45.36 | 41.88 / 51.01 / 37.90 / 46.61 |
| transimpedance at 10 kHz (kOhm) | 80 to 120 | 99.83 / 111.97 / 89.05 / 99.44 | 99.89 / 112.03 / 89.10 / 99.49 |
| bandwidth (MHz) | min 1 | 2.799 / 2.261 / 3.507 / 2.783 | 2.840 / 2.293 / 3.562 / 2.819 |
| input noise at 100 kHz (pA/rtHz) | max 1 | 0.6816 / 0.8178 / 0.5848 / 0.6971 | 0.6849 / 0.8213 / 0.5879 / 0.6931 |
| phase margin (deg) | min 55 | 75.94 / 81.14 / 70.42 / 75.57 | 68.34 / 74.24 / 62.28 / 67.70 |
| supply ripple at 100 kHz (dB) | max −40 | −52.06 / −48.47 / −56.87 / −50.63 | −65.16 / −55.17 / −68.22 / −61.74 |

Every binding row is met after extraction at every corner and in every sample. The stretch rows after
extraction:

| stretch row | limit | extracted |
|---|---|---|
| offset sigma | 3 mV | 0.469 mV over 40 samples |
| output swing | at least 0.8 V | 0.974 V at ss, its worst corner |
| area | at most 20,000 um² | 18,390 um² |
| digital disturbance | at most 1 mV | 0.053 mV at ff, its worst corner; the transient took 146.6, 157.0 and 147.1 s at tt, ss and ff |
| phase margin with E2 | at least 55° | 23.3° at ff, 27.9° at ss, 26.1° at tt: not met |

The layout adds 1054 fF of wiring capacitance (signoff's `tia.wiring_fF`). The largest shares
sit on NBIAS (556 fF), TAIL (112 fF), IN (99 fF), OUT (94 fF), N1 and N2 (70 fF each), summed from signoff's
extracted netlist. Extraction lowers the phase margin by 7 to 8° at every corner. It improves the supply
ripple by 7 to 13 dB, for the reason given under *Supply ripple after extraction*. The other binding rows
move by less than 3%.

## Phase margin after extraction: the attempts

The phase-margin row is the one that extraction threatened:

1. **Sizing without the wiring.** The design sized before the layout existed had a predicted margin of
   61.8° at ff. Its extracted layout (commit 91e48c9) measured 53.5° at ff, below the 55° limit.
   The miss was found by the project's own corner check at ff, because signoff then judged the row at tt's
   samples alone, whose worst was 58.3°. Since the lock writes each binding row at every corner (design
   review DR17), signoff judges ff itself, and the corner check was removed.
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
`signoff/tia.toml` hold the current within 5% and V(OUT) within 10 mV at every corner. After extraction
(the *extracted* run):

| corner | current ratio, 1 us ramp | 100 us ramp | V(OUT) difference (mV), 1 us ramp | 100 us ramp |
|---|---|---|---|---|
| tt | 1.00001 | 1.00000 | −0.0001 | 0.0000 |
| ss | 1.00000 | 1.00000 | −0.0004 | 0.0000 |
| ff | 1.00001 | 1.00000 | 0.0000 | 0.0000 |

Scratch copies of the schematic netlist show what the start-up does and that the bench sees a bias that
stays at zero. They were made outside the repository at commit 4d05a3e and run with
`signoff sim signoff/tia.toml powerup --corner CORNER --samples 0 --schematic`. The figures are the current
ratios after the 1 us and 100 us ramps and V(OUT) after the 1 us ramp:

| copy of `tia_bias` | tt | ss | ff |
|---|---|---|---|
| unchanged | 1.0000, 1.0000, −0.00001 mV | 1.0000, 1.0000, −0.0001 mV | 1.0000, 1.0000, 0.0001 mV |
| MS3 deleted | 0.99994, 1.0000, −0.20 mV | 1.0000, 1.0000, −0.0007 mV | 0.00072, 0.928, 208.9 mV |
| MS3 deleted, 2 MOhm from NBIAS to VSS | 0.00108, 0.00107, 64.7 mV | 1.0000, 1.0000, −0.0006 mV | 0.00090, 0.00021, 279.7 mV |
| MS3 kept, 2 MOhm from NBIAS to VSS | 1.0000, 1.0000, −0.00001 mV | 1.0000, 1.0000, −0.0001 mV | 1.0000, 1.0000, 0.0001 mV |

Without MS3 the reference starts from 0 V by leakage at tt and ss, but not at ff (−40 °C), where all four
power-up rows fail. The 2 MOhm load stands in for a leak that holds NBIAS low. It keeps the bias off at tt
and ff, while at 125 °C the leakage still starts it. With MS3 in place the bias comes up at every corner,
load or not. In every failing copy the operating point of the steady copy was on (31 to 41 uA), so the rows
caught a bias stuck off after power-up, not a circuit without an operating point. The 2 MOhm load lowers
that operating point by about a quarter (42.5 to 32.4 uA at tt).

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
| tt | 150.3 | 39.35 | −51.94 | −52.06 | −65.16 |
| ss | 103.2 | 29.42 | −48.47 | −48.47 | −55.17 |
| ff | 219.8 | 52.89 | −56.76 | −56.87 | −68.22 |

At ss the ripple on the schematic is 8.1 dB below what |1 + T| alone gives (−40.3 dB). The open-loop
coupling from VDD to OUT is therefore near −8 dB, not 0 dB (design review S4.3). The loop-gain constraint,
not the bandwidth row, sets the op-amp's GBW. The GBW need from ripple is 38.5 MHz
(`search.gbw_need_mhz`), against the few MHz that a 1 MHz bandwidth asks for.

The DC gain limits |A(100 kHz)| at ss as much as the GBW does. The LV NMOS reaches little gm/gds even at
L 10 um (design review S4.2), so the sink M7, the tail M5 and the reference run at L 10 um, and the pair at
L 4 um.

## Supply ripple after extraction

The extracted TIA reads 6.7 dB (ss) to 13.1 dB (tt) less ripple at 100 kHz than the schematic. The cause is
wiring capacitance between the summing node IN and the first-stage nodes N1 and N2, not capacitance on N2
or OUT. The router gives every net one Metal3 track in the channel, and the IN track lies between the N1
and N2 tracks. Magic extracts 19.51 fF from IN to N1 and 13.57 fF from IN to N2.

N1 is the gate of the diode-connected mirror and N2 is held by the loop, so both follow VDD
(v(N1)/v(VDD) = 0.987 and v(N2)/v(VDD) = 0.999 at ss). A coupling C from those nodes draws a current
jωC·v(VDD) into IN, and the feedback network turns it into an output of about jωC·Zt·v(VDD), with Zt about
−111 kOhm at ss. For the 33.1 fF of the two couplings that is −0.10·10⁻³ − j2.30·10⁻³ per volt of ripple.
The ripple that reaches OUT through the op-amp on the schematic is −0.39·10⁻³ + j3.75·10⁻³, nearly opposite
in phase, so the two paths partly cancel. Their sum, 1.53·10⁻³, is close to the 1.48·10⁻³ (−56.57 dB) that
the schematic with the two couplings added simulates. Nothing in the supply path itself improved.

The runs below were made outside the repository on copies of the psr decks that signoff wrote for the
extracted netlist and the schematic at commit 1546307, whose layout and netlists are those of the committed
design:

| netlist | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| schematic | −52.06 | −48.47 | −56.87 |
| extracted | −65.16 | −55.17 | −68.22 |
| extracted, every parasitic capacitor removed | −52.63 | −48.88 | −57.77 |
| extracted, every wire resistor shorted | −66.71 | −55.75 | −66.80 |
| extracted without the IN to N1 and IN to N2 capacitors | −51.60 | −47.95 | −56.52 |
| schematic with 19.51 fF from IN to N1 and 13.57 fF from IN to N2 | −68.00 | −56.57 | −65.99 |
| schematic with every extracted capacitor, summed by net pair | −63.02 | −54.39 | −71.82 |
| the same without IN to N1 and IN to N2 | −51.09 | −47.58 | −55.73 |
| schematic with each net's whole capacitance to VSS | −51.52 | −47.97 | −56.23 |

Removing the two couplings from the extracted netlist takes away the whole gain, and adding them to the
schematic gives most of it back. The last row is the sizer's model of the wiring (`design.wiring`), which
lumps each net to VSS and so cannot see the effect. Two smaller parts make up the rest. The extracted
netlist holds M1 as twelve one-finger devices, whose gate-to-drain overlap from IN to N1 adds up to 27.9 fF
in the PSP model against 23.9 fF for the schematic's twelve-finger device, worth about 0.7 dB at ss. The
wire resistance of VSS and TAIL moves the figure by up to 0.9 dB. The VDD wiring, the well ties, the dummies,
the rppd parameters and the MIM plate order each move it by less than 0.15 dB.

The cancellation holds over a band only, because the two paths rise with frequency at different rates. The
extracted netlist gains 0.8 to 3.4 dB over the schematic at 10 kHz, 6.7 to 13.1 dB at 100 kHz and under
1 dB at 1 MHz. It also makes the figure sensitive to mismatch: the standard deviation over the 40 samples at
tt is 0.60 dB on the schematic and 2.54 dB extracted. The row does not rely on it. Without the two
couplings the extracted TIA reads −47.95 dB at ss, 7.95 dB inside the limit. A layout that moves the IN
track away from N1 and N2 would lose the gain and the spread together.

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

The loop bench (`benches/loop.sp`) measures the loop gain with Tian's probe between OUT and FB, once with E1
and once with E2, in one run. It reads the phase with `cph()` from 1 Hz to 10 GHz. Each case has its own
start check, which refuses the case when arg T at 1 Hz is more than 10° from 0 (design review DR10). A
failed E2 case leaves only its own figures unprinted, while a failed E1 case fails the run, because
phase_margin binds (DR18). Each case prints the phase margin at every fall of |T| through 1 and the least
of them, and the gain margin wherever arg T falls through −180° and the least of those.

| case, netlist | tt | ss | ff |
|---|---|---|---|
| E1, schematic: phase margin, gain margin, crossing | 75.9°, 13.4 dB, 13.1 MHz | 81.1°, 12.8 dB, 10.8 MHz | 70.4°, 13.3 dB, 15.8 MHz |
| E1, extracted | 68.3°, 13.0 dB, 11.9 MHz | 74.2°, 12.6 dB, 9.95 MHz | 62.3°, 12.9 dB, 14.3 MHz |
| E2, schematic | 29.0°, 5.5 dB, 35.0 MHz | 29.9°, 5.2 dB, 30.8 MHz | 26.6°, 5.4 dB, 40.1 MHz |
| E2, extracted | 26.1°, 5.4 dB, 27.7 MHz | 27.9°, 5.2 dB, 24.3 MHz | 23.3°, 5.2 dB, 31.7 MHz |

|T| falls through 1 once and arg T crosses −180° once in every case. The worst corner is ff, where gm rises
and the crossing moves up. With the compensation cap removed, the bench reads −25.2° at ff after
extraction (fault `no_compensation_cap` in the *extracted* run). A closed-loop step injected where the
probe sits gives a second reading (`tests/test_loop_probe.py`, on the committed schematic at tt): it
overshoots 3.73%, which reads as 66.3° for a second-order loop against the bench's 75.9°, 13% apart and
inside the test's 25%.

E2 loads IN with only 0.1 pF, against 2 pF for E1, so the feedback factor at high frequency rises and the
loop crosses near 35 MHz instead of 13 MHz. The margin with E2 is a stretch row and is not met
(design review B5.4).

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
