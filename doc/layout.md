# TIA layout

`make gds` draws `build/gds/tia.gds` with `python -m layout.tia designs/tia/sized.yaml build/gds/tia.gds`.
The script reads the sized file alone and draws exactly the devices it lists, so a resize or a fault's
patched sized file reaches the GDS through make. Every device is one of the project's primitives in
`layout/primitives.py`. No kit PCell is used.

## Floorplan

Devices stand on two shelves, one above and one below a routing channel. They are drawn in these groups:

| group | how it is drawn |
|---|---|
| input pair M1, M2 | one row of halves in the order A B B A, with a dummy finger at each end, inside one closed ptap ring |
| mirror M3, M4 | the same array inside an ntap ring, with the dummies on VDD |
| second stage M6 | between two dummy fingers, inside an ntap ring |
| Rf | meandered rppd between two straight dummy strips one segment pitch away, inside a ptap ring |
| every other device | its primitive with its own tie ring; a device of m copies is drawn m times |
| CC, CF, CIN | cap_cmim on the upper shelf; each top plate on the net that the sized file names |

Every dummy has all its terminals on its bulk net (VSS for NMOS and for the rppd strips, VDD for PMOS), so
that LVS drops it (DR14). Matched pairs are found as two MOS devices of one cell with one role, model and
size.

## Routing

Each Metal1 port rises on Metal2 through Via1 to one Metal3 track of its net in the channel, joined by
Via2. Each riser's place is chosen clear of every other riser. A MIM's top plate reaches its track through
a stack up to TopMetal1, and its bottom plate through a stack up to Metal5. VSS runs round the block on
Metal4 and VDD outside it on Metal5, each tied to its track at both ends. VREF, IN, OUT and FB are Metal3
pins at the left edge. VSS is labelled on its Metal4 ring and VDD on its Metal5 ring.

The track order follows the order in which the devices reach the channel. In the layout of commit 28b2ccf,
Magic extracts 44.8 fF from IN to N1 and 22.4 fF from IN to N2, summed over the extracted netlist of the CI
run of commit ebfb135. Both nodes follow VDD, and such couplings cancel part of the supply ripple at OUT: the
extracted TIA reads 4.5 to 7.3 dB less ripple at 100 kHz than the schematic. In the layout of commit 5efadd7
the ripple row held without them (`doc/tia-study.md`, *Supply ripple after extraction*).

## Sign-off

`signoff run signoff/tia.toml` checks `tia` beside the primitive cells, with `parasitics = "rc"`. The
`signoff tia` stage of the clean-clone `.ci/run` of commit ebfb135 printed:
- drc: 24 of 24 cells pass, `tia` with no violation.
- lvs: `tia: 20 devices and 6 ports match`.
- pex: `tia: 1198 fF and 871 resistors of wiring`.
- Area: 26,847 um², over the stretch limit of 20,000 um² (`misses:stretch:tia:area`). CIN's seven squares
  widen the passives' shelf, and the tail, sink and sense devices at L 10 um widen the NMOS shelf.

A cap_cmim of m copies is drawn m times, each with its own plate stack on its left, so each copy's pitch is
its cell's width, the stack and their gaps.

## LEF

`make lef` writes `build/lef/tia.lef` with Magic's `lef write -hide` (`layout/lef.tcl`). Every labelled pin
becomes a port on its own metal, and all other metal becomes obstruction. The committed copy `lef/tia.lef`
is held equal to it by signoff's `rebuilt` check, and signoff's `lef` check holds it to the layout: its size,
6 pins, and no metal outside a PIN or OBS.

## Guard-ring rule

`make check-guard-ring` runs `layout/rules/guard_ring.py` on `build/gds/tia.gds`. The script traces the
drawn connectivity and finds the input pair as the transistors whose gates reach the IN and VREF labels. It
then demands the innermost tap ring around both, holding nothing but the pair and its dummies: Activ closed
all round, contacted on every side, ptap under pSD (ntap in NWell for a PMOS pair), and its Metal1 on the
supply the pair's bulk needs. It prints one line with the ring's net and box, or the first reason why no ring
qualifies. It exits 0 on a pass, 1 on a violation, and 2 when it cannot judge, which covers a missing or
unreadable GDS and a missing IN or VREF label or gate.


## Own primitives against the kit's PCells

`make compare-pcells` runs `python -m layout.compare_pcells`, which draws the kit's PCell for every primitive
of the signed-off set into `build/pcells/gds/`, with the parameters of the own cell. The standalone tap rings
have no kit peer and are left out. The kit's cells are drawn in `build/` only and are never committed or
signed off. Each is the PCell as the kit draws it, flattened, with these additions:

