import math

import pytest

from anthill_sizer import lookup, ngspice, predict, tables

pytestmark = pytest.mark.built

KIT = "ihp-sg13g2"
GRID_POINT = dict(w_um=1.0, l_um=0.5, vgs=0.6, vds=0.6, vsb=0.2)


@pytest.fixture(scope="module")
def opened():
    found = {}
    for device in tables.DEVICES:
        for corner in tables.names():
            path = tables.path_of(tables.ROOT, KIT, device, corner)
            if not path.is_file():
                pytest.fail(f"{path} is missing: run the builds first (make tables)")
            found[device, corner] = lookup.open_table(KIT, device, corner)
    return found


def test_every_table_is_fresh_and_small_enough(opened):
    total = sum(table.path.stat().st_size for table in opened.values())
    assert len(opened) == 10 and total <= tables.MAX_TOTAL_BYTES


@pytest.mark.parametrize("corner", ["ss", "ff_hot"])
@pytest.mark.parametrize("device", tables.DEVICES)
def test_grid_point_equals_a_fresh_operating_point(opened, device, corner):
    """The table at a grid point holds what .op gives there, each quantity summed from its PSP parts."""
    model = tables.model_name(KIT, device)
    point = dict(GRID_POINT, name="grid", device=device, corner=corner, ng=1, m=1, why="grid point")
    deck, names = predict.deck(KIT, corner, [point], tables.PSP)
    plot = ngspice.run(ngspice.Job(name="gridpoint", deck=deck, vectors=names))["out.raw"][0]
    for quantity in tables.stored_of(corner):
        if quantity in tables.FIXED:
            continue
        simulated = sum(plot[tables.op_vector("xp0", model, part)][0] for part in tables.SAVED[quantity])
        assert opened[device, corner].at(quantity, **GRID_POINT) == pytest.approx(simulated, rel=1e-5, abs=1e-30), quantity


def test_hot_table_differs_from_its_process_at_sign_off():
    """ff at 125 C carries less current than ff at -40 C far into strong inversion, as mobility falls."""
    hot = lookup.open_table(KIT, "nmos", "ff_hot")
    cold = lookup.open_table(KIT, "nmos", "ff")
    assert hot.meta["temp"] == 125.0 and hot.meta["process"] == "ff"
    point = dict(GRID_POINT, vgs=1.2, vds=1.2, vsb=0.0)
    assert hot.at("id", **point) < 0.9 * cold.at("id", **point)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_ft_against_the_unity_current_gain(opened, device):
    """ft = gm/(2 pi cgg) from the table against the frequency where |id/ig| falls to 1 in an .ac run."""
    library, sections = tables.kits.kit(KIT).corner_libs["mos"]
    sign = 1 if device == "nmos" else -1
    deck = "\n".join([
        f"ft of one {device} finger",
        f".lib {library} {sections['tt']}",
        f"vg g 0 dc {sign * 0.6} ac 1",
        f"vd d 0 dc {sign * 0.6}",
        "vb b 0 0",
        f"xm d g 0 b {tables.model_name(KIT, device)} w=1u l=0.5u ng=1",
        ".control",
        "set filetype=binary",
        "ac dec 100 1e7 1e12",
        "let gain = mag(i(vd)) / mag(i(vg))",
        "meas ac crossing when gain=1",
        "setplot new",
        "let ft = ac1.crossing",
        "write out.raw ft",
        ".endc",
        ".end",
    ]) + "\n"
    simulated = ngspice.run(ngspice.Job(name="ft", deck=deck, vectors=("ft",)))["out.raw"][0]["ft"][0]
    predicted = opened[device, "tt"].at("ft", **dict(GRID_POINT, vsb=0.0))
    print(f"{device} tt ft: table {predicted / 1e9:.3f} GHz, .ac {simulated / 1e9:.3f} GHz")
    assert math.isclose(predicted, simulated, rel_tol=0.20)
