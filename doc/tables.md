# gm/ID tables

## Design

The tables hold one finger of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice with the kit's PSP models at
three corners. `anthill-sizer tables` builds all six files into `build/tables/ihp-sg13g2/DEVICE_CORNER.npz`
and is the only command that writes them. A device is predicted as its per-finger values times fingers and
multiplier, because finger width changes gm/W far more than a width scale would allow.

| axis | values |
|---|---|
| finger width | 0.15, 0.3, 0.5, 1, 2, 5 um |
| L | 0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.5, 0.7, 1, 2, 4, 10 um |
| VSB | 0 to 0.8 V in 0.2 V steps |
| VDS | 0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35 V |
| VGS | 0 to 1.35 V in 25 mV steps |
| corner | tt at 27 °C, ss at 125 °C, ff at −40 °C (cornerMOSlv.lib) |

Voltages and currents are magnitudes for either polarity. One ngspice run covers one device, corner and
finger width: the twelve lengths are twelve instances on shared sources, and the control script loops
VSB and VDS around a VGS sweep. The 36 runs share the cores through a `concurrent.futures` executor.

| quantity | from PSP's operating point |
|---|---|
| id, gm, gds, gmb | `ids`, `gm`, `gds`, `gmb` |
| cgg | `cgg + cgsol + cgdol` |
| cgs, cgd | `cgs + cgsol`, `cgd + cgdol` |
| cdd | `cdd + cgdol + cjd` |
| vth, vdss | `vth`, `vdss` (PSP has no `vdsat`) |
| sid, sfl | thermal and 1 Hz flicker current noise density |
| cgs_fixed, cgd_fixed | the part of each overlap capacitance that a device holds once |

PSP reports intrinsic capacitances, so the overlaps are added to each gate capacitance. The overlaps grow
as a·ng + b with the finger count rather than as ng times one finger. Each run therefore carries one
two-finger instance at L = 1 um, and b is stored as 2·C(1) − C(2). The build stops if a single finger's
overlap changes with L, since one L then no longer serves. The drain junction in cdd is that of a lone
finger. Shared drains of a multi-finger device have less, and cdd is not scaled for that.

Each file records its kit, device, corner, temperature, grid and a freshness key. The key hashes the MOS
model files and the kit's `.spiceinit`, the grid and the sources of `tables.py`, `ngspice.py` and
`kit.py`. Every other command stops with exit code 2 on a missing, garbled, foreign or stale table. A file
is written under a temporary name and renamed when whole.

## Look-up

`lookup.Table.at` interpolates a per-finger quantity at (finger width, L, VSB, VDS, VGS) with a
tensor-product cubic Hermite, in log W and log L. Where every table value that counts is positive it
interpolates the logarithm, which suits currents, conductances and noise that span decades between grid
points. A value outside an axis is an error that names the axis. Derived quantities are gm/ID, gm/gds,
ft = gm/(2π·cgg) and ID/W. `vgs_for_gm_id` inverts gm/ID on its falling side, and `size_for_current`
gives the VGS, finger count and width that carry a current at a gm/ID. `scaled` gives a whole device.

## Accuracy

`anthill-sizer predict --check` compares predicted gm, gds and cgg with ngspice `.op` at the 38 points of
`tests/cases/holdout_ops.yaml`, each off the grid in L, VGS and VDS with a reason given. The limit is 15%.
A miss that `signoff/pending` lists as `misses:predict:NAME` is printed and passes. The command fails on any
other miss and on a listed miss that now passes. `--draw N --seed S` scores random points and gates nothing.

Figures from commit bf50db2 on 2026-12-20:

| run | gm median, worst | gds median, worst | cgg median, worst |
|---|---|---|---|
| `predict --check`, 38 points | 0.2%, 23.3% | 0.2%, 23.9% | 0.1%, 1.4% |
| `predict --check`, the 36 points that pass | 0.2%, 2.4% | 0.2%, 2.4% | 0.1%, 1.4% |
| `predict --draw 1500 --seed 7` | 0.1%, 23.3% (3 over 15%) | 0.3%, 23.9% (4 over 15%) | 0.0%, 2.3% |

Every draw point over 15% has fingers narrower than 0.3 um at L below 0.2 um. There gm/W of one finger
falls about 17% between 0.15 and 0.16 um, so the 0.15 um column misleads the interpolation toward 0.3 um.
The two holdout points taken from that draw stay in the list as known misses. The planned sizer picks
finger widths on the grid, where no interpolation across width takes place.

The table's ft at W 1 um, L 0.5 um, VGS 0.6 V and VDS 0.6 V at tt is 6.23 GHz for the NMOS and 1.40 GHz
for the PMOS. An `.ac` run of the same finger gives 6.80 GHz and 1.51 GHz, the frequency where |id/ig| = 1
(`tests/test_built_tables.py`, limit 20%).

## Build time

All six tables took 71 s (127 s of CPU) with `ANTHILL_WORKERS=2` on two cores of this machine
(`taskset -c 0,1`, commit bf50db2). The same 36 decks run bare with `ngspice -b`, two at a time on the same
cores, took 55.7 s, so the build costs 1.28 times the simulation. The rest is reading the raw files,
assembling the arrays and compressing 76 MB of tables.