| device | added to the PCell |
|---|---|
| MOS | labels D and S on alternate Metal1 columns, source first, and G on every gate finger's GatPoly pin; a kit ptap1 (NMOS) or ntap1 (PMOS) of 1 um width at the left as port B |
| rppd | labels A and B on its two heads; a kit ptap1 at the left as port SUB |
| cap_cmim | labels PLUS on TopMetal1 and MINUS on the Metal5 strip left of the MIM |

The kit's multi-finger MOS leaves its fingers apart, so the scratch configuration declares S, D and G as
joined. The ntap1 stands inside the PMOS well and is as tall as the well, because a separate or shorter
well leaves slivers of generated nBuLay (NBL.a) or a second well net. Both sides are checked against the
same one-device schematics `netlist/primitives/CELL.spice`. The script writes
`build/pcells/pcells_own.toml` and `build/pcells/pcells_kit.toml`, runs `signoff extract` and
`signoff run --only drc,lvs` on each, and reads `build/signoff/pcells_SIDE/report.json` and the netlists
under `build/pcells/extracted/`. It simulates each extracted netlist in ngspice at tt, one thread a run,
and writes `build/pcells/compare.md` and `build/pcells/compare.json`.

It exits 1 when a pair extracts to different devices or when an own cell fails DRC or LVS, and 2 when the
kit, signoff, ngspice or a report section is missing. Sizes agree when they differ by less than half the
5 nm grid. The kit's DRC violations are listed and do not fail the run. `tests/test_compare_pcells.py`
plants `tests/faults/wider_last_finger.patch` in a copy: the last finger of `nmos_w10_l1_ng4` is 5 nm
wider, signoff's LVS still passes within its 1 %, and the comparison fails on W 10.005 against 10 um.

### Results

Every figure below comes from `taskset -c 4,5 make compare-pcells` at commit 7a5a5b0 (the signoff runs,
extraction and ngspice decks of that run), but for the two cap_cmim sets of CIN and CF that the sizer chose
at commit 28b2ccf, which come from `make compare-pcells` at commit acca8d9. The first run took 43.7 s on 2
cores. All 23 pairs extract to the
same device, and both sides pass LVS. The own cells pass DRC. Drain and source diffusion from the
extracted ad, as, pd and ps are equal in every MOS pair, because both draw the same contact-to-gate
distances. Cgg and Cdd are taken at 1 MHz with VGS = VDS = 0.6 V (|VGS| and |VDS| for PMOS), bulk on
source. R is taken with 0.1 V across the rppd and C from PLUS with MINUS grounded. Both include the
extracted wiring capacitance. The bounding box of the kit's cell includes its tap, and the PCell's own
box follows in brackets.

