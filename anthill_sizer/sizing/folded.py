import math
from dataclasses import dataclass

from anthill_sizer.sizing import devices
from anthill_sizer.sizing.devices import DesignError, Mos
from anthill_sizer.sizing.opamp import FINGER_WIDTHS_UM, PAIR_FINGER_MIN_UM, density, fingers

# the current of one finger of the NMOS bias unit, which each bias branch carries
UNIT_CURRENT = 0.6e-6
# VDS at which the current sources and cascodes are sized, and a cascode's VSB then
SIZING_VDS = 0.3
PASSES = 12
TRIODE_FINGERS = 8
TOLERANCE_V = 1e-5
# a root is first sought this close to its last value, and over its whole range only when that fails
NEAR_V = 0.03
# the currents that each side of N2 carries may differ by this much before the solve calls it unbalanced
OFF_CURRENT = 1e-9


@dataclass(frozen=True)
class Folded:
    """The free choices of the folded-cascode op-amp with NMOS and PMOS input pairs."""
    cc_f: float
    nmos_pair_gm_id: float
    pmos_pair_gm_id: float
    nmos_pair_l_um: float
    pmos_pair_l_um: float
    mirror_gm_id: float
    mirror_l_um: float
    sink_gm_id: float
    sink_l_um: float
    fold: float
    cascode_gm_id: float
    pcascode_l_um: float
    ncascode_l_um: float
    second_gm_id: float
    second_l_um: float
    load_ratio: float
    unit_gm_id: float
    unit_l_um: float
    stack_ratio: float
    nmos_share: float
    lead_f: float


def pair_currents(choice: Folded, gm1: float) -> tuple:
    """Each pair device's current at rest, NMOS and PMOS, that sum their transconductance to gm1 with the
    NMOS pair's share of the two pairs' current."""
    total = gm1 / (choice.nmos_share * choice.nmos_pair_gm_id + (1 - choice.nmos_share) * choice.pmos_pair_gm_id)
    return choice.nmos_share * total, (1 - choice.nmos_share) * total


def at_density(name, device, role, d, g, s, b, table, gm_id, l_um, current, vds, vsb=0.0,
               minimum=0.15, even=False) -> Mos:
    finger, count = fingers(current / density(table, gm_id, l_um, vds, vsb), minimum, even=even)
    return Mos(name, device, role, d, g, s, b, finger, l_um, count)


def in_fingers_of(name, device, role, d, g, s, b, table, gm_id, l_um, current, vds, finger_current) -> Mos:
    """A device at a density in the grid fingers that each carry nearest finger_current."""
    per_um = density(table, gm_id, l_um, vds)
    finger = min(FINGER_WIDTHS_UM, key=lambda width: abs(math.log(width * per_um / finger_current)))
    return Mos(name, device, role, d, g, s, b, finger, l_um, max(1, round(current / (finger * per_um))))


def copy_of(name: str, role: str, d: str, g: str, s: str, of: Mos, ratio: float = 1.0) -> Mos:
    """A device of another's finger width, length and bulk at ratio times its fingers, at least one."""
    return Mos(name, of.device, role, d, g, s, of.b, of.finger_w_um, of.l_um, max(1, round(of.ng * ratio)))


