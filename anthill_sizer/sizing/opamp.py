from dataclasses import dataclass

from anthill_sizer.sizing import bias, devices
from anthill_sizer.sizing.devices import Capacitor, DesignError, Mos

FINGERS_MAX = 64
# the finger widths that devices are drawn with, a part of the table's grid; the narrow columns in
# between serve the look-up only
FINGER_WIDTHS_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 5.0)
PAIR_FINGER_MIN_UM = 1.0
SATURATION_MARGIN_V = 0.0


@dataclass(frozen=True)
class Choice:
    """One candidate's free choices; the rest follows from the tables."""
    cc_f: float
    pair_gm_id: float
    pair_l_um: float
    mirror_gm_id: float
    mirror_l_um: float
    second_l_um: float
    out_ratio: float
    sink_gm_id: float
    sink_l_um: float


def fingers(width_um: float, minimum_finger_um: float = FINGER_WIDTHS_UM[0], even: bool = False) -> tuple:
    """A grid finger width and a finger count for a total width: the widest finger that still gives two
    fingers (one for a narrow device), never below minimum_finger_um."""
    for finger in sorted(FINGER_WIDTHS_UM, reverse=True):
        if finger < minimum_finger_um:
            continue
        count = width_um / finger
        if count >= 2 or finger == max(FINGER_WIDTHS_UM[0], minimum_finger_um):
            count = max(2 if even else 1, 2 * round(count / 2) if even else round(count))
            if count > FINGERS_MAX:
                raise DesignError(f"{width_um:.3g} um needs more than {FINGERS_MAX} fingers")
            return finger, count
    raise DesignError(f"no grid finger width of at least {minimum_finger_um} um")


def diode_gm_id(table, gm_id: float, finger_um: float, l_um: float, vsb: float = 0.0) -> float:
    """VGS of a diode-connected finger at gm_id; VDS follows VGS in three passes."""
    vgs = 0.5
    for _ in range(3):
        vgs = table.vgs_for_gm_id(gm_id, finger_um, l_um, vgs, vsb)
    return vgs


def size(choice: Choice, gm1: float, nmos, pmos, vdd: float, vref: float) -> tuple:
    """The op-amp's MOS devices at the sizing corner and the unit NMOS finger current that the bias must
    deliver, for an input-pair transconductance gm1."""
    pair_current = gm1 / choice.pair_gm_id

    # input pair, its source near VREF less one VGS
    vsb = max(vref - 0.35, 0.0)
    for _ in range(3):
        vgs = nmos.vgs_for_gm_id(choice.pair_gm_id, 1.0, choice.pair_l_um, 0.5, vsb)
        vsb = max(vref - vgs, 0.0)
    width = pair_current / nmos.at("id_w", w_um=1.0, l_um=choice.pair_l_um, vgs=vgs, vds=0.5, vsb=vsb)
    finger, count = fingers(width, PAIR_FINGER_MIN_UM, even=True)
    pair = [Mos("M1", "nmos", "input pair", "N1", "INN", "TAIL", "VSS", finger, choice.pair_l_um, count),
            Mos("M2", "nmos", "input pair", "N2", "INP", "TAIL", "VSS", finger, choice.pair_l_um, count)]

    # pmos mirror at a low gm/ID, for its flicker noise
    vsg = diode_gm_id(pmos, choice.mirror_gm_id, 1.0, choice.mirror_l_um)
    width = pair_current / pmos.at("id_w", w_um=1.0, l_um=choice.mirror_l_um, vgs=vsg, vds=vsg, vsb=0.0)
    finger, count = fingers(width)
    mirror = [Mos("M3", "pmos", "mirror load", "N1", "N1", "VDD", "VDD", finger, choice.mirror_l_um, count),
              Mos("M4", "pmos", "mirror load", "N2", "N1", "VDD", "VDD", finger, choice.mirror_l_um, count)]

    # nmos unit finger shared by the tail, the output sink and the bias diode
    sink_vgs = diode_gm_id(nmos, choice.sink_gm_id, 1.0, choice.sink_l_um)
    unit_width = 2 * pair_current / nmos.at("id_w", w_um=1.0, l_um=choice.sink_l_um, vgs=sink_vgs, vds=sink_vgs,
                                             vsb=0.0)
    unit_finger, tail_count = fingers(unit_width)
    if tail_count < 2:
        tail_count = 2
    unit_current = 2 * pair_current / tail_count
    out_count = max(1, round(choice.out_ratio * pair_current / unit_current))
    out_current = out_count * unit_current

    # second stage at the mirror's VSG, so that N2 sits where N1 does
    density = pmos.at("id_w", w_um=1.0, l_um=choice.second_l_um, vgs=vsg, vds=vdd - vref, vsb=0.0)
    second_finger, second_count = fingers(out_current / density)

    rest = [Mos("M5", "nmos", "tail source", "TAIL", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um,
                tail_count),
            Mos("M6", "pmos", "second stage", "OUT", "N2", "VDD", "VDD", second_finger, choice.second_l_um,
                second_count),
            Mos("M7", "nmos", "output sink", "OUT", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um,
                out_count)]
    unit = Mos("unit", "nmos", "bias unit", "NBIAS", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um, 1)
    return pair + mirror + rest, unit, unit_current


