# VGA

The VGA follows the TIA. It is a non-inverting amplifier whose gain of 0, 6, 12 or 18 dB is set by an rppd
ladder, and its taps are chosen by switches that carry no signal current. `anthill-sizer size specs/vga.yaml`
sizes it into `designs/vga/sized.yaml` with `anthill_sizer/sizing/vga.py`, and `anthill-sizer views` draws
`xschem/vga*.sch` and `netlist/vga.spice` from that file, as for the TIA. It is signed off on its schematic
alone until its layout exists (release 2).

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
| vga_opamp | M1, M2 and M3, M4 | NMOS and PMOS input pairs with their tails M5 and M6 |
| | M7 to M14 | diodes of the other device type under each pair, and crossed copies that sum both pairs into N2 |
| | M17, M18, M19 | cascodes of the copies M14, M9 and M13 |
| | M15, M16 | PMOS second stage and its NMOS sink |
| | RZ, CC | cap_cmim from OUT to N2C, the source of the cascode M17, through a small rppd |
| vga_bias | MB1 to MB4, RB, MS1 to MS3 | the constant-gm reference of `anthill_sizer/sizing/bias.py` with its start-up |
| | MB5 to MB10 | two diode stacks that give the cascodes' gates, PCAS below VDD and NCAS above VSS |
| vga_ladder | RL1 to RL8 | eight equal rppd units of 40 kOhm from FB to VREF, with taps T1, T2 and T3 at 1/2, 1/4 and 1/8 |
| vga_switches | MT0 to MT3, MI0 to MI3 | a transmission gate from FB, T1, T2 or T3 to the inverting input INN, each with its own inverter |

The complementary pair keeps one pair in saturation wherever the input lies, so that at code 0, a unity
follower, the input can swing 0.8 Vpp about VREF (design review R2.3). Each pair drives diodes of the other
device type, and two crossed copies sum both pairs into N2. The NMOS pair is sized at a low gm/ID and its
PMOS diodes at a high one, so that at the top of the swing on 1.08 V the NMOS pair keeps its VDSS. The PMOS
pair is sized at a high gm/ID, so that its tail M6 stays saturated at VREF.

The second stage is a PMOS, so N2 rests a source-gate drop below VDD and the PMOS copy M10 into N2 sees no
supply ripple. Every copy whose drain sits on a node of the other rail is cascoded: M9 into NQ by the PMOS
M18, M13 into NP by the NMOS M19, and M14 into N2 by the NMOS M17. The NMOS cascodes are 3 um long, because the
drain of M17 follows VDD and the lv NMOS has a poor output resistance at short L. Each diode stack copies a
mirror diode and its cascode at about the same current, so that every copy sits at the drain voltage of the
diode that it copies.

Cc returns to N2C, the source of M17, rather than to N2. Returned to N2, it would hold the PMOS second stage's
gate to its drain above the dominant pole, and OUT would follow VDD at 100 kHz. M15 is sized at a lower gm/ID
than the mirrors, because its gate-drain capacitance bypasses Cc. At the mirrors' density, the sizer's network
put the loop gain back within 2 dB of unity near 30 MHz.

The inverting input takes no current, so no switch carries the ladder's current and the gain is the ladder's
ratio.

## Sizing

`specs/vga.yaml` holds the locked rows of `signoff/vga.limits.toml`, the project's own phase-margin rows at
every code, the 1 pF load, the 320 kOhm ladder and the code-0 swing of 0.4 V about VREF. The VGA sizer
reuses the TIA's device, bias, look-up and network code. It walks its grid in the order of estimated
current and keeps the first candidate that holds every row with its margin at tt, ss and ff. The step error
and the ripple are held as well.

A candidate is rejected before any figure is computed when one of these checks fails at a corner:
- A device other than the NMOS tail, the diodes and the start-up is below VDSS at VREF.
- With both inputs at VREF plus or minus the swing, an input pair or its tail is below VDSS. Each pair is
  taken with its full tail current.
- At the bottom of the swing, M16 sinks less than twice the ladder's current.
- At the top of the swing, M15 must source M16's current and the ladder's with little drain voltage. The
  gate drive that this needs pulls N2 down, and M14 or its cascode M17 falls below VDSS.

The sizer also requires a gain margin of 10 dB at every code. Above the crossover, wherever the phase margin
is under 45 deg, the loop gain must stay 10 dB below unity. Without this check, a candidate that met every
phase-margin row crossed unity a second time at ff, -40 C and wcs passives, with 21 deg.

## Results

The *predicted* figures are the sized file's. The *schematic* figures come from
`signoff sim signoff/vga.toml gain psr dc loop swing --schematic` at commit a42cb3b.

