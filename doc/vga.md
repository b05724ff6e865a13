# VGA

The VGA follows the TIA. It is a non-inverting amplifier whose gain of 0, 6, 12 or 18 dB is set by an rppd
ladder, and its taps are chosen by switches that carry no signal current. `anthill-sizer size specs/vga.yaml`
sizes it into `designs/vga/sized.yaml` with `anthill_sizer/sizing/vga.py` and `anthill_sizer/sizing/folded.py`,
and `anthill-sizer views` draws `xschem/vga*.sch` and `netlist/vga.spice` from that file, as for the TIA. It is
signed off on its schematic alone until its layout exists (release 2).

## Pins

| pin | use |
|---|---|
| VDD, VSS | supply |
| VREF | reference of the ladder's foot and of the signal, VDD/2 in the benches |
| IN | non-inverting input, the TIA's output |
| OUT | output |
| FB | top of the ladder; tied to OUT in every bench but the loop bench, where the probe sits between them |
| S0, S1, S2, S3 | select lines at 1.2 V logic, active high, one at a time: code 0 to code 3 |

## Circuit

| cell | devices | role |
|---|---|---|
| vga_opamp | M1, M2 and M3, M4 | NMOS pair (L 2 um) and PMOS pair (L 1 um) with their tails M5 and M6 |
| | M7 to M10 | low-voltage cascode PMOS mirror over the NMOS pair's drains NA and NP, its gate on X |
| | M11 to M14 | NMOS sinks under the PMOS pair's drains NB and NQ, and their cascodes into X and N2 |
| | M15, M16 | NMOS second stage and its PMOS load |
| | RZ, CC | Miller compensation from N2 to OUT through a nulling rppd |
| vga_bias | MB1 to MB4, RB, MS1 to MS3 | the constant-gm reference of `anthill_sizer/sizing/bias.py` with its start-up |
| | MB5 to MB12 | stacks that give the cascodes' gates PCAS and NCAS and the sinks' gate NSINK |
| vga_ladder | RL1 to RL8, CL | eight equal rppd units of 8 kOhm from FB to VREF, taps T1, T2 and T3 at 1/2, 1/4 and 1/8, and a lead cap_cmim across the upper half |
| vga_switches | MT0 to MT3, MI0 to MI3 | a transmission gate from FB, T1, T2 or T3 to the inverting input INN, each with its own inverter |

The op-amp is a rail-to-rail folded cascode. Both input pairs fold into one cascode branch: the NMOS pair's
drains sit under the PMOS mirror, and the PMOS pair's drains sit over the NMOS sinks. X and N2 each collect
one half of both pairs, so that at either end of the code-0 swing the pair that stays saturated still drives
N2 through its own cascode. The mirror's cascodes M9 and M10 are biased as a low-voltage cascode from the PCAS
stack, which copies M7 and M9 at about their current, so N2 may rise to within two VDSAT of VDD and M7 and M8
sit at equal drain voltages. The NCAS stack does the same for M11 to M14, and NSINK is a diode of
one M11 finger.

Each pair carries about 6 uA and a fold of 15% of it flows through the cascodes, so most of the first stage's
current is input-pair gm. The mirror and the sinks are long devices at a low gm/ID, because they add their
noise to the pairs' at the same current. The 5 um mirror is longer than the tables' corners need. In a
crossings run of an uncommitted candidate with a 4 um mirror, 2.4 pF of Cc and RZ at 3/gm15, the code-0 gain
margin read 6.0 dB at the crossing ss_cold, and the tables hold no corner at −40 C with ss.

M15 is an NMOS second stage, and M16 sources its current from PBIAS. Cc returns to N2 through RZ, at 2.6/gm15,
which turns the right-half-plane zero into a left-half-plane one. CL, 0.4 pF across the ladder's upper half,
adds a zero to the feedback factor at codes 1 to 3, where INN sees the ladder's tap resistance with the
switches' and the wiring's capacitance.

