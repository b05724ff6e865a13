import klayout.db as db
import pytest

from layout.primitive_set import primitives
from layout.rules import tap_ring

pytestmark = pytest.mark.built

RINGS = {"ptap_ring_5x5": ("p", "SUB"), "ntap_ring_5x5": ("n", "WELL")}


@pytest.mark.parametrize("name", sorted(primitives()))
def test_gds_holds_its_cell_on_top(built, name):
    layout = db.Layout()
    layout.read(str(built(f"build/gds/{name}.gds")))
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", sorted(RINGS))
def test_ring_is_closed_contacted_and_labelled(built, name):
    """Stands in for signoff's lvs, which refuses a cell whose one device is a tie (signoff/pending)."""
    kind, port = RINGS[name]
    regions, texts = tap_ring.flat_regions(built(f"build/gds/{name}.gds"), name)
    assert tap_ring.ring_faults(regions, texts, kind, port) == []
