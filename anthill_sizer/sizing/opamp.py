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


def compensation(cc_f: float, gm6: float, factor: float, passives, corner: str) -> list:
    """Cc from N2 to OUT through a nulling rppd of factor/gm6; the top plate on the resistor side, so the
    bottom plate's capacitance to substrate sits on OUT, which the output stage drives."""
    side = round(passives.cmim_side_um(corner, cc_f), 2)
    resistor = bias.resistor("RZ", "nulling resistor", "N2", "NC", factor / gm6, passives, corner)
    return [resistor, Capacitor("CC", "compensation", "NC", "OUT", side, side)]



@dataclass(frozen=True)
class Complementary:
    """The free choices of the op-amp with NMOS and PMOS input pairs; the rest follows from the tables."""
    cc_f: float
    pair_gm_id: float
    pair_l_um: float
    mirror_gm_id: float
    mirror_l_um: float
    out_ratio: float
    sink_gm_id: float
    sink_l_um: float


def density(table, gm_id: float, l_um: float, vds: float, vsb: float = 0.0) -> float:
    """Current per um of a 1 um finger at gm_id."""
    vgs = table.vgs_for_gm_id(gm_id, 1.0, l_um, vds, vsb)
    return table.at("id_w", w_um=1.0, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb)


def size_complementary(choice: Complementary, gm1: float, nmos, pmos, vdd: float, vref: float) -> tuple:
    """The NMOS devices of the op-amp with a complementary input pair, and the unit NMOS finger current that
    the bias must deliver, for a summed input transconductance gm1. Each pair's drains meet a diode of the
    other type, and two mirror copies cross over, so that the summing node N2 gets the difference of both
    pairs' currents whatever the common mode. The PMOS tail and the output source follow the bias."""
    tail_current = gm1 / choice.pair_gm_id
    half = tail_current / 2

    # input pairs, each at half its tail
    vsb = max(vref - 0.35, 0.0)
    finger, count = fingers(half / density(nmos, choice.pair_gm_id, choice.pair_l_um, 0.4, vsb), PAIR_FINGER_MIN_UM)
    pairs = [Mos("M1", "nmos", "NMOS input pair", "NA", "INP", "TAILN", "VSS", finger, choice.pair_l_um, count),
             Mos("M2", "nmos", "NMOS input pair", "NP", "INN", "TAILN", "VSS", finger, choice.pair_l_um, count)]
    finger, count = fingers(half / density(pmos, choice.pair_gm_id, choice.pair_l_um, 0.4, vsb), PAIR_FINGER_MIN_UM)
    pairs += [Mos("M3", "pmos", "PMOS input pair", "NB", "INP", "TAILP", "VDD", finger, choice.pair_l_um, count),
              Mos("M4", "pmos", "PMOS input pair", "NQ", "INN", "TAILP", "VDD", finger, choice.pair_l_um, count)]

    # diodes at half the tail, the summing diodes NP and NQ twice that, each copied one to one
    vsg = diode_gm_id(pmos, choice.mirror_gm_id, 1.0, choice.mirror_l_um)
    finger, count = fingers(half / pmos.at("id_w", w_um=1.0, l_um=choice.mirror_l_um, vgs=vsg, vds=vsg, vsb=0.0))
    mirrors = [Mos("M7", "pmos", "diode of NA", "NA", "NA", "VDD", "VDD", finger, choice.mirror_l_um, count),
               Mos("M8", "pmos", "summing diode", "NP", "NP", "VDD", "VDD", finger, choice.mirror_l_um, 2 * count),
               Mos("M9", "pmos", "copy of NA into NQ", "NQ", "NA", "VDD", "VDD", finger, choice.mirror_l_um, count),
               Mos("M10", "pmos", "copy of NP into N2", "N2", "NP", "VDD", "VDD", finger, choice.mirror_l_um,
                   2 * count)]
    vgs = diode_gm_id(nmos, choice.mirror_gm_id, 1.0, choice.mirror_l_um)
    finger, count = fingers(half / nmos.at("id_w", w_um=1.0, l_um=choice.mirror_l_um, vgs=vgs, vds=vgs, vsb=0.0))
    mirrors += [Mos("M11", "nmos", "diode of NB", "NB", "NB", "VSS", "VSS", finger, choice.mirror_l_um, count),
                Mos("M12", "nmos", "summing diode", "NQ", "NQ", "VSS", "VSS", finger, choice.mirror_l_um, 2 * count),
                Mos("M13", "nmos", "copy of NB into NP", "NP", "NB", "VSS", "VSS", finger, choice.mirror_l_um, count),
                Mos("M14", "nmos", "copy of NQ into N2", "N2", "NQ", "VSS", "VSS", finger, choice.mirror_l_um,
                    2 * count)]

    # nmos unit finger shared by the tail and the bias diode
    sink_vgs = diode_gm_id(nmos, choice.sink_gm_id, 1.0, choice.sink_l_um)
    unit_width = tail_current / nmos.at("id_w", w_um=1.0, l_um=choice.sink_l_um, vgs=sink_vgs, vds=sink_vgs, vsb=0.0)
    unit_finger, tail_count = fingers(unit_width)
    tail_count = max(tail_count, 2)
    unit_current = tail_current / tail_count

    # output device at the summing diode's density, so that N2 rests where NQ does
    out_count = max(1, round(choice.out_ratio * 2 * count))
    summing = mirrors[5]
    rest = [Mos("M5", "nmos", "NMOS tail", "TAILN", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um, tail_count),
            Mos("M15", "nmos", "second stage", "OUT", "N2", "VSS", "VSS", summing.finger_w_um, summing.l_um,
                out_count)]
    unit = Mos("unit", "nmos", "bias unit", "NBIAS", "NBIAS", "VSS", "VSS", unit_finger, choice.sink_l_um, 1)
    return pairs + mirrors + rest, unit, unit_current