def solve(nmos, pmos, parts: dict, nbias: float, vdd: float, vref: float) -> dict:
    """Node voltages and device biases with OUT and IN at VREF, as the feedback holds them at DC."""
    pair, diode, other, tail, second, sink = (parts[name] for name in ("M1", "M3", "M4", "M5", "M6", "M7"))

    # tail, pair and mirror settle together
    tail_v = 0.1
    for _ in range(4):
        tail_current = devices.current(nmos, tail, nbias, tail_v)
        half = tail_current / 2
        n1 = vdd - devices.vgs_for(pmos, diode, half)
        if n1 <= 0.0:
            raise DesignError(f"M3: N1 at {n1:.3f} V leaves the input pair no drain voltage")
        tail_v = devices.root(lambda v: devices.current(nmos, pair, vref - v, n1 - v, v) - half, 0.0,
                              min(vref, n1), tolerance=1e-6)

    # second stage carries what the sink draws
    out_current = devices.current(nmos, sink, nbias, vref)
    n2 = vdd - devices.vgs_for(pmos, second, out_current, vds=vdd - vref)
    other_current = devices.current(pmos, other, vdd - n1, vdd - n2)
    gm1 = devices.quantity(nmos, pair, "gm", vref - tail_v, n1 - tail_v, tail_v)
    nodes = dict(TAIL=tail_v, N1=n1, N2=n2, OUT=vref, NC=n2)
    biases = {
        "M1": (vref - tail_v, n1 - tail_v, tail_v), "M2": (vref - tail_v, n2 - tail_v, tail_v),
        "M3": (vdd - n1, vdd - n1, 0.0), "M4": (vdd - n1, vdd - n2, 0.0), "M5": (nbias, tail_v, 0.0),
        "M6": (vdd - n2, vdd - vref, 0.0), "M7": (nbias, vref, 0.0),
    }
    # M4 and M2 disagree by the mirror's error; the loop closes it with an input offset
    offset = (other_current - half) / gm1
    return dict(nodes=nodes, biases=biases, tail_current=tail_current, out_current=out_current,
                systematic_offset=offset)


def saturation(table_of, parts: dict, biases: dict) -> list:
    """Devices whose VDS sits below VDSS plus a margin."""
    short = []
    for name, (vgs, vds, vsb) in biases.items():
        mos = parts[name]
        if mos.g == mos.d:
            continue
        vdss = devices.quantity(table_of[mos.device], mos, "vdss", vgs, vds, vsb)
        if vds < vdss + SATURATION_MARGIN_V:
            short.append(f"{name} VDS {vds:.3f} V under VDSS {vdss:.3f} V + {SATURATION_MARGIN_V} V")
    return short


def compensation(cc_f: float, gm6: float, factor: float, passives, corner: str, node: str = "N2") -> list:
    """Cc from node (N2 unless given) to OUT through a nulling rppd of factor/gm6; the top plate on the
    resistor side, so the bottom plate's capacitance to substrate sits on OUT, which the output stage drives."""
    side = round(passives.cmim_side_um(corner, cc_f), 2)
    resistor = bias.resistor("RZ", "nulling resistor", node, "NC", factor / gm6, passives, corner)
    return [resistor, Capacitor("CC", "compensation", "NC", "OUT", side, side)]