def size(choice: Folded, gm1: float, nmos, pmos, vdd: float, vref: float, load_current: float) -> tuple:
    """The op-amp's devices at the sizing corner, the NMOS unit finger and its current that the bias must
    deliver, and the currents at rest. Each pair's drains fold into cascodes of the other device type: the
    NMOS pair into the PMOS cascodes M9 and M10 over the mirror M7 and M8, whose gates sit on X, the drain
    of M9; the PMOS pair into the NMOS cascodes M13 and M14 over the sinks M11 and M12. N2 takes the
    difference of both pairs' currents whatever the common mode and drives the NMOS second stage M15
    against its PMOS load M16."""
    n_half, p_half = pair_currents(choice, gm1)
    fold = choice.fold * (n_half + p_half) / 2
    vsb = max(vref - 0.35, 0.0)

    found = {}
    for part in (
            at_density("M1", "nmos", "NMOS input pair", "NA", "INN", "TAILN", "VSS", nmos, choice.nmos_pair_gm_id,
                       choice.nmos_pair_l_um, n_half, 0.4, vsb, PAIR_FINGER_MIN_UM, even=True),
            at_density("M3", "pmos", "PMOS input pair", "NB", "INN", "TAILP", "VDD", pmos, choice.pmos_pair_gm_id,
                       choice.pmos_pair_l_um, p_half, 0.4, vsb, PAIR_FINGER_MIN_UM, even=True),
            at_density("M7", "pmos", "mirror into NA", "NA", "X", "VDD", "VDD", pmos, choice.mirror_gm_id,
                       choice.mirror_l_um, n_half + fold, SIZING_VDS),
            at_density("M9", "pmos", "cascode of M7", "X", "PCAS", "NA", "VDD", pmos, choice.cascode_gm_id,
                       choice.pcascode_l_um, fold, SIZING_VDS, SIZING_VDS),
            in_fingers_of("M11", "nmos", "sink under NB", "NB", "NSINK", "VSS", "VSS", nmos, choice.sink_gm_id,
                          choice.sink_l_um, p_half + fold, SIZING_VDS, 2 * UNIT_CURRENT),
            at_density("M13", "nmos", "cascode of M11", "X", "NCAS", "NB", "VSS", nmos, choice.cascode_gm_id,
                       choice.ncascode_l_um, fold, SIZING_VDS, SIZING_VDS),
            at_density("M15", "nmos", "second stage", "OUT", "N2", "VSS", "VSS", nmos, choice.second_gm_id,
                       choice.second_l_um, load_current, vref)):
        found[part.name] = part

    # the other half of each pair of devices
    found["M2"] = copy_of("M2", "NMOS input pair", "NP", "INP", "TAILN", found["M1"])
    found["M4"] = copy_of("M4", "PMOS input pair", "NQ", "INP", "TAILP", found["M3"])
    found["M8"] = copy_of("M8", "mirror into NP", "NP", "X", "VDD", found["M7"])
    found["M10"] = copy_of("M10", "cascode of M8", "N2", "PCAS", "NP", found["M9"])
    found["M12"] = copy_of("M12", "sink under NQ", "NQ", "NSINK", "VSS", found["M11"])
    found["M14"] = copy_of("M14", "cascode of M12", "N2", "NCAS", "NQ", found["M13"])

    # nmos unit finger shared by the tail, the bias's reference and the stacks, at about UNIT_CURRENT
    per_um = density(nmos, choice.unit_gm_id, choice.unit_l_um, 0.3)
    unit_finger = min(FINGER_WIDTHS_UM, key=lambda width: abs(math.log(width * per_um / UNIT_CURRENT)))
    tail_count = max(2, round(2 * n_half / (unit_finger * per_um)))
    found["M5"] = Mos("M5", "nmos", "NMOS tail", "TAILN", "NBIAS", "VSS", "VSS", unit_finger, choice.unit_l_um,
                      tail_count)
    unit = Mos("unit", "nmos", "bias unit", "NBIAS", "NBIAS", "VSS", "VSS", unit_finger, choice.unit_l_um, 1)
    return found, unit, 2 * n_half / tail_count, dict(n_half=n_half, p_half=p_half, fold=fold, load=load_current)


def sources(pmos_unit: Mos, per_finger: float, currents: dict) -> list:
    """The PMOS tail and the second stage's load in whole fingers of the reference's PMOS diode."""
    def count(current):
        return max(1, round(current / per_finger))

    return [Mos("M6", "pmos", "PMOS tail", "TAILP", "PBIAS", "VDD", "VDD", pmos_unit.finger_w_um, pmos_unit.l_um,
                count(2 * currents["p_half"])),
            Mos("M16", "pmos", "second stage load", "OUT", "PBIAS", "VDD", "VDD", pmos_unit.finger_w_um,
                pmos_unit.l_um, count(currents["load"]))]


def vdss_at(table, mos: Mos, current: float) -> float:
    """VDSS of a device carrying current at VDS SIZING_VDS."""
    vgs = devices.vgs_for(table, mos, current, vds=SIZING_VDS)
    return devices.quantity(table, mos, "vdss", vgs, SIZING_VDS, 0.0)


def triode(name: str, role: str, d: str, g: str, s: str, b: str, device: str, table, l_um: float,
           current: float, vgs: float, vds: float) -> Mos:
    """A device of length l_um whose width carries current at vgs and vds, in the grid fingers whose sum
    comes nearest that width, because a triode device's drop follows its width closely."""
    width = current / table.at("id_w", w_um=1.0, l_um=l_um, vgs=vgs, vds=vds, vsb=0.0)
    finger, count = min(((finger, count) for finger in FINGER_WIDTHS_UM for count in range(1, TRIODE_FINGERS + 1)),
                        key=lambda pair: (abs(math.log(pair[0] * pair[1] / width)), pair[1]))
    return Mos(name, device, role, d, g, s, b, finger, l_um, count)


