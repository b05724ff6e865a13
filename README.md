# anthill-sizer

A Python gm/ID sizing tool for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim).
It is proved on the read-out chain of a cell-monitoring biosensor: a transimpedance amplifier (two-stage
Miller op-amp, rppd feedback resistor, cap_cmim feedback capacitor) fed by an electrode model, and a
resistor-ladder VGA. A block counts as done when it meets its written specification over corners and
mismatch, is clean in DRC and LVS, and still works after extraction.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

    make          # builds what exists and signs it off: the primitives' GDS, then each `signoff run`
    make test     # the test command, and CI's whole run

`make test` runs, in order (design review DR4), each stage printing its own time (DR3):
1. unit tests that read no built file (`pytest -m "not built"`);
2. the builds (`make primitives`: `build/gds/CELL.gds` for each primitive);
3. `signoff run -v` of `signoff/primitives.toml`, `signoff/tia.toml` and `signoff/vga.toml`, each whole;
4. the cross-checks that read built files (`pytest -m built`; a missing input fails them);
5. `cat signoff/pending`, the one list of what is unmet.

`.ci/run` is CI: it installs the Debian packages it needs, makes a fresh virtual environment with the
package and its test extras (`pip install -e '.[test]'`), gives an empty or unwritable HOME a fresh folder,
and runs `make test`.

## Tools the project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the project's sign-off. Its last line is
  the verdict, and only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`: not signed off.
- ngspice 45, KLayout (and its Python module `klayout.db`), Magic and Netgen, as signoff calls them.
- The IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11.

## Repository

    layout/tech.py            IHP SG13G2 layer numbers and rule values, each named by its rule and section
    layout/primitives.py      klayout.db drawing of sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, tap rings, vias
    layout/primitive_set.py   the primitive set that signoff/primitives.toml signs off; `make primitives`
    layout/rules/tap_ring.py  own check: a tap ring closed, contacted and labelled (stands in for lvs on rings)
    netlist/primitives/       one-device SPICE schematic of each primitive, written apart from the layout
    anthill_sizer/kit.py      one record per kit: devices, model libraries, corner sections, supply
    signoff/                  configurations, the locked *.limits.toml copies, and pending
    docs/review-table.md      each design-review finding with the test or run that keeps it fixed
    tests/                    pytest; tests marked `built` read what the builds made

The locked specification is copied, unchanged, from the shared lock with
`rsync -rl --exclude pending ../shared/lock/ .`; `signoff lock` compares the copies.
