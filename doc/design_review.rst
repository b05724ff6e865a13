Design review
=============

Each finding of the design reviews, and each finding made while building, has one row below: the case
that failed, its severity, the fix or the reason for none, and the test or run that covers it. Findings
DR1 to DR22 come from the reviews of the plan. The others were found while building the tables (T),
the sizer (S), the benches (B), the layout after extraction (X), at the corner crossings (C) and in the
second review (R2). A finding whose part is not built yet stays open, and its row in ``signoff/pending``
names it.

Severity
--------

critical
   A check passes a design that breaks a limit, or a planted fault goes uncaught.
major
   A figure is wrong or not measured, or a build or CI fails or overruns its budget.
minor
   A figure moves for a reason that the design did not intend, while it stays inside its limit.

Runs
----

Every figure is the committed design's, sized at commit 28b2ccf, unless its row names another commit. It
comes from one of these runs:

CI run
   The clean-clone ``.ci/run`` of commit ebfb135 on 2 cores: its ``predict --check``, pytest and
   ``signoff run signoff/tia.toml -v`` stages, on the netlist that Magic extracts with
   ``parasitics = "rc"``.
schematic run
   ``signoff sim signoff/tia.toml dc ac noise psr loop loop_e3 --schematic`` at commit ebfb135.
crossings run
   ``signoff sim tests/cases/study/crossings.toml dc ac noise psr loop loop_e3 powerup vref --samples 0``
   at commit ebfb135, on the extracted netlist at the sign-off corners and six crossings.
sized file
   ``designs/tia/sized.yaml``, which signoff's ``rebuilt`` check holds equal to a fresh sizing in the
   CI run.
