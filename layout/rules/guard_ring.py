import sys
from pathlib import Path

import klayout.db as db

from layout.primitives import METALS
from layout.rules.tap_ring import Unreadable, flat_regions, ring_faults
from layout.tech import DBU_UM

STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1"]
PAIR_LABELS = ("IN", "VREF")
# supply that the pair's bulk needs, by tap kind
SUPPLY = {"p": "VSS", "n": "VDD"}


class Unjudged(ValueError):
    """The layout lacks what the rule needs to find the pair or its supply: the check can't run."""


class Violation(Exception):
    """No ring qualifies; the message names the first reason."""


class Nets:
    """Connectivity of the flattened cell through poly, diffusion, contacts, metals and vias."""

    def __init__(self, regions: dict):
        # Leave resistor bodies and channels out, or Rf would join IN to FB and each gate its source to its drain.
        self.layers = {"poly": regions["GatPoly"] - regions["PolyRes"],
                       "diffusion": regions["Activ"] - regions["GatPoly"]}
        self.layers.update({name: regions[name] for name in STACK})
        self.l2n = db.LayoutToNetlist("flat", DBU_UM)
        for name, region in self.layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower in ("poly", "diffusion"):
            self.l2n.connect(self.layers[lower], self.layers["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def at(self, layer: str, point: db.Point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def shapes(self, nets: set, layer: str) -> db.Region:
        found = db.Region()
        for net in self.l2n.netlist().top_circuits()[0].each_net():
            if net.cluster_id in nets:
                found += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return found.merged()


def metal(layer: str):
    """The metal under a text on `layer` (drawing, pin or text layer), or None."""
    base = layer.split(".")[0]
    return base if base in METALS else None


def labelled(nets: Nets, texts: list, label: str) -> set:
    """The nets under every text `label` on a metal; Unjudged when there is none."""
    placed = [(metal(layer), point) for text, layer, point in texts if text == label and metal(layer)]
    if not placed:
        raise Unjudged(f"no {label} label; expected a text {label} on one of {', '.join(METALS)}")
    found = {nets.at(layer, point) for layer, point in placed} - {None}
    if not found:
        raise Unjudged(f"the {label} label lies on no metal; expected it over a shape of its own metal")
    return found


def holes(activ: db.Region) -> list:
    """(ring polygon, its hole as a Region) for every hole in the Activ."""
    found = []
    for polygon in activ.each():
        for index in range(polygon.holes()):
            found.append((polygon, db.Region(db.Polygon(list(polygon.each_point_hole(index))))))
    return found


def um(box: db.Box) -> str:
    return ", ".join(f"{value * DBU_UM:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def judge(regions: dict, texts: list) -> str:
    """The qualifying ring's description; Violation or Unjudged otherwise."""
    nets = Nets(regions)
    gates = regions["GatPoly"] & regions["Activ"]

    # the pair: gates reaching IN and VREF
    pair = {}
    for label in PAIR_LABELS:
        pair[label] = gates.interacting(nets.shapes(labelled(nets, texts, label), "poly"))
        if pair[label].is_empty():
            raise Unjudged(f"no gate reaches the {label} label; expected a transistor of the input pair on it")
    pair_gates = (pair["IN"] + pair["VREF"]).merged()
    if (pair_gates & regions["NWell"]).is_empty():
        kind = "p"
    elif (pair_gates - regions["NWell"]).is_empty():
        kind = "n"
    else:
        raise Violation("the input pair stands partly in NWell")
    supply = SUPPLY[kind]

    # innermost ring whose hole holds gates of both halves
    around = [(ring, hole) for ring, hole in holes(regions["Activ"])
              if all(not (pair[label] & hole).is_empty() for label in PAIR_LABELS)]
    if not around:
        raise Violation("no closed tap ring around the input pair")
    ring, hole = min(around, key=lambda found: found[1].area())
    box = ring.bbox()
    where = f"the innermost ring around the input pair, box ({um(box)}) um,"

    # closed, contacted, implanted and strapped
    activ = db.Region(ring)
    contacts = regions["Cont"] & activ
    if contacts.is_empty():
        raise Violation(f"{where} has no contact")
    own = dict(regions, Activ=activ, Metal1=regions["Metal1"].interacting(contacts), Cont=contacts)
    # The net is judged below by connectivity, so the label check gets a point on the ring's own Metal1.
    point = next(iter(contacts.each())).bbox().center()
    faults = ring_faults(own, [("ring", "Metal1.text", point)], kind, "ring")
    if faults:
        raise Violation(f"{where} {faults[0]}")

    # tied to the bulk's supply
    net = nets.at("Metal1", point)
    if net not in labelled(nets, texts, supply):
        # Name only the block's own labels; the flattened primitives bring their port labels (S, G, ...) too.
        names = sorted({text for text, layer, spot in texts if text in PAIR_LABELS + tuple(SUPPLY.values())
                        and metal(layer) and nets.at(metal(layer), spot) == net})
        raise Violation(f"{where} has its Metal1 on {', '.join(names) or 'an unlabelled net'}, not on {supply}")

    # the pair wholly inside
    pair_shapes = pair_gates + regions["GatPoly"].interacting(pair_gates) + regions["Activ"].interacting(pair_gates)
    if not (pair_shapes - hole).is_empty():
        raise Violation(f"{where} does not hold the input pair's Activ and GatPoly wholly inside")

    # nothing else inside
    dummies = (gates & hole).interacting(nets.shapes({net}, "poly")) - pair_gates
    others = (gates & hole) - pair_gates - dummies
    if not others.is_empty():
        raise Violation(f"{where} also holds {others.count()} gate(s) of devices apart from the pair and its dummies")
    stray = regions["Activ"].inside(hole).not_interacting(pair_gates + dummies)
    if not stray.is_empty():
        raise Violation(f"{where} also holds {stray.count()} Activ shape(s) of no pair or dummy transistor")
    if not (regions["PolyRes"] & hole).is_empty():
        raise Violation(f"{where} also holds a resistor")

    tap = "ptap" if kind == "p" else "ntap"
    return (f"{tap} ring on {supply} around the input pair ({pair['IN'].count()} gates on IN, "
            f"{pair['VREF'].count()} on VREF, {dummies.count()} dummy gates), box ({um(box)}) um")


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python -m layout.rules.guard_ring GDS [CELL]", file=sys.stderr)
        return 2
    gds, cell = args[0], args[1] if len(args) == 2 else "tia"
    try:
        regions, texts = flat_regions(Path(gds), cell)
        found = judge(regions, texts)
    except Unreadable as error:
        print(f"guard ring: CANNOT JUDGE {error}")
        return 2
    except Unjudged as error:
        print(f"guard ring: CANNOT JUDGE {gds}: cell {cell}: {error}")
        return 2
    except Violation as error:
        print(f"guard ring: FAIL {cell}: {error}")
        return 1
    print(f"guard ring: PASS {cell}: {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