The inverting input takes no current, so no switch carries the ladder's current and the gain is the ladder's
ratio. The ladder's units are 1 um wide, twice the usual rppd width, because the step error is a ratio of units
and its mismatch falls with their area.

## Sizing

`specs/vga.yaml` holds the locked rows of `signoff/vga.limits.toml`, the own rows of `signoff/vga.toml`, the
1 pF load, the 64 kOhm ladder, the code-0 swing of 0.4 V about VREF, and the wiring capacitance to substrate
that the floorplan is expected to give. The wiring plans the four switches beside the input pairs and the
ladder in one array beside them:

| net | wiring |
|---|---|
| INN | 60 fF |
| FB | 30 fF |
| T1, T2, T3 | 25 fF each |
| OUT | 50 fF |

The schematic carries no wiring, so a scratch copy of `netlist/vga.spice` at commit ce945ea with these six
capacitors to VSS was run through the loop bench at the sign-off corners and every crossing
(`signoff sim tests/cases/study/vga_crossings.toml loop --schematic --samples 0`). Its least phase margin is
63.7 deg, at code 1's top at ff, where it reads 66.9 deg without the wiring. Its least gain margin is 11.3 dB,
at ss_cold, against 12.0 dB.

The sizer walks its grid in the order of estimated current. It keeps the first candidate that holds every
binding row with its margin at tt, ss and ff, and the stretch rows as well. When no candidate holds a stretch
row, it keeps the first that holds every binding row, names the stretch rows it misses in
`search.stretch_unmet`, and prints them. At each corner it evaluates in this order:
- the operating point at rest, with every op-amp device saturated;
- both ends of the code-0 swing, where the pair on that side and its tail must stay saturated, and the loop
  gain at code 0 must be at least 200 at 100 Hz. The swing row's 4 mV of 0.4 V needs 100;
- the input noise at 100 kHz at every code, from each device's thermal and flicker noise and the ladder's
  thermal noise;
- the gains, the bandwidth, the ripple, the supply current, and the phase and gain margins at rest and at both
  swing ends of every code.

A binding miss stops the candidate at that corner. The gain margin is the least distance of |T| below unity,
above the crossover, wherever the phase margin falls under 45 deg.

In the schematic run of *Results* below, the prediction and the schematic agree within 0.1% on the noise,
0.2% on the current and 2.2% on the bandwidth. The prediction reads the phase margin 0.2 to 5.3 deg lower than
the schematic, and the gain margin from 0.4 dB lower to 4.7 dB higher. It reads the ripple 0.9 dB optimistic
at ss. The margins in `specs/vga.yaml` are 1.5% on the noise, 5 deg on the phase margin, 4 dB on the gain
margin, 1.5 dB on the ripple and 10% on the bandwidth. Each covers its optimistic error near the limit. The
gain margin's largest error there is 2.7 dB, at code 0's bottom at ff, where the schematic reads 13.5 dB. The
4.7 dB error falls at code 1's bottom at ss, 18 dB above the limit.

Three runs of `anthill-sizer size specs/vga.yaml` on one core, `taskset -c 0` twice and `taskset -c 5` once, at
commit 69f6a26 evaluated 28 candidates each in 29.4, 24.6 and 32.0 s.

## Results

The *predicted* figures are the sized file's. The *schematic* figures come from
`signoff sim signoff/vga.toml gain psr dc loop swing step noise --schematic` at commit ce945ea.

