# TIA sizer

`anthill-sizer size specs/tia.yaml` sizes the transimpedance amplifier from its specification and writes
`designs/tia/sized.yaml`. The xschem schematics in `xschem/` and the netlist `netlist/tia.spice` are drawn
from that file by `anthill-sizer views designs/tia/sized.yaml`. All three are generated and committed, and
signoff's `rebuilt` check holds them equal to fresh copies that `make size views` writes under
`build/rebuilt/`. `make designs` remakes the committed copies.

## Circuit

The TIA is a two-stage Miller op-amp with an NMOS input pair, a constant-gm reference with start-up, and a
feedback network of an rppd resistor and a cap_cmim capacitor. Each part is a subcircuit of `tia`.

| port | use |
|---|---|
| VDD, VSS | supply |
| VREF | reference for the non-inverting input, VDD/2 in the benches |
| IN | summing node, where the electrode current enters |
| OUT | op-amp output |
| FB | far end of the feedback network; tied to OUT at the load in every bench but the loop bench |

| cell | devices | role |
|---|---|---|
| tia_opamp | M1, M2 | NMOS input pair; M1's gate is IN, M2's is VREF |
| | M3, M4 | PMOS mirror load |
| | M5 | tail source |
| | M6, M7 | PMOS second stage and its NMOS sink |
| | RZ, CC | nulling rppd and Miller cap_cmim from N2 to OUT |
| tia_bias | MB1 to MB4, RB | beta multiplier: MB2 is four times MB1 and carries RB in its source |
| | MS1 to MS3 | start-up: MS1 pulls ST up, MS2 mirrors MB1 eight times and pulls it down, MS3 kicks PBIAS |
| tia_feedback | RF, CF | feedback resistor and capacitor between IN and FB |
| | CIN | input capacitor from IN to VREF, which evens out the source capacitance of the electrode cases |

M5, M7, MB1, MB2 and MS2 share one NMOS finger, so the tail, the sink and the start-up sense copy the
reference current by finger count. The top plate of CC sits on the resistor side and the top plates of CF and
CIN on IN, so that each bottom plate's capacitance to substrate lands on a node that OUT drives or on VREF. `sized.yaml` names
each top-plate net, and the netlist writer reads it from there.

## Specification

`specs/tia.yaml` holds the rows of the locked table and the project's own row `supply_current_hot` with their
units, the electrode cases (E1 for every figure, E2 and E3 for the stability rows), the 1 pF load, VREF as a
fraction of VDD, the corners and the sizer's own choices. The corners are the three of the locked table and
the project's own ss_bcs, ss MOS with bcs passives at 125 °C. `tests/test_spec.py` holds the rows and corners
equal to `signoff/tia.limits.toml` and the own entries of `signoff/tia.toml`.

The sizer keeps each predicted figure inside its limit by the margin given under `design.margins`. A margin
is an amount in the row's unit or a percentage of the limit at each bound, so that it keeps its scale when a
limit changes: the supply current is held 8% inside its max, the transimpedance 5% inside each bound, the
bandwidth 30% and the noise 15%, the phase margins 5° or 8° and the ripple 2 dB. `electrode.cases` may list
several case files, whose case names must differ, and `reason` says what a specification is for. A
specification may also ask for a loop gain at 100 kHz at one corner (`design.loop_gain_100k`, design review
DR5); the TIA's does not, because the ripple row is sized as a row. Bad input stops the command with exit code
2 and one line that names the file, the key and what was expected.

## Method

The sizer reads the gm/ID tables and the passives table that `anthill-sizer tables` builds. It uses table
look-ups only, and no simulation.

The ranges of the search follow from the specification:
- Rf is the rppd of `design.feedback_resistor` at tt.
- Cf is tried at 0.5, 0.63, 0.38 and 0.75 times 1/(2π·Rf·BW), the capacitor that alone would put Rf's pole at
  the bandwidth row's minimum.
