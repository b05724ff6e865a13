# Review table

Each finding of the design review of the plan (*Design review of the plan*, DR1 to DR11), of the second
review (issue 7, R2.1 to R2.3) and of later work (T3.1 onward) is listed with the test or run that keeps it
fixed. A finding whose part is not built yet stays open, and its part's row in `signoff/pending` names it.

## Design review of the plan

| id | finding, in short | fix | test or run that keeps it fixed | status |
|---|---|---|---|---|
| DR1 | tables at one finger width, scaled by W, mis-predict multi-finger devices | finger width is a table axis; quantities per finger | `anthill-sizer predict --check` on `tests/cases/holdout_ops.yaml`, whose points lie between grid finger widths at 1, 4 and 10 fingers (`tests/test_holdout_cases.py` holds the list to that) | closed |
| DR2 | VSB, VGS and VDS axes end short of the ff corner and the VGA switches | VGS and VDS 0 to 1.35 V, VSB 0 to 0.8 V | `tests/test_tables.py::test_grid_ends`; look-ups just inside and just outside each axis end in `tests/test_lookup.py`; the sizer sizes at ff in every `make size`; the committed sized file puts the input pair's source (TAIL) at 0.379 V at ff | closed |
| DR3 | sign-off budgets stated on 8 cores overrun CI's 60 min on 2 cores | every budget on 2 cores; each stage prints its own time | `make test` prints `== stage NAME: N s on C cores` for every stage; `.ci/run` prints the install stage and the whole | closed |
| DR4 | `make test` ran pytest before the builds; cross-checks met missing inputs or skipped | order: unit tests, builds, each `signoff run`, cross-checks, `cat signoff/pending` | `make test` in that order; tests marked `built` fail on a missing input (`tests/conftest.py`, fixture `built`); `.ci/run` on a clean clone | closed |
| DR5 | GBW sized for bandwidth alone leaves supply ripple at −20 to −22 dB | the ripple row is a sizing constraint, GBW about 31 MHz at ss | the sizer's GBW need and its constraint \|T(100 kHz)\| ≥ 100 at ss (`design.loop_gain_100k` in `specs/tia.yaml`); its predicted ripple against an ngspice run of the netlist at tt, ss and ff within 25% (`tests/test_sized_tia.py`); `benches/psr.sp` in `signoff run signoff/tia.toml` at tt's 40 samples and in `make bench-corners` at ss and ff | closed |
| DR6 | a lone MOS primitive breaks latch-up rules LU.a and LU.b | every MOS primitive carries its own tie ring, labelled as its bulk port B | signoff's drc on every MOS primitive cell, now in `signoff/tia.toml` beside the TIA: nmos_w0p15_l0p13, nmos_w10_l1_ng4, pmos_w0p15_l0p13, pmos_w10_l1_ng4 and each TIA parameter set | closed |
| DR7 | xschem's absolute `sch_path` line makes the netlist differ between clones | rewrite it relative to the repository | the netlist built in two folders, compared byte for byte, from the example (`tests/test_views.py`) and from the committed sized file (`tests/test_sized_tia.py`); signoff's `rebuilt` check on `netlist/tia.spice` | closed |
| DR8 | `vdsat` is no PSP parameter; every table run fails | save `vdss` | `tests/test_op_quantities.py`: every table quantity from one `.op` of each device, and `vdsat` refused | closed |
| DR9 | the swap_gm_gds fault's old tables count as fresh | a freshness key over models, kit, grid and writer sources; only `tables` builds | the `[[fault]]` swap_gm_gds in `signoff/tia.toml` (its build removes the tables first); `tests/test_tables.py::test_stale_table_fails` and `test_key_follows_the_writer_sources`; `tests/test_cli.py::test_stale_table_stops_predict` | closed |
| DR10 | `ph()` wraps −190° to +170°; a removed Cc passes the phase-margin row | `cph()` over 1 Hz to 10 GHz; arg T at 1 Hz held within 10° of its expected value | `benches/loop.sp`; `tests/test_loop_probe.py`: ideal loops of −10°, 54° and 56° read back within 1° (−10.12°, 53.97°, 55.94°), an inverted loop and loops at ±11° at 1 Hz fail while ±9° pass; the `[[fault]]` no_compensation_cap, caught at −21.5° | closed |
| DR11 | the aggressor transient from power-up costs about 9 min a corner | start from `.op`, 2 us, save V(OUT) and V(VDD) only | `benches/aggressor.sp` prints `aggressor_seconds` for each corner through `benches/elapsed.py` (47 s at ff in `signoff sim signoff/tia.toml aggressor --corner ff --schematic --samples 0`); `tests/test_elapsed.py` | closed |

## Review of the layout plan

