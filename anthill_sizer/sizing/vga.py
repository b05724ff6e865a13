import collections
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from anthill_sizer import passives, tables
from anthill_sizer.sizing import bias, devices, network, opamp, tia
from anthill_sizer.sizing.devices import DesignError, Mos, Resistor
from anthill_sizer.sizing.tia import SizingError, inside, meets, rounded

PORTS = ("VDD", "VSS", "VREF", "IN", "OUT", "FB", "S0", "S1", "S2", "S3")
CODES = (0, 1, 2, 3)
TAPS = ("FB", "T1", "T2", "T3")
CELLS = {
    "vga_opamp": ("xopamp", "two-stage Miller op-amp with NMOS and PMOS input pairs",
                  {"VDD": "VDD", "VSS": "VSS", "INP": "IN", "INN": "INN", "OUT": "OUT", "NBIAS": "NBIAS",
                   "PBIAS": "PBIAS", "PCAS": "PCAS", "NCAS": "NCAS"}),
    "vga_bias": ("xbias", "constant-gm reference with start-up and the cascodes' gate voltages",
                 {"VDD": "VDD", "VSS": "VSS", "NBIAS": "NBIAS", "PBIAS": "PBIAS", "PCAS": "PCAS", "NCAS": "NCAS"}),
    "vga_ladder": ("xladder", "gain ladder of eight equal rppd units from FB to VREF",
                   {"FB": "FB", "T1": "T1", "T2": "T2", "T3": "T3", "VREF": "VREF", "VSS": "VSS"}),
    "vga_switches": ("xswitches", "one transmission gate from each tap to INN, each with its inverter",
                     {"VDD": "VDD", "VSS": "VSS", "S0": "S0", "S1": "S1", "S2": "S2", "S3": "S3", "FB": "FB",
                      "T1": "T1", "T2": "T2", "T3": "T3", "INN": "INN"}),
}
OPAMP = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16",
         "M17", "M18", "M19")
LADDER = tuple(f"RL{index}" for index in range(1, 9))
SWITCHES = tuple(name for code in CODES for name in (f"MT{code}N", f"MT{code}P", f"MI{code}N", f"MI{code}P"))
MEMBERS = {"vga_opamp": OPAMP + ("RZ", "CC"),
           "vga_bias": ("MB1", "MB2", "MB3", "MB4", "RB", "MS1", "MS2", "MS3", "MB5", "MB6", "MB7", "MB8", "MB9",
                        "MB10"),
           "vga_ladder": LADDER,
           "vga_switches": SWITCHES}
SUPPLY = ("M6", "M7", "M8", "M9", "M10", "M15", "MB3", "MB4", "MS1", "MB5", "MB10")
# The NMOS tail is left out, because at VREF on 1.08 V it sits near its VDSS, and its current reaches N2 only
# through the pairs' common mode. The PMOS tail must stay saturated, or its current would follow VDD.
SATURATED = ("M1", "M2", "M3", "M4", "M6", "M9", "M10", "M13", "M14", "M15", "M16", "M17", "M18", "M19", "MB7",
             "MB10")

# row: the figure the sizer predicts
FIGURES = {"supply_current": "idd_ua", "gain_0db": "g0_db", "gain_6db": "g1_db", "gain_12db": "g2_db",
           "gain_18db": "g3_db", "gain_step_error": "step_err_db", "bandwidth_18db": "bw3_mhz",
           "supply_ripple": "ripple_100k_db", "phase_margin_code0": "pm_c0_deg", "phase_margin_code1": "pm_c1_deg",
           "phase_margin_code2": "pm_c2_deg", "phase_margin_code3": "pm_c3_deg"}
IDEAL_STEP_DB = 20 * math.log10(2)
# the stretch rows that the search holds, every one it predicts
HELD_STRETCH = ("supply_current", "bandwidth_18db", "gain_0db", "gain_6db", "gain_12db", "gain_18db",
                "supply_ripple", "gain_step_error")