def sources_complementary(diode: Mos, per_finger: float, tail_current: float, out_current: float) -> list:
    """The PMOS tail and output source in whole fingers of the reference's PMOS diode, per_finger amperes each."""
    return [Mos("M6", "pmos", "PMOS tail", "TAILP", "PBIAS", "VDD", "VDD", diode.finger_w_um, diode.l_um,
                max(1, round(tail_current / per_finger))),
            Mos("M16", "pmos", "output source", "OUT", "PBIAS", "VDD", "VDD", diode.finger_w_um, diode.l_um,
                max(1, round(out_current / per_finger)))]


def solve_complementary(nmos, pmos, parts: dict, nbias: float, pbias: float, vdd: float, vref: float) -> dict:
    """Node voltages and device biases with OUT and both inputs at VREF; PMOS biases as magnitudes."""
    p = parts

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

    # crossed copies, each settling with its summing diode
    np_, nq = vdd - 0.4, 0.4
    for _ in range(4):
        copy_b = devices.current(nmos, p["M13"], nb, np_)
        np_ = vdd - devices.vgs_for(pmos, p["M8"], half_n + copy_b)
        copy_a = devices.current(pmos, p["M9"], vdd - na, vdd - nq)
        nq = devices.vgs_for(nmos, p["M12"], half_p + copy_a)

    # output stage carries what its source gives
    out_current = devices.current(pmos, p["M16"], vdd - pbias, vdd - vref)
    n2 = devices.vgs_for(nmos, p["M15"], out_current, vds=vref)
    pulled = devices.current(pmos, p["M10"], vdd - np_, vdd - n2)
    pushed = devices.current(nmos, p["M14"], nq, n2)
    gm1 = (devices.quantity(nmos, p["M1"], "gm", vref - tailn, na - tailn, tailn)
           + devices.quantity(pmos, p["M3"], "gm", tailp - vref, tailp - nb, vdd - tailp))
    nodes = dict(TAILN=tailn, TAILP=tailp, NA=na, NB=nb, NP=np_, NQ=nq, N2=n2, NC=n2, OUT=vref)
    biases = {
        "M1": (vref - tailn, na - tailn, tailn), "M2": (vref - tailn, np_ - tailn, tailn),
        "M3": (tailp - vref, tailp - nb, vdd - tailp), "M4": (tailp - vref, tailp - nq, vdd - tailp),
        "M5": (nbias, tailn, 0.0), "M6": (vdd - pbias, vdd - tailp, 0.0),
        "M7": (vdd - na, vdd - na, 0.0), "M8": (vdd - np_, vdd - np_, 0.0), "M9": (vdd - na, vdd - nq, 0.0),
        "M10": (vdd - np_, vdd - n2, 0.0), "M11": (nb, nb, 0.0), "M12": (nq, nq, 0.0), "M13": (nb, np_, 0.0),
        "M14": (nq, n2, 0.0), "M15": (n2, vref, 0.0), "M16": (vdd - pbias, vdd - vref, 0.0),
    }
    # the copies into N2 disagree by their drain voltages; the loop closes it with an input offset
    return dict(nodes=nodes, biases=biases, out_current=out_current, gm1=gm1, systematic_offset=(pulled - pushed) / gm1)