| primitive | device | kit DRC | bbox own / kit (PCell), um² | figure own / kit |
|---|---|---|---|---|
| nmos_w0p15_l0p13 | W 0.15, L 0.13, ng 1 | Gat.e, M1.d | 7.13 / 2.65 (0.444) | Cgg 0.4206 / 0.2389 fF, Cdd 0.3071 / 0.2356 fF |
| nmos_w10_l1_ng4 | W 10, L 1, ng 4 | pass | 37.13 / 21.53 (16.64) | Cgg 87.70 / 85.71 fF, Cdd 8.490 / 7.516 fF |
| pmos_w0p15_l0p13 | W 0.15, L 0.13, ng 1 | Gat.e, M1.d | 9.57 / 4.04 (1.371) | Cgg 0.3654 / 0.1846 fF, Cdd 0.2803 / 0.2087 fF |
| pmos_w10_l1_ng4 | W 10, L 1, ng 4 | pass | 42.50 / 23.96 (20.09) | Cgg 86.08 / 84.08 fF, Cdd 6.837 / 5.863 fF |
| rppd_w0p5_l10 | w 0.5, l 10, b 0 | pass | 28.13 / 28.46 (10.10) | R 5218 / 5218 Ω |
| rppd_w0p5_l10_b2 | w 0.5, l 10.0017 / 10, b 2 | pass | 48.58 / 47.42 (27.48) | R 16115 / 16113 Ω |
| cmim_1p14x1p145 | 1.14 x 1.145 | TM1.a | 5.487 / 5.487 | C 2.520 / 2.425 fF |
| cmim_25x25 | 25 x 25 | pass | 686.4 / 686.4 | C 947.2 / 946.3 fF |
| tia_nmos_w90_l4_ng18 | W 90, L 4, ng 18 | pass | 602.9 / 435.4 (424.2) | Cgg 3063 / 3027 fF, Cdd 89.54 / 68.09 fF |
| tia_pmos_w30_l4_ng6 | W 30, L 4, ng 6 | LU.a | 224.8 / 159.8 (152.9) | Cgg 1021 / 1011 fF, Cdd 23.00 / 17.57 fF |
| tia_nmos_w65_l10_ng13 | W 65, L 10, ng 13 | pass | 1023 / 737.7 (724.9) | Cgg 5525 / 5462 fF, Cdd 89.33 / 51.46 fF |
| tia_pmos_w6_l0p5_ng3 | W 6, L 0.5, ng 3 | pass | 24.97 / 12.58 (9.327) | Cgg 26.01 / 25.01 fF, Cdd 4.601 / 3.930 fF |
| tia_nmos_w40_l10_ng8 | W 40, L 10, ng 8 | pass | 634.3 / 458.0 (446.7) | Cgg 3396 / 3361 fF, Cdd 50.05 / 31.10 fF |
| tia_nmos_w5_l10 | W 5, L 10, ng 1 | pass | 90.81 / 66.35 (57.24) | Cgg 421.9 / 420.2 fF, Cdd 5.019 / 4.811 fF |
| tia_pmos_w1_l2 | W 1, L 2, ng 1 | pass | 18.97 / 7.355 (5.346) | Cgg 17.37 / 16.89 fF, Cdd 0.8780 / 0.7847 fF |
| tia_pmos_w0p15_l10 | W 0.15, L 10, ng 1 | M1.d | 43.92 / 18.65 (10.45) | Cgg 14.67 / 12.65 fF, Cdd 0.2718 / 0.2010 fF |
| tia_nmos_w0p3_l1 | W 0.3, L 1, ng 1 | M1.d | 9.608 / 3.509 (1.109) | Cgg 3.100 / 2.802 fF, Cdd 0.3924 / 0.3234 fF |
| tia_rppd_w0p5_l19p32_b6 | w 0.5, l 19.32, b 6 | pass | 145.9 / 144.1 (108.4) | R 71032 / 71032 Ω |
| tia_rppd_w0p5_l17p43_b6 | w 0.5, l 17.43, b 6 | pass | 133.9 / 131.6 (99.00) | R 64313 / 64313 Ω |
| tia_rppd_w0p5_l19p01_b9 | w 0.5, l 19.01, b 9 | pass | 185.8 / 181.3 (146.9) | R 99998 / 99998 Ω |
| tia_cmim_22p31x22p31 | 22.31 x 22.31 | pass | 552.7 / 552.7 | C 755.3 / 754.6 fF |
| tia_cmim_22p98x22p98 | 22.98 x 22.98 | pass | 584.7 / 584.7 | C 801.0 / 800.7 fF |
| tia_cmim_23p78x23p78 | 23.78 x 23.78 | pass | 624.0 / 624.0 | C 857.4 / 856.6 fF |

### Where the own cells differ

The own MOS cells take 1.4 to 2.7 times the area of the kit's cell with its tap, and up to 16 times the
PCell alone at minimum size, because each carries a closed tie ring 0.4 um clear of the device where the
kit's cell has one tap at its side. The own cells also strap sources, drains and gates in Metal1 and
contact the gate through a GatPoly strap above the drain strap. That wiring adds 1 to 4 % to Cgg from
W = 1 um up, 16 % on tia_pmos_w0p15_l10 and 76 % at minimum size. It adds up to 74 % to Cdd on long
multi-finger devices (tia_nmos_w65_l10_ng13), where the drain strap runs over the whole row and over the
ring. The kit's cell leaves that wiring to the level above, so its figures are lower bounds. Both place
one contact column in each diffusion strip at the same distance from the gate, so the diffusion areas and
perimeters agree.

The kit's PCells break rules that the own cells keep. Minimum devices fail M1.d and Gat.e, since their
lone contacts carry Metal1 and GatPoly below the minimum area, and the own cell widens its gate pad to
M1.d. The smallest cap_cmim fails TM1.a, since the kit's top plate is 1.26 um wide and the own one is
grown to 1.64 um. LU.a fails on tia_pmos_w30_l4_ng6 because a single tap cannot reach a 23 um wide
device within 20 um, which the own ring always does.

The own bent rppd_w0p5_l10_b2 extracts to l = 10.0017 um, because its body height is rounded up to the
grid and spread over three segments. The difference is below half a grid step and moves R by 0.02 %. The
cap_cmim pairs draw the same MIM, and the own top plate gives up to 4 % more capacitance at the
smallest size. Dummy fingers are not part of either primitive: the own layout adds them in the TIA's
arrays, as described under Floorplan.
