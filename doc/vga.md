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
| | M15, M16, RZ, CC | NMOS second stage, its PMOS source, and the nulling rppd and Miller cap_cmim |
| vga_bias | MB1 to MB4, RB, MS1 to MS3 | the constant-gm reference of `anthill_sizer/sizing/bias.py` with its start-up |
| vga_ladder | RL1 to RL8 | eight equal rppd units of 20 kOhm from FB to VREF, with taps T1, T2 and T3 at 1/2, 1/4 and 1/8 |
| vga_switches | MT0 to MT3, MI0 to MI3 | a transmission gate from FB, T1, T2 or T3 to the inverting input INN, each with its own inverter |

The complementary pair keeps one pair in saturation wherever the input lies, so that at code 0, a unity
follower, the input can swing 0.8 Vpp about VREF (design review R2.3). A first stage that summed both pairs
straight into one load put the NMOS pair's load into triode near the top of the input range, so each pair
drives diodes of the other device type instead. The inverting input takes no current, so no switch carries
the ladder's current and the gain is the ladder's ratio.

## Sizing

`specs/vga.yaml` holds the locked rows of `signoff/vga.limits.toml`, the project's own phase-margin rows at
every code and the 1 pF load. The VGA sizer reuses the TIA's device, bias, look-up and network code; the MOS
small-signal stamping moved into `Network.mos()` for both. It holds the supply current, the bandwidth at code 3,
the four gains and the phase margin at each code with their margins, and predicts the step error and the ripple
without holding them, because no candidate of its grid met every row with them held. The two tails are left
out of its saturation check, because at VREF on 1.08 V the PMOS tail sits near its VDSS.

## Results

The *predicted* figures are the sized file's. The *schematic* figures come from
`signoff sim signoff/vga.toml gain psr dc loop swing --schematic` at commit 9e02b82.

| row | limit | predicted tt / ss / ff | schematic tt / ss / ff |
|---|---|---|---|
| gain at code 0 (dB) | −0.3 to 0.3 | −0.017 / −0.026 / −0.013 | −0.017 / −0.029 / −0.012 |
| gain at code 1 (dB) | 5.72 to 6.32 | 5.987 / 5.974 / 5.993 | 5.987 / 5.971 / 5.994 |
| gain at code 2 (dB) | 11.74 to 12.34 | 11.98 / 11.95 / 11.98 | 11.975 / 11.950 / 11.985 |
| gain at code 3 (dB) | 17.76 to 18.36 | 17.93 / 17.89 / 17.95 | 17.930 / 17.888 / 17.948 |
| step error (dB) | max 0.1 | 0.065 / 0.085 / 0.057 | 0.065 / 0.083 / 0.057 |
| bandwidth at code 3 (MHz) | min 1 | 1.80 / 1.36 / 2.51 | 1.80 / 1.36 / 2.51 |
| ripple at 100 kHz, code 3 (dB) | max −40 | −25.0 / −23.6 / −26.2 | −26.8 / −25.1 / −28.8 |
| supply current at 1.2 V (uA) | max 60 | 12.5 / 15.1 / 11.7 | 12.5 / 15.1 / 11.7 |
| phase margin, code 0 (deg, own row) | min 55 | 67.3 / 70.2 / 63.1 | 67.1 / 70.2 / 62.9 |
| phase margin, code 1 (deg, own row) | min 55 | 71.9 / 74.7 / 67.8 | 71.0 / 73.9 / 66.7 |
| phase margin, code 2 (deg, own row) | min 55 | 80.2 / 82.0 / 77.5 | 79.7 / 81.5 / 76.9 |
| phase margin, code 3 (deg, own row) | min 55 | 85.3 / 86.6 / 83.7 | 85.3 / 86.3 / 83.8 |
| code-0 swing error (mV, own row) | max 4 | | 1.17 / 17.0 / 1.41 |

Every phase-margin row holds at every code and corner (R2.2), and so do the gains, the step error, the
bandwidth and the current. Two rows miss:
- The code-0 swing misses at ss. With 1.08 V, V(OUT) stops at 0.921 V against the 0.94 V that the input asks
  for, while at tt and ff the output swings 0.80 Vpp.
- The ripple, a stretch row, misses by about 15 dB at every corner. Its cause is not yet found; the PMOS tail
  sitting within about 0.2 V of VDD is one suspect.

Both stay in `signoff/pending` under `vga:spec`, with the missing layout. No crossing has been run on the VGA.
