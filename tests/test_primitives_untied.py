import klayout.db as db
import pytest

from layout import primitives as p
from layout.tech import LAYERS, rule


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def labels(cell):
    texts = cell.layout().layer(*LAYERS["Metal1.text"])
    return sorted(shape.text.string for shape in cell.shapes(texts).each())


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_untied_mos_has_no_ring_and_no_bulk_port(polarity):
    layout = db.Layout()
    layout.dbu = 0.001
    tied = p.mos(layout, "tied", polarity, 10, 1, 4)
    untied = p.mos(layout, "untied", polarity, 10, 1, 4, tie=False)
    assert labels(tied) == ["B", "D", "G", "S"]
    assert labels(untied) == ["D", "G", "S"]
    # the channel alone: one Activ piece without a hole
    assert region(tied, "Activ").count() == 2
    assert region(untied, "Activ").count() == 1
    assert (region(untied, "GatPoly") & region(untied, "Activ")).area() == (region(tied, "GatPoly") & region(tied, "Activ")).area()


def test_untied_pmos_sits_in_its_own_nwell():
    layout = db.Layout()
    layout.dbu = 0.001
    untied = p.mos(layout, "untied", "p", 0.15, 0.13, 1, tie=False)
    enclosure = p.nm(rule("NW.c"))
    assert (region(untied, "Activ").sized(enclosure) - region(untied, "NWell")).is_empty()
    assert not (region(untied, "Activ").sized(enclosure + 5) - region(untied, "NWell")).is_empty()
    assert region(p.mos(layout, "untied_n", "n", 0.15, 0.13, 1, tie=False), "NWell").is_empty()