SINK_HEADROOM = 2.0
# Cc returns to the source of N2's NMOS cascode rather than to N2. Tied to N2 it would hold the PMOS second
# stage's gate to its drain above the dominant pole, so that OUT followed VDD.
COMPENSATED = "N2C"

# the candidate grid, walked in the order of estimated supply current
# Cc in parts of the load; gm1 is the pair sum that puts GBW at the bandwidth row's need times a factor
CC_LOAD = (0.75, 1.0)
NMOS_PAIR_GM_ID = (16.0, 20.0)
PMOS_PAIR_GM_ID = (24.0,)
PAIR_L_UM = (0.5,)
MIRROR = ((22.0, 0.5),)
NMOS_MIRROR_L_UM = (4.0,)
# The NMOS cascodes are long, because the drain of the one into N2 follows VDD, and a short NMOS passes a
# supply ripple into N2 through its output conductance.
NMOS_CASCODE_L_UM = (3.0, 2.0)
SECOND_GM_ID = (8.0, 12.0)
OUT_RATIO = (3.0, 4.0, 6.0)
GBW_FACTOR = (1.3, 1.45)
SINK = ((14.0, 4.0),)
# RZ in parts of 1/gm15; a small RZ suits Cc returned to the cascode's source
RZ_FACTOR = (0.2, 0.35, 0.5, 0.1)
# the PMOS unit of the reference at a higher gm/ID than the TIA's, so that the PMOS tail keeps its drain
# voltage near the top of the swing
PMOS_GM_ID = 20.0

# a transmission gate of two 2 um fingers at the shortest L, and inverters of one finger
SWITCH_FINGER_UM, SWITCH_L_UM, SWITCH_FINGERS = 2.0, 0.13, 2
INVERTER_N_UM, INVERTER_P_UM, INVERTER_L_UM = 0.5, 1.0, 0.13

GAIN_HZ = 1e4
BANDWIDTH_HZ = np.logspace(4, 9, 5 * 20 + 1)
LOOP_HZ = np.logspace(0, 10, 10 * 10 + 1)
RIPPLE_HZ = 1e5
LOOP_PHASE_AT_1HZ_DEG = 10.0
# Above the crossover, wherever the phase margin falls under 45 deg, the loop gain must stay 10 dB below
# unity. The phase margin alone missed a loop at ff and -40 C with wcs passives whose gain rose through
# unity again near 30 MHz.
GAIN_MARGIN_DB = 10.0
GAIN_MARGIN_PHASE_DEG = 45.0


@dataclass
class Design:
    choice: opamp.Complementary
    gm1: float
    parts: dict
    rz_factor: float = None
    figures: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)


def cell_of(name: str) -> str:
    return next(cell for cell, members in MEMBERS.items() if name in members)


def flat(name: str, net: str) -> str:
    """A cell's net as the top cell names it."""
    return CELLS[cell_of(name)][2].get(net, net)


def ladder(unit_ohm: float, table, corner: str) -> list:
    """Eight equal rppd units from FB down to VREF: four to T1, two to T2, one to T3 and one to VREF, so that
    the taps sit at one half, one quarter and one eighth of V(FB) about VREF at every corner."""
    nets = ("FB", "L1", "L2", "L3", "T1", "L5", "T2", "T3", "VREF")
    unit = bias.resistor("RL1", "ladder unit", "FB", "L1", unit_ohm, table, corner)
    return [Resistor(name, "ladder unit", nets[index], nets[index + 1], "VSS", unit.w_um, unit.l_um, unit.b)
            for index, name in enumerate(LADDER)]


def switches() -> list:
    found = []
    for code, tap in zip(CODES, TAPS):
        select, inverted = f"S{code}", f"SB{code}"
        found += [
            Mos(f"MT{code}N", "nmos", f"switch of {tap}", "INN", select, tap, "VSS", SWITCH_FINGER_UM, SWITCH_L_UM,
                SWITCH_FINGERS),
            Mos(f"MT{code}P", "pmos", f"switch of {tap}", "INN", inverted, tap, "VDD", SWITCH_FINGER_UM, SWITCH_L_UM,
                SWITCH_FINGERS),
            Mos(f"MI{code}N", "nmos", f"inverter of {select}", inverted, select, "VSS", "VSS", INVERTER_N_UM,
                INVERTER_L_UM, 1),
            Mos(f"MI{code}P", "pmos", f"inverter of {select}", inverted, select, "VDD", "VDD", INVERTER_P_UM,
                INVERTER_L_UM, 1),
        ]
    return found