| row | limit | predicted tt / ss / ff | schematic tt / ss / ff |
|---|---|---|---|
| gain at code 0 (dB) | −0.3 to 0.3 | −0.011 / −0.025 / −0.009 | −0.010 / −0.025 / −0.009 |
| gain at code 1 (dB) | 5.72 to 6.32 | 6.006 / 5.991 / 6.008 | 6.007 / 5.993 / 6.009 |
| gain at code 2 (dB) | 11.74 to 12.34 | 12.02 / 12.00 / 12.02 | 12.02 / 12.01 / 12.02 |
| gain at code 3 (dB) | 17.76 to 18.36 | 18.03 / 18.00 / 18.03 | 18.03 / 18.01 / 18.03 |
| step error (dB) | max 0.1 | 0.015 / 0.020 / 0.014 | 0.014 / 0.017 / 0.014 |
| bandwidth at code 3 (MHz) | min 1 | 1.92 / 1.50 / 2.57 | 1.99 / 1.55 / 2.70 |
| ripple at 100 kHz, code 3 (dB) | max −40 | −55.5 / −49.2 / −60.2 | −48.1 / −43.8 / −50.6 |
| supply current at 1.2 V (uA) | max 60 | 34.2 / 41.4 / 31.4 | 34.1 / 41.3 / 31.3 |
| phase margin, code 0 (deg, own row) | min 55 | 77.1 / 79.3 / 73.6 | 78.2 / 80.3 / 74.7 |
| phase margin, code 1 (deg, own row) | min 55 | 69.0 / 71.3 / 65.1 | 65.2 / 68.0 / 60.6 |
| phase margin, code 2 (deg, own row) | min 55 | 77.7 / 78.9 / 75.4 | 74.7 / 76.3 / 71.8 |
| phase margin, code 3 (deg, own row) | min 55 | 84.1 / 84.7 / 82.9 | 82.4 / 83.2 / 80.9 |
| code-0 swing error (mV, own row) | max 4 | | 1.89 / 3.25 / 1.12 |

Every row holds at tt, ss and ff on the schematic. The phase margin holds at every code (R2.2), and the
code-0 swing holds at every corner (R2.3). The `dc` bench reads an offset of −0.84 / −1.19 / −0.74 mV.

The prediction reads the ripple 5 to 10 dB lower than the schematic, and the phase margin at codes 1 and 2
up to 4.5 deg higher. The ripple is the small remainder of several copies' supply currents that cancel in
N2, so an error of a few percent in the tables' output conductances moves it by several dB. The margins of
2 dB and 5 deg do not cover these errors. Both rows still hold on the schematic.

## Crossings

`signoff sim tests/cases/study/vga_crossings.toml gain psr dc loop swing --schematic` at commit a42cb3b runs
every bench at the crossings of the specification's ranges. The supply current is read at 1.2 V, as its
row asks.

| crossing | process, VDD, temp, passives | current (uA) | ripple (dB) | PM code 0 / 1 / 2 / 3 (deg) | swing (mV) | BW (MHz) |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.08 V, −40 C, wcs | 22.3 | −44.9 | 79.8 / 69.7 / 77.9 / 84.0 | 1.58 | 1.45 |
| ff_hot_low | ff, 1.08 V, 125 C, bcs | 57.6 | −40.6 | 72.7 / 59.8 / 70.9 / 80.2 | **5.14** | 2.57 |
| ss_bcs | ss, 1.08 V, 125 C, bcs | 53.5 | −40.9 | 74.4 / 61.6 / 71.8 / 80.6 | 3.27 | 2.40 |
| ff_wcs | ff, 1.32 V, −40 C, wcs | 24.6 | −50.8 | 81.6 / 67.7 / 76.7 / 83.5 | 1.01 | 1.74 |
| sf | sf, 1.2 V, 27 C, typ | 34.3 | −48.5 | 78.3 / 65.2 / 74.8 / 82.4 | 1.94 | 2.00 |
| fs | fs, 1.2 V, 27 C, typ | 33.9 | −47.7 | 78.1 / 65.2 / 74.7 / 82.4 | 1.81 | 1.99 |
| tt_hot | tt, 1.2 V, 125 C, typ | 48.3 | −45.5 | 76.6 / 63.4 / 73.3 / 81.5 | 3.15 | 2.06 |

The gains lie within 0.08 dB of 0, 6.02, 12.04 and 18.06 dB, and the step error stays below 0.024 dB at every crossing.
Every row holds at every crossing but the code-0 swing at ff_hot_low, which reads 5.14 mV against 4 mV.
Both ends of the swing lose about 3.5 mV there. It stays in `signoff/pending` as
`misses:crossings:vga:swing_code0`. The sizer cannot size against this crossing, because its tables at ff and
125 C hold DC quantities alone.

A DC sweep of the follower at ff_hot_low shows the cause. The offset moves by 5.1 mV between 0.54 and 0.14 V
at the input while the NMOS tail leaves saturation, and by 0.4 mV once the NMOS tail is replaced by an ideal
source. As one pair fades, the summing diodes M8 and M12 carry half their current at rest, and the copies M10
and M14 no longer sit at their diodes' voltages. The remaining pair's own systematic offset then shows at the
output. A width of M15 of two or four times moves the offset at rest but not this difference. NMOS mirrors of
10 um, whose output resistance would hold M14's current better, leave the sizer with no candidate: the closest
read 46.2 deg at code 0 at tt. The five designs that the sizer accepts when its grid is narrowed to one NMOS
pair gm/ID, cascode length, M15 gm/ID and output ratio at a time, the shipped one among them, read 3.95 to
5.14 mV there and 3.03 to 3.25 mV at ss. The grid holds no design with a margin at ff_hot_low. The current at ff_hot_low, 57.6 uA, and the ripple at ff_hot_low and ss_bcs
lie within 2.4 uA and 0.9 dB of their limits.

In a run before commit c545fe2, a candidate of an earlier grid met every row at tt, ss and ff but read 21 deg
at code 0 at ff_wcs, where its
loop gain crossed unity a second time near 30 MHz. The gain-margin check above was added for it, and the
shipped design reads 81.6 deg there with one crossing.
