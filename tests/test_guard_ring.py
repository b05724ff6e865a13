import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from anthill_sizer.views import xschem
from layout import primitives as p
from layout import tia
from layout.rules import guard_ring
from layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "designs" / "tia" / "sized.yaml"
GRID = p.GRID
CLEARANCE = 400
BLOCK_CLEARANCE = 1000
BOX = re.compile(r"box \(([-\d.]+), ([-\d.]+), ([-\d.]+), ([-\d.]+)\) um")


def core(cell: db.Cell) -> db.Box:
    layout = cell.layout()
    box = db.Box()
    for name in ("Activ", "GatPoly", "Metal1"):
        box += cell.bbox_per_layer(layout.layer(*LAYERS[name]))
    return box


def label(cell: db.Cell, metal: str, text: str, box: db.Box):
    centre = box.center()
    cell.shapes(cell.layout().layer(*LAYERS[f"{metal}.text"])).insert(db.Text(text, centre.x, centre.y))


def ring(layout: db.Layout, name: str, inner: db.Box, kind: str, supply: str) -> db.Cell:
    draw = p.Draw(layout, name)
    strap = p.tap_ring(draw, inner, kind)
    if kind == "n":
        well = inner.enlarged(p.TAP_WIDTH + p.WELL_ENC_TIE, p.TAP_WIDTH + p.WELL_ENC_TIE)
        draw.box("NWell", well.left, well.bottom, well.right, well.top)
    label(draw.cell, "Metal1", supply, strap)
    return draw.cell


