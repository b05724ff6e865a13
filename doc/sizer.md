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

M5, M7, MB1, MB2 and MS2 share one NMOS finger, so the tail, the sink and the start-up sense copy the
reference current by finger count. The top plate of CC sits on the resistor side and the top plate of CF on
IN, so that each bottom plate's capacitance to substrate lands on a node that OUT drives. `sized.yaml` names
each top-plate net, and the netlist writer reads it from there.

## Specification

`specs/tia.yaml` holds the rows of the locked table with their units, the electrode case (E1 for every
figure, E2 for the stretch phase margin), the 1 pF load, VREF as a fraction of VDD, the three corners and the
sizer's own choices. `tests/test_spec.py` holds the rows and corners equal to `signoff/tia.limits.toml`. The
sizer keeps each predicted figure inside its limit by the margin given under `design.margins`, and asks for a
loop gain of at least 100 at 100 kHz at ss (`design.loop_gain_100k`, design review DR5). Bad input stops the
command with exit code 2 and one line that names the file, the key and what was expected.

## Method

The sizer reads the gm/ID tables and the passives table that `anthill-sizer tables` builds. It uses table
look-ups only, and no simulation.

The GBW that DR5 asks for is found first. The feedback factor at 100 kHz follows from E1 and Rf at each
corner, and the GBW that gives |A|·β = 100 there, with the ripple row's margin, is the need. The input pair's
gm is 2π·GBW·Cc times a factor of the candidate grid.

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

The figures come from a small-signal network of the whole TIA with the electrode, built from each device's
gm, gmb, gds, capacitances and noise at its operating point, and solved by nodal analysis. Besides the
reciprocal capacitances, each MOS carries the transcapacitances from its gate to its drain (cdg) and source
(csg) that PSP reports. In saturation cdg far exceeds cgd, and without them the network read the phase
margin 5 to 7 degrees above ngspice. Each net also carries the wiring capacitance to substrate that
`design.wiring` gives, back-annotated from signoff's extraction of the last layout. Without it the
network predicted 61.8 degrees at ff, where the extracted layout measured 53.5.

| figure | how it is found |
|---|---|
| supply current | VDD current of the operating point at the supply row's 1.2 V |
| Zt at 10 kHz, bandwidth | V(OUT) over the electrode current, 40 points a decade from 10 kHz to 100 MHz |
| input noise | output noise at 100 kHz by the adjoint network, over Zt at 100 kHz; RL is noiseless |
| supply ripple | V(OUT) at 100 kHz with 1 V on VDD and the source quiet |
| phase margin | Tian's loop gain from a voltage and a current injection between OUT and FB, 1 Hz to 10 GHz; a phase at 1 Hz more than 10° from zero refuses the candidate |
| GBW | the op-amp's own \|A(100 kHz)\| times 100 kHz, where A is V(OUT) over V(IN) |

Candidates are walked in the order of their estimated current and evaluated at ss, ff and tt in that order.
For each set of devices the sizer tries Cf of 0.8, 1.0, 0.6 and 1.2 pF and RZ of 8, 10, 6, 5 and 12 over gm6,
and keeps the first candidate that meets every binding row with its margin at every corner. Among the Cf
and RZ choices of that set of devices, one that also meets the stretch row phase_margin_e2 is preferred.
The count of candidates looked at is bounded by `design.candidates`. A candidate that misses the noise row
drops every candidate with the same pair, mirror and current. One that misses a row that Cf and RZ barely
move (current, noise, ripple or loop gain) skips its remaining Cf and RZ. When the count runs out, the
command stops with exit code 2 and names the row that came closest and the best figure it reached.

The wiring capacitance is found by iteration:
1. The TIA is sized and laid out.
2. `signoff run` extracts the layout, and the per-net capacitance of `build/signoff/tia/netlists/tia.spice`
   goes into `design.wiring`.
3. The TIA is sized again.

For the committed design, the second sizing chose the same devices as the first, so the iteration had
converged.

## Results

The committed `designs/tia/sized.yaml` was written by `make designs` after 342 of 1500 candidates, in
23.3 s on one core. Its predicted figures include the back-annotated wiring:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| supply_current (uA, at 1.2 V) | max 60 | 42.45 | 51.6 | 38.47 |
| transimpedance (kOhm) | 80 to 120 | 99.83 | 112 | 89.04 |
| bandwidth (MHz) | min 1 | 2.839 | 2.289 | 3.562 |
| input_noise (pA/rtHz) | max 1 | 0.6821 | 0.8179 | 0.5855 |
| phase_margin (deg) | min 55 | 67.84 | 73.74 | 61.71 |
| supply_ripple (dB) | max −40 | −51.94 | −48.47 | −56.76 |
| phase_margin_e2 (deg) | min 55 | 24.9 | 27.63 | 21.49 |
| loop gain at 100 kHz | min 100 at ss | 150.3 | 103.2 | 219.8 |
| GBW (MHz) | | 39.35 | 29.42 | 52.89 |

The stretch row phase_margin_e2 is not met. With E2 the electrode loads IN with only 0.1 pF, so the feedback
factor and the loop's crossing frequency are higher than with E1. No candidate within the count that met
every binding row also met it. The sizer then keeps the first candidate that meets the binding rows alone,
and here that candidate gives up more of E2's margin than the design of the previous sizing did.

`tests/test_sized_tia.py` simulates the committed netlist with ngspice at each corner with E1 as the
source (`tests/cases/tia_second_simulation.sp`). It holds each of the five figures below within 25% of the
prediction, with dB figures compared as magnitudes. The schematic has no wiring, which accounts for most of
the small differences in bandwidth. Its run on the committed files gave:

| figure | tt predicted / simulated | ss | ff |
|---|---|---|---|
| Zt at 10 kHz (kOhm) | 99.83 / 99.83 | 112 / 112 | 89.04 / 89.04 |
| bandwidth (MHz) | 2.839 / 2.799 | 2.289 / 2.261 | 3.562 / 3.506 |
| input noise (pA/rtHz) | 0.6821 / 0.6816 | 0.8179 / 0.8178 | 0.5855 / 0.5848 |
| ripple (dB) | −51.94 / −52.06 | −48.47 / −48.47 | −56.76 / −56.87 |
| supply current (uA) | 42.45 / 42.47 | 51.6 / 51.64 | 38.47 / 38.51 |

The phase margin is measured by the loop bench, on the extracted layout in the `signoff tia` stage of the
clean-clone `.ci/run` of commit 5efadd7, and on the schematic by `signoff sim signoff/tia.toml loop
--schematic` at commit 6e7d544:

| phase margin (deg) | tt | ss | ff | worst of 40 samples at tt |
|---|---|---|---|---|
| predicted, with wiring | 67.8 | 73.7 | 61.7 | |
| extracted layout | 68.3 | 74.2 | 62.3 | 67.7 |
| schematic, with no wiring | 75.9 | 81.1 | 70.4 | 75.6 |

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