@dataclass(frozen=True)
class Complementary:
    """The free choices of the op-amp with NMOS and PMOS input pairs; the rest follows from the tables."""
    cc_f: float
    nmos_pair_gm_id: float
    pmos_pair_gm_id: float
    pair_l_um: float
    mirror_gm_id: float
    mirror_l_um: float
    nmos_mirror_l_um: float
    nmos_cascode_l_um: float
    second_gm_id: float
    out_ratio: float
    sink_gm_id: float
    sink_l_um: float


def density(table, gm_id: float, l_um: float, vds: float, vsb: float = 0.0) -> float:
    """Current per um of a 1 um finger at gm_id."""
    vgs = table.vgs_for_gm_id(gm_id, 1.0, l_um, vds, vsb)
    return table.at("id_w", w_um=1.0, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb)


def tail_of(choice: Complementary, gm1: float) -> float:
    """Each pair's tail current, equal for both, that sums the pairs' transconductance to gm1."""
    return 2 * gm1 / (choice.nmos_pair_gm_id + choice.pmos_pair_gm_id)


def size_complementary(choice: Complementary, gm1: float, nmos, pmos, vdd: float, vref: float) -> tuple:
    """The NMOS devices of the op-amp with a complementary input pair, and the unit NMOS finger current that
    the bias must deliver, for a summed input transconductance gm1. Each pair's drains meet a diode of the
    other type, and two mirror copies cross over, so that the summing node N2 gets the difference of both
    pairs' currents whatever the common mode. The second stage is a PMOS, so N2 rests a source-gate drop
    below VDD. The copies whose drains sit on a node of the other rail are cascoded, so that a supply ripple
    moves no copy's drain-source voltage, and the NMOS copy into N2 with them, because the NMOS devices'
    output resistance is poor. The PMOS tail follows the bias."""
    tail_current = tail_of(choice, gm1)
    half = tail_current / 2

    # input pairs, each at half its tail; the NMOS pair low for headroom at the top of the swing, the PMOS
    # pair high so that its tail keeps its VDSS at VREF
    vsb = max(vref - 0.35, 0.0)
    finger, count = fingers(half / density(nmos, choice.nmos_pair_gm_id, choice.pair_l_um, 0.4, vsb),
                            PAIR_FINGER_MIN_UM)
    pairs = [Mos("M1", "nmos", "NMOS input pair", "NA", "INP", "TAILN", "VSS", finger, choice.pair_l_um, count),
             Mos("M2", "nmos", "NMOS input pair", "NP", "INN", "TAILN", "VSS", finger, choice.pair_l_um, count)]
    finger, count = fingers(half / density(pmos, choice.pmos_pair_gm_id, choice.pair_l_um, 0.4, vsb),
                            PAIR_FINGER_MIN_UM)
    pairs += [Mos("M3", "pmos", "PMOS input pair", "NB", "INP", "TAILP", "VDD", finger, choice.pair_l_um, count),
              Mos("M4", "pmos", "PMOS input pair", "NQ", "INN", "TAILP", "VDD", finger, choice.pair_l_um, count)]

    # diodes at half the tail, the summing diodes NP and NQ twice that, each copied one to one
    vsg = diode_gm_id(pmos, choice.mirror_gm_id, 1.0, choice.mirror_l_um)
    finger, count = fingers(half / pmos.at("id_w", w_um=1.0, l_um=choice.mirror_l_um, vgs=vsg, vds=vsg, vsb=0.0))
    mirrors = [Mos("M7", "pmos", "diode of NA", "NA", "NA", "VDD", "VDD", finger, choice.mirror_l_um, count),
               Mos("M8", "pmos", "summing diode", "NP", "NP", "VDD", "VDD", finger, choice.mirror_l_um, 2 * count),
               Mos("M9", "pmos", "copy of NA into NQ", "NQC", "NA", "VDD", "VDD", finger, choice.mirror_l_um, count),
               Mos("M10", "pmos", "copy of NP into N2", "N2", "NP", "VDD", "VDD", finger, choice.mirror_l_um,
                   2 * count),
               Mos("M18", "pmos", "cascode of M9", "NQ", "PCAS", "NQC", "VDD", finger, choice.mirror_l_um, count)]
    summing = mirrors[1]
    # the NMOS mirrors may be longer, because M14 alone loads N2
    length = choice.nmos_mirror_l_um
    vgs = diode_gm_id(nmos, choice.mirror_gm_id, 1.0, length)
    finger, count = fingers(half / nmos.at("id_w", w_um=1.0, l_um=length, vgs=vgs, vds=vgs, vsb=0.0))
    mirrors += [Mos("M11", "nmos", "diode of NB", "NB", "NB", "VSS", "VSS", finger, length, count),
                Mos("M12", "nmos", "summing diode", "NQ", "NQ", "VSS", "VSS", finger, length, 2 * count),
                Mos("M13", "nmos", "copy of NB into NP", "NPC", "NB", "VSS", "VSS", finger, length, count),
                Mos("M14", "nmos", "copy of NQ into N2", "N2C", "NQ", "VSS", "VSS", finger, length, 2 * count),
                Mos("M17", "nmos", "cascode of M14", "N2", "NCAS", "N2C", "VSS", finger, choice.nmos_cascode_l_um,
                    2 * count),
                Mos("M19", "nmos", "cascode of M13", "NP", "NCAS", "NPC", "VSS", finger, choice.nmos_cascode_l_um,
                    count)]

    # nmos unit finger shared by the tail and the bias diode
    sink_vgs = diode_gm_id(nmos, choice.sink_gm_id, 1.0, choice.sink_l_um)
    unit_width = tail_current / nmos.at("id_w", w_um=1.0, l_um=choice.sink_l_um, vgs=sink_vgs, vds=sink_vgs, vsb=0.0)
    unit_finger, tail_count = fingers(unit_width)
    tail_count = max(tail_count, 2)
    unit_current = tail_current / tail_count

    # second stage at its own gm/ID, lower than the mirrors', so that its gate-drain capacitance, which
    # bypasses Cc, stays small; its sink in unit fingers
    out_current = choice.out_ratio * tail_current
    out_finger, out_count = fingers(out_current / density(pmos, choice.second_gm_id, summing.l_um, vdd - vref))
    rest = [Mos("M5", "nmos", "NMOS tail", "TAILN", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um, tail_count),
            Mos("M15", "pmos", "second stage", "OUT", "N2", "VDD", "VDD", out_finger, summing.l_um, out_count),
            Mos("M16", "nmos", "output sink", "OUT", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um,
                max(1, round(out_current / unit_current)))]
    unit = Mos("unit", "nmos", "bias unit", "NBIAS", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um, 1)
    return pairs + mirrors + rest, unit, unit_current