def pair_layout(tmp_path, rings=("pair", "block"), supplies=None, tail=True, dummies=True, polarity="n",
                top_margin=CLEARANCE, gap=600, labels=("IN", "VREF"), plant=None, name="pair.gds") -> Path:
    """A pair on IN and VREF in the rings named, drawn in that order: "pair", "one" (around A alone) or "block"."""
    supplies = supplies or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tia")
    half = p.mos(layout, "half", polarity, 2.0, 0.5, 2, tie=False)
    dummy = p.mos(layout, "dummy", polarity, 1.0, 0.5, 1, tie=False)
    order = [dummy, half, half, dummy] if dummies else [half, half]

    # units in a row
    placed, x = [], 0
    for cell in order:
        box = core(cell)
        trans = db.Trans(x - box.left, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append((cell, trans))
        x += box.width() + gap
    extent = db.Box()
    for cell, trans in placed:
        extent += core(cell).transformed(trans)
    poly_top = max(cell.bbox_per_layer(layout.layer(*LAYERS["GatPoly"])).transformed(trans).top
                   for cell, trans in placed)
    halves = [trans for cell, trans in placed if cell is half]
    gate = tia.pins(half)["G"][1]
    for text, trans in zip(labels, halves):
        label(top, "Metal1", text, gate.transformed(trans))

    # rings
    inner = db.Box(extent.left - CLEARANCE, extent.bottom - CLEARANCE, extent.right + CLEARANCE,
                   poly_top + top_margin)
    one = core(half).transformed(halves[0]).enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(p.TAP_WIDTH, p.TAP_WIDTH)
    tail_cell = p.mos(layout, "tail", polarity, 2.0, 1.0, 2, tie=False)
    tail_trans = db.Trans(outer.right + BLOCK_CLEARANCE - core(tail_cell).left, 0)
    if tail:
        top.insert(db.CellInstArray(tail_cell.cell_index(), tail_trans))
        label(top, "Metal1", "NBIAS", tia.pins(tail_cell)["G"][1].transformed(tail_trans))
    block = (outer + core(tail_cell).transformed(tail_trans)).enlarged(BLOCK_CLEARANCE, BLOCK_CLEARANCE)
    kind = "p" if polarity == "n" else "n"
    supply = guard_ring.SUPPLY[kind]
    boxes = {"pair": inner, "one": one, "block": block}
    cells = {ring_name: ring(layout, ring_name, boxes[ring_name], kind, supplies.get(ring_name, supply))
             for ring_name in rings}
    for ring_name in rings:
        top.insert(db.CellInstArray(cells[ring_name].cell_index(), db.Trans()))

    # dummy gates up to the pair ring's Metal1
    if dummies:
        metal = layout.layer(*LAYERS["Metal1"])
        for cell, trans in placed:
            if cell is dummy:
                pad = tia.pins(dummy)["G"][1].transformed(trans)
                middle = pad.center().x
                top.shapes(metal).insert(db.Box(middle - 130, pad.bottom, middle + 130, inner.top + p.TAP_WIDTH // 2))

    cells["top"] = top
    if plant:
        plant(layout, cells)
    path = tmp_path / name
    layout.write(str(path))
    return path


def cut(cell_name: str, layer_name: str, box: db.Box):
    def plant(layout, cells):
        cell = cells[cell_name]
        index = layout.layer(*LAYERS[layer_name])
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    return plant


def left_side(layout: db.Layout, cell: db.Cell) -> db.Box:
    """The left column of a ring cell, its corners excluded."""
    activ = cell.bbox_per_layer(layout.layer(*LAYERS["Activ"]))
    return db.Box(activ.left, activ.bottom + p.TAP_WIDTH, activ.left + p.TAP_WIDTH, activ.top - p.TAP_WIDTH)


def slot(cell_name: str, layer_name: str):
    """One grid step cut across the left side of a ring, between two of its contacts."""
    def plant(layout, cells):
        cell = cells[cell_name]
        side = left_side(layout, cell)
        contacts = sorted(box.top for box in (shape.box for shape in cell.shapes(layout.layer(*LAYERS["Cont"])).each())
                          if side.contains(box.center()))
        y = contacts[0] + 85
        cut(cell_name, layer_name, db.Box(side.left - 100, y, side.right + 100, y + GRID))(layout, cells)
    return plant


def bare_side(cell_name: str):
    def plant(layout, cells):
        cell = cells[cell_name]
        side = left_side(layout, cell)
        shapes = cell.shapes(layout.layer(*LAYERS["Cont"]))
        for shape in [shape for shape in shapes.each() if side.contains(shape.box.center())]:
            shapes.erase(shape)
    return plant


def run(path, capsys, *cell):
    code = guard_ring.main([str(path), *cell])
    out = capsys.readouterr().out
    assert out.count("\n") == 1, out
    return code, out


def printed_box(out: str) -> db.Box:
    found = BOX.search(out)
    assert found, out
    return db.Box(*(round(float(value) * 1000) for value in found.groups()))


# the TIA

def test_tia_pair_ring_passes_at_the_box_drawn(tmp_path):
    layout = tia.draw(SIZED)
    gds = tmp_path / "tia.gds"
    tia.write(layout, gds)
    done = subprocess.run([sys.executable, "-m", "layout.rules.guard_ring", str(gds)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("guard ring: PASS tia: ptap ring on VSS around the input pair"), done.stdout
    sized = xschem.read(SIZED)
    cell, pair = next((cell, [device for device in cell.devices if device.role == "input pair"])
                      for cell in sized.cells if any(device.role == "input pair" for device in cell.devices))
    assert printed_box(done.stdout) == tia.ring_box(layout, f"{cell.instance}_{pair[0].name}{pair[1].name}_ring")


# nesting

def test_pair_ring_inside_block_ring_passes(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path), capsys)
    assert code == 0, out
    assert "ptap ring on VSS around the input pair (2 gates on IN, 2 on VREF, 2 dummy gates)" in out


def test_block_ring_alone_fails(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, rings=("block",)), capsys)
    assert code == 1, out
    assert "guard ring: FAIL tia: the innermost ring around the input pair" in out
    assert "also holds 4 gate(s) of devices apart from the pair and its dummies" in out


def test_block_ring_holding_only_the_pair_passes(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, rings=("block",), tail=False, dummies=False), capsys)
    assert code == 0, out


def test_two_rings_in_both_orders(tmp_path, capsys):
    found = {}
    for order in (("pair", "block"), ("block", "pair")):
        code, out = run(pair_layout(tmp_path, rings=order, name=f"{order[0]}.gds"), capsys)
        assert code == 0, out
        found[order] = printed_box(out)
    assert found[("pair", "block")] == found[("block", "pair")]

    # the inner ring on the wrong supply, the outer one able to pass alone
    for order in (("pair", "block"), ("block", "pair")):
        code, out = run(pair_layout(tmp_path, rings=order, supplies={"pair": "VDD"}, tail=False, dummies=False,
                                    name=f"wrong_{order[0]}.gds"), capsys)
        assert code == 1, out
        assert "has its Metal1 on VDD, not on VSS" in out
    code, out = run(pair_layout(tmp_path, rings=("block",), tail=False, dummies=False), capsys)
    assert code == 0, out


# gaps

@pytest.mark.parametrize("rings", [("pair",), ("pair", "block")])
def test_activ_gap_of_one_grid_step_fails(tmp_path, capsys, rings):
    assert run(pair_layout(tmp_path, rings=rings), capsys)[0] == 0
    code, out = run(pair_layout(tmp_path, rings=rings, plant=slot("pair", "Activ")), capsys)
    assert code == 1, out
    if rings == ("pair",):
        assert out == "guard ring: FAIL tia: no closed tap ring around the input pair\n"


def test_metal1_gap_of_one_grid_step_fails(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, plant=slot("pair", "Metal1")), capsys)
    assert code == 1, out
    assert "Metal1 is 1 polygon(s) with 0 hole(s)" in out


def test_side_without_contacts_fails(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, plant=bare_side("pair")), capsys)
    assert code == 1, out
    assert "no contact on the ring's left side" in out


