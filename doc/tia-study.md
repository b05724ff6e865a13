# TIA design study

This study explains how the sized TIA of `designs/tia/sized.yaml` meets its rows, what extraction moves and
where the margins lie. `doc/sizer.md` describes the circuit and the sizer, and `doc/layout.md` the
layout. The sections before *Earlier designs* describe the design of commit 28b2ccf, sized by the search that
covers the corner crossings and the family of specifications. Their figures come from these runs:

| name | what was run | what it gives |
|---|---|---|
| *predicted* | the committed sized file, written by `make designs` and held equal to a fresh sizing by signoff's `rebuilt` check | the sizer's figures |
| *schematic* | `signoff sim signoff/tia.toml dc ac noise psr loop loop_e3 --schematic` at commit ebfb135 | each binding row at tt, ss, ff and ss_bcs, and its twin over tt's 40 mismatch samples |
| *extracted* | the `signoff tia` stage of the clean-clone `.ci/run` of commit ebfb135 on 2 cores | every row at every corner and over tt's 40 samples, on the netlist that Magic extracts with `parasitics = "rc"` |
| *crossings* | `signoff sim tests/cases/study/crossings.toml dc ac noise psr loop loop_e3 powerup vref --samples 0` at commit ebfb135, at the four sign-off corners and the six crossings of that file | the extracted TIA at each crossing |
| *first mend* | the same runs at commits e266fbd and 73ace27, on the design that the crossings were first mended with | the figures that design reached |
| *crossings before* | the same benches at commit 875b5b7, with the same crossings in a scratch configuration and a scratch E3 loop bench like `benches/loop_e3.sp` | the extracted TIA before the mend |
| *CIN sweep* | at commit 875b5b7, `signoff sim` of the loop, ac, noise and psr benches with E1, E2 and E3, on the schematic and on signoff's extracted netlist, each with a cap_cmim of 0 to 3 pF added from IN to VREF (and, to compare, to VSS) in a scratch copy | the input capacitor's effect on the design before the mend |

## Rows on the schematic and after extraction

Each binding row is judged at the four corners of `signoff/tia.toml` and, as its `_mismatch` twin, in each
of 40 mismatch samples at tt. ss_bcs is the project's own corner, ss MOS with bcs passives at 125 °C. The
table gives each corner's figure and the worst of the 40 samples:

| row | limit | schematic: tt / ss / ff / ss_bcs / 40 samples | extracted: tt / ss / ff / ss_bcs / 40 samples |
|---|---|---|---|
| supply current at 1.2 V (uA) | max 60 | 29.04 / 35.29 / 26.39 / 45.75 / 31.06 | 28.72 / 34.95 / 26.06 / 45.22 / 31.02 |
| supply current at 1.2 V and 125 °C (uA) | max 60 | 40.88 / 35.29 / 48.25 / 45.75 / 43.21 | 40.45 / 34.95 / 47.68 / 45.22 / 42.92 |
| transimpedance at 10 kHz (kOhm) | 80 to 120 | 99.68 / 111.73 / 88.95 / 91.42 / 99.28 | 99.74 / 111.79 / 89.02 / 91.48 / 99.29 |
| bandwidth (MHz) | min 1 | 2.345 / 1.842 / 3.015 / 2.893 / 2.322 | 2.450 / 1.905 / 3.191 / 3.060 / 2.417 |
| input noise at 100 kHz (pA/rtHz) | max 1 | 0.636 / 0.757 / 0.548 / 0.770 / 0.654 | 0.640 / 0.762 / 0.551 / 0.775 / 0.648 |
| phase margin (deg) | min 55 | 80.60 / 84.03 / 76.53 / 73.97 / 77.51 | 73.44 / 78.22 / 67.84 / 67.28 / 72.32 |
| supply ripple at 100 kHz (dB) | max −40 | −45.73 / −42.16 / −50.44 / −49.38 / −44.40 | −53.00 / −46.94 / −56.50 / −53.83 / −51.62 |

Every binding row is met after extraction at every corner and in every sample, and so are the four power-up
rows (current ratio within 0.0001 of 1, V(OUT) within 0.001 mV). The stretch rows after extraction:

| stretch row | limit | extracted |
|---|---|---|
| offset sigma | 3 mV | 0.275 mV over 40 samples |
| output swing | at least 0.8 V | 0.894 V at ss_bcs, its worst corner |
| area | at most 20,000 um² | 26,847 um²: not met |
| digital disturbance | at most 1 mV | 0.037 mV at ff, its worst corner |
| phase margin with E2 | at least 55° | 61.24° at ff, its worst corner |
| phase margin with E3 (own row) | at least 55° | 60.82° at ff, its worst corner |

Extraction lowers the phase margin with E1 by 6 to 9° and improves the ripple by 4 to 7 dB. The other
binding rows move by less than 6%.

## Corner crossings

The sign-off corners pair hot with high passives and cold with low ones. The crossings of their ranges
were run on the extracted TIA before and after the mend below. Each cell gives the figure at that crossing,
with the supply current at 1.2 V as its row states:

| crossing | process, VDD, temp, passives | supply current (uA) | Zt (kOhm) | bandwidth (MHz) | noise (pA/rtHz) | PM with E1 / E2 / E3 (deg) | ripple (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold, before | ss, 1.08 V, −40 °C, wcs | 27.81 | 108.8 | 2.347 | 0.603 | 72.2 / 28.9 / 25.6 | −52.63 |
| ss_cold, after | | 19.07 | 108.7 | 2.014 | 0.574 | 75.7 / 71.4 / 71.2 | −46.29 |
| ff_hot_low, before | ff, 1.08 V, 125 °C, bcs | **69.43** | 91.70 | 3.534 | 0.825 | 65.4 / 28.2 / 24.7 | −63.53 |
| ff_hot_low, after | | 47.68 | 91.53 | 3.036 | 0.757 | 69.1 / 65.0 / 64.7 | −52.37 |
| ss_bcs, before | ss, 1.08 V, 125 °C, bcs | **65.98** | 91.69 | 3.557 | 0.850 | 65.2 / 30.7 / 27.3 | −72.81 |
| ss_bcs, after | | 45.22 | 91.48 | 3.060 | 0.775 | 67.3 / 63.8 / 63.7 | −53.83 |
| ff_wcs, before | ff, 1.32 V, −40 °C, wcs | 29.84 | 108.9 | 2.320 | 0.566 | 66.9 / 20.0 / 16.8 | −58.86 |
| ff_wcs, after | | 20.55 | 108.8 | 1.975 | 0.539 | 78.7 / 69.9 / 69.4 | −49.75 |
| sf, before | sf, 1.2 V, 27 °C, typ | 42.10 | 99.90 | 2.837 | 0.687 | 68.5 / 25.9 / 22.6 | −63.81 |
| sf, after | | 28.88 | 99.75 | 2.447 | 0.642 | 73.6 / 68.6 / 68.2 | −52.77 |
| fs, before | fs, 1.2 V, 27 °C, typ | 41.66 | 99.89 | 2.843 | 0.683 | 68.2 / 26.2 / 22.9 | −66.81 |
| fs, after | | 28.56 | 99.73 | 2.451 | 0.639 | 73.3 / 68.4 / 68.2 | −53.14 |
| tt_hot, before | tt, 1.2 V, 125 °C, typ | 58.97 | 101.9 | 2.799 | 0.816 | 70.0 / 25.8 / 22.2 | −63.52 |
| tt_hot, after | | 40.45 | 101.7 | 2.362 | 0.750 | 75.0 / 70.3 / 70.0 | −50.60 |

Before the mend the supply current missed its 60 uA at the two crossings that are hot with bcs passives,
and every other binding row was met at every crossing. After it every binding row and every power-up row is
met at every crossing, and the margins with E2 and E3 hold 55° everywhere. The worst crossings for the ripple
are ss_cold and ss, at −46.29 and −46.94 dB. The cases where a row missed are kept in `signoff/tia.toml`: the own corner
ss_bcs, at which every row runs, and the row `supply_current_hot` with `at = {vdd = 1.2, temp = 125}` and its
twin over 40 samples at tt and 125 °C. At the ff corner that row is ff_hot_low's supply current, because the
row is held at 1.2 V in any case. The other crossings stay in `tests/cases/study/crossings.toml`, which
signoff does not run.

## Supply current at 125 °C

The constant-gm reference sets a current of about n·UT·ln(4)/RB, with MB2 near weak inversion. Its
current rises with temperature and as RB falls, and every op-amp current is a copy of it. The sign-off
corners pair 125 °C with wcs passives, so the two effects cancel at ss. With bcs passives at 125 °C, RB is
59.5 kOhm against 72.7 kOhm (the passives table), and the design of commit 875b5b7 drew 69.4 uA at ff and
66.0 uA at ss_bcs. The review of commit 1546307 found 72 of 300 mismatch samples at tt and 125 °C over 60 uA.

The mend is in the sizer, so that the method covers the crossings and not only this design:
- The specification sizes at ss_bcs as a fourth corner, with every row.
- The row `supply_current_hot` is held at 125 °C and 1.2 V at each corner, with the process and passives of
  that corner, as signoff's `at` runs it. The sizer reads it from DC look-ups in tables of tt and ff at
  125 °C, which hold the DC quantities alone (`doc/tables.md`), and from the passives at 125 °C.
- The loop-gain aid of design review DR5 is left out of the specification. The ripple row is sized as a
  row at every corner. The sizer predicts the schematic's ripple within 0.2 dB (−42.29 against −42.18 dB at
  ss), and the aid alone excluded every design that held the supply current at the hot crossings with
  its margin.