| row | limit | predicted tt / ss / ff | schematic tt / ss / ff |
|---|---|---|---|
| gain at code 0 (dB) | −0.3 to 0.3 | −0.0006 / −0.0004 / −0.0008 | −0.0006 / −0.0007 / −0.0008 |
| gain at code 1 (dB) | 5.72 to 6.32 | 6.019 / 6.019 / 6.019 | 6.020 / 6.020 / 6.020 |
| gain at code 2 (dB) | 11.74 to 12.34 | 12.04 / 12.03 / 12.04 | 12.04 / 12.04 / 12.04 |
| gain at code 3 (dB) | 17.76 to 18.36 | 18.06 / 18.05 / 18.06 | 18.06 / 18.06 / 18.06 |
| step error (dB) | max 0.1 | 0.002 / 0.007 / 0.001 | 0.002 / 0.004 / 0.001 |
| bandwidth at code 3 (MHz) | min 1 | 1.48 / 1.13 / 2.06 | 1.46 / 1.11 / 2.01 |
| ripple at 100 kHz, code 3 (dB) | max −40 | −47.0 / −43.9 / −48.2 | −46.7 / −43.0 / −47.6 |
| supply current at 1.2 V (uA) | max 60 | 47.8 / 58.7 / 43.3 | 47.8 / 58.8 / 43.3 |
| code-0 swing error (mV, own row) | max 4 | | 1.99 / 0.57 / 3.26 |
| code-0 ringing after 2 us (mV, own row) | max 1 | | 0.002 / 0.003 / 0.004 |

Every row holds at tt, ss and ff on the schematic. The `dc` bench reads an offset of −0.10 / −0.15 / −0.11 mV.

### Noise

The input-referred noise at 100 kHz, own rows of at most 30 nV/rtHz:

| code | predicted tt / ss / ff | schematic tt / ss / ff |
|---|---|---|
| 0 | 16.72 / 21.63 / 13.14 | 16.72 / 21.63 / 13.13 |
| 1 | 23.34 / 29.36 / 18.88 | 23.34 / 29.37 / 18.87 |
| 2 | 21.87 / 27.63 / 17.62 | 21.87 / 27.63 / 17.61 |
| 3 | 19.89 / 25.31 / 15.91 | 19.89 / 25.31 / 15.90 |

Code 1 is the noisiest, because its tap sees the most resistance, 16 kOhm. At ss a scratch `.noise` deck of
code 1 at commit ce945ea puts 19.9 nV/rtHz on the ladder's eight units together, 10.2 on each PMOS input
device, 6.4 on each NMOS input device, 6.3 on each mirror device M7 and M8, and 4.8 on each sink M11 and M12,
of 29.4 nV/rtHz in all. The ladder is set at 64 kOhm because the noise rows leave no room for more. Scaled by
the square root of 80/64, the ladder's part alone would bring code 1 at ss to about 31 nV/rtHz with 80 kOhm.

### Margins at rest and at the swing ends

Each code's swing is ±0.38 V / 2^code about VREF at IN. The least phase margin and gain margin of each code over
tt, ss and ff, from the same run:

| code | PM rest / top / bottom (deg) | GM rest / top / bottom (dB) |
|---|---|---|
| 0 | 78.5 / 66.6 / 75.3 | 12.7 / 25.8 / 13.5 |
| 1 | 77.7 / 66.9 / 82.8 | 19.6 / 23.1 / 18.2 |
| 2 | 83.9 / 76.0 / 87.6 | 20.0 / 22.2 / 18.9 |
| 3 | 88.6 / 84.0 / 90.3 | 23.9 / 26.8 / 22.9 |

The top of the swing is the hardest end for the phase margin, where the NMOS pair carries the loop alone.
Every least gain margin falls at ff, and so does every least phase margin but three at ss: code 0 at rest and at
its bottom, and code 3 at its bottom.

### Mismatch

The stretch twins run 40 samples at tt in the same run. The worst step error over the samples is 0.088 dB against
0.1 dB, with a mean of 0.031 dB. The input offset σ is 0.38 mV against 1.5 mV, with samples from −1.03 to
+0.60 mV.

## Crossings

`signoff sim tests/cases/study/vga_crossings.toml gain psr dc loop swing step noise --schematic --samples 0`
at commit ce945ea runs every bench at the crossings of the specification's ranges. The supply current is read
at 1.2 V, as its row asks. PM and GM are the least over the four codes at rest and at both ends; noise is the
greatest over the four codes.

