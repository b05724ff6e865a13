import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from anthill_sizer.views import xschem
from layout import primitives as p
from layout.primitives import Draw, DrawError, nm, snap_down, snap_up
from layout.tech import DBU_UM, LAYERS, rule

TOP = "tia"

# primitive port: terminal of the sized file's device
TERMINALS = {
    "nmos": {"S": "s", "D": "d", "G": "g", "B": "b"},
    "pmos": {"S": "s", "D": "d", "G": "g", "B": "b"},
    "resistor": {"A": "plus", "B": "minus", "SUB": "body"},
    "capacitor": {"PLUS": "top", "MINUS": "bottom"},
}
PASSIVES = ("resistor", "capacitor")
# roles drawn between dummies, beside the matched pairs
FLANKED = ("second stage", "feedback resistor")

VIA = nm(rule("Vn.a"))
VIA_ENDCAP = nm(rule("Vn.c1"))
VIA_SPACE = nm(rule("Vn.b1"))
RISER = VIA + 2 * VIA_ENDCAP                 # Metal2 that holds a via with its end cap on every side
RISER_PITCH = 600
TRACK = 500
TRACK_PITCH = 1000
CHANNEL_MARGIN = 1000
ROW_GAP = 2000                               # device edge to the channel
SHELF_GAP = 2000
DEVICE_GAP = 2000
UNIT_GAP = 600                               # between the halves of a matched array
PLATE_STACK = nm(rule("TM1.a"))              # Metal4 to TopMetal1 stack beside a MIM
PLATE_STACK_GAP = 1000
RAIL = 2000
RAIL_GAP = 1000
PIN = 1500
SHIFT = RISER_PITCH
SHIFTS = 200


class LayoutError(ValueError):
    """A sized file that can't be drawn; the message is one line naming the file."""


@dataclass
class Part:
    """One drawn copy of a sized-file device: its primitive cell and each primitive port's net."""
    name: str
    kind: str
    cell: db.Cell
    nets: dict
    offset: db.Trans = field(default_factory=db.Trans)     # within its group
    trans: db.Trans = field(default_factory=db.Trans)      # in the top cell


# nets

def flat_nets(sized: xschem.Sized) -> list:
    """[(cell, device, {terminal: top net})]; a cell's port takes its top net, an inner net keeps its name."""
    top = {net for cell in sized.cells for net in cell.ports.values()}
    inner = {}
    for cell in sized.cells:
        for net in {net for device in cell.devices for net in terminal_nets(device).values()} - set(cell.ports):
            inner.setdefault(net, []).append(cell.instance)
    found = []
    for cell in sized.cells:
        for device in cell.devices:
            nets = {}
            for terminal, net in terminal_nets(device).items():
                if net in cell.ports:
                    nets[terminal] = cell.ports[net]
                elif net in top or len(inner[net]) > 1:
                    nets[terminal] = f"{cell.instance}_{net}"
                else:
                    nets[terminal] = net
            found.append((cell, device, nets))
    return found


def terminal_nets(device: xschem.Device) -> dict:
    nets = dict(device.nets)
    if device.kind == "resistor":
        nets["body"] = device.body
    return nets


# devices

def draw_primitive(layout: db.Layout, name: str, device: xschem.Device) -> db.Cell:
    sizes = device.sizes
    if device.kind in ("nmos", "pmos"):
        w_um = round(sizes["finger_w_um"] * sizes["ng"], 6)
        return p.mos(layout, name, device.kind[0], w_um, sizes["l_um"], sizes["ng"])
    if device.kind == "resistor":
        return p.rppd(layout, name, sizes["w_um"], sizes["l_um"], sizes["b"])
    return p.cap_cmim(layout, name, sizes["w_um"], sizes["l_um"])


def pins(cell: db.Cell) -> dict:
    """{port: (metal, pin box)} from the cell's pin shapes and their labels."""
    layout = cell.layout()
    found = {}
    for metal in p.METALS:
        text_layer = layout.find_layer(*LAYERS[f"{metal}.text"])
        pin_layer = layout.find_layer(*LAYERS[f"{metal}.pin"])
        if text_layer is None or pin_layer is None:
            continue
        boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [box for box in boxes if box.contains(point)]
            if under:
                found[shape.text.string] = (metal, under[0])
    return found