- Cc is tried at 0.4, 0.5, 0.75 and 1 times the load.
- The input pair's gm is the larger of two scales, times a factor of the candidate grid. One is 2π·GBW·Cc, with
  the GBW that would bring the ripple row's bound if VDD reached OUT at 0 dB, from the feedback factor at
  100 kHz with the source case and Rf at each corner. The other is the least gm1 that the noise row allows
  (below).
- CIN is tried at 1.5, 2 and 3 times the source capacitance at high frequency (CP in series with CL) that the
  smallest case lacks against the largest case or 2.5 times Cf, whichever is more. The source's own case and
  the stability cases count alike. CIN is drawn as squares of at most 25 um side, so that it does not set the
  height of the passives' shelf.

Before any search, the sizer rules out a specification that no op-amp can meet with its Rf and source, and
names the bound:
- Rf's own thermal noise, 4kT/Rf at each corner's temperature and passives, at or over the noise limit less
  its margin.
- Rf's spread over the corners wider than the ratio of the transimpedance bounds less their margins, since Zt
  at 10 kHz follows Rf.
- The noise row's least gm1, from the op-amp's voltage noise 8kTγ/gm1 with γ = 0.5, below any pair's own,
  times |Ys + 1/Rf|² at 100 kHz, against the room that Rf leaves. At the largest gm/ID of that corner's NMOS
  table, its current in the pair and a second stage at the grid's least ratio must stay under the supply
  limit less its margin.

A candidate fixes Cc, the pair's gm/ID and L, the mirror's gm/ID and L, the second stage's L, the ratio of
second-stage to pair current and the GBW factor. From these the sizer takes each device's finger width from
the table's grid and its finger count from the current:

1. The pair's current is gm1 over its gm/ID. Its fingers are at least 1 um wide, in an even count.
2. The mirror sits at its gm/ID. M6 takes the mirror's VSG at its own L, so that N2 rests where N1 does.
3. The tail takes twice the pair current in whole NMOS fingers. The sink and the reference take the same
   finger, and MB1 carries one finger's current.
4. RB is solved so that the reference carries that current at tt. RZ is the candidate's factor over gm6.

The operating point at each corner is then solved from the tables. The reference current is found where
the beta-multiplier loop closes, with MB3's own drain voltage. The tail voltage, the mirror and the output
stage follow with OUT and IN at VREF. A candidate is refused when a device in the signal path has VDS below
its VDSS, or when the start-up leaks more than 1% of the reference current into PBIAS.

The row `supply_current_hot` holds the current at 1.2 V and 125 °C at each corner, with that corner's process
and passives. It is read from the tables of tt and ff at 125 °C, which hold the DC quantities alone, and from
the passives table at 125 °C, with the same DC solution.

The figures come from a small-signal network of the whole TIA with the electrode, built from each device's
gm, gmb, gds, capacitances and noise at its operating point, and solved by nodal analysis. Besides the
reciprocal capacitances, each MOS carries the transcapacitances from its gate to its drain (cdg) and source
(csg) that PSP reports. In saturation cdg far exceeds cgd, and without them the network read the phase
margin 5 to 7 degrees above ngspice. Each net also carries the wiring capacitance to substrate that
`design.wiring` gives, back-annotated from signoff's extraction of a layout. Without it the
network predicted 61.8 degrees at ff, where the extracted layout measured 53.5.

| figure | how it is found |
|---|---|
| supply current | VDD current of the operating point at the supply row's 1.2 V |
| Zt at 10 kHz, bandwidth | V(OUT) over the electrode current, 40 points a decade from 10 kHz to 100 MHz |
| input noise | output noise at 100 kHz by the adjoint network, over Zt at 100 kHz; RL is noiseless |
| supply ripple | V(OUT) at 100 kHz with 1 V on VDD and the source quiet |
| phase margin | Tian's loop gain from a voltage and a current injection between OUT and FB, 1 Hz to 10 GHz, with E1 and with each stability case; a phase at 1 Hz more than 10° from zero refuses the candidate |
| GBW | the op-amp's own \|A(100 kHz)\| times 100 kHz, where A is V(OUT) over V(IN) |