| crossing | process, VDD, temp, passives | current (uA) | ripple (dB) | PM (deg) | GM (dB) | swing (mV) | noise (nV/rtHz) | BW (MHz) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.08 V, −40 C, wcs | 31.0 | **−39.2** | 67.4 | 12.0 | 1.36 | 24.1 | 1.12 |
| ff_hot_low | ff, 1.08 V, 125 C, bcs | **83.1** | −44.4 | 67.1 | 14.1 | 1.48 | 25.9 | 1.90 |
| ss_bcs | ss, 1.08 V, 125 C, bcs | **77.0** | −40.0 | 66.3 | 15.1 | 2.06 | 27.0 | 1.76 |
| ff_wcs | ff, 1.32 V, −40 C, wcs | 33.5 | −46.5 | 69.4 | 13.0 | 3.57 | 20.6 | 1.26 |
| sf | sf, 1.2 V, 27 C, typ | 48.1 | −46.7 | 69.7 | 14.2 | 1.91 | 23.4 | 1.46 |
| fs | fs, 1.2 V, 27 C, typ | 47.6 | −46.6 | 71.6 | 14.3 | 2.03 | 23.3 | 1.45 |
| tt_hot | tt, 1.2 V, 125 C, typ | **68.8** | −45.2 | 69.7 | 14.7 | 1.14 | 27.3 | 1.47 |
| fs_hot_low | fs, 1.08 V, 125 C, wcs | **61.1** | −44.0 | 75.8 | 14.9 | 1.47 | 28.7 | 1.15 |
| fs_hot_low_bcs | fs, 1.08 V, 125 C, bcs | **79.3** | −42.5 | 67.6 | 14.9 | 0.39 | 26.4 | 1.82 |

Every binding row holds at every crossing. The ringing is at most 0.006 mV, the gains lie within 0.023 dB of
0, 6.02, 12.04 and 18.06 dB, and the step error stays under 0.013 dB.

Two stretch rows miss. The supply current exceeds 60 uA at every hot crossing. The constant-gm reference holds
gm, so its current rises with temperature and with the lower bcs resistance. Its 58.8 uA at ss is already set
by the noise rows, and a reference that held the current instead would let the noise rise with temperature. The
ripple reads −39.2 dB at ss_cold and −40.0 dB at ss_bcs. Both stay in `signoff/pending` as
`misses:crossings:vga:supply_current` and `misses:crossings:vga:supply_ripple`.

## The chain

`pytest -m built tests/test_chain_noise.py -s` at commit ce945ea runs the TIA's netlist and the VGA's together
with electrode case E1 and prints the chain's input-referred current noise at 100 kHz. The TIA's own limit is
1 pA/rtHz.

| corner | TIA alone | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|---|
| tt | 0.636 | 0.658 | 0.678 | 0.673 | 0.667 |
| ss | 0.757 | 0.782 | 0.802 | 0.797 | 0.791 |
| ff | 0.548 | 0.567 | 0.587 | 0.582 | 0.576 |
| ss_bcs | 0.770 | 0.801 | 0.825 | 0.819 | 0.811 |

The VGA adds at most 0.055 pA/rtHz, at ss_bcs code 1. At tt code 3 the test also simulates the TIA and the VGA
apart and sums their noise in power: the TIA's 63.44 nV/rtHz and the VGA's 19.89 nV/rtHz at its input, over
the TIA's 99.68 kOhm, give 0.6670 pA/rtHz against the chain's 0.6669.

## Earlier designs

The design before commit a671a72 was a complementary pair whose pairs drove diodes of the other device type,
summed into N2 by crossed copies, with a ladder of 320 kOhm. It met its rows at rest. The second review
(*Design review*, DR23 to DR27) found it oscillating near the top of its swing, with 85 to 92 nV/rtHz of input
noise at tt and an input offset σ of 3.82 mV. `doc/design_review.rst` gives each finding's fix and the run
that covers it.
