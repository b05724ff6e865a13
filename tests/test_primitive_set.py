import re
import tomllib

import pytest
import yaml
from conftest import ROOT
from layout import primitive_set


def signed_cells():
    return tomllib.loads((ROOT / "signoff/tia.toml").read_text())["library"]["cells"]


def test_signoff_lists_every_drawn_primitive_but_the_rings():
    assert signed_cells() == primitive_set.signed()
    assert not set(primitive_set.RINGS) & set(signed_cells())


def test_each_signed_primitive_has_its_schematic():
    folder = ROOT / "netlist/primitives"
    assert sorted(path.stem for path in folder.glob("*.spice")) == sorted(primitive_set.signed())
    for name in primitive_set.signed():
        text = (folder / f"{name}.spice").read_text()
        assert re.search(rf"^\.subckt {re.escape(name)}\b", text, re.M), name


def test_edge_set_of_the_architecture():
    """Minimum W and L, many fingers, a bent rppd, the smallest and a large cap_cmim, two rings."""
    params = {name: params for name, (_, params) in primitive_set.FIXED.items()}
    assert params["nmos_w0p15_l0p13"] == dict(w_um=0.15, l_um=0.13, ng=1)
    assert params["pmos_w10_l1_ng4"] == dict(w_um=10, l_um=1, ng=4)
    assert params["rppd_w0p5_l10_b2"]["bends"] >= 2
    assert params["cmim_1p14x1p145"]["w_um"] * params["cmim_1p14x1p145"]["l_um"] >= 1.3
    assert params["cmim_25x25"] == dict(w_um=25, l_um=25)


def test_every_tia_device_has_its_primitive():
    document = yaml.safe_load((ROOT / "designs/tia/sized.yaml").read_text())
    sets = primitive_set.tia_sets(ROOT / "designs/tia/sized.yaml")
    lines = {line for _, _, _, line in sets.values()}
    for cell in document["cells"]:
        for device in cell["devices"]:
            if device["device"].startswith("sg13"):
                w = round(device["finger_w_um"] * device["ng"], 6)
                line = f"XM1 D G S B {device['device']} w={w:g}u l={device['l_um']:g}u ng={device['ng']} m=1"
            elif device["device"] == "rppd":
                line = f"XR1 A B SUB rppd w={device['w_um']:g}u l={device['l_um']:g}u b={device['b']} m=1"
            else:
                line = f"XC1 PLUS MINUS cap_cmim w={device['w_um']:g}u l={device['l_um']:g}u m=1"
            assert line in lines, device["name"]


def test_unknown_device_stops(tmp_path):
    path = tmp_path / "sized.yaml"
    path.write_text("cells:\n- devices:\n  - {name: Q1, device: npn13G2}\n")
    with pytest.raises(primitive_set.p.DrawError, match="npn13G2"):
        primitive_set.tia_sets(path)