Candidates are walked in the order of their estimated current, gm1 over the pair's gm/ID times the two
branches and the second stage, and evaluated at ss, ss_bcs, ff and tt in that order. At each corner the supply
rows are checked from the operating point before any figure is computed. For each set of devices the sizer
tries each Cf and RZ of 8, 10, 6, 5 and 12 over gm6, with CIN from the largest down. A Cf and RZ whose stability
rows miss with the largest CIN is left, and one that meets them takes the least CIN that still does. The
sizer keeps the first candidate that meets every binding row and every stability row with its margin at every
corner. The first that meets the binding rows alone is kept meanwhile, and is the result when the count
`design.candidates` runs out first. A candidate that misses the noise row drops every candidate with the same
pair, mirror and current. One that misses a row that Cf, RZ and CIN barely move (current, noise or ripple)
skips its remaining choices of them.

The search stops at a current bound as well. At each corner it keeps the least ratio of drawn to estimated
current over the candidates seen. Once 20 have been seen there, and the next candidate's estimate at that
ratio is over a supply limit less its margin, no later candidate is looked at, because the estimates only
grow. This stop counts only while no candidate has met the binding rows.

When no design is found, the command stops with exit code 2. Its message names every row that no candidate
met with its margin, each with the best figure reached. Where each row was met by some candidate but none met
them all, it names the row that the closest candidate missed. Where a candidate met every limit but not every
margin, it names that candidate and its thin rows; `anthill-sizer size --thin` then writes it, and the sized
file lists the thin rows under `search.thin`.

The wiring capacitance is found by iteration:
1. The TIA is sized and laid out.
2. `signoff run` extracts the layout, and the per-net capacitance of `build/signoff/tia/netlists/tia.spice`
   goes into `design.wiring`.
3. The TIA is sized again.

The wiring in the specification comes from the layout of commit 5efadd7. The committed design was sized
with it and was not iterated on its own layout, whose extraction it matches within 1° in phase margin at
ff.

## Results

The committed `designs/tia/sized.yaml` was written by `make designs` at commit 28b2ccf after 1022 of 1500
candidates, in 27.8 s on one core (`make bench-sizer` below), within the 30 s that the architecture budgets
for one specification and over the goal of 10 s. Its predicted figures include the back-annotated wiring:

| row | limit | tt | ss | ff | ss_bcs |
|---|---|---|---|---|---|
| supply_current (uA, at 1.2 V) | max 60 | 29.02 | 35.26 | 26.35 | 45.73 |
| supply_current_hot (uA, at 1.2 V and 125 °C) | max 60 | 40.72 | 35.26 | 47.6 | 45.73 |
| transimpedance (kOhm) | 80 to 120 | 99.68 | 111.7 | 88.95 | 91.42 |
| bandwidth (MHz) | min 1 | 2.423 | 1.89 | 3.146 | 3.02 |
| input_noise (pA/rtHz) | max 1 | 0.6369 | 0.7578 | 0.548 | 0.7699 |
| phase_margin (deg) | min 55 | 75.13 | 79.35 | 70.3 | 68.77 |
| supply_ripple (dB) | max −40 | −45.74 | −42.28 | −50.41 | −49.35 |
| phase_margin_e2 (deg) | min 55 | 71.05 | 75.75 | 64.43 | 65.74 |
| phase_margin_e3 (deg) | min 55 | 70.72 | 75.66 | 64.01 | 65.68 |
| loop gain at 100 kHz | | 79.71 | 53.22 | 120.8 | 74.92 |
| GBW (MHz) | | 21.54 | 15.78 | 29.74 | 17.94 |

The design has Cc 0.75 pF, the pair at gm/ID 24 and L 4 um, the mirror at gm/ID 12 and L 4 um, the second
stage at 1.25 times the pair's current, Cf 0.796 pF, RZ 8/gm6 and CIN 6.0 pF in seven squares (three times the
lack).

