# anthill-sizer

anthill-sizer is a Python gm/ID sizing tool for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos, rppd,
cap_cmim). It is proved on the read-out chain of a cell-monitoring biosensor: a transimpedance amplifier
(a two-stage Miller op-amp with an rppd feedback resistor and a cap_cmim feedback capacitor) fed by an
electrode model, and a resistor-ladder VGA. A block counts as done when it meets its written specification
over corners and mismatch, is clean in DRC and LVS, and still works after extraction.

## Set-up and use

On a machine with the tools listed below, two commands are the whole set-up and use:

    make          # builds what exists and signs it off
    make test     # the test command, and CI's whole run

`make` creates the project's virtual environment `build/venv` with the package and its test extras when it
is missing or older than `pyproject.toml`. It then builds the tables, the sizing, the views, the primitives,
the GDS and the LEF, and runs `signoff run` on every configuration in `signoff/`. The output of each run goes
to `build/signoff/CONFIG.txt`, and `make` prints the verdict line of each, as in:

    tia: SIGNOFF PASS tia: 8 passed; not applicable: goals   (log build/signoff/tia.txt)
    vga: SIGNOFF OPEN vga (not signed off): 2 passed; open: spec; ...   (log build/signoff/vga.txt)

Every configuration is run even after one fails, and `make` fails when any verdict is FAIL or ERROR.
`PYTHON=...` on the command line replaces the project's environment with another interpreter.

`make test` uses the same environment and runs its stages in this order, each printing its own time:

| stage | what it does |
|---|---|
| venv | the project's environment, made as for `make` |
| unit | `pytest -m "not built"`, the tests that read no built file |
| tables | `anthill-sizer tables`, the gm/ID tables and the passives table in `build/tables/ihp-sg13g2/` |
| predict | `anthill-sizer predict --check`, the look-up held to ngspice `.op` at the holdout points |
| size | `anthill-sizer size` of `specs/tia.yaml` and `specs/vga.yaml` into `build/rebuilt/designs/` |
| views | `anthill-sizer views` of both sized files into `build/rebuilt/xschem/` and `build/rebuilt/netlist/`, and the electrode include into `build/rebuilt/benches/` |
| gds | `build/gds/tia.gds`, the TIA's layout, drawn by `layout/tia.py` from `designs/tia/sized.yaml` |
| lef | `build/lef/tia.lef`, the TIA's abstract, by Magic's `lef write` (`layout/lef.tcl`); the committed copy is `lef/tia.lef` |
| guard ring | `make check-guard-ring`, the own rule on the input pair's tap ring |
| primitives | `build/gds/CELL.gds` for each primitive: the fixed edge set, two tap rings and each parameter set the TIA uses |
| compare pcells | `make compare-pcells`: each signed-off primitive against the kit's PCell of the same parameters, by signoff's own DRC, LVS and extraction on scratch configurations (PARTIAL, nothing signed off) |
| osdi | `anthill-sizer model` into `build/rebuilt/veriloga/tia_params.va`, and `veriloga/tia.va` compiled by `openvaf` into `build/osdi/tia.osdi` |
| signoff | `signoff run -v` of `signoff/tia.toml` (the TIA and the primitive cells) and `signoff/vga.toml`, each whole |
| datasheet | `signoff sim` of the vref bench, then `anthill-sizer datasheet` from the TIA's signoff run into `build/datasheet/tia-datasheet.md` |
| crosscheck | `pytest -m built`, the tests that read built files, among them the sizer's family of specifications with a second simulation of each design found, the model against the schematic, the datasheet against the run and the chain's noise with the TIA and the VGA together; a missing input fails them |

It ends by printing `signoff/pending`, the one list of what is unmet.

On a fresh clone of commit 459e3dd in a new folder, on 2 cores with no environment made beforehand, `make`
took 868 s and ended with the two verdict lines above. `make test` then took 1062 s, of which the TIA's signoff
run took 690 s and the cross-checks 234 s, and passed. Most of `make`'s time is the same signoff run, so
`make test` after `make` repeats it.

`.ci/run` is CI. It installs the Debian packages it needs, gives an empty or unwritable HOME a fresh folder,
checks that the machine's own tools and the kit are present, and runs `make test`. On a clean clone of commit
459e3dd on 2 cores it took 1267 s: 52 s for the environment, 128 s for the tables, 631 s for the TIA's signoff
run and 268 s for the cross-checks.

## Commands

    anthill-sizer tables                       # sweeps both devices at tt, ss and ff; the only command that builds tables
    anthill-sizer predict --check              # every point of tests/cases/holdout_ops.yaml
    anthill-sizer predict --draw N --seed S    # N random points, scored; gates nothing
    anthill-sizer size specs/tia.yaml          # sizes the TIA into designs/tia/sized.yaml (-o elsewhere; --thin)
    anthill-sizer views designs/tia/sized.yaml # xschem/ and netlist/tia.spice from the sized file (--out ROOT)
    anthill-sizer electrode                    # the electrode cases' Y(s), zeros and poles against ngspice .ac
    anthill-sizer electrode --spice FILE       # the cases as SPICE subcircuits, as benches/electrodes.inc
    anthill-sizer model                        # the Verilog-A model's parameters, veriloga/tia_params.va (-o elsewhere)
    anthill-sizer datasheet                    # doc/tia-datasheet.md and its plots from build/signoff/tia (-o elsewhere)
    make designs                               # remakes the committed sized file, views, electrode include, LEF and model parameters
    make osdi                                  # compiles veriloga/tia.va into build/osdi/tia.osdi
    make datasheet DATASHEET=doc/tia-datasheet.md   # refreshes the committed datasheet after signoff run signoff/tia.toml
    make netlist                               # redraws the views from designs/tia/sized.yaml alone
    make compare-pcells                        # the own primitives against the kit's PCells (doc/layout.md)
    make bench-sizer                           # the sizer's time on each specification of its family