study runs
   The scratch runs that ``doc/tia-study.md`` lists, with their commits.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - DR1
     - Tables of one finger width, scaled by W, mis-predict devices of many fingers.
     - major
     - Finger width is a table axis, and quantities are per finger.
     - ``predict --check`` at commit 14129d9: 48 holdout points, some between grid widths and at 1, 4 and
       10 fingers, worst 3.4% in gm, 3.7% in gds and 1.4% in cgg.
   * - DR2
     - The VSB, VGS and VDS axes end short of the ff corner and of the VGA's switches.
     - major
     - VGS and VDS run from 0 to 1.35 V, VSB from 0 to 0.8 V.
     - ``tests/test_tables.py::test_grid_ends``; look-ups just inside and outside each axis end in
       ``tests/test_lookup.py``; the sizer runs at ff in every ``make size`` and puts TAIL at 0.407 V
       there (sized file).
   * - DR3
     - Budgets stated on 8 cores overrun CI's 60 min on 2 cores.
     - major
     - Every budget is on 2 cores, and each stage prints its time.
     - The stage times of the CI run.
   * - DR4
     - ``make test`` ran pytest before the builds, so cross-checks met missing inputs.
     - major
     - Unit tests, builds, each signoff run, then the cross-checks; a missing input fails.
     - The order of ``make test``; the fixture ``built`` in ``tests/conftest.py``; the CI run.
   * - DR5
     - A GBW sized for the bandwidth alone leaves the ripple near −20 dB.
     - major
     - The ripple row is a sizing constraint. It was first held as \|T(100 kHz)\| ≥ 100 at ss; since
       commit e266fbd the sizer holds the predicted ripple to the row with its margin at every corner, and a
       specification may still ask for the loop gain (``design.loop_gain_100k``).
     - ``benches/psr.sp`` in the CI run, worst −46.94 dB at ss; the sized file predicts −42.28 dB at ss
       against −42.16 dB in the schematic run; ``tests/test_sized_tia.py`` holds the predicted ripple to
       ngspice; ``tests/test_spec.py::test_loop_gain_aid_is_held_only_where_given``.
   * - DR6
     - A lone MOS primitive breaks the latch-up rules LU.a and LU.b.
     - major
     - Each MOS primitive carries its own tie ring, labelled as its bulk port.
     - signoff's drc in the CI run: every primitive cell with no violation.
   * - DR7
     - xschem's absolute ``sch_path`` makes the netlist differ between clones.
     - major
     - The path is rewritten relative to the repository.
     - The netlist built in two folders, compared byte for byte (``tests/test_views.py``,
       ``tests/test_sized_tia.py``); signoff's rebuilt check in the CI run.
   * - DR8
     - ``vdsat`` is no PSP parameter, so every table run fails.
     - major
     - The tables save ``vdss``.
     - ``tests/test_op_quantities.py``.
   * - DR9
     - The swap_gm_gds fault's old tables count as fresh, so the fault is never planted.
     - critical
     - A freshness key over models, kit, grid and writer sources; the fault's build removes the tables.
     - The fault swap_gm_gds, caught in the CI run ("prediction invariant: FAIL"); the stale-table tests
       in ``tests/test_tables.py`` and ``tests/test_cli.py``.
   * - DR10
     - ``ph()`` wraps −190° to +170°, so a removed Cc passes the phase-margin row.
     - critical
     - ``cph()`` from 1 Hz to 10 GHz, and arg T at 1 Hz within 10° of 0.
     - ``tests/test_loop_probe.py``: ideal loops of −10°, 54° and 56° read back within 1°, loops at ±11°
       fail and at ±9° pass; the fault no_compensation_cap in the CI run, caught at −19.69° at ff.
   * - DR11
     - The aggressor transient from power-up costs about 9 min a corner.
     - major
     - The transient starts from ``.op``, lasts 2 us and saves V(OUT) and V(VDD) only.
     - ``aggressor_seconds`` in the CI run: 79.4, 89.6, 73.5 and 74.2 s at tt, ss, ff and ss_bcs;
       ``tests/test_elapsed.py``.
   * - DR12
     - A layout fault's patch would be judged on the copied, unpatched GDS.
     - critical
     - ``build/gds/tia.gds`` is a make target of its own, and each layout fault builds ``make gds``.
     - The fault shorted_feedback_rppd, caught by lvs in the CI run.
   * - DR13
     - A block-wide ring passes a guard-ring rule with the pair's own ring deleted.
     - critical
     - The rule demands the innermost ring around the pair, holding only the pair and its dummies.
     - ``tests/test_guard_ring.py``; the fault no_guard_ring, caught in the CI run.
   * - DR14
     - Dummies with terminals on different nets stay in LVS as extra devices.
     - major
     - Every dummy has all its terminals on one net.
     - signoff's lvs in the CI run: "tia: 20 devices and 6 ports match".
   * - DR15
     - The layout and the netlist could put a MIM's plates on opposite nets.
     - major
     - ``sized.yaml`` names each cap_cmim's top-plate net, and both views read it.
     - ``tests/test_tia_layout.py`` and ``tests/test_views.py`` on the plate order, both ways.
   * - DR16
     - The quarter-width and no-Cc faults need a GDS rebuild, and a layout that assumes Cc crashes.
     - critical
     - Both faults build ``make netlist gds``; ``layout/tia.py`` draws exactly the devices listed; the
       quartered finger is 1.25 um, above Act.a.
     - ``tests/test_tia_layout.py`` draws each patched sized file; both faults caught in the CI run.
   * - DR17
     - Binding rows with samples were judged at tt alone, so no binding row was gated at ss or ff and the
       quarter-width pair, which fails only at ss, went uncaught.
     - critical
     - The lock writes each binding row at every corner and again as its ``_mismatch`` twin over tt's
       40 samples. The own corner check and its fault were removed.
     - signoff's spec check in the CI run judges each binding row at every corner and each twin over 40
       samples; the fault quarter_width_input_pair is caught by spec:input_noise at 1.0027 pA/rtHz at
       ss_bcs (finding C5).
   * - DR18
     - A loop bench split in two leaves phase_margin_e2 unmeasured; one start check for both cases lets a
       failed E2 case void the binding E1 margin.
     - major
     - E1 and E2 stay in one bench, each with its own start check; a failed E2 case leaves only its own
       figures unprinted.
     - ``tests/test_loop_probe.py``: a failed E2 case leaves E1's figures, a failed E1 case fails the
       run; the CI run prints both phase_margin and phase_margin_e2 with values.
   * - DR19
     - A model with Rf and Cf between OUT and IN leaves FB on the probe alone, and a VGA ladder inside the
       cell leaves no node for the probe.
     - major
     - ``veriloga/tia.va`` puts Rf and Cf between FB and IN, and CIN from IN to VREF, as the netlist has
       them, so the loop bench's probe between OUT and FB works on the model. The VGA's ladder top is a
       port.
     - ``tests/test_model.py`` runs the loop bench on the model and on the schematic at tt, ss and ff and
       holds the phase margin within 5°; the model's margins are 0.53° to 0.67° below the schematic's
       (``pytest -m built tests/test_model.py -s``). ``benches/vga_loop.sp`` puts its probe between OUT and
       FB at each code and reads 60.6° to 83.2° at tt, ss and ff, and 59.8° to 84.0° at the crossings
       (``doc/vga.md``, runs at commit a42cb3b).
   * - DR20
     - A VGA without a layout can never pass the release bar.
     - major
     - The VGA's layout follows its schematic directly.
     - Open: every row of ``signoff/vga.toml`` is met on the schematic at tt, ss and ff (``doc/vga.md``,
       ``signoff sim signoff/vga.toml gain psr dc loop swing step noise --schematic`` at commit ce945ea),
       and ``signoff/pending`` holds one ``vga:spec:ROW`` row for each binding row, each waiting for the
       layout.
   * - DR21
     - Tables at every crossing with narrow widths grow to 176 runs, about 350 s and 370 MB.
     - major
     - Process and temperature pairs only where a kept row needs them: tt and ff at 125 °C for
       ``supply_current_hot``, holding the DC quantities alone, and the passives at 125 °C. The narrow
       finger columns at 0.17 and 0.2 um are swept at every L, because sweeping them at short L alone saves
       about 7 s. The crossings are kept as an ``at`` row where ``at`` can express them, and ss with bcs
       passives as the one own corner.
     - The tables stage of the CI run: 80 runs in 109 s, 144.1 MB; ``tests/test_built_tables.py`` on the
       hot tables against a fresh ``.op`` at 125 °C.
   * - DR22
     - A comparison that runs DRC and LVS on the kit's PCells itself duplicates signoff.
     - minor
     - ``layout/compare_pcells.py`` writes a scratch configuration for each side under ``build/pcells/``,
       the kit's PCells and the own cells against the same one-device schematics, runs ``signoff extract``
       and ``signoff run --only drc,lvs`` on it and reads the report and the extracted netlists. It runs no
       DRC or LVS of its own.
     - ``taskset -c 4,5 make compare-pcells`` at commit 7a5a5b0: 23 pairs extract to the same device in
       43.7 s on 2 cores (``doc/layout.md``, *Own primitives against the kit's PCells*);
       ``tests/test_compare_pcells.py`` with the ``wider_last_finger`` patch, caught at W 10.005 against
       10 um.
   * - DR23
     - Code 0 with IN at VREF + 0.38 V: the loop gain falls through unity a second time with 3.2° at tt
       and 0.5° at ff, and a step there rings at about 64 MHz. The loop bench biased IN at VREF only, and
       the swing bench's 0.1 µs step could not resolve the ringing.
     - critical
     - ``benches/vga_loop.sp`` runs each code at rest and at both ends of its swing and prints the least
       phase margin over every fall of \|T\| through unity and the gain margin; own rows hold 55° and
       10 dB at all twelve states. ``benches/vga_step.sp`` steps code 0 by 10 mV near the top of its swing,
       with time steps of at most 0.5 ns, and prints the peak-to-peak ringing from 2 µs to 3 µs after,
       held at 1 mV. The sizer checks both margins at
       both ends. The op-amp became a folded cascode whose pair on the saturated side drives N2 through its
       own cascode (``doc/vga.md``, *Circuit*).
     - ``signoff sim signoff/vga.toml gain psr dc loop swing step noise --schematic`` at commit ce945ea:
       least phase margin 66.6° and gain margin 12.7 dB over the twelve states at tt, ss and ff, ringing
       0.004 mV; the crossings run at the same commit: 66.3° and 12.0 dB, ringing at most 0.006 mV;
       ``tests/test_vga_benches.py`` with cases just past each limit.
   * - DR24
     - The VGA's input-referred noise was 85 to 92 nV/√Hz at 100 kHz at tt against the TIA's 64 nV/√Hz
       output noise, and no row held it.
     - major
     - Own rows of 30 nV/√Hz at every code, predicted by the sizer with the ladder's thermal noise; a
       64 kOhm ladder of 1 um rppd units; more pair gm and long mirrors and sinks at low gm/ID.
     - The same schematic run: 29.37 nV/√Hz worst, at code 1 at ss, within 0.1% of the prediction; 28.7
       nV/√Hz worst over the crossings. ``tests/test_chain_noise.py`` holds the TIA and the VGA together
       with E1 under 1 pA/√Hz at every code at tt, ss, ff and ss_bcs: 0.825 pA/√Hz worst, at ss_bcs code 1.
   * - DR25
     - In 40 samples at tt the input offset σ was 3.82 mV and the worst step error 0.097 dB against
       0.1 dB, and no mismatch was simulated for the VGA.
     - major
     - Stretch twins ``gain_step_error_mismatch`` (every one of 40 samples at tt) and ``offset_sigma``
       (at most 1.5 mV); the ladder units are twice the usual rppd width.
     - The same schematic run: worst step error 0.088 dB, offset σ 0.38 mV.
   * - DR26
     - fs at 1.08 V and 125 °C gave a code-0 swing error of 4.70 mV with wcs and 4.44 mV with bcs
       against 4 mV, and the crossing file held neither.
     - major
     - ``tests/cases/study/vga_crossings.toml`` holds both as ``fs_hot_low`` and ``fs_hot_low_bcs``.
     - The crossings run at commit ce945ea: 1.47 and 0.39 mV. Every binding row holds at every crossing;
       the supply current and the ripple miss their stretch rows at some crossings, listed as
       ``misses:crossings:vga:supply_current`` and ``misses:crossings:vga:supply_ripple``.
   * - DR27
     - Code 1 saw the most resistance at its tap, and its phase margin at ff fell from 60.6° to 55.7° with
       30 fF on INN and to 53.5° with 20 fF on INN and on each tap. With ``vga:spec`` as a whole-check
       pending row, such a miss would read SIGNOFF OPEN and land.
     - major
     - ``specs/vga.yaml`` plans 60 fF on INN, 30 fF on FB, 25 fF on each tap and 50 fF on OUT from a
       floorplan with the four switches beside the input pairs, and the sizer keeps its 5° inside the
       limit with them. ``signoff/pending`` names each of the VGA's rows.
     - The crossings run of the loop bench at commit ce945ea on a scratch copy of ``netlist/vga.spice``
       with the planned wiring added as capacitors to VSS (``doc/vga.md``, *Sizing*): least phase margin
       63.7°, at code 1's top at ff, and least gain margin 11.3 dB, at ss_cold.
       ``tests/test_pending.py`` fails on a whole-check pending row of any block with a layout. The
       extracted VGA waits for its layout.
   * - R2.1
     - Every bench starts from ``.op``, so a bias that stays off after power-up passes sign-off.
     - critical
     - The TIA must reach its design current after every power-up.
     - ``benches/powerup.sp`` in the CI run and the crossings run, current ratio within 0.0001 of 1 at every
       corner and every crossing; in the study runs at commit 4d05a3e a copy without MS3 fails all four power-up rows at ff.
   * - R2.2
     - The VGA's ripple row needs about 80 MHz of GBW at code 3, and code 0 then crosses higher with no row
       on stability.
     - major
     - The VGA must be stable at all four codes: an own row of 55° at each code, held by the sizer, and a
       loop bench with the probe between OUT and the ladder's top FB at every code.
     - Own rows ``phase_margin_code0`` to ``phase_margin_code3`` in ``signoff/vga.toml``, and a gain margin
       of 10 dB held by the sizer at every code. ``signoff sim signoff/vga.toml gain psr dc loop swing
       --schematic`` at commit a42cb3b: 60.6° to 83.2° over the codes at tt, ss and ff, and the ripple row
       at −43.8 dB at ss; the crossings run at the same commit: 59.8° to 84.0°. The rows now hold at
       rest and at both swing ends (DR23).
   * - R2.3
     - At code 0 both inputs of the VGA follow the TIA's 0.8 Vpp swing, beyond one pair's range.
     - major
     - A complementary input pair folded into one cascode branch; at each end of the swing the sizer
       holds the pair on that side and its tail in saturation, and a code-0 loop gain of at least 200 at
       100 Hz.
     - Own row ``swing_code0`` (at most 4 mV): 1.99 / 0.57 / 3.26 mV at tt, ss and ff in ``signoff sim
       signoff/vga.toml gain psr dc loop swing step noise --schematic`` at commit ce945ea, and at most
       3.57 mV, at ff_wcs, over the crossings at the same commit.
   * - T3.1
     - PSP's capacitances are intrinsic, so ft from the table read high.
     - major
     - cgg, cgs, cgd and cdd add the overlaps, cdd also the drain junction.
     - ``tests/test_built_tables.py::test_ft_against_the_unity_current_gain``, within 20%.
   * - T3.2
     - Overlap capacitance grows as a·ng + b, so ng times one finger reads high at many fingers.
     - major
     - A two-finger instance gives the fixed part, added once per device.
     - The holdout points at 4 and 10 fingers in ``predict --check``;
       ``tests/test_tables.py::test_assemble_refuses_overlaps_that_change_with_length``.
   * - T3.3
     - gm per finger falls steeply just above the minimum width at short L, so fingers between the 0.15
       and 0.3 um columns were predicted up to 23.9% off.
     - major
     - Columns at 0.17 and 0.2 um. The sizer still draws fingers on the six widths of before.
     - ``predict --check`` at commit 14129d9: the 12 narrow holdout points within 3.7%;
       ``tests/test_sizing.py::test_drawn_finger_widths_lie_on_the_table_grid``.
   * - S4.1
     - A start-up whose sense device sat in weak inversion left MS3 pulling PBIAS at ff.
     - major
     - MS2 mirrors MB1 eight times; the sizer refuses a start-up that leaks over 1% of the reference.
     - The sized file puts ST at 2 to 7 mV at every corner; the power-up rows in the CI run.
   * - S4.2
     - The LV NMOS gives little gm/gds even at L 10 um, so the DC gain limits \|A(100 kHz)\| at ss.
     - minor
     - The sink, tail and reference at L 10 um and the pair at L 4 um; the ripple row, which the DC gain
       sets at ss, is sized as a row.
     - The sized file's ripple at ss, −42.28 dB with \|T(100 kHz)\| = 53.2; the ripple row in the CI
       run.
   * - S4.3
     - DR5 assumes VDD reaches OUT at 0 dB before the loop; the schematic's −48.47 dB at ss with
       \|T\| = 103.2 puts that coupling near −8 dB.
     - minor
     - None needed: the sizer predicts the ripple itself (DR5).
     - ``benches/psr.sp`` at every corner in the CI run and the schematic run. The figures of this row
       are the design of commit 5efadd7.
   * - S4.4
     - The PMOS mirror's noise at 100 kHz is as large as the input pair's.
     - minor
     - None beyond the noise row. The sized file gives the noise budget by source: at ss the mirror,
       now at L 4 um, gives 0.402 pA/rtHz thermal and 0.186 flicker against the pair's 0.394 thermal.
     - The noise row at every corner in the CI run, worst 0.7745 pA/rtHz at ss_bcs.
   * - S4.5
     - A network with only reciprocal capacitances read the phase margin 5 to 7° high.
     - major
     - The tables store cdg and csg, and the network adds each MOS's transcapacitances.
     - The sized file's 75.1°, 79.4°, 70.3° and 68.8° at tt, ss, ff and ss_bcs against 73.4°, 78.2°,
       67.8° and 67.3° in the CI run.
   * - B5.1
     - On the schematic, signoff ran rows with samples at tt alone.
     - critical
     - Closed by DR17.
     - As DR17.
   * - B5.2
     - The quarter-width pair stays under the noise limit at tt and crosses it at ss only.
     - critical
     - Closed by DR17; the design was not weakened.
     - As DR17.
   * - B5.3
     - A current step on IN gives V(OUT) no overshoot, because Rf and Cf filter the closed-loop response.
     - minor
     - The step is injected where the probe sits.
     - ``tests/test_loop_probe.py``: 3.73% overshoot on the schematic at tt reads 66.3° against the
       bench's 75.9°. Open for the current step (``misses:loop_step:current_step``).
   * - B5.4
     - With E2 the phase margin misses its stretch row.
     - major
     - CIN from IN to VREF, sized from the source capacitance that E2 and E3 lack (C2).
     - phase_margin_e2 in the CI run: 61.24° to 74.13°; 72.43° to 81.74° in the schematic run.
   * - X10.1
     - Wiring capacitance costs the phase margin 7 to 8° after extraction, more than the sizer's
       schematic model showed.
     - critical
     - The sizer takes each net's wiring from the last extraction (``design.wiring``).
     - The sized file's 70.3° at ff against 67.8° in the CI run and 76.5° in the schematic run.
   * - X10.2
     - Two risers of one net closer than a via's spacing break V2.b.
     - major
     - The second pair of vias is left out.
     - signoff's drc on ``tia`` in the CI run.
   * - X10.3
     - Without MS3 the reference still starts at tt and ss, so removing the start-up alone does not show
       that the power-up rows catch a dead bias.
     - minor
     - None needed: the copy without MS3 fails every power-up row at ff, and a copy with NBIAS also held
       low through 2 MOhm fails at tt and ff.
     - The study runs at commit 4d05a3e.
   * - X15.1
     - The ripple reads 6.7 to 13.1 dB better after extraction. The IN track lies between the N1 and N2
       tracks, and its 19.51 fF and 13.57 fF couplings to them cancel part of the ripple. The study's
       earlier cause, wiring on N2 and OUT, did not hold.
     - minor
     - None needed: without the two couplings the extracted TIA reads −47.95 dB at ss, inside the limit.
       The cancellation widens the mismatch spread to 2.54 dB at tt.
     - The study runs on copies of the psr decks at commit 5efadd7, whose figures this row gives; the
       ripple row and its twin in the CI run.
   * - C1
     - The constant-gm reference's current rises with temperature and as RB falls, and the sign-off
       corners pair hot with wcs passives, so the supply current missed 60 uA at the crossings that are hot
       with bcs passives: 69.43 uA at ff and 65.98 uA at ss with bcs, at commit 875b5b7.
     - critical
     - The sizer sizes at ss_bcs and holds ``supply_current_hot`` at 125 °C at every corner; the
       configuration keeps the own corner ss_bcs and the row with its twin at tt and 125 °C. The re-sized
       design draws 28.8 uA at tt.
     - ``supply_current_hot`` in the CI run, worst 47.68 uA at ff and 125 °C, twin 42.92 uA; the crossings
       run, worst 47.68 uA at ff_hot_low.
   * - C2
     - With E2 and E3 the source loads IN with 0.1 pF and 2.2 fF, so the margins fell to 20 to 31° and 17
       to 27° over the crossings, and no bench ran E3.
     - major
     - ``benches/loop_e3.sp`` with the own stretch row ``phase_margin_e3``; CIN, 6.0 pF from IN to VREF,
       which the sizer sizes from the source capacitance that the smallest case lacks.
     - The CI run: E1, E2 and E3 at least 67.28°, 61.24° and 60.82°; the crossings run: at least 60.8°
       with any case at any crossing.
   * - C3
     - VREF is an ideal source in every bench, and reaches OUT at about +9 dB at 100 kHz, so nothing
       stated what a VREF source must meet.
     - major
     - ``benches/vref.sp`` prints the gain and the room that the noise and ripple rows leave: VREF must
       carry less than 21.5 nV/rtHz and ripple at least 55.3 dB below VDD's at 100 kHz.
     - The crossings run; a hand calculation of 1 + Zf/Zs at tt, 9.07 dB against 9.08 dB from the bench.
   * - C4
     - CIN, first one 62.5 um square on the passives' shelf, grew the TIA from 18,390 um² to 31,239 um².
     - minor
     - CIN is drawn as squares of at most 25 um, which gives 26,847 um²; the area row is a stretch row and
       stays open.
     - Open (``misses:stretch:tia:area``): the area row in the CI run.
   * - C5
     - With the lower-current design, the quarter-width fault raises the noise over its limit only at
       ss_bcs, and only by 0.14%.
     - major
     - None needed while it is caught; the design was not weakened.
     - The fault quarter_width_input_pair in the CI run: four values from 0.682 to 1.0027 pA/rtHz, the one
       over the limit at ss_bcs.
   * - C6
     - Sizing at four corners and the hot row took 35.0 s on one core, over the 30 s budget.
     - major
     - The reference is solved by secant steps, the supply rows are checked before any figure, and the
       stability cases are computed only once the binding rows hold: 27.8 s on one core, over the goal
       of 10 s.
     - ``taskset -c 0 make bench-sizer`` at commit 28b2ccf; the size stage of the CI run.
   * - S4.6
     - The sizer sized no specification but its own: Cf was a fixed list, margins were absolute, DR5's
       aid excluded designs that met the ripple row, and an unmeetable specification ran to the candidate
       count naming one row.
     - major
     - Cf from Rf and the bandwidth, Cc from the load, gm1 from the noise row and the GBW, CIN from the
       source capacitance; margins in percent; bounds that rule a specification out before the search; a
       current bound on the search; every unmet row named; ``--thin``.
     - ``tests/test_sizer_family.py`` on 13 specifications with second simulations;
       ``tests/test_bounds.py``; ``tests/test_search.py``; ``doc/sizer.md``, *The family of
       specifications*.
   * - S4.7
     - The 30 kOhm specification of the family finds no design: its phase margin misses by 0.6° at ss_bcs
       with the 5° margin.
     - minor
     - None yet.
     - Open (``misses:sizer_family:zt_30k``): ``tests/test_sizer_family.py`` in the CI run.
   * - S4.8
     - A cap_cmim of several copies was drawn at the pitch of its cell alone, so each copy's plate stack
       landed on the copy before it and shorted IN to VREF.
     - critical
     - Each copy's pitch includes its plate stack.
     - ``tests/test_tia_layout.py::test_routing_joins_each_net_and_keeps_nets_apart`` on the committed
       design with CIN in seven copies; signoff's lvs in the CI run.