# enclosure

@pytest.mark.parametrize("rings", [("one",), ("one", "block")])
def test_ring_around_one_device_fails(tmp_path, capsys, rings):
    code, out = run(pair_layout(tmp_path, rings=rings, tail=False, dummies=False, gap=1500), capsys)
    assert code == 1, out
    if rings == ("one",):
        assert "no closed tap ring around the input pair" in out
    else:
        assert "also holds 1 Activ shape(s) of no pair or dummy transistor" in out


def test_ring_just_large_enough_passes_and_one_step_short_fails(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, top_margin=0), capsys)
    assert code == 0, out
    code, out = run(pair_layout(tmp_path, top_margin=-GRID), capsys)
    assert code == 1, out
    assert "does not hold the input pair's Activ and GatPoly wholly inside" in out


# supply

def test_ring_on_the_wrong_supply_fails(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, supplies={"pair": "VDD"}), capsys)
    assert code == 1, out
    assert "has its Metal1 on VDD, not on VSS" in out


def test_pmos_pair_needs_an_ntap_ring_on_vdd(tmp_path, capsys):
    code, out = run(pair_layout(tmp_path, rings=("pair",), polarity="p"), capsys)
    assert code == 0, out
    assert "ntap ring on VDD" in out
    code, out = run(pair_layout(tmp_path, polarity="p", supplies={"pair": "VSS"}), capsys)
    assert code == 1, out
    assert "has its Metal1 on VSS, not on VDD" in out


# inputs it can't judge

def test_missing_garbled_and_unlabelled_inputs_exit_2(tmp_path, capsys):
    code, out = run(tmp_path / "none.gds", capsys)
    assert code == 2 and out.startswith("guard ring: CANNOT JUDGE") and "no such file" in out
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    code, out = run(garbled, capsys)
    assert code == 2 and "not a readable layout" in out
    code, out = run(pair_layout(tmp_path, labels=("VREF", "OTHER")), capsys)
    assert code == 2 and "no IN label" in out
    code, out = run(pair_layout(tmp_path), capsys, "other")
    assert code == 2 and "no cell other" in out


def test_label_on_no_gate_exits_2(tmp_path, capsys):
    def stray_in(layout, cells):
        top = cells["top"]
        box = db.Box(-5000, 0, -4000, 260)
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(box)
        label(top, "Metal1", "IN", box)
    code, out = run(pair_layout(tmp_path, labels=("OTHER", "VREF"), plant=stray_in), capsys)
    assert code == 2 and "no gate reaches the IN label" in out