def sources_complementary(diode: Mos, per_finger: float, tail_current: float) -> list:
    """The PMOS tail in whole fingers of the reference's PMOS diode, per_finger amperes each."""
    return [Mos("M6", "pmos", "PMOS tail", "TAILP", "PBIAS", "VDD", "VDD", diode.finger_w_um, diode.l_um,
                max(1, round(tail_current / per_finger)))]


def cascode_references(parts: dict, unit: Mos, unit_current: float, pmos_unit: Mos, per_finger: float,
                       half: float) -> list:
    """The cascodes' gate voltages, each from two diodes in series that copy a mirror diode and its cascode
    at about half a tail: PCAS two source-gate drops below VDD, NCAS two gate-source drops above VSS. Each
    copy then sits at the drain voltage of the diode that it copies."""
    p = parts
    sinks = max(1, round(half / unit_current))
    sources = max(1, round(half / per_finger))
    return [
        Mos("MB5", "pmos", "PCAS stack diode", "PS", "PS", "VDD", "VDD", p["M7"].finger_w_um, p["M7"].l_um,
            p["M7"].ng),
        Mos("MB6", "pmos", "PCAS stack cascode", "PCAS", "PCAS", "PS", "VDD", p["M18"].finger_w_um, p["M18"].l_um,
            p["M18"].ng),
        Mos("MB7", "nmos", "PCAS sink", "PCAS", "NBIAS", "VSS", "VSS", unit.finger_w_um, unit.l_um, sinks),
        Mos("MB8", "nmos", "NCAS stack diode", "NS", "NS", "VSS", "VSS", p["M11"].finger_w_um, p["M11"].l_um,
            p["M11"].ng),
        Mos("MB9", "nmos", "NCAS stack cascode", "NCAS", "NCAS", "NS", "VSS", p["M19"].finger_w_um, p["M19"].l_um,
            p["M19"].ng),
        Mos("MB10", "pmos", "NCAS source", "NCAS", "PBIAS", "VDD", "VDD", pmos_unit.finger_w_um, pmos_unit.l_um,
            sources),
    ]


