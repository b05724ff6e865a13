import math

import numpy as np
import pytest

from anthill_sizer import lookup, tables

KIT = "ihp-sg13g2"
KEY = "synthetic tables of test_lookup"
# slope factor times thermal voltage of the synthetic device, in V
N_UT = 1.3 * 0.0259
INSIDE = dict(w_um=1.3, l_um=0.8, vsb=0.3, vds=0.7, vgs=0.55)
SIZING = dict(w_um=1.3, l_um=0.8, vds=0.7, vsb=0.3)
SCALED_BIAS = dict(l_um=0.8, vgs=0.55, vds=0.7, vsb=0.3)
ENDS = ([(name, values[0], -1.0) for name, values in tables.grid().items()]
        + [(name, values[-1], 1.0) for name, values in tables.grid().items()])
END_IDS = [f"{name}_{end:g}" for name, end, _ in ENDS]
NODES = [(0, 0, 0, 0, 0), (5, 11, 4, 15, 54), (2, 7, 3, 9, 22)]


def smooth(w, l, vsb, vds, vgs):
    """An EKV-like device; vdss is linear in every coordinate, sid is the exponential of such a function and
    sfl is negative throughout."""
    vth = 0.4 + 0.15 * (np.sqrt(0.7 + vsb) - np.sqrt(0.7))
    x = (vgs - vth) / (2 * N_UT)
    softplus, sigmoid = np.logaddexp(0, x), 1 / (1 + np.exp(-x))
    scale = 1e-6 * w / l * (1 + 0.1 * vds)
    gm = scale * softplus * sigmoid / N_UT
    intrinsic = 1e-15 * w * l * (1 + sigmoid)

    # overlaps grow as a * ng + b, b held once per device
    cgs_fixed, cgd_fixed = 4e-17 * (1 + 0.1 * vgs), 3e-17 * (1 + 0.1 * vds)
    source_overlap, drain_overlap = 3e-16 * w + cgs_fixed, 3e-16 * w + cgd_fixed
    return {
        "id": scale * softplus**2, "gm": gm, "gds": 1e-7 * w / l * softplus**2, "gmb": 0.25 * gm,
        "cgg": intrinsic + source_overlap + drain_overlap, "cgs": 0.7 * intrinsic + source_overlap,
        "cgd": 0.1 * intrinsic + drain_overlap, "cdd": drain_overlap + 5e-16 * w * (1 + 0.2 * vds),
        "cdg": 0.4 * intrinsic + drain_overlap, "csg": 0.5 * intrinsic + source_overlap,
        "cgs_fixed": cgs_fixed, "cgd_fixed": cgd_fixed, "vth": vth,
        "vdss": -0.5 + 0.02 * np.log(w) - 0.03 * np.log(l) + 0.1 * vsb - 0.2 * vds + 0.1 * vgs,
        "sid": 1e-24 * np.sqrt(w) / l * np.exp(2 * vsb - vds + 10 * vgs),
        "sfl": -1e-20 * (1 + 0.02 * np.log(w / l) ** 2) * (2 + np.sin(2 * vgs + vds - vsb)),
    }


def square_law(w, l, vsb, vds, vgs):
    """Cut off below 0.3 V, where id and gm are zero."""
    overdrive = np.maximum(vgs - 0.3, 0)
    scale = 1e-4 * w / l * (1 + 0.1 * vds)
    filler = {name: np.full(w.shape, 1e-15) for name in tables.STORED}
    return filler | {"id": scale * overdrive**2, "gm": 2 * scale * overdrive, "vth": np.full(w.shape, 0.3)}


def exact(quantity: str, point: dict) -> float:
    return float(smooth(*(np.float64(point[name]) for name in tables.AXES))[quantity])


def off_grid_points(count: int, seed: int) -> list:
    generator = np.random.default_rng(seed)
    points = []
    for _ in range(count):
        point = {}
        for name, values in tables.grid().items():
            if name in lookup.LOG_AXES:
                point[name] = float(np.exp(generator.uniform(np.log(values[0]), np.log(values[-1]))))
            else:
                point[name] = float(generator.uniform(values[0], values[-1]))
        points.append(point)
    return points


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    mesh = np.meshgrid(*(np.array(values) for values in tables.grid().values()), indexing="ij")
    for device, corner, quantities in (("nmos", "tt", smooth), ("pmos", "ss", square_law)):
        arrays = {name: values.astype(np.float32) for name, values in quantities(*mesh).items()}
        tables.write(tables.path_of(folder, KIT, device, corner), KIT, device, corner, KEY, arrays)
    return folder


@pytest.fixture(scope="module")
def loaded(root):
    return tables.load(KIT, "nmos", "tt", root=root, key=KEY)


@pytest.fixture(scope="module")
def table(loaded):
    return lookup.Table(loaded)


@pytest.fixture(scope="module")
def cut_off(root):
    return lookup.Table(tables.load(KIT, "pmos", "ss", root=root, key=KEY))


