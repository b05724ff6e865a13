# gm/ID tables

## Design

The tables hold one finger of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice with the kit's PSP models at
the three sign-off corners and at two hot pairs. `anthill-sizer tables` builds all ten files into
`build/tables/ihp-sg13g2/DEVICE_CORNER.npz` and is the only command that writes them. A device is predicted as its per-finger values times fingers and
multiplier, because finger width changes gm/W far more than a width scale would allow.

| axis | values |
|---|---|
| finger width | 0.15, 0.17, 0.2, 0.3, 0.5, 1, 2, 5 um |
| L | 0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.5, 0.7, 1, 2, 4, 10 um |
| VSB | 0 to 0.8 V in 0.2 V steps |
| VDS | 0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35 V |
| VGS | 0 to 1.35 V in 25 mV steps |
| corner | tt at 27 °C, ss at 125 °C, ff at −40 °C (cornerMOSlv.lib) |
| hot pair | tt_hot, tt at 125 °C; ff_hot, ff at 125 °C |

Voltages and currents are magnitudes for either polarity. One ngspice run covers one device, corner and
finger width: the twelve lengths are twelve instances on shared sources, and the control script loops
VSB and VDS around a VGS sweep. The 80 runs share the cores through a `concurrent.futures` executor.

The hot pairs serve the row `supply_current_hot`, which holds the supply current at 125 °C at every corner.
The sizer reads them only through the DC solution of the reference and the op-amp, so their files store
id, gm, gds, vdss and vth alone, and a look-up of another quantity there stops with a KeyError. ss needs no
hot pair, because its sign-off temperature is 125 °C. The passives table holds typ and bcs at 125 °C beside
the three sign-off corners for the same row and for the corner ss_bcs.

The sizer draws fingers of 0.15, 0.3, 0.5, 1, 2 and 5 um only (`FINGER_WIDTHS_UM` in
`anthill_sizer/sizing/opamp.py`). The columns at 0.17 and 0.2 um serve the look-up of fingers in
between, and the committed sized file did not change when they were added.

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

`anthill-sizer predict --check` compares predicted gm, gds and cgg with ngspice `.op` at the 48 points of
`tests/cases/holdout_ops.yaml`, each off the grid in L, VGS and VDS with a reason given. Twelve of them
have fingers between 0.15 and 0.3 um at L up to 0.25 um. The limit is 15%. A miss that `signoff/pending`
lists as `misses:predict:NAME` is printed and passes. The command fails on any other miss and on a listed
miss that now passes. `--draw N --seed S` scores random points and gates nothing.

| run, at commit 14129d9 | gm median, worst | gds median, worst | cgg median, worst |
|---|---|---|---|
| `predict --check`, 48 points | 0.2%, 3.4% | 0.3%, 3.7% | 0.0%, 1.4% |
| `predict --draw 40 --seed 777123` | 0.1%, 2.6% | 0.2%, 4.0% | 0.0%, 0.4% |
| `predict --draw 1500 --seed 7` | 0.1%, 2.3% | 0.2%, 10.9% | 0.0%, 1.2% |

No point of the three runs is over 15%. The worst gm and gds of the check are at `pmos_ff_narrow_minimum`,
a lone 0.165 um finger at L 0.137 um. The worst gds of the large draw is an NMOS at ss with 0.61 um fingers
at L 5.85 um and VDS 0.345 V, close to saturation, where gds changes fastest with VDS.

The table's ft at W 1 um, L 0.5 um, VGS 0.6 V and VDS 0.6 V at tt is 6.23 GHz for the NMOS and 1.40 GHz
for the PMOS. An `.ac` run of the same finger gives 6.80 GHz and 1.51 GHz, the frequency where |id/ig| = 1
(`tests/test_built_tables.py`, limit 20%).

### Narrow fingers

On the six-width grid (0.15, 0.3, 0.5, 1, 2, 5 um) of commit 1546307, `predict --draw 1500 --seed 7` read
gm up to 23.3% and gds up to 23.9% off, and `predict --draw 40 --seed 777123` found an NMOS at ff with a
0.22 um finger at L 0.144 um that was 19.1% off in gm and 15.7% in gds. Every point over 15% had fingers
between 0.15 and 0.3 um at short L.

The cause is the narrow-width effect of the PSP models. At L 0.13 um and tt, gm/W of one finger at VGS
0.5 V and VDS 0.6 V falls from 146 uS/um at 0.15 um to 85 uS/um at 0.2 um and 69 uS/um at 0.3 um, so gm
per finger passes through a minimum near 0.2 um. A cubic through the 0.15 and 0.3 um columns cannot follow
that. An ngspice sweep of one finger from 0.15 to 0.5 um in 10 nm steps, at L 0.13 to 0.5 um, six
biases, both devices and the three corners, was interpolated through candidate column sets in the same
way as the look-up. The 0.15 and 0.3 um columns alone missed it by up to 46% (PMOS gds at ff, L 0.13 um,
0.19 um). With 0.17 and 0.2 um added, the worst was 4.3% below 0.3 um and 6.7% between 0.3 and 0.5 um
(NMOS gds at ss, L 0.13 um, 0.42 um). A column at 0.4 um took that to 3.9%, but the holdout points and
both draws gave worst figures within 0.2 points of each other with and without it, and it cost six runs,
so it was dropped.

The plan keeps narrow columns to short L, to hold the build time. The two columns are swept at every L
instead, because the saving is small: one run of a narrow width took 4.45 s with the twelve lengths and
3.26 s with the seven lengths up to 0.5 um (NMOS at tt, 0.17 um, one core each), about 7 s of the whole
build on two workers. A narrow block at short L would also give the look-up a step in value at the block's
edge in L, as large as the six-width grid's error there (about 9% at L 0.5 um in the sweep above).

## Build time and size

Each build ran as `taskset -c 0,1 env ANTHILL_WORKERS=2 anthill-sizer tables` on two cores of this
machine. The same build varies by about 15% from run to run on this machine, and more while other jobs run.

| grid | commit | runs | build time | size of the six tables and the passives |
|---|---|---|---|---|
| six finger widths | 1546307 | 36 | 105 s | 89.0 MB |
| eight finger widths | 14129d9 | 48 | 135 to 155 s, of which 118 s simulation; 145 s in the CI of commit 5efadd7 | 118.6 MB |
| eight finger widths, with the hot pairs | 459e3dd | 80 | 128 s in the CI of commit 459e3dd; 109 to 134 s in the CI runs of 73ace27 and d36a4ce | 144.1 MB |

The build stays inside its budget of 3 min on two cores and under the 150 MB ceiling that `tables.build`
enforces, the hot pairs included, because they store the DC quantities alone. Its peak memory was 614 MB. A grid with a ninth column at 0.4 um took 140 to 163 s and 133.4 MB,
and 186 s in the tables stage of a CI run while other jobs shared the machine. Note that the swap_gm_gds
fault rebuilds the tables in its copy, so signoff's faults check pays the build time again.
