"""IHP SG13G2 facts that the drawing relies on: layer numbers and rule values.

Every value is taken from the kit's layout rules document, *SG13G2 Layout Rules* (Rev. 0.4), whose
section 2 (Layer Table) gives the layer numbers and whose sections 5 to 7 give the rules; each rule
keeps the name that the kit's KLayout DRC deck (sg13g2_maximal.drc) reports it under. Lengths in um.
"""
from typing import NamedTuple

from anthill_sizer.kit import KitError, kit_folder

KIT = "ihp-sg13g2"
DBU_UM = 0.001


class Layer(NamedTuple):
    layer: int
    datatype: int


# Section 2, Layer Table: (layer, datatype) of each drawing, pin and text layer used.
LAYERS = {
    "Activ": Layer(1, 0),
    "GatPoly": Layer(5, 0),
    "Cont": Layer(6, 0),
    "pSD": Layer(14, 0),
    "NWell": Layer(31, 0),
    "SalBlock": Layer(28, 0),
    "EXTBlock": Layer(111, 0),
    "PolyRes": Layer(128, 0),
    "Metal1": Layer(8, 0),
    "Metal1.pin": Layer(8, 2),
    "Metal1.text": Layer(8, 25),
    "Via1": Layer(19, 0),
    "Metal2": Layer(10, 0),
    "Metal2.pin": Layer(10, 2),
    "Metal2.text": Layer(10, 25),
    "Via2": Layer(29, 0),
    "Metal3": Layer(30, 0),
    "Metal3.pin": Layer(30, 2),
    "Metal3.text": Layer(30, 25),
    "Via3": Layer(49, 0),
    "Metal4": Layer(50, 0),
    "Metal4.pin": Layer(50, 2),
    "Metal4.text": Layer(50, 25),
    "Via4": Layer(66, 0),
    "Metal5": Layer(67, 0),
    "Metal5.pin": Layer(67, 2),
    "Metal5.text": Layer(67, 25),
    "MIM": Layer(36, 0),
    "Vmim": Layer(129, 0),
    "TopVia1": Layer(125, 0),
    "TopMetal1": Layer(126, 0),
    "TopMetal1.pin": Layer(126, 2),
    "TopMetal1.text": Layer(126, 25),
}


class Rule(NamedTuple):
    value: float
    section: str
    what: str