The sizer's prediction of the hot row agreed with the extracted TIA of commit 875b5b7 within 1.5%: 69.58 uA
predicted against 69.43 uA at ff and 125 °C, 66.92 against 65.98 uA at ss_bcs and 59.55 against 58.97 uA at
tt and 125 °C.

The re-sized design draws 28.7 uA at tt and 47.7 uA at its worst crossing, where the earlier one drew
41.9 uA and 69.4 uA. The input pair runs at gm/ID 24 with L 4 um, the mirror at gm/ID 12 with L 4 um, and the
second stage at 1.25 times the pair's current. The noise row is met by the larger pair and the longer mirror:
0.775 pA/rtHz at ss_bcs against the earlier 0.850 pA/rtHz.

## Stability with the small electrodes

E2 and E3 load IN with 0.1 pF and 2.2 fF, against about 2 pF for E1, so the feedback factor at high
frequency is about twice E1's and the loop crosses higher. Before the mend E2 read 20 to 31° and E3 17 to
27° over the crossings (*crossings before*). `benches/loop_e3.sp` measures E3 as loop.sp measures E1 and
E2, and its stretch row `phase_margin_e3` is the project's own.

CIN, a cap_cmim from IN to VREF, makes the source capacitance at high frequency nearly the same for every
case. The *CIN sweep* on the design of commit 875b5b7 gave, after extraction, the least margin over tt, ss
and ff:

| CIN | E1 (deg) | E2 (deg) | E3 (deg) | noise at ss (pA/rtHz) | \|T(100 kHz)\| at ss |
|---|---|---|---|---|---|
| none | 62.3 | 23.3 | 20.3 | 0.821 | 102.9 |
| 1.5 pF | 66.5 | 53.1 | 51.7 | 0.828 | 101.3 |
| 2 pF | 66.4 | 57.9 | 57.0 | 0.830 | 100.7 |
| 2.5 pF | 65.9 | 60.8 | 60.1 | 0.833 | 100.2 |
| 3 pF | 65.3 | 62.2 | 61.8 | 0.835 | 99.6 |

CIN to VSS gave the same figures in these benches, because VREF is an ideal source in each. With a ripple
on VSS, the schematic at tt read −35.3 dB at OUT with 2 pF to VREF against −16.9 dB with 2 pF to VSS, so the
bottom plate goes to VREF. CIN costs little noise at 100 kHz, where ωCIN is small against E1's admittance,
but it raises the input noise at 1 MHz (0.735 to 0.894 pA/rtHz at tt with 2.5 pF).

The sizer now sizes CIN from the source capacitance (`doc/sizer.md`). The re-sized design has less current in
its second stage, so the lowest-current candidate that holds E2 and E3 with the sizer's 8° margin takes three
times the lack, CIN = 6.0 pF in seven squares of 23.8 um. After extraction E1, E2 and E3 hold 67.3°, 61.2° and
60.8° at their worst corners, and every gain margin is at least 17.8 dB. The *first mend* drew CIN as one
square of 62.5 um and held 68.7°, 63.2° and 62.8°.

The cost is area. The TIA's bounding box grows from 18,390 um² before the mend to 26,847 um², over the
20,000 um² of the area stretch row (`misses:stretch:tia:area`); the single square of the first mend gave
31,239 um².

## What VREF must meet

