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

