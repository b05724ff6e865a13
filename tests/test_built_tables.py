import math

import pytest

from anthill_sizer import lookup, ngspice, tables

pytestmark = pytest.mark.built

KIT = "ihp-sg13g2"
GRID_POINT = dict(w_um=1.0, l_um=0.5, vgs=0.6, vds=0.6, vsb=0.2)


@pytest.fixture(scope="module")
def opened():
    found = {}
    for device in tables.DEVICES:
        for corner in tables.CORNERS:
            path = tables.path_of(tables.ROOT, KIT, device, corner)
            if not path.is_file():
                pytest.fail(f"{path} is missing: run the builds first (make tables)")
            found[device, corner] = lookup.open_table(KIT, device, corner)
    return found


def test_every_table_is_fresh_and_small_enough(opened):
    total = sum(table.path.stat().st_size for table in opened.values())
    assert len(opened) == 6 and total <= tables.MAX_TOTAL_BYTES


def one_device_deck(device, corner, w_um, l_um, ng, vgs, vds, vsb, analysis):
    record = tables.model_name(KIT, device)
    sign = 1 if device == "nmos" else -1
    library, sections = tables.kits.kit(KIT).corner_libs["mos"]
    return "\n".join([
        f"one {device} at {corner}",
        f".lib {library} {sections[corner]}",
        f".temp {tables.CORNERS[corner]}",
        f"vg g 0 dc {sign * vgs} ac 1",
        f"vd d 0 dc {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b {record} w={w_um}u l={l_um}u ng={ng}",
        ".control",
        "set filetype=binary",
        *analysis,
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("device", tables.DEVICES)
def test_grid_point_equals_a_fresh_operating_point(opened, device):
    """The table at a grid point holds what .op gives there, each quantity summed from its PSP parts."""
    model = tables.model_name(KIT, device)
    names = [tables.op_vector("xm", model, part) for part in tables.PSP]
    deck = one_device_deck(device, "ss", 1.0, 0.5, 1, 0.6, 0.6, 0.2,
                           ["save " + " ".join(names), "op", "write out.raw " + " ".join(names)])
    plot = ngspice.run(ngspice.Job(name="gridpoint", deck=deck, vectors=tuple(names)))["out.raw"][0]
    for quantity, parts in tables.SAVED.items():
        simulated = sum(plot[tables.op_vector("xm", model, part)][0] for part in parts)
        assert opened[device, "ss"].at(quantity, **GRID_POINT) == pytest.approx(simulated, rel=1e-5, abs=1e-30), quantity


@pytest.mark.parametrize("device", tables.DEVICES)
def test_ft_against_the_unity_current_gain(opened, device):
    """ft = gm/(2 pi cgg) from the table against the frequency where |id/ig| falls to 1 in an .ac run."""
    deck = one_device_deck(device, "tt", 1.0, 0.5, 1, 0.6, 0.6, 0.0, [
        "ac dec 100 1e7 1e12",
        "let gain = mag(i(vd)) / mag(i(vg))",
        "meas ac crossing when gain=1",
        "setplot new",
        "let ft = ac1.crossing",
        "write out.raw ft",
    ])
    simulated = ngspice.run(ngspice.Job(name="ft", deck=deck, vectors=("ft",)))["out.raw"][0]["ft"][0]
    predicted = opened[device, "tt"].at("ft", **dict(GRID_POINT, vsb=0.0))
    print(f"{device} tt ft: table {predicted / 1e9:.3f} GHz, .ac {simulated / 1e9:.3f} GHz")
    assert math.isclose(predicted, simulated, rel_tol=0.20)