VREF is an ideal source in every bench, and it reaches OUT with the noise gain 1 + Zf/Zs of the source.
`benches/vref.sp` prints that gain and the room that the noise and ripple rows leave for VREF: the largest
white noise density on VREF that keeps the input noise at 1 pA/rtHz, adding as power, and the largest
VREF ripple, relative to VDD's, that keeps the ripple at −40 dB, adding in magnitude whatever the phase.

| corner | VREF to OUT at 10 kHz (dB) | at 100 kHz (dB) | VREF noise room (nV/rtHz) | VREF ripple room relative to VDD's (dB) |
|---|---|---|---|---|
| tt | 2.37 | 9.08 | 26.9 | −51.3 |
| ss | 2.71 | 9.75 | 23.6 | −54.9 |
| ff | 2.07 | 8.44 | 28.1 | −49.8 |
| ss_bcs | 2.15 | 8.59 | 21.5 | −50.6 |
| ss_cold | 2.62 | 9.59 | 29.5 | −55.3 |
| ff_hot_low | 2.15 | 8.59 | 22.3 | −51.0 |
| tt_hot | 2.43 | 9.19 | 23.3 | −52.2 |

VREF must therefore carry less than 21.5 nV/rtHz at 100 kHz and ripple at least 55.3 dB below VDD's at
100 kHz. A VDD/2 divider alone, with its ripple 6 dB below VDD's, misses by about 49 dB. A hand calculation
at tt gives the gain at 100 kHz from Rf (100.0 kOhm), Cf (0.80 pF) and E1's elements: 1 + Zf/Zs =
2.781 + j0.580, 9.07 dB at 11.8°, against 9.08 dB at 11.9° from the bench in the *crossings* run. Before the mend the same figures
were checked by putting the room's noise on VREF as a resistor's thermal noise, which read 0.9994 to 0.9999
pA/rtHz, and by driving VREF in phase with VDD at the largest ratio that the ripple row allowed in phase, which read
−39.99 to −40.01 dB.

## Noise budget at 100 kHz

The input-referred noise adds as powers over its sources. The predicted share of each group
(`predicted.noise_budget` in the sized file), in pA/rtHz:

| source | tt | ss | ff | ss_bcs |
|---|---|---|---|---|
| Rf thermal | 0.408 | 0.444 | 0.381 | 0.491 |
| input pair thermal | 0.320 | 0.394 | 0.262 | 0.377 |
| input pair flicker | 0.099 | 0.122 | 0.082 | 0.131 |
| mirror thermal | 0.318 | 0.402 | 0.252 | 0.377 |
| mirror flicker | 0.145 | 0.186 | 0.116 | 0.192 |
| all other devices | 0.071 | 0.105 | 0.052 | 0.117 |
| total | 0.637 | 0.758 | 0.548 | 0.770 |

Rf sets the floor, highest at ss_bcs, where bcs passives at 125 °C give 0.491 pA/rtHz. The mirror at L 4 um
brings its flicker share at ss down to 0.185 pA/rtHz from the earlier design's 0.336 pA/rtHz at L 2 um.

## Earlier designs

The sections below describe the design of commit 5efadd7 and earlier, before the crossings. Their figures
are that design's and come from the runs they name, with these: *predicted* is that commit's sized file,
*schematic* the schematic run at commit 6e7d544, and *extracted* the `signoff tia` stage of the clean-clone
`.ci/run` of commit 5efadd7 on 2 cores.

### Rows on the schematic and after extraction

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

### Phase margin after extraction: the attempts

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

### Power-up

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

### Noise budget at 100 kHz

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

### Ripple budget and how the loop gain meets it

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

### Supply ripple after extraction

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

### Input common-mode headroom at ss

VREF is VDD/2, 0.54 V at ss. The operating point at ss (`operating_point.ss` in the sized file):

| device | VGS (V) | VDS (V) | VDSS (V) | VDS − VDSS (mV) |
|---|---|---|---|---|
| M1, M2 (pair) | 0.247 | 0.321 | 0.163 | 158 |
| M5 (tail) | 0.297 | 0.293 | 0.209 | 84 |
| M3, M4 (mirror) | 0.466 | 0.461 | 0.195 | 266 |

With VGS held, VREF could fall to about 0.456 V before the tail leaves saturation, and rise to about 0.70 V
before the pair does. The reference sits 84 mV above the low end and 158 mV below the high end at ss. An NMOS
pair suits this. A PMOS pair would put its tail at VREF plus its VSG, above 1.0 V, under a 1.08 V supply.

### Phase-margin plan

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

### Miller against indirect compensation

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
