"""Is a tap-ring cell one closed, contacted ring on one labelled Metal1 net?

    python -m layout.rules.tap_ring GDS CELL p|n PORT

Stands in for LVS on the ptap and ntap ring primitives, which signoff's lvs refuses (a tie is a wire
there, and it wants a device). Prints PASS, or FAIL with each fault; exit 0 on PASS, 1 on FAIL, 2 when
the file or cell can't be read. Judged on the cell flattened: Activ and Metal1 each one polygon with one
hole; contacts inside both, on all four sides; the ring under pSD and out of NWell (p), or in NWell and
out of pSD (n); the port's label on the Metal1 ring.
"""
import sys
from pathlib import Path

import klayout.db as db

from layout.tech import LAYERS


class Unreadable(Exception):
    """The GDS or its cell can't be read: the check can't run, which is never a pass."""


def flat_regions(gds: Path, cell_name: str):
    """{layer name: merged Region} of the flattened cell, and its texts as (string, layer name, Point)."""
    if not Path(gds).is_file():
        raise Unreadable(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Unreadable(f"{gds}: not a readable layout ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell_name):
        raise Unreadable(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    regions, texts = {}, []
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
            continue
        regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                texts.append((text.string, name, db.Point(text.x, text.y)))
            shapes.next()
    return regions, texts


def ring_faults(regions: dict, texts: list, kind: str, port: str) -> list:
    """Each way the cell falls short of a closed, contacted ring on one labelled net; empty when it is one."""
    faults = []
    for layer in ("Activ", "Metal1"):
        polygons = list(regions[layer].each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            faults.append(f"{layer} is {len(polygons)} polygon(s) with "
                          f"{sum(p.holes() for p in polygons)} hole(s); a closed ring is one polygon with one hole")
    activ, metal, cont = regions["Activ"], regions["Metal1"], regions["Cont"]
    if cont.is_empty():
        faults.append("no contact joins the tap to Metal1")
    elif not (cont - activ).is_empty() or not (cont - metal).is_empty():
        faults.append("a contact lies outside the tap Activ or the Metal1 ring")
    if not faults:
        outer = activ.bbox()
        hole = db.Polygon(list(next(iter(activ.each())).each_point_hole(0))).bbox()
        # Each side without its corners, so that a corner contact counts for neither side.
        bands = {"left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
                 "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
                 "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
                 "top": db.Box(hole.left, hole.top, hole.right, outer.top)}
        bare = [side for side, band in bands.items() if (cont & db.Region(band)).is_empty()]
        if bare:
            faults.append(f"no contact on the ring's {' and '.join(bare)} side")
    if kind == "p":
        if not (activ - regions["pSD"]).is_empty():
            faults.append("part of the ptap ring is not under pSD")
        if not (activ & regions["NWell"]).is_empty():
            faults.append("part of the ptap ring lies in NWell")
    elif kind == "n":
        if not (activ - regions["NWell"]).is_empty():
            faults.append("part of the ntap ring lies outside NWell")
        if not (activ & regions["pSD"]).is_empty():
            faults.append("part of the ntap ring is under pSD")
    else:
        faults.append(f"kind {kind!r} is neither 'p' nor 'n'")
    on_metal = [point for text, layer, point in texts if text == port and layer.startswith("Metal1")]
    if not on_metal:
        faults.append(f"no label {port} on Metal1")
    elif not all(metal.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count() for p in on_metal):
        faults.append(f"a label {port} is off the Metal1 ring")
    return faults


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 4:
        print("usage: python -m layout.rules.tap_ring GDS CELL p|n PORT", file=sys.stderr)
        return 2
    gds, cell, kind, port = args
    try:
        regions, texts = flat_regions(Path(gds), cell)
    except Unreadable as error:
        print(f"FAIL {cell}: {error}")
        return 2
    faults = ring_faults(regions, texts, kind, port)
    for fault in faults:
        print(f"FAIL {cell}: {fault}")
    if not faults:
        print(f"PASS {cell}: one closed {kind}-tap ring, contacted on all four sides, port {port} on its Metal1")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