def build(choice: opamp.Complementary, gm1: float, sizing, table, vref: float, unit_ohm: float) -> dict:
    """Every device but RZ and CC, sized at the first corner."""
    core, unit, unit_current = opamp.size_complementary(choice, gm1, sizing.nmos, sizing.pmos, sizing.vdd, vref)
    parts = {part.name: part for part in core}
    for part in bias.size(sizing.nmos, sizing.pmos, unit, unit_current, sizing.vdd, table, sizing.name,
                          pmos_gm_id=PMOS_GM_ID):
        parts[part.name] = part
    diode = parts["MB4"]
    per_finger = unit_current * unit.ng / diode.ng
    tail_current = opamp.tail_of(choice, gm1)
    for part in opamp.sources_complementary(diode, per_finger, tail_current):
        parts[part.name] = part
    for part in opamp.cascode_references(parts, unit, unit_current, diode, per_finger, tail_current / 2):
        parts[part.name] = part
    for part in ladder(unit_ohm, table, sizing.name) + switches():
        parts[part.name] = part
    return parts


def biases_of(parts: dict, corner, vdd: float, vref: float, values: dict) -> tuple:
    reference = bias.solve(corner.nmos, corner.pmos, parts, values["RB"], vdd)
    nbias, pbias, nr, st = reference["nbias"], reference["pbias"], reference["nr"], reference["st"]
    cascodes = opamp.solve_cascode_references(corner.nmos, corner.pmos, parts, nbias, pbias, vdd)
    ps, pcas, ns, ncas = cascodes["PS"], cascodes["PCAS"], cascodes["NS"], cascodes["NCAS"]
    amplifier = opamp.solve_complementary(corner.nmos, corner.pmos, parts, nbias, pbias, vdd, vref, cascodes)
    biases = dict(amplifier["biases"])
    biases.update({
        "MB1": (nbias, nbias, 0.0), "MB2": (nbias - nr, pbias - nr, nr), "MB3": (vdd - pbias, vdd - nbias, 0.0),
        "MB4": (vdd - pbias, vdd - pbias, 0.0), "MS1": (vdd, vdd - st, 0.0), "MS2": (nbias, st, 0.0),
        "MS3": (st, pbias, 0.0),
        "MB5": (vdd - ps, vdd - ps, 0.0), "MB6": (ps - pcas, ps - pcas, vdd - ps), "MB7": (nbias, pcas, 0.0),
        "MB8": (ns, ns, 0.0), "MB9": (ncas - ns, ncas - ns, ns), "MB10": (vdd - pbias, vdd - ncas, 0.0),
    })
    amplifier["nodes"].update(cascodes)
    return biases, reference, amplifier


def switch_biases(code: int, vdd: float, vref: float) -> dict:
    """The gates at the rails, the channels at VREF; an off gate counts as VGS 0, below the tables' grid."""
    found = {}
    for other in CODES:
        on = other == code
        found[f"MT{other}N"] = ((vdd - vref) if on else 0.0, 0.0, vref)
        found[f"MT{other}P"] = (vref if on else 0.0, 0.0, vdd - vref)
    return found


def supply_current(parts: dict, corner, vdd: float, vref: float, values: dict) -> float:
    biases = biases_of(parts, corner, vdd, vref, values)[0]
    return sum(devices.current(corner.table(parts[name].device), parts[name], *biases[name]) for name in SUPPLY)