`python -m anthill_sizer` is the same command. The Makefile uses that form, so that a fault's copy of the
project runs its own sources. `ANTHILL_WORKERS` sets the number of ngspice runs at once; the default is
the number of cores the process may use. Bad input stops a command with exit code 2 and one line that
names the file and the key.

## Tools the project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the project's sign-off. Its last line is
  the verdict, and only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`, which is not signed off.
- ngspice 45, KLayout (and its Python module `klayout.db`), Magic and Netgen, as signoff calls them.
- OpenVAF (`openvaf`), which compiles the Verilog-A model.
- xschem, which writes the netlist from the generated schematics.
- The IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 (`python3.11`, else `python3`), from which `make` makes the environment; pip fetches NumPy,
  PyYAML, lcapy (which brings SymPy and SciPy), Matplotlib, KLayout's Python module and pytest into it.

## Repository

    anthill_sizer/kit.py        one record per kit: devices, model libraries, corner sections, supply
    anthill_sizer/ngspice.py    the runner: a fresh folder a run, one thread, binary raw output read back
    anthill_sizer/tables.py     the sweeps, the table files and their freshness key
    anthill_sizer/lookup.py     interpolation, gm/ID to VGS, width for a current, multi-finger scaling
    anthill_sizer/predict.py    the prediction invariant and the random draw
    anthill_sizer/passives.py   rppd and cap_cmim values at each corner, fitted from ngspice
    anthill_sizer/electrode.py  the electrode's Y(s) by lcapy, its zeros and pole, the .ac cross-check
    anthill_sizer/spec.py       the YAML specification reader; units.py reads values with units
    anthill_sizer/sizing/       the sizers: devices, bias, op-amp, small-signal network, the bounds that rule a
                                specification out, search; vga.py and folded.py size the VGA
    anthill_sizer/views/        xschem schematics and symbols, the netlist by xschem -n, and the datasheet
    anthill_sizer/model.py      the Verilog-A model's parameters from the sized file, and its benches against the schematic
    specs/tia.yaml              the TIA's specification for the sizer
    specs/vga.yaml              the VGA's specification; anthill_sizer/sizing/vga.py sizes it into designs/vga/sized.yaml
    designs/tia/sized.yaml      the sized TIA (generated)
    xschem/, netlist/tia.spice  its schematics and netlist (generated)
    veriloga/tia.va             the TIA's behavioural model; veriloga/tia_params.va holds its parameters (generated)
    benches/                    the TIA's ngspice benches (dc, ac, noise, loop, loop_e3, psr, vref, swing, aggressor,
                                powerup), the VGA's (vga_gain, vga_psr, vga_dc, vga_loop, vga_swing, vga_step,
                                vga_noise), the generated electrode include, and elapsed.py, which prints a run's wall time
    layout/tech.py              IHP SG13G2 layer numbers and rule values, each named by its rule and section
    layout/primitives.py        klayout.db drawing of sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, tap rings, vias
    layout/primitive_set.py     the primitive set that signoff/tia.toml signs off beside the TIA
    layout/tia.py               the TIA's layout from the sized file: arrays with dummies, rings, channel routing
    layout/lef.tcl              Magic script that writes a cell's LEF from its GDS
    layout/compare_pcells.py    the own primitives against the kit's PCells (make compare-pcells)
    lef/tia.lef                 the TIA's LEF (generated)
    layout/rules/tap_ring.py    own check that a tap ring is closed, contacted and labelled
    layout/rules/guard_ring.py  own rule: the innermost closed tap ring round the input pair (make check-guard-ring)
    netlist/primitives/         one-device SPICE schematic of each primitive, written apart from the layout
                                (tia_*.spice generated from the sized file)
    signoff/                    configurations, the locked *.limits.toml copies, and pending
    doc/tables.md               the gm/ID tables and how well they predict
    doc/sizer.md                the TIA, how it is sized, and its predicted figures
    doc/layout.md               the TIA's layout: floorplan, routing, sign-off
    doc/tia-study.md            the TIA's design study: the corner crossings, stability with every electrode, what
                                VREF must meet, noise, ripple, compensation
    doc/tia-model.md            the Verilog-A model and how closely it follows the transistor level
    doc/tia-datasheet.md        the TIA's datasheet and its plots in doc/tia-datasheet/ (generated)
    doc/vga.md                  the VGA: circuit, pins, sizing, its figures on the schematic and at the crossings,
                                its noise, margins and mismatch, and the chain's noise with the TIA
    doc/design_review.rst       each design-review finding, its severity, its fix and the test or run that covers it
    tests/                      pytest; tests marked `built` read what the builds made; tests/cases/study/ holds
                                the study's inputs, among them crossings.toml and vga_crossings.toml, the TIA's and the
                                VGA's crossings that signoff does not run;
                                tests/cases/specs/ the sizer's family of specifications

The locked specification is copied, unchanged, from the shared lock with
`rsync -rl --exclude pending ../shared/lock/ .`, and `signoff lock` compares the copies.