RULES = {
    # 3.1 Grid Rules
    "grid": Rule(0.005, "3.1", "drawing grid"),
    # 5.1 NWell
    "NW.a": Rule(0.62, "5.1", "min. NWell width"),
    "NW.c": Rule(0.31, "5.1", "min. NWell enclosure of P+Activ not inside ThickGateOx"),
    "NW.d": Rule(0.31, "5.1", "min. NWell space to external N+Activ not inside ThickGateOx"),
    "NW.e": Rule(0.24, "5.1", "min. NWell enclosure of NWell tie surrounded entirely by NWell"),
    "NW.f": Rule(0.24, "5.1", "min. NWell space to substrate tie in P+Activ not inside ThickGateOx"),
    # 5.5 Activ
    "Act.a": Rule(0.15, "5.5", "min. Activ width"),
    "Act.b": Rule(0.21, "5.5", "min. Activ space or notch"),
    # 5.8 GatPoly
    "Gat.a": Rule(0.13, "5.8", "min. GatPoly width"),
    "Gat.b": Rule(0.18, "5.8", "min. GatPoly space or notch"),
    "Gat.c": Rule(0.18, "5.8", "min. GatPoly extension over Activ (end cap)"),
    "Gat.d": Rule(0.07, "5.8", "min. GatPoly space to Activ"),
    # 5.10 pSD
    "pSD.a": Rule(0.31, "5.10", "min. pSD width"),
    "pSD.c": Rule(0.18, "5.10", "min. pSD enclosure of P+Activ in NWell"),
    "pSD.c1": Rule(0.03, "5.10", "min. pSD enclosure of P+Activ in PWell"),
    "pSD.d": Rule(0.18, "5.10", "min. pSD space to unrelated N+Activ in PWell"),
    "pSD.d1": Rule(0.03, "5.10", "min. pSD space to N+Activ in NWell"),
    "pSD.i": Rule(0.30, "5.10", "min. pSD enclosure of PFET gate not inside ThickGateOx"),
    "pSD.j": Rule(0.30, "5.10", "min. pSD space to NFET gate not inside ThickGateOx"),
    # 5.12 EXTBlock, 5.13 SalBlock
    "EXT.c": Rule(0.31, "5.12", "min. EXTBlock space to pSD"),
    "Sal.c": Rule(0.20, "5.13", "min. SalBlock extension over Activ or GatPoly"),
    # 5.14 Cont
    "Cnt.a": Rule(0.16, "5.14", "min. and max. Cont width"),
    "Cnt.b": Rule(0.18, "5.14", "min. Cont space"),
    "Cnt.c": Rule(0.07, "5.14", "min. Activ enclosure of Cont"),
    "Cnt.d": Rule(0.07, "5.14", "min. GatPoly enclosure of Cont"),
    "Cnt.e": Rule(0.14, "5.14", "min. Cont on GatPoly space to Activ"),
    "Cnt.f": Rule(0.11, "5.14", "min. Cont on Activ space to GatPoly"),
    # 5.16 Metal1
    "M1.a": Rule(0.16, "5.16", "min. Metal1 width"),
    "M1.b": Rule(0.18, "5.16", "min. Metal1 space or notch"),
    "M1.c1": Rule(0.05, "5.16", "min. Metal1 endcap enclosure of Cont"),
    "M1.d": Rule(0.09, "5.16", "min. Metal1 area (um2)"),
    "M1.e": Rule(0.22, "5.16", "min. Metal1 space where a line is wider than 0.3 um over a run of more than 1 um"),
    # 5.17 Metal(n=2-5)
    "Mn.a": Rule(0.20, "5.17", "min. Metal2 to Metal5 width (M2.a to M5.a)"),
    "Mn.b": Rule(0.21, "5.17", "min. Metal2 to Metal5 space or notch (M2.b to M5.b)"),
    "Mn.c1": Rule(0.05, "5.17", "min. Metal2 to Metal5 endcap enclosure of the via below (M2.c1 to M5.c1)"),
    "Mn.d": Rule(0.144, "5.17", "min. Metal2 to Metal5 area in um2 (M2.d to M5.d)"),
    # 5.19 Via1, 5.20 Via(n=2-4)
    "Vn.a": Rule(0.19, "5.19, 5.20", "min. and max. Via1 to Via4 width (V1.a to V4.a)"),
    "Vn.b": Rule(0.22, "5.19, 5.20", "min. Via1 to Via4 space (V1.b to V4.b)"),
    "Vn.b1": Rule(0.29, "5.19, 5.20", "min. Via1 to Via4 space in an array of more than 3 rows and 3 columns"),
    "Vn.c1": Rule(0.05, "5.19, 5.20", "min. endcap enclosure of Via1 to Via4 by the metal below (V1.c1 to V4.c1)"),
    # 5.21 TopVia1, 5.22 TopMetal1
    "TV1.a": Rule(0.42, "5.21", "min. and max. TopVia1 width"),
    "TV1.b": Rule(0.42, "5.21", "min. TopVia1 space"),
    "TV1.c": Rule(0.10, "5.21", "min. Metal5 enclosure of TopVia1"),
    "TV1.d": Rule(0.42, "5.21", "min. TopMetal1 enclosure of TopVia1"),
    "TM1.a": Rule(1.64, "5.22", "min. TopMetal1 width"),
    "TM1.b": Rule(1.64, "5.22", "min. TopMetal1 space or notch"),
    # 6.3 Rppd
    "Rppd.a": Rule(0.50, "6.3", "min. GatPoly width of an rppd"),
    "Rppd.b": Rule(0.18, "6.3", "min. pSD enclosure of GatPoly"),
    "Rppd.c": Rule(0.20, "6.3", "min. and max. SalBlock space to Cont"),
    "Rppd.d": Rule(0.18, "6.3", "min. EXTBlock enclosure of GatPoly"),
    "Rppd.e": Rule(0.50, "6.3", "min. SalBlock length"),
    # 6.11 MIM
    "MIM.a": Rule(1.14, "6.11", "min. MIM width"),
    "MIM.c": Rule(0.60, "6.11", "min. Metal5 enclosure of MIM"),
    "MIM.d": Rule(0.36, "6.11", "min. MIM enclosure of TopVia1"),
    "MIM.f": Rule(1.30, "6.11", "min. MIM area per MIM device (um2)"),
    "MIM.g": Rule(5625.0, "6.11", "max. MIM area per MIM device (um2)"),
    # 7.2 Latch-up Guidelines
    "LU.a": Rule(20.0, "7.2", "max. space from P+Activ inside NWell to an nSD-NWell tie"),
    "LU.b": Rule(20.0, "7.2", "max. space from N+Activ inside PWell to a pSD-PWell tie"),
}


def rule(name: str) -> float:
    """The value of one named rule, in um (um2 for an area)."""
    return RULES[name].value


def require_kit(kit: str):
    """The kit's folder; a kit that is not installed, or not the one drawn here, stops with KitError."""
    folder = kit_folder(kit)
    if kit != KIT:
        raise KitError(f"kit: '{kit}' is installed but this drawing knows {KIT} only")
    return folder