`tests/test_sized_tia.py` simulates the committed netlist with ngspice at tt, ss and ff with E1 as the source
(`tests/cases/tia_second_simulation.sp`). It holds each of the five figures below within 25% of the
prediction, with dB figures compared as magnitudes. The table compares the prediction with the *schematic*
run of `doc/tia-study.md`, which runs signoff's own benches on the same netlist at commit ebfb135. The
schematic has no wiring, which accounts for most of the small differences in bandwidth.

| figure | tt predicted / simulated | ss | ff | ss_bcs |
|---|---|---|---|---|
| Zt at 10 kHz (kOhm) | 99.68 / 99.68 | 111.7 / 111.73 | 88.95 / 88.95 | 91.42 / 91.42 |
| bandwidth (MHz) | 2.423 / 2.345 | 1.89 / 1.842 | 3.146 / 3.015 | 3.02 / 2.893 |
| input noise (pA/rtHz) | 0.6369 / 0.6364 | 0.7578 / 0.7574 | 0.548 / 0.5476 | 0.7699 / 0.7701 |
| ripple (dB) | −45.74 / −45.73 | −42.28 / −42.16 | −50.41 / −50.44 | −49.35 / −49.38 |
| supply current (uA) | 29.02 / 29.04 | 35.26 / 35.29 | 26.35 / 26.39 | 45.73 / 45.75 |
| supply current at 125 °C (uA) | 40.72 / 40.88 | 35.26 / 35.29 | 47.6 / 48.25 | 45.73 / 45.75 |

The phase margins are measured by the loop benches, on the extracted layout in the `signoff tia` stage of the
clean-clone `.ci/run` of commit ebfb135, and on the schematic in the *schematic* run:

| phase margin (deg) | tt | ss | ff | ss_bcs | worst of 40 samples at tt |
|---|---|---|---|---|---|
| E1 predicted, with wiring | 75.1 | 79.4 | 70.3 | 68.8 | |
| E1 extracted layout | 73.4 | 78.2 | 67.8 | 67.3 | 72.3 |
| E1 schematic, with no wiring | 80.6 | 84.0 | 76.5 | 74.0 | 77.5 |
| E3 predicted, with wiring | 70.7 | 75.7 | 64.0 | 65.7 | |
| E3 extracted layout | 68.2 | 73.9 | 60.8 | 63.7 | |
| E3 schematic, with no wiring | 77.7 | 81.7 | 72.6 | 72.4 | |

## The family of specifications

The sizer is held to a family of specifications besides the shipped one, in `tests/cases/specs/`, each
differing from `specs/tia.yaml` in one item and saying why in its `reason`. `tests/cases/specs/family.yaml`
lists them with what the sizer must do with each, and `tests/test_sizer_family.py`, in the crosscheck stage,
sizes them all and simulates each design found at tt, ss and ff with its own source case, holding Zt,
bandwidth, noise, supply current and the phase margin (`tests/cases/tia_loop_simulation.sp`) within 25% of the
prediction. The times are from `taskset -c 0 make bench-sizer` at commit 28b2ccf, one specification after
another on one core.