# grid ends

@pytest.mark.parametrize("axis, end, outward", ENDS, ids=END_IDS)
def test_lookup_at_and_just_inside_axis_end(table, axis, end, outward):
    for value in (end, end - outward * 1e-4):
        assert math.isfinite(table.at("id", **dict(INSIDE, **{axis: value})))


@pytest.mark.parametrize("axis, end, outward", ENDS, ids=END_IDS)
def test_lookup_just_outside_axis_end(table, axis, end, outward):
    with pytest.raises(lookup.OutOfGrid, match=f"{axis} = .* outside the table's grid") as caught:
        table.at("id", **dict(INSIDE, **{axis: end + outward * 1e-4}))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("axis, end, outward", ENDS, ids=END_IDS)
def test_lookup_a_hair_past_the_end_reads_the_end(table, axis, end, outward):
    """Rounding in w_um / ng and the like lands a hair past an end; it reads as the end itself."""
    past = table.at("id", **dict(INSIDE, **{axis: end + outward * 1e-10}))
    assert past == pytest.approx(table.at("id", **dict(INSIDE, **{axis: end})), rel=1e-9, abs=0)


@pytest.mark.parametrize("axis", tables.AXES)
def test_lookup_nan_raises(table, axis):
    with pytest.raises(lookup.OutOfGrid, match=f"{axis} = nan"):
        table.at("id", **dict(INSIDE, **{axis: math.nan}))


@pytest.mark.parametrize("axis", tables.AXES)
def test_lookup_missing_axis_raises(table, axis):
    point = {name: value for name, value in INSIDE.items() if name != axis}
    with pytest.raises(lookup.OutOfGrid, match=f"no value given for {axis}"):
        table.at("id", **point)


# grid points and accuracy

@pytest.mark.parametrize("node", NODES, ids=["first", "last", "middle"])
@pytest.mark.parametrize("quantity", tables.STORED)
def test_lookup_at_grid_point_returns_stored_value(table, loaded, quantity, node):
    point = {name: values[index] for (name, values), index in zip(tables.grid().items(), node)}
    assert table.at(quantity, **point) == pytest.approx(float(loaded[quantity][node]), rel=1e-12, abs=0)


@pytest.mark.parametrize("quantity", ["id", "gm", "sfl"])
def test_lookup_off_grid_within_one_percent_of_smooth_data(table, quantity):
    """id and gm, positive over seven decades, take the log branch; sfl, negative, the linear one. The coarse
    width and VSB steps set the 1% bound; along VGS alone the error stays near 1e-4."""
    for point in off_grid_points(100, seed=1):
        assert table.at(quantity, **point) == pytest.approx(exact(quantity, point), rel=1e-2, abs=0), point


@pytest.mark.parametrize("quantity", ["id", "gm"])
def test_lookup_between_vgs_nodes_within_three_in_ten_thousand(table, quantity):
    for vgs in np.array(tables.VGS[:-1]) + tables.VGS_STEP / 2:
        for vsb in tables.VSB:
            point = dict(w_um=0.5, l_um=0.35, vsb=vsb, vds=0.6, vgs=vgs)
            assert table.at(quantity, **point) == pytest.approx(exact(quantity, point), rel=3e-4, abs=0), point


@pytest.mark.parametrize("quantity", ["vdss", "sid"])
def test_lookup_reproduces_data_linear_in_every_coordinate(table, quantity):
    """vdss is linear in log W, log L, VSB, VDS and VGS and negative, so it takes the linear branch; sid is
    the exponential of such a function and takes the log branch. Both hold to float32 rounding."""
    for point in off_grid_points(50, seed=2):
        assert table.at(quantity, **point) == pytest.approx(exact(quantity, point), rel=1e-6, abs=0), point


# hermite weights

HERMITE_GRIDS = {"vds": np.array(tables.VDS), "log_l": np.log(tables.LENGTHS_UM)}
FRACTIONS = (0.0, 0.003, 0.01, 0.25, 0.5, 0.77, 0.999, 1.0)


@pytest.mark.parametrize("fraction", FRACTIONS)
@pytest.mark.parametrize("grid_name", list(HERMITE_GRIDS))
def test_hermite_weights_sum_to_one_and_are_nonzero(grid_name, fraction):
    grid = HERMITE_GRIDS[grid_name]
    x = grid[0] + fraction * (grid[-1] - grid[0])
    indices, weights = lookup.hermite(grid, x)
    assert weights.sum() == pytest.approx(1, abs=1e-12)
    assert np.all(weights != 0)
    assert 1 <= len(indices) <= 4 and list(indices) == sorted(set(indices))
    assert np.dot(weights, grid[indices]) == pytest.approx(x, abs=1e-12)


@pytest.mark.parametrize("grid_name", list(HERMITE_GRIDS))
def test_hermite_at_a_node_is_that_node_alone(grid_name):
    grid = HERMITE_GRIDS[grid_name]
    for index, node in enumerate(grid):
        indices, weights = lookup.hermite(grid, node)
        assert list(indices) == [index] and list(weights) == [1.0]