def stacks(parts: dict, currents: dict, nmos, pmos, unit: Mos, unit_current: float, pmos_unit: Mos,
           per_finger: float, stack_ratio: float) -> list:
    """The bias of the cascodes and the sinks. PCAS comes from MB5, in triode, under MB6, a copy of M9 at
    M9's density, both gates on PCAS: MB5's drop is held by the stack's current rather than by a threshold,
    so M7's VDS follows its VDSS over the corners. NCAS is made the same way for M11. NSINK is one finger
    of M11 as a diode, which the sinks' fingers keep near a stack's current. Each stack puts the device under its cascode stack_ratio times its VDSS from its rail."""
    p = parts
    stack = unit_current
    found = []

    def stack_over(names, net, node, rail, device, table, cascode, under, under_current):
        copy = copy_of(names[1], f"{net} stack cascode", net, net, node, cascode, stack / currents["fold"])
        drop = stack_ratio * vdss_at(table, under, under_current)
        gate = drop + devices.vgs_for(table, copy, stack, vsb=drop)
        return [triode(names[0], f"{net} stack triode", node, net, rail, rail, device, table, under.l_um, stack,
                       gate, drop),
                copy]

    # pcas over M7
    found += stack_over(("MB5", "MB6"), "PCAS", "PS", "VDD", "pmos", pmos, p["M9"], p["M7"],
                        currents["n_half"] + currents["fold"])
    found.append(Mos("MB7", "nmos", "PCAS stack sink", "PCAS", "NBIAS", "VSS", "VSS", unit.finger_w_um, unit.l_um, 1))

    # ncas over M11
    found += stack_over(("MB8", "MB9"), "NCAS", "NS", "VSS", "nmos", nmos, p["M13"], p["M11"],
                        currents["p_half"] + currents["fold"])
    found.append(Mos("MB10", "pmos", "NCAS stack source", "NCAS", "PBIAS", "VDD", "VDD", pmos_unit.finger_w_um,
                     pmos_unit.l_um, max(1, round(stack / per_finger))))

    # nsink from one finger of M11 as a diode
    finger_current = (currents["p_half"] + currents["fold"]) / p["M11"].ng
    found += [copy_of("MB11", "NSINK diode", "NSINK", "NSINK", "VSS", p["M11"], 1 / p["M11"].ng),
              Mos("MB12", "pmos", "NSINK source", "NSINK", "PBIAS", "VDD", "VDD", pmos_unit.finger_w_um,
                  pmos_unit.l_um, max(1, round(finger_current / per_finger)))]
    return found


def stack_drop(triode_table, triode_mos: Mos, cascode_table, cascode_mos: Mos, current: float, rail: float,
               guess: float = None) -> float:
    """The drop across a stack's triode device when the stack carries current; rail is the supply span."""
    def excess(drop):
        gate = drop + devices.vgs_for(cascode_table, cascode_mos, current, vsb=drop)
        return devices.current(triode_table, triode_mos, min(gate, rail), drop) - current

    return near_root(excess, guess, 1e-4, rail / 2)


def solve_stacks(nmos, pmos, parts: dict, nbias: float, pbias: float, vdd: float) -> dict:
    """PCAS, NCAS and NSINK with their branches' currents; each sink or source settles with its drain."""
    p = parts
    pcas, ncas, nsink = vdd / 2, vdd / 2, 0.4
    drop = ns = None
    for _ in range(PASSES):
        before = (pcas, ncas, nsink)
        sunk = devices.current(nmos, p["MB7"], nbias, pcas)
        drop = stack_drop(pmos, p["MB5"], pmos, p["MB6"], sunk, vdd, drop)
        ps = vdd - drop
        pcas = ps - devices.vgs_for(pmos, p["MB6"], sunk, vsb=drop)

        sourced = devices.current(pmos, p["MB10"], vdd - pbias, vdd - ncas)
        ns = stack_drop(nmos, p["MB8"], nmos, p["MB9"], sourced, vdd, ns)
        ncas = ns + devices.vgs_for(nmos, p["MB9"], sourced, vsb=ns)

        nsink = devices.vgs_for(nmos, p["MB11"], devices.current(pmos, p["MB12"], vdd - pbias, vdd - nsink))
        if max(abs(after - earlier) for after, earlier in zip((pcas, ncas, nsink), before)) < TOLERANCE_V:
            break
    if pcas <= 0 or ncas >= vdd:
        raise DesignError(f"stacks: PCAS {pcas:.3f} V or NCAS {ncas:.3f} V leaves the supply")
    return dict(PS=ps, PCAS=pcas, NS=ns, NCAS=ncas, NSINK=nsink)