def operating_point(parts: dict, corner, vdd: float, vref: float, values: dict, swing: float = None) -> dict:
    biases, reference, amplifier = biases_of(parts, corner, vdd, vref, values)
    table_of = {"nmos": corner.nmos, "pmos": corner.pmos}
    short = opamp.saturation(table_of, {name: parts[name] for name in SATURATED},
                             {name: biases[name] for name in SATURATED})
    if swing and not short:
        ends = opamp.swing_ends(corner.nmos, corner.pmos, parts, reference["nbias"], reference["pbias"], vdd,
                                vref + swing, vref - swing)
        short = [f"at {vref + swing:.3f} V / {vref - swing:.3f} V, {said}"
                 for said in opamp.saturation(table_of, {name: parts[name] for name in ends}, ends)]

        # the sink alone pulls the ladder's current at the bottom of the swing
        ladder_current = swing / sum(values[name] for name in LADDER)
        sink = devices.current(corner.nmos, parts["M16"], reference["nbias"], vref - swing)
        if sink < SINK_HEADROOM * ladder_current:
            short.append(f"M16 sinks {sink * 1e6:.3g} uA at {vref - swing:.3f} V, under {SINK_HEADROOM} times the "
                         f"ladder's {ladder_current * 1e6:.3g} uA")

        # at the top M15 sources the sink's current and the ladder's with little drain voltage, which pulls
        # N2 down onto the NMOS cascode
        top = vref + swing
        sourced = devices.current(corner.nmos, parts["M16"], reference["nbias"], top) + ladder_current
        n2 = vdd - devices.vgs_for(corner.pmos, parts["M15"], sourced, vds=vdd - top)
        short += [f"at {top:.3f} V, {said}" for said in opamp.cascode_headroom(corner.nmos, parts, biases, n2,
                                                                            amplifier["nodes"]["NCAS"])]
    ops = {name: devices.operating(corner.table(parts[name].device), parts[name], *biases[name]) for name in biases}
    for code in CODES:
        for name, bias_point in switch_biases(code, vdd, vref).items():
            ops[f"{name}@{code}"] = devices.operating(corner.table(parts[name].device), parts[name], *bias_point)
    return dict(ops=ops, supply=sum(ops[name]["id"] for name in SUPPLY), short=short,
                offset=amplifier["systematic_offset"],
                nodes=dict(amplifier["nodes"], NBIAS=reference["nbias"], PBIAS=reference["pbias"],
                           NR=reference["nr"], ST=reference["st"]))


def build_network(parts: dict, values: dict, ops: dict, code: int, load_f: float, wiring: dict = None):
    """The VGA's small-signal network at one code: the input by source VIN, the supply by source VDD, VREF and
    the select lines quiet, and Tian's probe VP from OUT to FB."""
    circuit = network.Network(grounds=("VSS", "VREF", "S0", "S1", "S2", "S3", "SB0", "SB1", "SB2", "SB3"))
    circuit.voltage_source("VDD", "VDD", "VSS")
    circuit.voltage_source("VIN", "IN", "VSS")
    circuit.voltage_source("VP", "FB", "OUT")
    circuit.capacitance("OUT", "VSS", load_f)
    for net, farad in (wiring or {}).items():
        circuit.capacitance(net, "VSS", farad)

    for name, part in parts.items():
        if isinstance(part, Mos):
            if name.startswith("MI"):
                continue
            op = ops[f"{name}@{code}"] if name.startswith("MT") else ops[name]
            circuit.mos(name, *(flat(name, net) for net in (part.d, part.g, part.s, part.b)), op)
        elif isinstance(part, Resistor):
            circuit.resistor(flat(name, part.plus), flat(name, part.minus), values[name])
        else:
            circuit.capacitance(flat(name, part.top), flat(name, part.bottom), values[name])
    return circuit


