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

The track order follows the order in which the devices reach the channel. In the layout of commit e266fbd,
Magic extracts 33.7 fF from IN to N1 and 10.8 fF from IN to N2, summed over the extracted netlist of the CI
run of commit 73ace27. Both nodes follow VDD, and such couplings cancel part of the supply ripple at OUT: the
extracted TIA reads 3.3 to 8.3 dB less ripple at 100 kHz than the schematic. In the layout of commit 5efadd7
the ripple row held without them (`doc/tia-study.md`, *Supply ripple after extraction*).

## Sign-off

`signoff run signoff/tia.toml` checks `tia` beside the primitive cells, with `parasitics = "rc"`. The
`signoff tia` stage of the clean-clone `.ci/run` of commit 73ace27 printed:
- drc: 24 of 24 cells pass, `tia` with no violation.
- lvs: `tia: 20 devices and 6 ports match`.
- pex: `tia: 1087 fF and 951 resistors of wiring`.
- Area: 31,239 um², over the stretch limit of 20,000 um² (`misses:stretch:tia:area`). CIN, a 62.5 um square,
  sets the height of the upper shelf, and much of the shelf beside it is empty.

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