| id | finding, in short | fix | test or run that keeps it fixed | status |
|---|---|---|---|---|
| DR12 | a layout fault's patch would be judged on the copied, unpatched GDS | `build/gds/tia.gds` is its own make target with `layout/tia.py`, `layout/primitives.py`, `layout/tech.py` and the sized file as prerequisites; each layout fault builds with `make gds` | the `[[fault]]` shorted_feedback_rppd (`build = "make gds"`, `fails = "lvs"`) | closed |
| DR13 | a block-wide ring would pass a guard-ring rule with the pair's own ring deleted | the rule demands the innermost ring around the pair, holding nothing but the pair and its dummies | `layout/rules/guard_ring.py` (`make check-guard-ring`); `tests/test_guard_ring.py`: the pair's ring inside a block ring passes and fails with the inner ring deleted, gaps in Activ, Metal1 and contacts fail, a ring around one device or on the wrong supply fails; the `[[fault]]` no_guard_ring | closed |
| DR14 | end dummies and dummy strips with terminals on different nets stay in LVS as extra devices | every dummy has all its terminals on one net: MOS dummies' gate, source and drain on the bulk net, both heads of each rppd dummy strip on VSS | signoff's lvs on `tia` ("19 devices and 6 ports match"); `tests/test_tia_layout.py::test_routing_joins_each_net_and_keeps_nets_apart` | closed |
| DR15 | the layout and the netlist could put a MIM's plates on opposite nets | `sized.yaml` names each cap_cmim's top-plate net; `anthill_sizer/views` and `layout/tia.py` both read it | `tests/test_tia_layout.py::test_netlist_and_layout_put_each_mim_top_plate_on_its_top_net` and `test_swapped_plates_are_told_apart`; `tests/test_views.py` on the netlist's plate order | closed |
| DR16 | the quarter-width and no-Cc faults need a GDS rebuild; a layout that assumes Cc, or a finger below Act.a, crashes | both faults build `make netlist gds`; `layout/tia.py` draws exactly the devices the sized file lists; the quartered finger is 1.25 um, above Act.a | `tests/test_tia_layout.py::test_each_patch_took` and the drawing of each patched sized file | closed |

## Second review (issue 7)

Found by reading the plan and the specification; nothing was simulated, since neither the TIA nor the VGA
is built yet. Each held for the plan as written: no planned bench or row covers it.

| id | finding, in short | rule for the part | test or run that will keep it fixed | status |
|---|---|---|---|---|
| R2.1 | every TIA bench starts from `.op`, so a beta-multiplier bias that stays at zero current after power-up passes sign-off | the TIA reaches its design current after every power-up | `benches/powerup.sp` on the extracted netlist at tt, ss and ff, with ramps of 1 us and 100 us from every node at 0 V, and four rows of the project's own in `signoff/tia.toml` (current within 5%, V(OUT) within 10 mV); a scratch copy with MS3 removed and NBIAS held low fails three of them (`docs/tia-study.md`) | closed |
| R2.2 | the VGA's ripple row needs about 80 MHz of GBW at code 3 (β = 1/8); code 0 (β = 1) then crosses higher with little phase margin, and no VGA row measures stability | the VGA is stable at all four codes | a loop-gain bench at codes 0 to 3 and every corner, at least 55° each; the sizer meets it, switching the compensation with the code if needed | open: not built yet (`vga:spec`) |
| R2.3 | at code 0 both inputs of the non-inverting VGA follow the TIA's 0.8 Vpp swing (0.14 V to 0.94 V at ss); an NMOS pair turns off near the bottom, a PMOS pair's tail collapses near VREF | the VGA's input stage takes the TIA's full swing | a complementary input pair; a transient bench at code 0 with 0.8 Vpp at 10 kHz around VREF at every corner that checks gain and clipping | open: not built yet (`vga:spec`) |

## Found while building the tables (issue 3)

| id | finding, in short | fix | test or run that keeps it fixed | status |
|---|---|---|---|---|
| T3.1 | PSP's `cgg`, `cgs`, `cgd` and `cdd` are intrinsic: the overlap capacitances (`cgsol`, `cgdol`) and the drain junction are separate. With PSP's `cgg`, ft at L 0.5 um read 24% above an `.ac` of the same finger | the table's cgg adds both overlaps, cgs and cgd their own, cdd the drain overlap and junction | `tests/test_built_tables.py::test_ft_against_the_unity_current_gain`, within 20% | closed |
| T3.2 | the overlap capacitances grow as a·ng + b: part of them is held once per device, so ng times one finger reads 5% high at 10 fingers and 15% high for a short switch at 4 fingers | a two-finger instance in every sweep gives the fixed part, stored as `cgs_fixed` and `cgd_fixed`; the look-up adds it once | the holdout points at 4 and 10 fingers in `predict --check`; `tests/test_tables.py::test_assemble_refuses_overlaps_that_change_with_length` | closed |
| T3.3 | gm/W of a finger falls about 17% between 0.15 and 0.16 um wide near minimum length, so a finger between the 0.15 and 0.3 um grid widths is predicted up to 24% high | none within the planned width grid; the sizer picks grid widths | `misses:predict:pmos_tt_narrow_short` and `misses:predict:nmos_ff_narrow_short` in `signoff/pending` | open |

## Found while building the sizer (issue 4)