def figures(parts: dict, values: dict, ops: dict, supply: float, load_f: float, wiring: dict) -> dict:
    """The predicted figures of one corner in each row's unit."""
    found = {"idd_ua": supply * 1e6}
    for code in CODES:
        circuit = build_network(parts, values, ops, code, load_f, wiring)
        gain = np.abs(circuit.solve(BANDWIDTH_HZ, drives={"VIN": 1.0}).v("OUT"))
        found[f"g{code}_db"] = 20 * math.log10(np.interp(math.log(GAIN_HZ), np.log(BANDWIDTH_HZ), gain))
        loop = network.loop_gain(circuit, LOOP_HZ, "VP", "FB")
        start = math.degrees(np.angle(loop[0]))
        if abs(start) > LOOP_PHASE_AT_1HZ_DEG:
            raise DesignError(f"code {code}: arg T at 1 Hz is {start:.1f} deg, not near 0")
        crossing, phase = network.crossover(LOOP_HZ, loop)
        if crossing is None:
            raise DesignError(f"code {code}: the loop gain never crosses 1 between 1 Hz and 10 GHz")
        found[f"pm_c{code}_deg"] = 180.0 + phase
        found[f"ugf_c{code}_mhz"] = crossing / 1e6
        found[f"gm_c{code}_db"] = network.gain_margin(LOOP_HZ, loop, crossing, GAIN_MARGIN_PHASE_DEG)
        if code == CODES[-1]:
            bandwidth = network.falls_below(BANDWIDTH_HZ, gain, gain[0] / math.sqrt(2))
            found["bw3_mhz"] = (bandwidth or BANDWIDTH_HZ[-1]) / 1e6
            ripple = circuit.solve([RIPPLE_HZ], drives={"VDD": 1.0}).v("OUT")[0]
            found["ripple_100k_db"] = 20 * math.log10(abs(ripple))
            at_ripple = int(np.argmin(np.abs(LOOP_HZ - RIPPLE_HZ)))
            found["loop_100k"] = abs(loop[at_ripple])
    found["step_err_db"] = max(abs(found[f"g{code + 1}_db"] - found[f"g{code}_db"] - IDEAL_STEP_DB)
                               for code in CODES[:-1])
    return found


def rows(spec) -> tuple:
    return tuple(row for row in FIGURES if row in spec.rows)


def missed(spec, values: dict) -> list:
    return [row for row in rows(spec) if (not spec.rows[row].stretch or row in HELD_STRETCH)
            and FIGURES[row] in values and not meets(spec, row, values[FIGURES[row]])]


def short_gain_margins(values: dict) -> list:
    """The codes whose loop comes nearer than GAIN_MARGIN_DB to unity again above its crossover."""
    return [(f"gain_margin_code{code}", values[f"gm_c{code}_db"]) for code in CODES
            if values[f"gm_c{code}_db"] < GAIN_MARGIN_DB]


def choices(load_f: float) -> list:
    grid = itertools.product(CC_LOAD, NMOS_PAIR_GM_ID, PMOS_PAIR_GM_ID, PAIR_L_UM, MIRROR, NMOS_MIRROR_L_UM,
                             NMOS_CASCODE_L_UM, SECOND_GM_ID, OUT_RATIO, GBW_FACTOR, SINK)
    return [(opamp.Complementary(round(part * load_f, 15), nmos_gm_id, pmos_gm_id, pair_l, mirror[0], mirror[1],
                                 nmos_l, cascode_l, second_gm_id, ratio, sink[0], sink[1]), factor)
            for part, nmos_gm_id, pmos_gm_id, pair_l, mirror, nmos_l, cascode_l, second_gm_id, ratio, factor, sink
            in grid]


def gbw_need(spec) -> float:
    """The op-amp GBW that puts the closed-loop bandwidth at code 3 on the bandwidth row's min with its margin."""
    row = spec.rows.get("bandwidth_18db")
    if row is None or row.minimum is None:
        raise SizingError(f"{spec.path}: rows.bandwidth_18db: expected a min, which sets the GBW")
    return (row.minimum + spec.margin("bandwidth_18db", row.minimum)) * 1e6 * 2 ** CODES[-1]


def relative_slack(spec, row: str, value: float) -> float:
    """How far inside its limit a figure lies, in parts of the limit; a gain margin in parts of its own."""
    if row not in spec.rows:
        return (value - GAIN_MARGIN_DB) / GAIN_MARGIN_DB
    bounds = (spec.rows[row].minimum, spec.rows[row].maximum)
    return inside(spec, row, value) / max(abs(bound) for bound in bounds if bound is not None)