def solve_cascode_references(nmos, pmos, parts: dict, nbias: float, pbias: float, vdd: float) -> dict:
    """PCAS and NCAS with their stacks' currents; each sink or source is settled with its drain voltage."""
    p = parts

    pcas, ncas = vdd / 2, vdd / 2
    for _ in range(4):
        sunk = devices.current(nmos, p["MB7"], nbias, pcas)
        ps = vdd - devices.vgs_for(pmos, p["MB5"], sunk)
        pcas = ps - devices.vgs_for(pmos, p["MB6"], sunk, vsb=vdd - ps)
        sourced = devices.current(pmos, p["MB10"], vdd - pbias, vdd - ncas)
        ns = devices.vgs_for(nmos, p["MB8"], sourced)
        ncas = ns + devices.vgs_for(nmos, p["MB9"], sourced, vsb=ns)
    return dict(PS=ps, PCAS=pcas, NS=ns, NCAS=ncas)


def solve_complementary(nmos, pmos, parts: dict, nbias: float, pbias: float, vdd: float, vref: float,
                        references: dict) -> dict:
    """Node voltages and device biases with OUT and both inputs at VREF; PMOS biases as magnitudes."""
    p = parts
    pcas, ncas = references["PCAS"], references["NCAS"]

    # nmos pair into its pmos diodes
    tailn = 0.1
    for _ in range(4):
        half_n = devices.current(nmos, p["M5"], nbias, tailn) / 2
        na = vdd - devices.vgs_for(pmos, p["M7"], half_n)
        tailn = devices.root(lambda v: devices.current(nmos, p["M1"], vref - v, na - v, v) - half_n, 0.0,
                             min(vref, na), tolerance=1e-6)

    # pmos pair into its nmos diodes
    tailp = vdd - 0.1
    for _ in range(4):
        half_p = devices.current(pmos, p["M6"], vdd - pbias, vdd - tailp) / 2
        nb = devices.vgs_for(nmos, p["M11"], half_p)
        tailp = devices.root(lambda v: devices.current(pmos, p["M3"], v - vref, v - nb, vdd - v) - half_p,
                             max(vref, nb), vdd, tolerance=1e-6)

    # crossed copies, each settling with its summing diode and its cascode
    np_, nq = vdd - 0.4, 0.4
    npc, nqc = nb, na
    for _ in range(6):
        copy_b = devices.current(nmos, p["M13"], nb, npc)
        npc = ncas - devices.vgs_for(nmos, p["M19"], copy_b, vds=max(np_ - npc, 0.05), vsb=npc)
        np_ = vdd - devices.vgs_for(pmos, p["M8"], half_n + copy_b)
        copy_a = devices.current(pmos, p["M9"], vdd - na, vdd - nqc)
        nqc = pcas + devices.vgs_for(pmos, p["M18"], copy_a, vds=max(nqc - nq, 0.05), vsb=vdd - nqc)
        nq = devices.vgs_for(nmos, p["M12"], half_p + copy_a)

    # output stage carries what its sink takes
    out_current = devices.current(nmos, p["M16"], nbias, vref)
    n2 = vdd - devices.vgs_for(pmos, p["M15"], out_current, vds=vdd - vref)
    pulled = devices.current(pmos, p["M10"], vdd - np_, vdd - n2)
    n2c = nq
    for _ in range(4):
        pushed = devices.current(nmos, p["M14"], nq, n2c)
        n2c = ncas - devices.vgs_for(nmos, p["M17"], pushed, vds=max(n2 - n2c, 0.05), vsb=n2c)
    gm1 = (devices.quantity(nmos, p["M1"], "gm", vref - tailn, na - tailn, tailn)
           + devices.quantity(pmos, p["M3"], "gm", tailp - vref, tailp - nb, vdd - tailp))
    nodes = dict(TAILN=tailn, TAILP=tailp, NA=na, NB=nb, NP=np_, NQ=nq, N2=n2, NC=n2, OUT=vref, NPC=npc, NQC=nqc,
                 N2C=n2c)
    biases = {
        "M1": (vref - tailn, na - tailn, tailn), "M2": (vref - tailn, np_ - tailn, tailn),
        "M3": (tailp - vref, tailp - nb, vdd - tailp), "M4": (tailp - vref, tailp - nq, vdd - tailp),
        "M5": (nbias, tailn, 0.0), "M6": (vdd - pbias, vdd - tailp, 0.0),
        "M7": (vdd - na, vdd - na, 0.0), "M8": (vdd - np_, vdd - np_, 0.0), "M9": (vdd - na, vdd - nqc, 0.0),
        "M10": (vdd - np_, vdd - n2, 0.0), "M11": (nb, nb, 0.0), "M12": (nq, nq, 0.0), "M13": (nb, npc, 0.0),
        "M14": (nq, n2c, 0.0), "M15": (vdd - n2, vdd - vref, 0.0), "M16": (nbias, vref, 0.0),
        "M17": (ncas - n2c, n2 - n2c, n2c), "M18": (nqc - pcas, nqc - nq, vdd - nqc),
        "M19": (ncas - npc, np_ - npc, npc),
    }
    # the copies into N2 disagree by their drain voltages; the loop closes it with an input offset
    return dict(nodes=nodes, biases=biases, out_current=out_current, gm1=gm1, systematic_offset=(pulled - pushed) / gm1)