def parts(layout: db.Layout, sized: xschem.Sized) -> list:
    """Groups of Parts, each placed as one: a matched pair's array in its ring, or one device's m copies."""
    found = []
    flat = flat_nets(sized)
    arrays = {}
    for cell in sized.cells:
        for pair in matched_pairs(cell):
            arrays[(cell.instance, pair[0].name)] = pair
    arrayed = {(cell.instance, device.name) for cell in sized.cells for pair in matched_pairs(cell) for device in pair}
    nets = {(cell.instance, device.name): terminal for cell, device, terminal in flat}
    for cell, device, terminal_nets_flat in flat:
        key = (cell.instance, device.name)
        try:
            if key in arrays:
                found.append(pair_array(layout, cell, arrays[key], nets))
            elif device.role in FLANKED and device.sizes["m"] == 1:
                found.append(flanked(layout, cell, device, terminal_nets_flat))
            elif key not in arrayed:
                found.append(single(layout, cell, device, terminal_nets_flat))
        except DrawError as error:
            index = f"cells[{sized.cells.index(cell)}].devices[{cell.devices.index(device)}]"
            raise LayoutError(f"{sized.path}: key '{index}': device {device.name} can't be drawn: {error}") from None
    return found


def single(layout: db.Layout, cell: xschem.Cell, device: xschem.Device, nets: dict) -> list:
    name = f"{cell.instance}_{device.name}"
    primitive = draw_primitive(layout, name, device)
    ports = {port: nets[terminal] for port, terminal in TERMINALS[device.kind].items()}
    copies = device.sizes["m"]
    pitch = primitive.bbox().width() + DEVICE_GAP
    # each copy of a MIM carries its own plate stack on its left
    if device.kind == "capacitor":
        pitch += PLATE_STACK + PLATE_STACK_GAP
    return [Part(name=name if copies == 1 else f"{name}_{copy}", kind=device.kind, cell=primitive, nets=ports,
                 offset=db.Trans(copy * pitch, 0)) for copy in range(copies)]


def matched_pairs(cell: xschem.Cell) -> list:
    """Two MOS devices of one cell with one role, model and size, one copy each: drawn as one array."""
    groups = {}
    for device in cell.devices:
        if device.kind in ("nmos", "pmos"):
            key = (device.role, device.model, tuple(sorted(device.sizes.items())))
            groups.setdefault(key, []).append(device)
    return [pair for pair in groups.values()
            if len(pair) == 2 and pair[0].sizes["m"] == 1 and pair[0].sizes["ng"] >= 2]


def mos_unit(layout: db.Layout, name: str, device: xschem.Device, fingers: int, ports: dict) -> Part:
    """Some fingers of a MOS device, drawn without a ring of their own."""
    w_um = round(device.sizes["finger_w_um"] * fingers, 6)
    primitive = p.mos(layout, name, device.kind[0], w_um, device.sizes["l_um"], fingers, tie=False)
    return Part(name=name, kind=device.kind, cell=primitive, nets=ports)


def mos_ports(nets: dict) -> dict:
    return {"S": nets["s"], "D": nets["d"], "G": nets["g"]}


def in_ring(layout: db.Layout, stem: str, order: list, gap: int, kind: str, bulk: str) -> list:
    """The parts side by side, `gap` apart, inside one closed tie ring (kind "p" or "n") on the bulk net."""
    group, x = [], 0
    for index, part in enumerate(order):
        box = part.cell.bbox()
        group.append(Part(name=f"{part.name}_{index}" if order.count(part) > 1 else part.name, kind=part.kind,
                          cell=part.cell, nets=part.nets, offset=db.Trans(x - box.left, 0)))
        x += box.width() + gap
    return ring_around(layout, stem, group, kind, p.TIE_CLEARANCE, bulk)


def ring_around(layout: db.Layout, stem: str, group: list, kind: str, clearance: int, bulk: str) -> list:
    inner = extent(group).enlarged(clearance, clearance)
    ring = (p.ptap_ring if kind == "p" else p.ntap_ring)(layout, f"{stem}_ring", inner.width() / 1000,
                                                          inner.height() / 1000)
    return group + [Part(name=f"{stem}_ring", kind="ring", cell=ring, nets={"SUB" if kind == "p" else "WELL": bulk},
                         offset=db.Trans(inner.left, inner.bottom))]