def estimated_current(choice: opamp.Complementary, gm1: float) -> float:
    return opamp.tail_of(choice, gm1) * (5 + choice.out_ratio)


def evaluate(design: Design, spec, corners: dict, table, states: dict) -> list:
    """The rows that miss their margin, corner by corner, stopping at the first corner that misses one."""
    supply_vdd = spec.rows["supply_current"].vdd if "supply_current" in spec.rows else None
    # every corner's bias and swing before any figure
    for name, corner in corners.items():
        if name in states:
            continue
        vref = spec.vref_ratio * corner.vdd
        values = tia.passive_values(design, table, corner.passives)
        state = operating_point(design.parts, corner, corner.vdd, vref, values, spec.swing_v)
        if state["short"]:
            raise DesignError(f"{name}: {state['short'][0]}")
        state["supply_at_row"] = state["supply"] if supply_vdd is None or abs(supply_vdd - corner.vdd) < 1e-9 \
            else supply_current(design.parts, corner, supply_vdd, supply_vdd * spec.vref_ratio, values)
        states[name] = state

    for name, corner in corners.items():
        values = tia.passive_values(design, table, corner.passives)
        state = states[name]
        if "CC" not in design.parts:
            gm15 = states[next(iter(corners))]["ops"]["M15"]["gm"]
            for part in opamp.compensation(design.choice.cc_f, gm15, design.rz_factor, table, spec.size_at[0],
                                           node=COMPENSATED):
                design.parts[part.name] = part
            values = tia.passive_values(design, table, corner.passives)
        design.figures[name] = figures(design.parts, values, state["ops"], state["supply_at_row"], spec.load_f,
                                       spec.wiring)
        design.operating[name] = state
        short = [(row, name, design.figures[name][FIGURES[row]]) for row in missed(spec, design.figures[name])]
        short += [(row, name, value) for row, value in short_gain_margins(design.figures[name])]
        if short:
            return short
    return []


def size(spec, root: Path = tables.ROOT, thin: bool = False) -> dict:
    """The first candidate, in the order of estimated current, that meets every row that the sizer predicts
    with its margin at every corner."""
    if spec.block != "vga":
        raise SizingError(f"{spec.path}: block: expected vga, got {spec.block}")
    for row in ("supply_current", "bandwidth_18db"):
        if row not in spec.rows:
            raise SizingError(f"{spec.path}: rows.{row}: expected the row, which the search needs")
    corners = tia.corners_of(spec, root)
    table = passives.load(spec.kit, root)
    sizing = corners[spec.size_at[0]]
    vref = spec.vref_ratio * sizing.vdd
    need = gbw_need(spec)
    unit_ohm = spec.ladder_ohm / len(LADDER)

    ordered = sorted(choices(spec.load_f),
                     key=lambda item: estimated_current(item[0], 2 * math.pi * need * item[0].cc_f * item[1]))
    evaluated, chosen, closest = 0, None, None
    rejected = collections.Counter()
    for choice, factor in ordered:
        if evaluated >= spec.candidates or chosen:
            break
        gm1 = 2 * math.pi * need * choice.cc_f * factor
        try:
            parts = build(choice, gm1, sizing, table, vref, unit_ohm)
        except DesignError as error:
            evaluated += 1
            rejected[f"sizing: {error}"] += 1
            continue
        states = {}
        for rz_factor in RZ_FACTOR:
            if evaluated >= spec.candidates:
                break
            evaluated += 1
            design = Design(choice, gm1, dict(parts), rz_factor)
            try:
                misses = evaluate(design, spec, corners, table, states)
            except DesignError as error:
                rejected[str(error)] += 1
                break
            if not misses:
                chosen = design
                break
            slack = min(relative_slack(spec, row, value) for row, _, value in misses)
            if closest is None or (len(design.figures), slack) > closest[0]:
                closest = ((len(design.figures), slack), misses)
            # only the phase and gain margins move with RZ
            if any(not row.startswith(("phase_margin", "gain_margin")) for row, _, _ in misses):
                break
    if chosen is None:
        if closest is None:
            common, count = rejected.most_common(1)[0] if rejected else ("nothing", 0)
            raise SizingError(f"{spec.path}: rows: none of {evaluated} candidates could be biased at every corner; "
                              f"{count} failed as {common}")
        said = "; ".join(f"rows.{row} reached {value:.4g} {spec.rows[row].unit} at {corner}" if row in spec.rows
                         else f"the {row.replace('_', ' ')} reached {value:.3g} dB at {corner} (at least "
                              f"{GAIN_MARGIN_DB:g} dB)" for row, corner, value in closest[1])
        raise SizingError(f"{spec.path}: no candidate of {evaluated} meets every row with its margin; the closest "
                          f"missed {said}")
    chosen.figures = {name: chosen.figures[name] for name in spec.size_at}
    return dict(design=chosen, evaluated=evaluated, need_gbw=need, corners=corners, passives=table,
                rejected=rejected, thin=[])