def swing_ends(nmos, pmos, parts: dict, nbias: float, pbias: float, vdd: float, top: float, bottom: float) -> dict:
    """Biases of each input pair and its tail with both inputs at one end of the swing: the NMOS side at the
    top, the PMOS side at the bottom. The summing diodes are taken with both pairs' half currents, which
    puts NP and NQ no nearer their rails than in the circuit."""
    p = parts

    # nmos pair at the top
    tailn = 0.1
    for _ in range(4):
        half_n = devices.current(nmos, p["M5"], nbias, tailn) / 2
        na = vdd - devices.vgs_for(pmos, p["M7"], half_n)
        tailn = devices.root(lambda v: devices.current(nmos, p["M1"], top - v, na - v, v) - half_n, 0.0,
                             min(top, na, nmos.axes["vsb"][-1]), tolerance=1e-6)

    # pmos pair at the bottom
    tailp = vdd - 0.1
    for _ in range(4):
        half_p = devices.current(pmos, p["M6"], vdd - pbias, vdd - tailp) / 2
        nb = devices.vgs_for(nmos, p["M11"], half_p)
        tailp = devices.root(lambda v: devices.current(pmos, p["M3"], v - bottom, v - nb, vdd - v) - half_p,
                             max(bottom, nb, vdd - pmos.axes["vsb"][-1]), vdd, tolerance=1e-6)

    np_ = vdd - devices.vgs_for(pmos, p["M8"], half_n + half_p)
    nq = devices.vgs_for(nmos, p["M12"], half_n + half_p)
    return {"M1": (top - tailn, na - tailn, tailn), "M2": (top - tailn, np_ - tailn, tailn), "M5": (nbias, tailn, 0.0),
            "M3": (tailp - bottom, tailp - nb, vdd - tailp), "M4": (tailp - bottom, tailp - nq, vdd - tailp),
            "M6": (vdd - pbias, vdd - tailp, 0.0)}


def cascode_headroom(nmos, parts: dict, biases: dict, n2: float, ncas: float) -> list:
    """M14 and its cascode M17 short of VDSS with N2 at n2, each at its current at rest."""
    p = parts
    current = devices.current(nmos, p["M14"], *biases["M14"])
    n2c = biases["M14"][1]
    for _ in range(4):
        n2c = ncas - devices.vgs_for(nmos, p["M17"], current, vds=max(n2 - n2c, 0.01), vsb=n2c)
    ends = {"M14": (biases["M14"][0], n2c, 0.0), "M17": (ncas - n2c, n2 - n2c, n2c)}
    return saturation({"nmos": nmos}, {name: p[name] for name in ends}, ends)