def near_root(function, guess, low: float, high: float, name: str = None, node: str = None) -> float:
    """A zero between low and high, looked for first within NEAR_V of guess. With a device and a node
    named, a missing zero says which device the node leaves without a bias."""
    if guess is not None:
        near_low, near_high = max(low, guess - NEAR_V), min(high, guess + NEAR_V)
        if near_low < near_high and (function(near_low) > 0) != (function(near_high) > 0):
            return devices.root(function, near_low, near_high, tolerance=TOLERANCE_V)
    try:
        return devices.root(function, low, high, tolerance=TOLERANCE_V)
    except DesignError as error:
        if name is None:
            raise
        raise DesignError(f"{name} VDS has no bias at {node} ({error})") from None


def pair_tail(table, pair: Mos, tail: Mos, tail_gate: float, vin: float, drain: float, vdd: float,
              pmos: bool, guess: float = None) -> float:
    """The common source of a pair with both gates at vin and both drains at drain, from its own rail (PMOS
    voltages from VDD). The pair's two devices share the tail's current; a pair whose bulk is its common
    source has no body bias."""
    if pmos:
        vin, drain = vdd - vin, vdd - drain
    own_well = pair.b == pair.s
    top = min(vin, drain) if own_well else min(vin, drain, devices.VSB_MAX)
    return near_root(lambda source: 2 * devices.current(table, pair, vin - source, drain - source,
                                                        0.0 if own_well else source)
                     - devices.current(table, tail, tail_gate, source), guess, 0.0, top, tail.name, "its pair's source")


def cascode_source(table, sink: Mos, sink_gate: float, taken: float, cascode: Mos, cascode_gate: float,
                   drain: float, guess: float = None) -> tuple:
    """The source of a cascode over a current source that the pair takes `taken` from, all from one rail:
    the source current less taken flows up the cascode to drain. Returns the node and the cascode's current."""
    def excess(node):
        return (devices.current(table, sink, sink_gate, node) - taken
                - devices.current(table, cascode, max(cascode_gate - node, 0.0), max(drain - node, 0.0), node))

    top = min(cascode_gate, drain, devices.VSB_MAX)
    if excess(top) <= 0:
        raise DesignError(f"{cascode.name}: cut off, its source {sink.name} carries no more than the pair takes")
    node = near_root(excess, guess, 0.0, top, cascode.name, f"its drain {drain:.3f} V")
    return node, devices.current(table, sink, sink_gate, node) - taken