def document(spec, result: dict) -> dict:
    """The sized file's content: cells and devices for the views, the search, and each predicted figure
    beside its limit at every corner."""
    design = result["design"]
    cells = [{"name": name, "instance": instance, "about": about, "ports": dict(ports),
              "devices": [tia.device_entry(design.parts[member]) for member in MEMBERS[name]]}
             for name, (instance, about, ports) in CELLS.items()]
    predicted = {}
    for row in rows(spec):
        limit = spec.rows[row]
        entry = {"figure": limit.figure, "unit": limit.unit}
        if limit.minimum is not None:
            entry["min"] = limit.minimum
        if limit.maximum is not None:
            entry["max"] = limit.maximum
        if row in spec.margins:
            entry["margin"] = str(spec.margins[row])
        values = {name: rounded(design.figures[name][FIGURES[row]]) for name in spec.size_at}
        entry.update(values)
        entry["worst"] = limit.worst(values)
        entry["met"] = all(limit.holds(value) for value in values.values())
        predicted[row] = entry
    for code in CODES:
        predicted[f"loop_crossover_code{code}"] = {
            "figure": f"loop gain crossover at code {code}", "unit": "MHz",
            **{name: rounded(design.figures[name][f"ugf_c{code}_mhz"]) for name in spec.size_at}}
    predicted["loop_gain_100k_code3"] = {"figure": "|T(100 kHz)| at code 3", "unit": "1",
                                         **{name: rounded(design.figures[name]["loop_100k"]) for name in spec.size_at}}
    operating = {corner: {name: tia.operating_entry(op) for name, op in design.operating[corner]["ops"].items()
                          if "@" not in name}
                 for corner in spec.size_at}
    choice = design.choice
    return {
        "format": tia.FORMAT,
        "block": spec.block,
        "kit": spec.kit,
        "spec": str(spec.path),
        "ports": list(PORTS),
        "cells": cells,
        "search": {
            "candidates": result["evaluated"],
            "bound": spec.candidates,
            "gbw_need_mhz": rounded(result["need_gbw"] / 1e6),
            "choice": {"cc_pf": rounded(choice.cc_f * 1e12), "nmos_pair_gm_id": choice.nmos_pair_gm_id,
                       "pmos_pair_gm_id": choice.pmos_pair_gm_id,
                       "pair_l_um": choice.pair_l_um, "mirror_gm_id": choice.mirror_gm_id,
                       "mirror_l_um": choice.mirror_l_um, "nmos_mirror_l_um": choice.nmos_mirror_l_um,
                       "nmos_cascode_l_um": choice.nmos_cascode_l_um,
                       "second_gm_id": choice.second_gm_id,
                       "out_ratio": choice.out_ratio,
                       "sink_gm_id": choice.sink_gm_id, "sink_l_um": choice.sink_l_um,
                       "gm1_us": rounded(design.gm1 * 1e6), "rz_gm15": design.rz_factor,
                       "ladder_kohm": rounded(spec.ladder_ohm / 1e3)},
        },
        "predicted": predicted,
        "nodes_v": {corner: {name: round(value, 3) for name, value in design.operating[corner]["nodes"].items()}
                    for corner in spec.size_at},
        "operating_point": operating,
    }
