"""The project's own IHP SG13G2 primitives, drawn with klayout.db.

Each function draws one device into a new cell of a layout and labels every port on metal. Coordinates
are integers in nm (the database unit); rule values come from layout/tech.py. A MOS primitive carries
its own tie ring within the latch-up distance (LU.a, LU.b), labelled as its bulk port.
"""
import math
from numbers import Real

import klayout.db as db

from anthill_sizer.kit import KitError
from layout import tech
from layout.tech import LAYERS, rule


class DrawError(ValueError):
    """A parameter that the kit's rules or the drawing cannot take; the message is one line."""


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


GRID = nm(rule("grid"))
CONT = nm(rule("Cnt.a"))
CONT_SPACE = nm(rule("Cnt.b"))
CONT_PITCH = CONT + CONT_SPACE
ACT_ENC_CONT = nm(rule("Cnt.c"))
POLY_ENC_CONT = nm(rule("Cnt.d"))
CONT_TO_GATE = nm(rule("Cnt.f"))
M1_SPACE = nm(rule("M1.b"))
M1_ENDCAP = nm(rule("M1.c1"))
M1_MIN_AREA_NM2 = nm(rule("M1.d")) * 1000
GATE_ENDCAP = nm(rule("Gat.c"))
POLY_TO_ACTIV = nm(rule("Gat.d"))
TAP_WIDTH = CONT + 2 * ACT_ENC_CONT          # 0.30 um: one contact with its Activ enclosure
STRAP = CONT + 2 * M1_ENDCAP                 # 0.26 um: Metal1 over one contact, kept under 0.3 um (M1.e)
TIE_CLEARANCE = 400                          # device shapes to the inner edge of its tie ring, nm
WELL_ENC_TIE = nm(rule("NW.e"))
WELL_ENC_PACT = nm(rule("NW.c"))
PSD_ENC_PTAP = nm(rule("pSD.c1"))
PSD_ENC_PACT = nm(rule("pSD.c"))
PSD_ENC_PGATE = nm(rule("pSD.i"))
PSD_TO_NTAP = nm(rule("pSD.d1"))


# checks of the parameters

def check_number(cell_kind: str, name: str, value, rule_name: str, factor: int = 1) -> int:
    """A real number of um, on the grid and at least factor x the named rule's minimum; else one line naming both."""
    minimum_um = factor * rule(rule_name)
    limit = f"{minimum_um:g} um ({rule_name}, SG13G2 Layout Rules section {tech.RULES[rule_name].section})"
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise DrawError(f"{cell_kind}: {name} = {value!r} is not a number; expected um, at least {limit}")
    if value < minimum_um - 1e-9:
        raise DrawError(f"{cell_kind}: {name} = {value:g} um is below {limit}")
    if abs(value * 1000 / GRID - round(value * 1000 / GRID)) > 1e-6:
        raise DrawError(f"{cell_kind}: {name} = {value:g} um is off the {GRID / 1000:g} um grid (grid, section 3.1)")
    return nm(value)