| specification | what differs | result | time (s) | current at tt, worst (uA) | worst figures, or the bound |
|---|---|---|---|---|---|
| tia (shipped) | | sized | 27.8 | 29.0, 47.6 | noise 0.770 at ss_bcs, PM 68.8° at ss_bcs, ripple −42.3 dB at ss |
| zt_30k | 30 kOhm, 3.3 MHz, 1.8 pA/rtHz | no design | 31.7 | | every row was met by some candidate; the closest missed PM with 59.4° at ss_bcs (`misses:sizer_family:zt_30k`) |
| zt_50k | 50 kOhm, 2 MHz, 1.4 pA/rtHz | sized | 32.2 | 25.6, 42.0 | noise 1.146 at ss_bcs, PM 61.3° at ff, ripple −42.2 dB at ss; E3 57.9° at ff, over 55° but without the 8° margin |
| zt_200k | 200 kOhm, 0.5 MHz, 0.71 pA/rtHz | sized | 107.3 | 31.9, 52.4 | noise 0.594 at ss, PM 65.1° at ff, ripple −44.9 dB at ss; E3 57.5° at ff, over 55° but without the 8° margin |
| zt_300k | 300 kOhm, 0.33 MHz, 0.58 pA/rtHz | current bound | 8.5 | | candidates from 40.4 uA estimated draw 55.9 uA at ss, over 55.2 uA |
| noise_floor | noise 0.4 pA/rtHz | ruled out | 4.6 | | Rf's own noise, 0.443 pA/rtHz at ss, over 0.34 pA/rtHz |
| supply_20 | 20 uA | current bound | 6.6 | | candidates from 14.1 uA estimated draw 21.3 uA at ss, over 18.4 uA |
| supply_30 | 30 uA | current bound | 7.9 | | candidates from 18.7 uA estimated draw 28.3 uA at ss, over 27.6 uA; below that the noise row was not met |
| supply_40 | 40 uA | current bound | 17.1 | | candidates from 24 uA estimated draw 44.4 uA at ss_bcs, over 36.8 uA |
| source_e2 | E2 as the source | sized | 38.0 | 11.2, 18.0 | noise 0.757 at ss_bcs, PM 63.4° at ss_bcs, ripple −42.2 dB at ss |
| source_e3 | E3 as the source | sized | 33.2 | 10.6, 17.1 | noise 0.744 at ss_bcs, PM 62.8° at ff, ripple −42.3 dB at ss |
| source_e4 | the own macro-electrode E4 | ruled out | 4.4 | | the noise row needs gm1 of 1.6 mS at ss, at least 261 uA at the tables' largest gm/ID |
| source_e5 | the own microelectrode E5 | sized | 32.8 | 12.5, 20.3 | noise 0.749 at ss_bcs, PM 64.9° at ff, ripple −43.1 dB at ss |

A ruled-out specification stops before the search on a bound that no op-amp of the topology passes. One at the
current bound stops at the search's own bound, an estimate from the candidates seen, which is not a proof. The
smaller electrodes need far less current than E1, because their admittance at 100 kHz is a fraction of E1's,
so the op-amp's voltage noise reaches the input less. zt_30k is the one specification that the family expects
to be met and that the search does not meet.

## Electrode model

`anthill_sizer/electrode.py` derives Y(s) of CP in series with RL parallel to CL with lcapy and reads its
zeros and pole from the derived expression. `anthill-sizer electrode` prints them for the cases of
`tests/cases/electrodes.yaml` and holds each to an ngspice `.ac` of the same network at 10 points a decade
from 10 Hz to 100 MHz. Its run gave E1 zeros at 0 and 1.59 MHz and a pole at 31.2 kHz, E2 870 kHz and
25.1 kHz, and E3 301 kHz and 47.7 kHz, all within 1e-11% in magnitude of ngspice. A model with the zero
printed as R_L·C_L in *CMOS Lab-on-a-Chip Devices for Individual Cell Biology*, section 4.4.1, misses the
simulation by orders of magnitude, and `tests/test_electrode.py` holds that it does.

## Views

`anthill_sizer/views/xschem.py` writes one schematic and one symbol for `tia` and for each cell, with the
kit's device symbols. Each device's pins end in net labels, and a line under each device gives its role.
`anthill_sizer/views/netlist.py` runs `xschem -n` on `xschem/tia.sch` with the kit's xschemrc, rewrites every
absolute path to one relative to the output folder (DR7), and checks the result against the sized file. To
open the committed schematics in xschem, set `XSCHEM_USER_LIBRARY_PATH=$PWD/xschem` and use the kit's
xschemrc.

## Limits of the prediction

- The tables hold no source junction, so each device's drain junction stands in for it.
- Resistor and capacitor parasitics to substrate, and rppd flicker noise, are left out.
- The operating point is built, not solved as a whole: M4's current and M2's differ by the mirror's
  error, which the loop closes with a systematic offset that the sized file does not carry into the figures.
- GBW is |A| at 100 kHz times 100 kHz, which reads low where the DC gain limits |A| there.