# derived quantities

def test_derived_quantities_at_one_point(table):
    gm, current, gds, cgg = (table.at(name, **INSIDE) for name in ("gm", "id", "gds", "cgg"))
    assert table.at("gm_id", **INSIDE) == pytest.approx(gm / current, rel=1e-12, abs=0)
    assert table.at("gm_gds", **INSIDE) == pytest.approx(gm / gds, rel=1e-12, abs=0)
    assert table.at("ft", **INSIDE) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-12, abs=0)
    assert table.at("id_w", **INSIDE) == pytest.approx(current / INSIDE["w_um"], rel=1e-12, abs=0)


def test_gm_id_where_id_is_zero_raises(cut_off):
    point = dict(INSIDE, vgs=0.21)
    assert cut_off.at("id", **point) == 0
    with pytest.raises(lookup.OutOfGrid, match="gm_id is undefined"):
        cut_off.at("gm_id", **point)


@pytest.mark.parametrize("quantity", ["gmid", "Id", "ids", ""])
def test_unknown_quantity_raises_key_error(table, quantity):
    with pytest.raises(KeyError, match="quantity: expected one of"):
        table.at(quantity, **INSIDE)


# sizing

@pytest.mark.parametrize("target", [28.0, 20.0, 10.0, 4.0])
def test_vgs_for_gm_id_round_trip(table, target):
    vgs = table.vgs_for_gm_id(target, **SIZING)
    assert table.at("gm_id", vgs=vgs, **SIZING) == pytest.approx(target, rel=1e-6, abs=0)


@pytest.mark.parametrize("target", [40.0, 1.0], ids=["above_largest", "below_smallest"])
def test_vgs_for_gm_id_out_of_reach_raises(table, target):
    with pytest.raises(lookup.OutOfGrid, match="out of reach"):
        table.vgs_for_gm_id(target, **SIZING)


def test_size_for_current_carries_the_current(table):
    sized = table.size_for_current(10e-6, 15.0, **SIZING)
    per_finger = table.at("id", vgs=sized["vgs"], **SIZING)
    assert sized["fingers"] * per_finger == pytest.approx(10e-6, rel=1e-12, abs=0)
    assert sized["w_um"] == pytest.approx(sized["fingers"] * SIZING["w_um"], rel=1e-12, abs=0)
    assert table.at("gm_id", vgs=sized["vgs"], **SIZING) == pytest.approx(15.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan])
def test_size_for_current_refuses_a_current_that_is_not_positive(table, current):
    with pytest.raises(ValueError, match="expected a positive drain current"):
        table.size_for_current(current, 15.0, **SIZING)


@pytest.mark.parametrize("quantity, extensive", [("gm", True), ("gds", True), ("id", True), ("vth", False),
                                                 ("gm_id", False)])
def test_scaled_multiplies_extensive_quantities_only(table, quantity, extensive):
    per_finger = table.at(quantity, w_um=6.0 / 4, **SCALED_BIAS)
    expected = per_finger * 4 * 2 if extensive else per_finger
    assert table.scaled(quantity, 6.0, 4, 2, **SCALED_BIAS) == pytest.approx(expected, rel=1e-12, abs=0)


def fixed_once(table, quantity: str, fixed: tuple) -> float:
    """Four fingers of 1.5 um, twice: the fixed overlap part counts once a device, the rest once a finger."""
    point = dict(SCALED_BIAS, w_um=6.0 / 4)
    held = sum(table.at(name, **point) for name in fixed)
    return ((table.at(quantity, **point) - held) * 4 + held) * 2


@pytest.mark.parametrize("quantity, fixed", [("cgg", ("cgs_fixed", "cgd_fixed")), ("cgs", ("cgs_fixed",)),
                                             ("cgd", ("cgd_fixed",))])
def test_scaled_holds_the_fixed_overlap_once_a_device(table, quantity, fixed):
    expected = fixed_once(table, quantity, fixed)
    assert table.scaled(quantity, 6.0, 4, 2, **SCALED_BIAS) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("quantity, fixed", [("cdg", ("cgd_fixed",)), ("csg", ("cgs_fixed",))])
def test_scaled_transcapacitances_hold_their_fixed_overlap_once(table, quantity, fixed):
    expected = fixed_once(table, quantity, fixed)
    assert table.scaled(quantity, 6.0, 4, 2, **SCALED_BIAS) == pytest.approx(expected, rel=1e-12, abs=0)


def test_scaled_cdd_holds_the_fixed_drain_overlap_once(table):
    """The table's cdd holds cgdol (tables.SAVED), so its fixed part is the same one cgd holds once."""
    expected = fixed_once(table, "cdd", ("cgd_fixed",))
    assert table.scaled("cdd", 6.0, 4, 2, **SCALED_BIAS) == pytest.approx(expected, rel=1e-12, abs=0)