def pair_array(layout: db.Layout, cell: xschem.Cell, pair: list, nets: dict) -> list:
    """The pair as halves A B B A in one row, a dummy finger at each end, inside a closed tie ring.

    Every dummy terminal goes to the bulk net, so LVS drops the dummies. The halves carry no ring of
    their own; the group's ring ties them within a few um.
    """
    first, second = pair
    ng = first.sizes["ng"]
    bulk = nets[(cell.instance, first.name)]["b"]
    stem = f"{cell.instance}_{first.name}{second.name}"
    dummy = mos_unit(layout, f"{stem}_dummy", first, 1, {"S": bulk, "D": bulk, "G": bulk})
    halves = {device.name: [mos_unit(layout, f"{cell.instance}_{device.name}_half{index}", device, fingers,
                                     mos_ports(nets[(cell.instance, device.name)]))
                            for index, fingers in enumerate((ng - ng // 2, ng // 2))] for device in pair}
    order = [dummy, halves[first.name][0], halves[second.name][0], halves[second.name][1], halves[first.name][1],
             dummy]
    return in_ring(layout, stem, order, UNIT_GAP, "p" if first.kind == "nmos" else "n", bulk)


def flanked(layout: db.Layout, cell: xschem.Cell, device: xschem.Device, nets: dict) -> list:
    """One device between two dummies inside a closed tie ring: a MOS between dummy fingers, an rppd between
    straight dummy strips as long as its body, one segment pitch away."""
    stem = f"{cell.instance}_{device.name}"
    if device.kind == "resistor":
        sizes = device.sizes
        body = nets["body"]
        resistor = p.rppd(layout, stem, sizes["w_um"], sizes["l_um"], sizes["b"], tie=False)
        # Make the strips as long as the resistor's SalBlock, so that their heads' contacts keep Rppd.c from it.
        height = resistor.bbox_per_layer(layout.layer(*LAYERS["SalBlock"])).height()
        strip = p.rppd(layout, f"{stem}_dummy", sizes["w_um"], height / 1000, 0, tie=False)
        pitch = nm(sizes["w_um"]) + nm(rule("Gat.b"))
        right = resistor.bbox_per_layer(layout.layer(*LAYERS["PolyRes"])).right + pitch - nm(sizes["w_um"])
        order = [Part(name=f"{stem}_dummy_0", kind="resistor", cell=strip, nets={"A": body, "B": body},
                      offset=db.Trans(-pitch, 0)),
                 Part(name=stem, kind="resistor", cell=resistor, nets={"A": nets["plus"], "B": nets["minus"]}),
                 Part(name=f"{stem}_dummy_1", kind="resistor", cell=strip, nets={"A": body, "B": body},
                      offset=db.Trans(right, 0))]
        return ring_around(layout, stem, order, "p", nm(rule("EXT.c")) + p.PSD_ENC_PTAP, body)
    bulk = nets["b"]
    dummy = mos_unit(layout, f"{stem}_dummy", device, 1, {"S": bulk, "D": bulk, "G": bulk})
    unit = mos_unit(layout, stem, device, device.sizes["ng"], mos_ports(nets))
    return in_ring(layout, stem, [dummy, unit, dummy], UNIT_GAP, "p" if device.kind == "nmos" else "n", bulk)


# routing

class Router:
    """Metal2 risers from Metal1 ports to one Metal3 track per net in the channel, and the tracks themselves."""

    def __init__(self, draw: Draw, nets: list):
        self.draw = draw
        self.tracks = {net: CHANNEL_MARGIN + TRACK // 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.height = 2 * CHANNEL_MARGIN + (len(nets) - 1) * TRACK_PITCH + TRACK
        self.taken = []
        self.vias = {}
        self.reach = {net: [] for net in nets}

    def spot(self, low: int, high: int, taken: list):
        x = snap_up(low)
        for other in sorted(taken):
            if x - RISER_PITCH < other < x + RISER_PITCH:
                x = snap_up(other + RISER_PITCH)
        return x if x <= high else None

    def landings(self, part: Part) -> list:
        """(net, lowest x, highest x, via y, port box) of each Metal1 port, in the top cell."""
        found = []
        for port, (metal, box) in pins(part.cell).items():
            if metal != "Metal1" or port not in part.nets:
                continue
            box = box.transformed(part.trans)
            half = RISER // 2
            low, high = box.left + half, box.right - half
            if low > high:
                low = high = snap_down(box.center().x)
            found.append((part.nets[port], low, high, snap_down(box.center().y), box))
        return found

    def plan(self, group: list):
        """A riser x for each Metal1 port of the group, clear of every riser so far; None when one has no room."""
        taken = list(self.taken)
        chosen = []
        landings = [landing for part in group for landing in self.landings(part)]
        for landing in sorted(landings, key=lambda found: found[2] - found[1]):
            net, low, high = landing[:3]
            # Let risers of one net in a group stand closer than the pitch, because rise() joins them.
            shared = [x for (other, _, _, _, _), x in chosen if other == net and low <= x <= high]
            others = self.taken + [x for (other, _, _, _, _), x in chosen if other != net]
            x = shared[0] if shared else self.spot(low, high, others)
            if x is None:
                return None
            chosen.append((landing, x))
        return chosen

    def rise(self, chosen: list):
        half, via = RISER // 2, VIA // 2
        spans = {}
        for (net, _, _, y, _), x in chosen:
            track = self.tracks[net]
            spans.setdefault(net, []).append((x, min(y, track) - half, max(y, track) + half))
        # Fill between one net's risers that stand closer than the pitch, or the gap is a Metal2 notch.
        for net, found in spans.items():
            found.sort()
            for (x0, low0, high0), (x1, low1, high1) in zip(found, found[1:]):
                if 0 < x1 - x0 < RISER_PITCH:
                    self.draw.box("Metal2", x0 - half, max(low0, low1), x1 + half, min(high0, high1))
        for (net, _, _, y, box), x in chosen:
            self.taken.append(x)
            if box.width() < RISER:
                self.draw.box("Metal1", x - half, box.bottom, x + half, box.top)
            track = self.tracks[net]
            self.draw.box("Metal2", x - half, min(y, track) - half, x + half, max(y, track) + half)
            # Two risers of one net closer than a via's spacing share the other's vias through the Metal2
            # joined above, so the second pair of vias is left out.
            for layer, level in (("Via1", y), ("Via2", track)):
                placed = self.vias.setdefault((layer, level), [])
                if all(abs(x - other) >= VIA + VIA_SPACE for other in placed):
                    self.draw.box(layer, x - via, level - via, x + via, level + via)
                    placed.append(x)
            self.reach[net].append(x)

    def stack(self, net: str, x: int, top: str):
        """A Metal3 to `top` stack on the net's track at x."""
        track = self.tracks[net]
        box = db.Box(x - TRACK // 2, track - TRACK // 2, x + TRACK // 2, track + TRACK // 2)
        p.via_stack(self.draw, box, "Metal3", top)
        self.reach[net].append(x)

    def lay_tracks(self, ends: dict):
        """Every track from its leftmost to its rightmost reach, or over `ends` given for the net."""
        for net, track in self.tracks.items():
            xs = self.reach[net] + list(ends.get(net, ()))
            if not xs:
                continue
            self.draw.box("Metal3", min(xs) - TRACK // 2, track - TRACK // 2, max(xs) + TRACK // 2,
                          track + TRACK // 2)


# placement

def extent(group: list) -> db.Box:
    box = db.Box()
    for part in group:
        box += part.cell.bbox().transformed(part.offset)
    return box


@dataclass
class Shelf:
    """A line of groups beside the channel: `level` is the y of the edge that faces the channel."""
    above: bool
    level: int
    x: int = 0


def place(draw: Draw, router: Router, groups: list):
    """Passives first on the near shelf above the channel; MOS groups, widest first, onto whichever of the
    four shelves (two each side) ends furthest left. A far shelf's risers cross the near shelf's devices."""
    mos = sorted((group for group in groups if group[0].kind not in PASSIVES), key=lambda group: -extent(group).width())
    depth = max((extent(group).height() for group in mos), default=0) + SHELF_GAP
    near = router.height + ROW_GAP
    shelves = [Shelf(True, near), Shelf(True, near + depth), Shelf(False, -ROW_GAP), Shelf(False, -ROW_GAP - depth)]
    for group in (group for group in groups if group[0].kind in PASSIVES):
        put(draw, router, group, shelves[0])
    shelves[1].x = shelves[0].x
    for group in mos:
        put(draw, router, group, min(shelves, key=lambda shelf: shelf.x))


def put(draw: Draw, router: Router, group: list, shelf: Shelf):
    """The group at the shelf's end, moved right until its risers clear those already drawn."""
    box = extent(group)
    capacitor = group[0].kind == "capacitor"
    lead = PLATE_STACK + PLATE_STACK_GAP if capacitor else 0
    y = shelf.level - box.bottom if shelf.above else shelf.level - box.top
    x = shelf.x
    for _ in range(SHIFTS):
        for part in group:
            part.trans = db.Trans(x + lead - box.left, y) * part.offset
        chosen = router.plan(group)
        if chosen is not None:
            break
        x += SHIFT
    else:
        raise DrawError(f"tia: no room for the risers of {group[0].name} after {SHIFTS} moves")
    for part in group:
        draw.cell.insert(db.CellInstArray(part.cell.cell_index(), part.trans))
        if capacitor:
            plates(draw, router, part, shelf.above)
    router.rise(chosen)
    shelf.x = x + lead + box.width() + DEVICE_GAP


def plates(draw: Draw, router: Router, part: Part, above: bool):
    """A MIM above the channel: Metal4 to a TopMetal1 stack on its left for PLUS, Metal5 down from MINUS."""
    if not above:
        raise DrawError(f"tia: capacitor {part.name} must stand above the channel")
    layout = draw.layout
    top = part.cell.bbox_per_layer(layout.layer(*LAYERS["TopMetal1"])).transformed(part.trans)
    bottom = part.cell.bbox_per_layer(layout.layer(*LAYERS["Metal5"])).transformed(part.trans)
    x0 = bottom.left - PLATE_STACK_GAP - PLATE_STACK
    stack = db.Box(x0, top.bottom, x0 + PLATE_STACK, top.bottom + PLATE_STACK)
    p.via_stack(draw, stack, "Metal4", "TopMetal1")
    draw.box("TopMetal1", x0, top.bottom, top.left + PLATE_STACK, top.bottom + PLATE_STACK)
    x = stack.center().x
    router.stack(part.nets["PLUS"], x, "Metal4")
    draw.box("Metal4", x - TRACK // 2, router.tracks[part.nets["PLUS"]], x + TRACK // 2, stack.bottom + TRACK)
    x = bottom.center().x
    router.stack(part.nets["MINUS"], x, "Metal5")
    draw.box("Metal5", x - TRACK // 2, router.tracks[part.nets["MINUS"]], x + TRACK // 2, bottom.bottom + TRACK)


# supplies and pins

def rails(draw: Draw, router: Router, ports: list) -> dict:
    """VSS round the block on Metal4, VDD outside it on Metal5, each tied to its track at both ends."""
    core = draw.cell.bbox()
    inner = core.enlarged(RAIL_GAP, RAIL_GAP)
    outer = inner.enlarged(RAIL + RAIL_GAP, RAIL + RAIL_GAP)
    ends = {}
    for net, box, metal in (("VSS", inner, "Metal4"), ("VDD", outer, "Metal5")):
        ring = db.Region(box.enlarged(RAIL, RAIL)) - db.Region(box)
        draw.region(metal, ring)
        if net in router.tracks:
            left, right = box.left - RAIL // 2, box.right + RAIL // 2
            router.stack(net, left, metal)
            router.stack(net, right, metal)
        side = db.Box(box.left - RAIL, box.bottom, box.left, box.top)
        draw.port(metal, net, db.Box(side.left, side.center().y - PIN // 2, side.right, side.center().y + PIN // 2))
    edge = outer.left - RAIL - PIN
    for net in ports:
        if net not in ("VDD", "VSS") and net in router.tracks:
            ends[net] = (edge + TRACK // 2,)
    return ends


def label_pins(draw: Draw, router: Router, ends: dict):
    for net, (x,) in ends.items():
        track = router.tracks[net]
        draw.port("Metal3", net, db.Box(x - TRACK // 2, track - TRACK // 2, x - TRACK // 2 + PIN, track + TRACK // 2))


# the block

def draw(sized_path) -> db.Layout:
    sized = xschem.read(sized_path)
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = Draw(layout, TOP)
    groups = parts(layout, sized)
    nets = []
    for part in (part for group in groups for part in group):
        nets += [net for net in part.nets.values() if net not in nets]
    router = Router(top, nets)
    place(top, router, groups)
    ends = rails(top, router, sized.ports)
    router.lay_tracks(ends)
    label_pins(top, router, ends)
    missing = [port for port in sized.ports if port not in router.tracks]
    if missing:
        raise LayoutError(f"{sized.path}: key 'ports': {', '.join(missing)} reach no device")
    return layout


def ring_box(layout: db.Layout, name: str) -> db.Box:
    """The Activ box of the ring cell `name` as placed in the top cell, in nm."""
    ring = layout.cell(name)
    placed = [instance for instance in layout.cell(TOP).each_inst()
              if ring and instance.cell_index == ring.cell_index()]
    if len(placed) != 1:
        raise LayoutError(f"{name}: placed {len(placed)} times in {TOP}; expected once")
    return ring.bbox_per_layer(layout.layer(*LAYERS["Activ"])).transformed(placed[0].trans)


def write(layout: db.Layout, target: Path):
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.stem}.partial.gds")
    layout.write(str(partial))
    partial.replace(target)


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m layout.tia SIZED GDS", file=sys.stderr)
        return 2
    try:
        layout = draw(args[0])
    except (xschem.ViewError, DrawError, LayoutError) as error:
        print(f"layout.tia: {error}", file=sys.stderr)
        return 2
    write(layout, Path(args[1]))
    print(f"layout.tia: {args[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