def check_count(cell_kind: str, name: str, value, minimum: int, maximum: int = None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DrawError(f"{cell_kind}: {name} = {value!r} is not a whole number; expected at least {minimum}")
    if value < minimum:
        raise DrawError(f"{cell_kind}: {name} = {value} is below {minimum}, the least this drawing takes")
    if maximum is not None and value > maximum:
        raise DrawError(f"{cell_kind}: {name} = {value} is above {maximum}, the most this drawing takes")
    return value


def check_kit(cell_kind: str, kit):
    try:
        tech.require_kit(kit)
    except KitError as error:
        raise DrawError(f"{cell_kind}: {error}") from None


def snap_down(value_nm: int) -> int:
    return (value_nm // GRID) * GRID


def snap_up(value_nm: int) -> int:
    return -((-value_nm) // GRID) * GRID


# drawing in nm

class Draw:
    """Rectangles and labels into one cell, by layer name, in nm."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name: str) -> int:
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def region(self, name: str, region: db.Region):
        self.cell.shapes(self.layer(name)).insert(region)

    def port(self, metal: str, text: str, box: db.Box):
        """A pin shape over the metal and a text label at its centre."""
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(box)
        centre = box.center()
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db.Text(text, centre.x, centre.y))

    def bbox(self, *names: str) -> db.Box:
        box = db.Box()
        for name in names:
            box += self.cell.bbox(self.layer(name))
        return box


def spread(start: int, stop: int, size: int, pitch: int):
    """Lower edges of as many squares of `size` at `pitch` as fit in [start, stop], centred on the grid."""
    count = (stop - start - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + snap_down((stop - start - used) // 2)
    return [first + i * pitch for i in range(count)]


def contacts(draw: Draw, x0: int, y0: int, x1: int, y1: int):
    """Contacts filling the box [x0, x1] x [y0, y1], where contacts may sit (enclosures excluded).

    Used for single rows and columns, so the wider space of large arrays (Cnt.b1) does not arise.
    """
    for x in spread(x0, x1, CONT, CONT_PITCH):
        for y in spread(y0, y1, CONT, CONT_PITCH):
            draw.box("Cont", x, y, x + CONT, y + CONT)


# tap rings

def tap_ring(draw: Draw, inner: db.Box, kind: str) -> db.Box:
    """A closed ring of tap Activ, 0.3 um wide, around `inner`, contacted all round and strapped in Metal1.

    kind "p": P+ substrate tie (pSD over the Activ). kind "n": N+ well tie (no pSD); the caller draws the NWell.
    Returns the ring's Metal1 strap on its bottom side, where the port is labelled.
    """
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top
    w = TAP_WIDTH
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    ring = db.Region()
    for side in sides:
        ring.insert(db.Box(*side))
    ring.merge()
    draw.region("Activ", ring)
    # Contacts: the bottom and top rows run the full length; the side columns keep Cnt.b from the rows' end contacts.
    e = ACT_ENC_CONT
    contacts(draw, x0 + e, y0 + e, x1 - e, y0 + w - e)
    contacts(draw, x0 + e, y1 - w + e, x1 - e, y1 - e)
    contacts(draw, x0 + e, y0 + w - e + CONT_SPACE, x0 + w - e, y1 - w + e - CONT_SPACE)
    contacts(draw, x1 - w + e, y0 + w - e + CONT_SPACE, x1 - e, y1 - w + e - CONT_SPACE)
    inset = (w - STRAP) // 2
    draw.region("Metal1", ring.sized(-inset))
    if kind == "p":
        draw.region("pSD", ring.sized(PSD_ENC_PTAP))
    return db.Box(x0 + inset, y0 + inset, x1 - inset, y0 + w - inset)


def ring_box(cell_kind: str, width_um, height_um) -> db.Box:
    width = check_number(cell_kind, "width_um", width_um, "Act.b")
    height = check_number(cell_kind, "height_um", height_um, "Act.b")
    return db.Box(0, 0, width, height)


def ptap_ring(layout: db.Layout, name: str, width_um: float, height_um: float, kit: str = tech.KIT) -> db.Cell:
    """A closed P+ substrate-tie ring around a clear box of width_um x height_um; port SUB on Metal1."""
    check_kit("ptap_ring", kit)
    inner = ring_box("ptap_ring", width_um, height_um)
    draw = Draw(layout, name)
    draw.port("Metal1", "SUB", tap_ring(draw, inner, "p"))
    return draw.cell


def ntap_ring(layout: db.Layout, name: str, width_um: float, height_um: float, kit: str = tech.KIT) -> db.Cell:
    """A closed N+ well-tie ring in its own NWell, around a clear box of width_um x height_um; port WELL on Metal1."""
    check_kit("ntap_ring", kit)
    inner = ring_box("ntap_ring", width_um, height_um)
    draw = Draw(layout, name)
    strap = tap_ring(draw, inner, "n")
    draw.box("NWell", *_edges(inner.enlarged(TAP_WIDTH + WELL_ENC_TIE, TAP_WIDTH + WELL_ENC_TIE)))
    draw.port("Metal1", "WELL", strap)
    return draw.cell


def _edges(box: db.Box):
    return box.left, box.bottom, box.right, box.top


# MOS

def mos(layout: db.Layout, name: str, polarity: str, w_um: float, l_um: float, ng: int = 1,
        kit: str = tech.KIT, tie: bool = True) -> db.Cell:
    """sg13_lv_nmos (polarity "n") or sg13_lv_pmos ("p"): total width w_um in ng fingers of length l_um.

    Fingers stand side by side; sources and drains alternate, source first. Sources join in a Metal1 strap
    below the Activ (port S), drains above it (port D), gates in a contacted GatPoly strap above that (port G).
    A tie ring (ptap for n, ntap in the NWell for p) surrounds the device: port B. Without tie the device
    has no ring and no port B, for a block's guard ring to tie; a p device then gets an NWell of its own.
    """
    kind = {"n": "nmos", "p": "pmos"}.get(polarity)
    if kind is None:
        raise DrawError(f"mos: polarity = {polarity!r}; expected 'n' or 'p'")
    check_kit(kind, kit)
    ng = check_count(kind, "ng", ng, 1, 200)
    w = check_number(kind, "w_um", w_um, "Act.a", factor=ng)
    gate_l = check_number(kind, "l_um", l_um, "Gat.a")
    if w % (ng * GRID):
        raise DrawError(f"{kind}: w_um / ng = {w_um:g} / {ng} puts the finger width off the {GRID / 1000:g} um grid (section 3.1)")
    wf = w // ng
    draw = Draw(layout, name)

    # Source/drain regions: a finger narrower than one contact's Activ gets 0.3 um pads (dog-bone).
    narrow = wf < TAP_WIDTH
    if narrow:
        sd_y0 = -snap_up(-(-(TAP_WIDTH - wf) // 2))
        sd_y1 = sd_y0 + TAP_WIDTH
        end = TAP_WIDTH + POLY_TO_ACTIV
        inner = TAP_WIDTH + 2 * POLY_TO_ACTIV
    else:
        sd_y0, sd_y1 = 0, wf
        end = ACT_ENC_CONT + CONT + CONT_TO_GATE
        inner = 2 * CONT_TO_GATE + CONT
    gates = [end + i * (gate_l + inner) for i in range(ng)]
    x_right = gates[-1] + gate_l + end
    centres = [TAP_WIDTH // 2] + [g + gate_l + inner // 2 for g in gates[:-1]] + [x_right - TAP_WIDTH // 2]

    draw.box("Activ", 0, 0, x_right, wf)
    if narrow:
        for c in centres:
            draw.box("Activ", c - TAP_WIDTH // 2, sd_y0, c + TAP_WIDTH // 2, sd_y1)

    # Contacts and Metal1 fingers on each source/drain region.
    rows = spread(sd_y0 + ACT_ENC_CONT, sd_y1 - ACT_ENC_CONT, CONT, CONT_PITCH)
    cont_lo, cont_hi = rows[0], rows[-1] + CONT
    finger_lo, finger_hi = cont_lo - M1_ENDCAP, cont_hi + M1_ENDCAP
    source_strap = (finger_lo - M1_SPACE - STRAP, finger_lo - M1_SPACE)
    drain_strap = (finger_hi + M1_SPACE, finger_hi + M1_SPACE + STRAP)
    for i, c in enumerate(centres):
        x0 = c - CONT // 2
        for y in rows:
            draw.box("Cont", x0, y, x0 + CONT, y + CONT)
        lo, hi = (source_strap[0], finger_hi) if i % 2 == 0 else (finger_lo, drain_strap[1])
        draw.box("Metal1", x0, lo, x0 + CONT, hi)
    sources, drains = centres[0::2], centres[1::2]
    s_box = draw.box("Metal1", sources[0] - CONT // 2, source_strap[0], sources[-1] + CONT // 2, source_strap[1])
    d_box = draw.box("Metal1", drains[0] - CONT // 2, drain_strap[0], drains[-1] + CONT // 2, drain_strap[1])

    # Gates: fingers from the bottom end cap up to a contacted GatPoly strap above the drain strap.
    strap_y0 = drain_strap[1] + M1_SPACE - (POLY_ENC_CONT - M1_ENDCAP)
    strap_y1 = strap_y0 + CONT + 2 * POLY_ENC_CONT
    for g in gates:
        draw.box("GatPoly", g, -GATE_ENDCAP, g + gate_l, strap_y1)
    gx0, gx1 = gates[0], gates[-1] + gate_l
    if gx1 - gx0 < TAP_WIDTH:
        middle = (gx0 + gx1) // 2
        gx0, gx1 = snap_down(middle - TAP_WIDTH // 2), snap_down(middle - TAP_WIDTH // 2) + TAP_WIDTH
    draw.box("GatPoly", gx0, strap_y0, gx1, strap_y1)
    gate_conts = spread(gx0 + POLY_ENC_CONT, gx1 - POLY_ENC_CONT, CONT, CONT_PITCH)
    for x in gate_conts:
        draw.box("Cont", x, strap_y0 + POLY_ENC_CONT, x + CONT, strap_y0 + POLY_ENC_CONT + CONT)
    m1_y0, m1_y1 = strap_y0 + POLY_ENC_CONT - M1_ENDCAP, strap_y0 + POLY_ENC_CONT + CONT + M1_ENDCAP
    m1_x0, m1_x1 = gate_conts[0] - M1_ENDCAP, gate_conts[-1] + CONT + M1_ENDCAP
    short = -(-M1_MIN_AREA_NM2 // (m1_y1 - m1_y0)) - (m1_x1 - m1_x0)   # widen a lone gate pad to M1.d
    if short > 0:
        m1_x0 -= snap_up(-(-short // 2))
        m1_x1 += snap_up(-(-short // 2))
    g_box = draw.box("Metal1", m1_x0, m1_y0, m1_x1, m1_y1)

    core = draw.bbox("Activ", "GatPoly", "Metal1")
    if polarity == "p":
        channel = db.Box(gates[0], 0, gates[-1] + gate_l, wf)
        activ = draw.bbox("Activ")
        psd = (activ.enlarged(PSD_ENC_PACT, PSD_ENC_PACT) + channel.enlarged(PSD_ENC_PGATE, PSD_ENC_PGATE)
               + draw.bbox("GatPoly").enlarged(PSD_ENC_PACT, PSD_ENC_PACT))
        draw.box("pSD", *_edges(psd))
        if tie:
            inner_box = core.enlarged(TIE_CLEARANCE, TIE_CLEARANCE) + psd.enlarged(PSD_TO_NTAP, PSD_TO_NTAP)
            b_box = tap_ring(draw, inner_box, "n")
            draw.box("NWell", *_edges(inner_box.enlarged(TAP_WIDTH + WELL_ENC_TIE, TAP_WIDTH + WELL_ENC_TIE)))
        else:
            draw.box("NWell", *_edges(activ.enlarged(WELL_ENC_PACT, WELL_ENC_PACT) + psd))
    elif tie:
        b_box = tap_ring(draw, core.enlarged(TIE_CLEARANCE, TIE_CLEARANCE), "p")

    ports = [("S", s_box), ("D", d_box), ("G", g_box)] + ([("B", b_box)] if tie else [])
    for text, box in ports:
        draw.port("Metal1", text, box)
    return draw.cell


def nmos(layout, name, w_um, l_um, ng=1, kit=tech.KIT):
    return mos(layout, name, "n", w_um, l_um, ng, kit)


def pmos(layout, name, w_um, l_um, ng=1, kit=tech.KIT):
    return mos(layout, name, "p", w_um, l_um, ng, kit)


# rppd

def segment_spans(count: int, height: int, bend_low: int, bend_high: int):
    """(bottom, top) of each straight segment of a meander: bend i joins segments i and i + 1, at the top for even i."""
    if count == 1:
        return [(0, height)]
    last = (bend_low, height) if count % 2 == 1 else (0, bend_high)
    return [(0, bend_high)] + [(bend_low, bend_high)] * (count - 2) + [last]


def rppd(layout: db.Layout, name: str, w_um: float, l_um: float, bends: int = 0, tie: bool = True,
         kit: str = tech.KIT) -> db.Cell:
    """rppd: unsalicided P+ GatPoly of width w_um in bends + 1 straight segments, each l_um long between bends.

    The segments' straight lengths add up to (bends + 1) x l_um, the kit model's convention; each bend is a
    square corner piece. SalBlock covers the whole body; contacted heads stick out at the ends (ports A, B).
    With tie, a ptap ring around the resistor gives its substrate terminal (port SUB).
    """
    check_kit("rppd", kit)
    w = check_number("rppd", "w_um", w_um, "Rppd.a")
    length = check_number("rppd", "l_um", l_um, "Rppd.e")
    bends = check_count("rppd", "bends", bends, 0, 40)
    draw = Draw(layout, name)
    sal_enc = nm(rule("Sal.c"))
    space = nm(rule("Gat.b"))
    pitch = w + space
    count = bends + 1
    # Height of the salicide-blocked body: ends run from its edge to the far bend, middles between bends.
    if count == 1:
        height = length
    else:
        height = snap_up(-(-(count * length + (count - 1) * (2 * sal_enc + 2 * w)) // count))
    bottom_bend = (sal_enc, sal_enc + w)
    top_bend = (height - sal_enc - w, height - sal_enc)
    body = db.Region()
    for i, (lo, hi) in enumerate(segment_spans(count, height, bottom_bend[0], top_bend[1])):
        body.insert(db.Box(i * pitch, lo, i * pitch + w, hi))
    for i in range(count - 1):
        y0, y1 = top_bend if i % 2 == 0 else bottom_bend
        body.insert(db.Box(i * pitch, y0, (i + 1) * pitch + w, y1))
    body.merge()
    last_x = (count - 1) * pitch
    last_top = count % 2 == 1        # an odd count of segments ends at the top
    sal_to_cont = nm(rule("Rppd.c"))
    head = POLY_ENC_CONT + CONT + sal_to_cont
    heads = [(0, -head, w, 0), (last_x, height, last_x + w, height + head) if last_top else (last_x, -head, last_x + w, 0)]
    draw.region("GatPoly", body)
    draw.region("PolyRes", body)
    ports = []
    for hx0, hy0, hx1, hy1 in heads:
        draw.box("GatPoly", hx0, hy0, hx1, hy1)
        cy0 = hy1 - sal_to_cont - CONT if hy1 == 0 else hy0 + sal_to_cont
        xs = spread(hx0 + POLY_ENC_CONT, hx1 - POLY_ENC_CONT, CONT, CONT_PITCH)
        for x in xs:
            draw.box("Cont", x, cy0, x + CONT, cy0 + CONT)
        inset = POLY_ENC_CONT - M1_ENDCAP
        ports.append(draw.box("Metal1", hx0 + inset, cy0 - M1_ENDCAP, hx1 - inset, cy0 + CONT + M1_ENDCAP))
    draw.box("SalBlock", -sal_enc, 0, last_x + w + sal_enc, height)
    poly = draw.bbox("GatPoly")
    psd = poly.enlarged(nm(rule("Rppd.b")), nm(rule("Rppd.b")))
    draw.box("pSD", *_edges(psd))
    draw.box("EXTBlock", *_edges(psd + db.Box(-sal_enc, 0, last_x + w + sal_enc, height)))
    draw.port("Metal1", "A", ports[0])
    draw.port("Metal1", "B", ports[1])
    if tie:
        extent = draw.bbox("EXTBlock", "Metal1")
        clearance = nm(rule("EXT.c")) + PSD_ENC_PTAP
        draw.port("Metal1", "SUB", tap_ring(draw, extent.enlarged(clearance, clearance), "p"))
    return draw.cell


# cap_cmim

MIM_VIA = nm(rule("TV1.a"))
MIM_VIA_PITCH = MIM_VIA + nm(rule("TV1.b"))
TOP_PLATE_OVER = 60   # TopMetal1 beyond the MIM edge, as the kit's own cmim draws it


def plate_over(mim: db.Box, over: int, minimum: int) -> db.Box:
    """The MIM enlarged by `over`, and further about its centre to at least `minimum` on each side."""
    box = mim.enlarged(over, over)
    grow_x = snap_up(-(-max(0, minimum - box.width()) // 2))
    grow_y = snap_up(-(-max(0, minimum - box.height()) // 2))
    return box.enlarged(grow_x, grow_y)


def cap_cmim(layout: db.Layout, name: str, w_um: float, l_um: float, kit: str = tech.KIT) -> db.Cell:
    """cap_cmim: MIM of w_um x l_um on a Metal5 bottom plate (port MINUS), Vmim up to a TopMetal1 top plate (PLUS)."""
    check_kit("cap_cmim", kit)
    w = check_number("cap_cmim", "w_um", w_um, "MIM.a")
    length = check_number("cap_cmim", "l_um", l_um, "MIM.a")
    area_um2 = w * length / 1e6
    if area_um2 < rule("MIM.f") - 1e-9:
        raise DrawError(f"cap_cmim: w_um x l_um = {area_um2:g} um2 is below {rule('MIM.f'):g} um2 (MIM.f, SG13G2 Layout Rules section 6.11)")
    if area_um2 > rule("MIM.g") + 1e-9:
        raise DrawError(f"cap_cmim: w_um x l_um = {area_um2:g} um2 is above {rule('MIM.g'):g} um2 (MIM.g, SG13G2 Layout Rules section 6.11)")
    draw = Draw(layout, name)
    draw.box("MIM", 0, 0, w, length)
    plate = nm(rule("MIM.c"))
    bottom = draw.box("Metal5", -plate, -plate, w + plate, length + plate)
    enc = nm(rule("MIM.d"))
    for x in spread(enc, w - enc, MIM_VIA, MIM_VIA_PITCH):
        for y in spread(enc, length - enc, MIM_VIA, MIM_VIA_PITCH):
            draw.box("Vmim", x, y, x + MIM_VIA, y + MIM_VIA)
    top = draw.box("TopMetal1", *_edges(plate_over(db.Box(0, 0, w, length), TOP_PLATE_OVER, nm(rule("TM1.a")))))
    draw.port("TopMetal1", "PLUS", top)
    draw.port("Metal5", "MINUS", db.Box(bottom.left, bottom.bottom, -plate // 2, bottom.top))
    return draw.cell


# vias

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def via_stack(draw: Draw, box: db.Box, bottom: str = "Metal1", top: str = "Metal5"):
    """Metal on every level from bottom to top over box, joined by arrays of vias that fill it."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise DrawError(f"via_stack: bottom = {bottom!r}, top = {top!r}; expected two of {', '.join(METALS)}, bottom first")
    low, high = METALS.index(bottom), METALS.index(top)
    if high == len(METALS) - 1 and min(box.width(), box.height()) < nm(rule("TM1.a")):
        raise DrawError(f"via_stack: a box of {box.width() / 1000:g} x {box.height() / 1000:g} um is below "
                        f"{rule('TM1.a'):g} um, the TopMetal1 minimum (TM1.a)")
    if box.area() < nm(rule("Mn.d")) * 1000:
        raise DrawError(f"via_stack: a box of {box.area() / 1e6:g} um2 is below {rule('Mn.d'):g} um2, the metal minimum (M2.d to M5.d)")
    for metal in METALS[low:high + 1]:
        draw.box(metal, *_edges(box))
    for via in VIAS[low:high]:
        if via == "TopVia1":
            size, space, enc = MIM_VIA, nm(rule("TV1.b")), nm(rule("TV1.d"))
        else:
            size, space, enc = nm(rule("Vn.a")), nm(rule("Vn.b1")), nm(rule("Vn.c1"))
        places = [(x, y) for x in spread(box.left + enc, box.right - enc, size, size + space)
                  for y in spread(box.bottom + enc, box.top - enc, size, size + space)]
        if not places:
            raise DrawError(f"via_stack: a box of {box.width() / 1000:g} x {box.height() / 1000:g} um holds no {via}; "
                            f"it needs {(size + 2 * enc) / 1000:g} um a side")
        for x, y in places:
            draw.box(via, x, y, x + size, y + size)
