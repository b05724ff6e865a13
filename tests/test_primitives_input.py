"""Bad input to the drawing functions: a value just past each limit, just inside it, garbled, and a kit not installed.

Each refusal is one line that names the parameter and the limit.
"""
import math

import klayout.db as db
import pytest

from layout import primitive_set
from layout import primitives as p


def draw(function, **params):
    layout = db.Layout()
    layout.dbu = 0.001
    return function(layout, "cell", **params)


def refused(function, words, **params):
    with pytest.raises(p.DrawError) as caught:
        draw(function, **params)
    message = str(caught.value)
    assert "\n" not in message
    for word in words:
        assert word in message, f"{word!r} not in {message!r}"
    return message


MOS = [p.nmos, p.pmos]


@pytest.mark.parametrize("mos", MOS)
def test_mos_limits(mos):
    refused(mos, ["l_um", "0.13 um", "Gat.a"], w_um=0.15, l_um=0.125)
    draw(mos, w_um=0.15, l_um=0.13)
    refused(mos, ["w_um", "0.15 um", "Act.a"], w_um=0.145, l_um=0.13)
    refused(mos, ["w_um", "0.6 um", "Act.a"], w_um=0.595, l_um=0.13, ng=4)
    draw(mos, w_um=0.6, l_um=0.13, ng=4)
    refused(mos, ["ng", "below 1"], w_um=0.15, l_um=0.13, ng=0)
    refused(mos, ["ng", "above 200"], w_um=40.2, l_um=0.13, ng=201)
    refused(mos, ["w_um / ng", "grid"], w_um=0.61, l_um=0.13, ng=4)
    refused(mos, ["l_um", "grid"], w_um=0.15, l_um=0.1302)


@pytest.mark.parametrize("mos", MOS)
@pytest.mark.parametrize("garbled", ["0.15", None, math.nan, math.inf, True, [0.15]])
def test_mos_garbled_width(mos, garbled):
    refused(mos, ["w_um", "not a number"], w_um=garbled, l_um=0.13)


@pytest.mark.parametrize("garbled", [1.0, "4", None, False])
def test_mos_garbled_fingers(garbled):
    refused(p.nmos, ["ng", "not a whole number"], w_um=1, l_um=0.13, ng=garbled)


def test_mos_polarity():
    refused(p.mos, ["polarity"], polarity="x", w_um=1, l_um=0.13)


def test_rppd_limits():
    refused(p.rppd, ["w_um", "0.5 um", "Rppd.a"], w_um=0.495, l_um=1)
    refused(p.rppd, ["l_um", "0.5 um", "Rppd.e"], w_um=0.5, l_um=0.495)
    draw(p.rppd, w_um=0.5, l_um=0.5)
    refused(p.rppd, ["bends", "below 0"], w_um=0.5, l_um=1, bends=-1)
    refused(p.rppd, ["bends", "above 40"], w_um=0.5, l_um=1, bends=41)
    draw(p.rppd, w_um=0.5, l_um=0.5, bends=40)
    refused(p.rppd, ["l_um", "not a number"], w_um=0.5, l_um="10u")


def test_cap_cmim_limits():
    refused(p.cap_cmim, ["w_um", "1.14 um", "MIM.a"], w_um=1.135, l_um=2)
    refused(p.cap_cmim, ["l_um", "1.14 um", "MIM.a"], w_um=2, l_um=1.135)
    refused(p.cap_cmim, ["w_um x l_um", "1.3 um2", "MIM.f"], w_um=1.14, l_um=1.14)
    draw(p.cap_cmim, w_um=1.14, l_um=1.145)
    draw(p.cap_cmim, w_um=75, l_um=75)
    refused(p.cap_cmim, ["w_um x l_um", "5625 um2", "MIM.g"], w_um=75, l_um=75.005)
    refused(p.cap_cmim, ["w_um", "not a number"], w_um=None, l_um=2)


@pytest.mark.parametrize("ring", [p.ptap_ring, p.ntap_ring])
def test_ring_limits(ring):
    refused(ring, ["width_um", "0.21 um", "Act.b"], width_um=0.205, height_um=1)
    refused(ring, ["height_um", "0.21 um", "Act.b"], width_um=1, height_um=0.205)
    draw(ring, width_um=0.21, height_um=0.21)
    refused(ring, ["width_um", "not a number"], width_um="5", height_um=5)


@pytest.mark.parametrize("function, params", [
    (p.nmos, dict(w_um=1, l_um=0.13)), (p.pmos, dict(w_um=1, l_um=0.13)), (p.rppd, dict(w_um=0.5, l_um=1)),
    (p.cap_cmim, dict(w_um=2, l_um=2)), (p.ptap_ring, dict(width_um=1, height_um=1)),
    (p.ntap_ring, dict(width_um=1, height_um=1))])
@pytest.mark.parametrize("kit", ["nokit", "", None])
def test_kit_not_installed(function, params, kit):
    refused(function, ["kit"], kit=kit, **params)


def test_nokit_names_the_folder_searched():
    message = refused(p.nmos, ["nokit", "nokit'", "searched"], kit="nokit", w_um=1, l_um=0.13)
    assert message.rstrip().endswith("nokit")


def test_via_stack_limits():
    layout = db.Layout()
    stack = p.Draw(layout, "v")
    p.via_stack(stack, db.Box(0, 0, 380, 380), "Metal1", "Metal5")
    p.via_stack(stack, db.Box(0, 0, 1640, 1640), "Metal1", "TopMetal1")
    with pytest.raises(p.DrawError, match="M2.d"):
        p.via_stack(stack, db.Box(0, 0, 370, 370), "Metal1", "Metal5")
    with pytest.raises(p.DrawError, match="TM1.a"):
        p.via_stack(stack, db.Box(0, 0, 1635, 5000), "Metal1", "TopMetal1")
    with pytest.raises(p.DrawError, match="holds no Via1"):
        p.via_stack(stack, db.Box(0, 0, 280, 2000), "Metal1", "Metal2")
    with pytest.raises(p.DrawError, match="bottom first"):
        p.via_stack(stack, db.Box(0, 0, 1000, 1000), "Metal3", "Metal2")
    with pytest.raises(p.DrawError, match="bottom first"):
        p.via_stack(stack, db.Box(0, 0, 1000, 1000), "Metal0", "Metal2")


def test_via_stack_draws_every_level():
    layout = db.Layout()
    stack = p.Draw(layout, "v")
    p.via_stack(stack, db.Box(0, 0, 2000, 2000), "Metal1", "TopMetal1")
    for name in p.METALS + p.VIAS:
        assert not stack.bbox(name).empty(), name


def test_primitive_set_stops_with_exit_2_and_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(primitive_set, "primitives", lambda: {"bad": (p.nmos, dict(w_um=0.1, l_um=0.13))})
    assert primitive_set.main([str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0 and "w_um" in error and "0.15 um" in error
    assert not list(tmp_path.iterdir())