| id | finding, in short | fix | test or run that keeps it fixed | status |
|---|---|---|---|---|
| S4.1 | a start-up whose sense device sat in weak inversion at NBIAS left ST at 0.73 V at ff, and MS3 pulled 17 uA out of PBIAS against a 1.1 uA reference | MS2 mirrors MB1 eight times, so it outpulls MS1 at every corner; ST now rests at 2 to 7 mV | the sizer refuses a candidate whose start-up leaks over 1% of the reference current; the supply current against ngspice at ff within 25% (0.1% apart in `tests/test_sized_tia.py`) | closed; the power-up bench (R2.1) is open |
| S4.2 | the LV NMOS reaches gm/gds of only 25 to 55 even at L 10 um, so \|A(100 kHz)\| at ss is held by the DC gain as much as by GBW | the sink, tail and reference at L 10 um, the pair at L 2 or 4 um; the loop gain at 100 kHz is a sizing constraint | `design.loop_gain_100k` in the sizer's row check | closed |
| S4.3 | DR5 assumes VDD reaches OUT at 0 dB before the loop; the committed design's ripple at ss (−46.99 dB measured at \|T\| = 100.5 predicted) puts that coupling near −7 dB | none: the sizer keeps DR5's constraint and predicts the ripple itself; `docs/tia-study.md` compares indirect compensation, which lowers the coupling further | `benches/psr.sp` at every corner (`make bench-corners` at ss and ff, signoff at tt's samples) | closed |
| S4.4 | the PMOS mirror's thermal noise at 100 kHz is as large as the input pair's, and its flicker noise needs L 4 um | the mirror at L 4 um; the sized file prints the noise budget by source at each corner | the noise row's prediction against ngspice within 25% at each corner (`tests/test_sized_tia.py`) | closed |
| S4.5 | the small-signal network held only reciprocal capacitances; PSP's cdg in saturation is hundreds of times cgd, and the network read the phase margin 5 to 7° above ngspice's loop bench (64.5° against 57.5° at tt, 60.8° against 53.2° at ff, for the design sized before the fix) | the tables store cdg and csg; the network adds each MOS's gate-to-drain and gate-to-source transcapacitance | the loop bench against the prediction: 67.6°, 71.7° and 63.1° measured against 66.3°, 70.5° and 61.8° predicted at tt, ss and ff (`docs/sizer.md`) | closed |

## Found while building the benches (issue 5)

| id | finding, in short | fix | test or run that keeps it fixed | status |
|---|---|---|---|---|
| B5.1 | on the schematic, signoff's spec check runs a row that has samples at tt's 40 samples alone: no binding row is simulated at ss or ff | `anthill-sizer corners signoff/tia.toml` (`make bench-corners`, a stage of `make test`) runs every sampled row's bench at ss and ff through `signoff sim` and fails on a miss | `tests/test_corners.py`; the fault quarter_width_input_pair_at_corners | open: `tia:faults:quarter_width_input_pair` |
| B5.2 | the quarter-width pair stays under the noise limit at tt (0.923 pA/rtHz worst of 40 samples) and crosses it at ss only | none: the design is not weakened; the own check of B5.1 catches it at ss | the faults quarter_width_input_pair (not caught) and quarter_width_input_pair_at_corners | open |
| B5.3 | a current step on IN gives V(OUT) no overshoot, because Rf and Cf filter the closed-loop response, so it cannot confirm the phase margin | the step is injected in series between OUT and FB, where the probe sits | `tests/test_loop_probe.py`: on the committed schematic at tt, 3.73% overshoot reads as 66.3° against the bench's 75.9°; the current step stays as `misses:loop_step:current_step` | open for the current step |
| B5.4 | with E2 as source the phase margin is 41 to 44° on the schematic (stretch row, 55°); the sizer predicts 45 to 50° | none yet: no candidate within the count meets it with the binding rows | the loop bench's `pm_e2_deg`, printed as a stretch row | open |

## Found after extraction (issues 9 and 10)

| id | finding, in short | fix | test or run that keeps it fixed | status |
|---|---|---|---|---|
| X10.1 | the layout's 1068 fF of wiring took the phase margin at ff from 61.8° predicted to 53.5° after extraction; signoff's spec check, which runs the row at tt's samples alone, saw 58.3° and passed | the sizer takes each net's wiring capacitance from the last extraction (`design.wiring`), and its grid gained a mirror at L 2 um, a wider Cf and RZ; the re-sized layout measures 62.3° at ff after extraction | `make bench-corners` on the extracted netlist at ss and ff; the sizer's prediction of 61.7° against it | closed |
| X10.2 | two risers of one net closer than a via's spacing put their Via2s 0.165 um apart (V2.b) | the second pair of vias is left out; the Metal2 that joins the risers carries the net | signoff's drc on `tia` | closed |
| X10.3 | without MS3 the reference still starts from 0 V in simulation, so removing the start-up alone does not show that the power-up rows catch a dead bias | a scratch copy also holds NBIAS low through 2 MOhm; the rows then fail, and pass again with MS3 back | the power-up rows at every corner | closed |

