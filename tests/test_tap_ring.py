"""The tap-ring check (layout/rules/tap_ring.py): clean rings pass; each planted fault, a missing file, a
garbled file and a missing cell fail."""
import klayout.db as db
import pytest

from layout import primitives as p
from layout.rules import tap_ring
from layout.tech import LAYERS


def ring_gds(tmp_path, kind="p", plant=None):
    """A 5 um ring drawn by the primitives, with `plant(layout, cell)` applied, written to a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = (p.ptap_ring if kind == "p" else p.ntap_ring)(layout, "ring", width_um=5, height_um=5)
    if plant:
        plant(layout, cell)
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    return path


def cut(layer_name, box):
    """A planted fault: the shapes of one layer with a box taken out."""
    def plant(layout, cell):
        index = layout.layer(*LAYERS[layer_name])
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    return plant


def faults(path, kind="p", port=None):
    regions, texts = tap_ring.flat_regions(path, "ring")
    return tap_ring.ring_faults(regions, texts, kind, port or {"p": "SUB", "n": "WELL"}[kind])


@pytest.mark.parametrize("kind", ["p", "n"])
def test_clean_ring_passes(tmp_path, kind):
    assert faults(ring_gds(tmp_path, kind), kind) == []


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_gap_in_the_ring_fails(tmp_path, layer):
    # A 0.1 um slot across the right side, out of reach of its contacts.
    found = faults(ring_gds(tmp_path, plant=cut(layer, db.Box(5000, 2500, 6000, 2600))))
    assert any(f.startswith(f"{layer} is 1 polygon(s) with 0 hole(s)") for f in found), found


def test_side_without_contacts_fails(tmp_path):
    found = faults(ring_gds(tmp_path, plant=cut("Cont", db.Box(-400, 0, 0, 5000))))
    assert found == ["no contact on the ring's left side"]


def test_missing_and_misplaced_labels_fail(tmp_path):
    path = ring_gds(tmp_path)
    assert faults(path, port="VSS") == ["no label VSS on Metal1"]

    def move_label(layout, cell):
        index = layout.layer(*LAYERS["Metal1.text"])
        cell.shapes(index).clear()
        cell.shapes(index).insert(db.Text("SUB", 2500, 2500))
    assert faults(ring_gds(tmp_path, plant=move_label)) == ["a label SUB is off the Metal1 ring"]


def test_wrong_kind_fails_both_ways(tmp_path):
    assert faults(ring_gds(tmp_path, "p"), "n", "SUB") == ["part of the ntap ring lies outside NWell",
                                                           "part of the ntap ring is under pSD"]
    assert faults(ring_gds(tmp_path, "n"), "p", "WELL") == ["part of the ptap ring is not under pSD",
                                                            "part of the ptap ring lies in NWell"]
    assert faults(ring_gds(tmp_path, "p"), "x", "SUB") == ["kind 'x' is neither 'p' nor 'n'"]


def test_missing_garbled_and_cellless_inputs_fail(tmp_path, capsys):
    assert tap_ring.main([str(tmp_path / "none.gds"), "ring", "p", "SUB"]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    assert tap_ring.main([str(garbled), "ring", "p", "SUB"]) == 2
    assert tap_ring.main([str(ring_gds(tmp_path)), "other", "p", "SUB"]) == 2
    assert tap_ring.main([str(ring_gds(tmp_path)), "ring", "p"]) == 2
    out = capsys.readouterr().out
    assert "no such file" in out and "not a readable layout" in out and "no cell other" in out


def test_main_passes_a_clean_ring(tmp_path, capsys):
    assert tap_ring.main([str(ring_gds(tmp_path)), "ring", "p", "SUB"]) == 0
    assert capsys.readouterr().out.startswith("PASS ring")