def solve(nmos, pmos, parts: dict, b: dict, vdd: float, vin: float, vout: float, ladder_current: float,
          start: dict = None) -> dict:
    """Node voltages and device biases with both inputs at vin and OUT at vout, which sources ladder_current
    into the ladder; PMOS biases as magnitudes. The pairs are taken balanced, and the mismatch of the
    currents into N2 is left as the systematic offset. The walk starts from the nodes of start if given."""
    p = parts
    nbias, pbias, pcas, ncas, nsink = b["NBIAS"], b["PBIAS"], b["PCAS"], b["NCAS"], b["NSINK"]

    # output stage
    load = devices.current(pmos, p["M16"], vdd - pbias, vdd - vout)
    driven = load - ladder_current
    if driven <= 0:
        raise DesignError(f"M15: cut off at OUT {vout:.3f} V, where M16 sources {load * 1e6:.3g} uA and the ladder "
                          f"takes {ladder_current * 1e6:.3g} uA")
    n2 = devices.vgs_for(nmos, p["M15"], driven, vds=vout)

    na = np_ = vdd - 0.3
    nb = nq = 0.3
    x = vdd / 2
    tailn = tailp = None
    if start:
        na, np_, nb, nq, x = (start[name] for name in ("NA", "NP", "NB", "NQ", "X"))
    for _ in range(PASSES):
        before = (na, np_, nb, nq, x)
        tailn = pair_tail(nmos, p["M1"], p["M5"], nbias, vin, (na + np_) / 2, vdd, False, tailn)
        tailp = vdd - pair_tail(pmos, p["M3"], p["M6"], vdd - pbias, vin, (nb + nq) / 2, vdd, True,
                                None if tailp is None else vdd - tailp)
        n_half = devices.current(nmos, p["M5"], nbias, tailn) / 2
        p_half = devices.current(pmos, p["M6"], vdd - pbias, vdd - tailp) / 2

        # bottom cascodes over the sinks
        nb, up_x = cascode_source(nmos, p["M11"], nsink, p_half, p["M13"], ncas, x, nb)
        nq, up_n2 = cascode_source(nmos, p["M12"], nsink, p_half, p["M14"], ncas, n2, nq)

        # top: M9 carries what M13 takes from X, and M7 that with the NMOS pair's half
        na = vdd - near_root(
            lambda drop: devices.current(pmos, p["M9"], max(vdd - drop - pcas, 0.0), max(vdd - drop - x, 0.0), drop)
            - up_x, vdd - na, 0.0, min(vdd - pcas, vdd - x, devices.VSB_MAX), "M9", f"X {x:.3f} V")
        x = vdd - devices.vgs_for(pmos, p["M7"], n_half + up_x, vds=vdd - na)
        if devices.current(pmos, p["M8"], vdd - x, vdd - np_) <= n_half:
            raise DesignError(f"M10: cut off, M8 carries no more than M2 takes at IN {vin:.3f} V")
        np_ = vdd - near_root(
            lambda drop: devices.current(pmos, p["M10"], max(vdd - drop - pcas, 0.0), max(vdd - drop - n2, 0.0),
                                         drop)
            - (devices.current(pmos, p["M8"], vdd - x, drop) - n_half), vdd - np_, 1e-4,
            min(vdd - pcas, vdd - n2, devices.VSB_MAX), "M10", f"N2 {n2:.3f} V")
        if max(abs(after - earlier) for after, earlier in zip((na, np_, nb, nq, x), before)) < TOLERANCE_V:
            break
    down = devices.current(pmos, p["M10"], max(np_ - pcas, 0.0), max(np_ - n2, 0.0), vdd - np_)

    p_body = 0.0 if p["M3"].b == p["M3"].s else vdd - tailp
    gm1 = (devices.quantity(nmos, p["M1"], "gm", vin - tailn, na - tailn, tailn)
           + devices.quantity(pmos, p["M3"], "gm", tailp - vin, tailp - nb, p_body))
    nodes = dict(TAILN=tailn, TAILP=tailp, NA=na, NP=np_, NB=nb, NQ=nq, X=x, N2=n2, NC=n2, OUT=vout)
    biases = {
        "M1": (vin - tailn, na - tailn, tailn), "M2": (vin - tailn, np_ - tailn, tailn),
        "M3": (tailp - vin, tailp - nb, p_body), "M4": (tailp - vin, tailp - nq, p_body),
        "M5": (nbias, tailn, 0.0), "M6": (vdd - pbias, vdd - tailp, 0.0),
        "M7": (vdd - x, vdd - na, 0.0), "M8": (vdd - x, vdd - np_, 0.0),
        "M9": (na - pcas, na - x, vdd - na), "M10": (np_ - pcas, np_ - n2, vdd - np_),
        "M11": (nsink, nb, 0.0), "M12": (nsink, nq, 0.0),
        "M13": (ncas - nb, x - nb, nb), "M14": (ncas - nq, n2 - nq, nq),
        "M15": (n2, vout, 0.0), "M16": (vdd - pbias, vdd - vout, 0.0),
    }
    return dict(nodes=nodes, biases=biases, gm1=gm1, halves=(n_half, p_half),
                systematic_offset=(down - up_n2) / gm1 if gm1 > 0 else float("inf"))


def stack_biases(b: dict, vdd: float) -> dict:
    """The stacks' devices' biases from their solved nodes."""
    ps, pcas, ns, ncas, nsink = b["PS"], b["PCAS"], b["NS"], b["NCAS"], b["NSINK"]
    nbias, pbias = b["NBIAS"], b["PBIAS"]
    return {"MB5": (vdd - pcas, vdd - ps, 0.0), "MB6": (ps - pcas, ps - pcas, vdd - ps), "MB7": (nbias, pcas, 0.0),
            "MB8": (ncas, ns, 0.0), "MB9": (ncas - ns, ncas - ns, ns), "MB10": (vdd - pbias, vdd - ncas, 0.0),
            "MB11": (nsink, nsink, 0.0), "MB12": (vdd - pbias, vdd - nsink, 0.0)}
