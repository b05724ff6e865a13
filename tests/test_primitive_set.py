"""The primitive set is one list: layout/primitive_set.py, signoff/primitives.toml and netlist/primitives/."""
import re
import tomllib

from conftest import ROOT
from layout.primitive_set import PRIMITIVES


def signed_cells():
    return tomllib.loads((ROOT / "signoff/primitives.toml").read_text())["library"]["cells"]


def test_signoff_lists_every_drawn_primitive():
    assert sorted(signed_cells()) == sorted(PRIMITIVES)


def test_each_primitive_has_its_schematic():
    folder = ROOT / "netlist/primitives"
    assert sorted(path.stem for path in folder.glob("*.spice")) == sorted(PRIMITIVES)
    for name in PRIMITIVES:
        text = (folder / f"{name}.spice").read_text()
        assert re.search(rf"^\.subckt {re.escape(name)}\b", text, re.M), name


def test_edge_set_of_the_architecture():
    """Section 2.4: minimum W and L, many fingers, a bent rppd, the smallest and a large cap_cmim, two rings."""
    params = {name: params for name, (_, params) in PRIMITIVES.items()}
    assert params["nmos_w0p15_l0p13"] == dict(w_um=0.15, l_um=0.13, ng=1)
    assert params["pmos_w10_l1_ng4"] == dict(w_um=10, l_um=1, ng=4)
    assert params["rppd_w0p5_l10_b2"]["bends"] >= 2
    assert params["cmim_1p14x1p145"]["w_um"] * params["cmim_1p14x1p145"]["l_um"] >= 1.3
    assert params["cmim_25x25"] == dict(w_um=25, l_um=25)
