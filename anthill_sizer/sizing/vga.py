import collections
import itertools
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from anthill_sizer import passives, tables
from anthill_sizer.sizing import bias, devices, folded, network, opamp, tia
from anthill_sizer.sizing.devices import Capacitor, DesignError, Mos, Resistor
from anthill_sizer.sizing.tia import SizingError, inside, meets, rounded

PORTS = ("VDD", "VSS", "VREF", "IN", "OUT", "FB", "S0", "S1", "S2", "S3")
CODES = (0, 1, 2, 3)
TAPS = ("FB", "T1", "T2", "T3")
BIASES = ("NBIAS", "PBIAS", "PCAS", "NCAS", "NSINK")
CELLS = {
    "vga_opamp": ("xopamp", "two-stage op-amp, NMOS and PMOS input pairs folded into one cascode branch",
                  {"VDD": "VDD", "VSS": "VSS", "INP": "IN", "INN": "INN", "OUT": "OUT",
                   **{name: name for name in BIASES}}),
    "vga_bias": ("xbias", "constant-gm reference with start-up, the cascodes' stacks and the sinks' diode",
                 {"VDD": "VDD", "VSS": "VSS", **{name: name for name in BIASES}}),
    "vga_ladder": ("xladder", "gain ladder of eight equal rppd units from FB to VREF",
                   {"FB": "FB", "T1": "T1", "T2": "T2", "T3": "T3", "VREF": "VREF", "VSS": "VSS"}),
    "vga_switches": ("xswitches", "one transmission gate from each tap to INN, each with its inverter",
                     {"VDD": "VDD", "VSS": "VSS", "S0": "S0", "S1": "S1", "S2": "S2", "S3": "S3", "FB": "FB",
                      "T1": "T1", "T2": "T2", "T3": "T3", "INN": "INN"}),
}
OPAMP = tuple(f"M{index}" for index in range(1, 17))
REFERENCE = ("MB1", "MB2", "MB3", "MB4", "RB", "MS1", "MS2", "MS3")
STACKS = ("MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MB11", "MB12")
LADDER = tuple(f"RL{index}" for index in range(1, 9))
SWITCHES = tuple(name for code in CODES for name in (f"MT{code}N", f"MT{code}P", f"MI{code}N", f"MI{code}P"))
MEMBERS = {"vga_opamp": OPAMP + ("RZ", "CC"),
           "vga_bias": REFERENCE + STACKS,
           "vga_ladder": LADDER + ("CL",),
           "vga_switches": SWITCHES}
SUPPLY = ("M6", "M7", "M8", "M16", "MB3", "MB4", "MS1", "MB5", "MB10", "MB12")
# Devices that must stay saturated. At a swing end the pair on the far side and its tail fade by design.
SATURATED = OPAMP + ("MB7", "MB10", "MB12")
# At a swing end only the pair on that side and its tail must stay saturated. What the other devices lose
# there is held at code 0 by the loop gain: the swing row's 4 mV of 0.4 V needs 100, twice that is asked,
# at GAIN_HZ at rest, where the input's slope is steepest, and at LOW_HZ at each end, where it is flat.
ACTIVE = {"top": ("M1", "M2", "M5"), "bottom": ("M3", "M4", "M6")}
END_LOOP_GAIN = 200.0
LOW_HZ = 100.0
ENDS = ("top", "bottom")

# row: the figure the sizer predicts
FIGURES = {"supply_current": "idd_ua", "gain_0db": "g0_db", "gain_6db": "g1_db", "gain_12db": "g2_db",
           "gain_18db": "g3_db", "gain_step_error": "step_err_db", "bandwidth_18db": "bw3_mhz",
           "supply_ripple": "ripple_100k_db"}
for _code in CODES:
    FIGURES[f"input_noise_code{_code}"] = f"in_c{_code}_nv"
    for _state, _tag in (("", ""), ("_top", "_top"), ("_bottom", "_bottom")):
        FIGURES[f"phase_margin_code{_code}{_state}"] = f"pm_c{_code}{_tag}_deg"
        FIGURES[f"gain_margin_code{_code}{_state}"] = f"gm_c{_code}{_tag}_db"
IDEAL_STEP_DB = 20 * math.log10(2)
# the stretch rows that the search holds, every one it predicts
HELD_STRETCH = ("supply_current", "bandwidth_18db", "gain_0db", "gain_6db", "gain_12db", "gain_18db",
                "supply_ripple", "gain_step_error")
NOISE_ROWS = tuple(f"input_noise_code{code}" for code in CODES)

# the candidate grid, walked in the order of estimated supply current
# Cc in parts of the load; gm1 is the pairs' sum that puts GBW at the bandwidth row's need times a factor
CC_LOAD = (2.4, 2.6, 2.8, 3.0)
GBW_FACTOR = (1.7, 1.8, 1.9, 2.0)
# NMOS and PMOS pairs, gm/ID and L
PAIRS = ((22.0, 2.0, 25.0, 1.0),)
# mirror over the NMOS pair and sinks under the PMOS pair, gm/ID and L
# The mirror is 5 um long for the crossing ss_cold, which the tables do not hold. At 4 um the schematic's
# code-0 gain margin there was 6.0 dB.
MIRROR = ((11.0, 5.0),)
SINK = ((11.0, 8.0),)
FOLD = (0.15, 0.25)
# both cascodes' gm/ID, the PMOS and the NMOS L
CASCODE = ((24.0, 0.5, 1.0),)
SECOND = ((9.0, 1.0),)
LOAD_RATIO = (2.75, 3.0)
UNIT = ((14.0, 4.0),)
STACK_RATIO = (1.3,)
NMOS_SHARE = (0.5,)
LEAD_PF = (0.4,)
# RZ in parts of 1/gm15
RZ_FACTOR = (2.6, 3.0, 2.2)
# the reference's PMOS unit, wide enough that the tail and the load need few fingers
PMOS_GM_ID = 20.0
PMOS_FINGER_UM = 5.0
# bias branches outside the op-amp, in NMOS unit currents, for the estimate that orders the search
BIAS_UNITS = 6

# The ladder's units are twice the usual rppd width, because the gain step is a ratio of units and its
# mismatch falls with their area.
LADDER_W_UM = 1.0
# a transmission gate of eight 2 um fingers at the shortest L, and inverters of one finger
SWITCH_FINGER_UM, SWITCH_L_UM, SWITCH_FINGERS = 2.0, 0.13, 8
INVERTER_N_UM, INVERTER_P_UM, INVERTER_L_UM = 0.5, 1.0, 0.13

GAIN_HZ = 1e4
NOISE_HZ = 1e5
BANDWIDTH_HZ = np.logspace(4, 9, 5 * 20 + 1)
LOOP_HZ = np.logspace(0, 10, 10 * 40 + 1)
RIPPLE_HZ = 1e5
LOOP_PHASE_AT_1HZ_DEG = 10.0
# Above the crossover, wherever the phase margin falls under 45 deg, the loop gain must stay below unity by
# the gain-margin rows' limit.
GAIN_MARGIN_PHASE_DEG = 45.0
# corners most likely to fail go first, so a poor candidate costs one corner
EVALUATION_ORDER = ("ss", "ff", "tt")


@dataclass
class Design:
    choice: folded.Folded
    gm1: float
    parts: dict
    currents: dict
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
    unit = bias.resistor("RL1", "ladder unit", "FB", "L1", unit_ohm, table, corner, LADDER_W_UM)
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


def ladder_current(spec) -> float:
    """The ladder's current with OUT at the end of the swing, which the second stage must carry."""
    return spec.swing_v / spec.ladder_ohm


def build(choice: folded.Folded, gm1: float, sizing, table, vref: float, unit_ohm: float, load: float) -> tuple:
    """Every device but RZ and CC, sized at the first corner, and the currents at rest."""
    core, unit, unit_current, currents = folded.size(choice, gm1, sizing.nmos, sizing.pmos, sizing.vdd, vref,
                                                     choice.load_ratio * load)
    parts = dict(core)
    for part in bias.size(sizing.nmos, sizing.pmos, unit, unit_current, sizing.vdd, table, sizing.name,
                          pmos_gm_id=PMOS_GM_ID, pmos_finger_um=PMOS_FINGER_UM):
        parts[part.name] = part
    diode = parts["MB4"]
    per_finger = unit_current * unit.ng / diode.ng
    for part in folded.sources(diode, per_finger, currents) + folded.stacks(
            parts, currents, sizing.nmos, sizing.pmos, unit, unit_current, diode, per_finger, choice.stack_ratio):
        parts[part.name] = part
    for part in ladder(unit_ohm, table, sizing.name) + switches():
        parts[part.name] = part
    if choice.lead_f:
        side = round(table.cmim_side_um(sizing.name, choice.lead_f), 2)
        parts["CL"] = Capacitor("CL", "lead across the ladder's upper half", "T1", "FB", side, side)
    return parts, currents


def switch_biases(code: int, vdd: float, channel: float) -> dict:
    """The gates at the rails, the channels at the input's level; an off gate counts as VGS 0. Near a rail
    the body bias is held at the tables' end, which only a switch that barely conducts reaches."""
    found = {}
    for other in CODES:
        on = other == code
        found[f"MT{other}N"] = ((vdd - channel) if on else 0.0, 0.0, min(channel, devices.VSB_MAX))
        found[f"MT{other}P"] = (channel if on else 0.0, 0.0, min(vdd - channel, devices.VSB_MAX))
    return found


def reference_biases(reference: dict, vdd: float) -> dict:
    nbias, pbias, nr, st = reference["nbias"], reference["pbias"], reference["nr"], reference["st"]
    return {"MB1": (nbias, nbias, 0.0), "MB2": (nbias - nr, pbias - nr, nr), "MB3": (vdd - pbias, vdd - nbias, 0.0),
            "MB4": (vdd - pbias, vdd - pbias, 0.0), "MS1": (vdd, vdd - st, 0.0), "MS2": (nbias, st, 0.0),
            "MS3": (st, pbias, 0.0)}


def bias_of(parts: dict, corner, vdd: float, values: dict) -> tuple:
    """The reference and the stacks at one supply: their solved nodes and their devices' operating points."""
    reference = bias.solve(corner.nmos, corner.pmos, parts, values["RB"], vdd)
    nodes = dict(NBIAS=reference["nbias"], PBIAS=reference["pbias"], NR=reference["nr"], ST=reference["st"])
    nodes.update(folded.solve_stacks(corner.nmos, corner.pmos, parts, nodes["NBIAS"], nodes["PBIAS"], vdd))
    biases = reference_biases(reference, vdd)
    biases.update(folded.stack_biases(nodes, vdd))
    return nodes, {name: (point, devices.operating(corner.table(parts[name].device), parts[name], *point))
                   for name, point in biases.items()}


def state_of(parts: dict, corner, vdd: float, nodes: dict, biases: dict, vin: float, vout: float,
             ladder_ohm: float, vref: float, code: int, start: dict = None) -> dict:
    """Every device's operating point with the inputs at vin and OUT at vout."""
    amplifier = folded.solve(corner.nmos, corner.pmos, parts, nodes, vdd, vin, vout, (vout - vref) / ladder_ohm,
                             start)
    found = {name: point for name, (point, _) in biases.items()}
    found.update(amplifier["biases"])
    ops = {name: op for name, (_, op) in biases.items()}
    ops.update({name: devices.operating(corner.table(parts[name].device), parts[name], *point)
                for name, point in amplifier["biases"].items()})
    for name, point in switch_biases(code, vdd, vin).items():
        ops[name] = devices.operating(corner.table(parts[name].device), parts[name], *point)
    return dict(ops=ops, biases=found, nodes=dict(nodes, **amplifier["nodes"]),
                offset=amplifier["systematic_offset"])


def saturation_misses(parts: dict, corner, state: dict, names) -> list:
    table_of = {"nmos": corner.nmos, "pmos": corner.pmos}
    return opamp.saturation(table_of, {name: parts[name] for name in names},
                            {name: state["biases"][name] for name in names})


def supply_of(ops: dict) -> float:
    return sum(ops[name]["id"] for name in SUPPLY)


def rest_of(parts: dict, corner, vdd: float, vref: float, values: dict) -> dict:
    """The bias and the state at rest at one supply, with every device short of VDSS there."""
    nodes, biases = bias_of(parts, corner, vdd, values)
    ladder_ohm = sum(values[name] for name in LADDER)
    rest = state_of(parts, corner, vdd, nodes, biases, vref, vref, ladder_ohm, vref, CODES[0])
    return dict(rest=rest, ends=None, bias=(nodes, biases, ladder_ohm),
                short=[f"at rest, {said}" for said in saturation_misses(parts, corner, rest, SATURATED)])


def corner_state(design: Design, spec, corner, table, name: str, cache: dict) -> dict:
    """One corner's bias and its state at rest, kept in cache; the swing ends are added by corner_ends."""
    if name in cache:
        return cache[name]
    vdd, vref = corner.vdd, spec.vref_ratio * corner.vdd
    values = tia.passive_values(design, table, corner.passives)
    state = rest_of(design.parts, corner, vdd, vref, values)
    rest = state["rest"]
    switched = {code: {part: devices.operating(corner.table(design.parts[part].device), design.parts[part], *point)
                       for part, point in switch_biases(code, vdd, vref).items()}
                for code in CODES}
    supply_vdd = spec.rows["supply_current"].vdd if "supply_current" in spec.rows else None
    at_row = supply_of(rest["ops"]) if supply_vdd is None or abs(supply_vdd - vdd) < 1e-9 else \
        supply_current(design.parts, corner, supply_vdd, supply_vdd * spec.vref_ratio, values)
    cache[name] = dict(state, switches=switched, supply_at_row=at_row, ops=rest["ops"], nodes=rest["nodes"],
                       offset=rest["offset"])
    return cache[name]


def corner_ends(design: Design, spec, corner, state: dict) -> None:
    """Each code's two swing ends: the inputs at VREF plus or minus the swing over the code's gain and OUT at
    VREF plus or minus the swing. A short at an end goes into the state's list."""
    if state["ends"] is not None:
        return
    vdd, vref = corner.vdd, spec.vref_ratio * corner.vdd
    nodes, biases, ladder_ohm = state["bias"]
    ends = {}
    for code, (end, sign) in itertools.product(CODES, zip(ENDS, (1, -1))):
        vin, vout = vref + sign * spec.swing_v / 2 ** code, vref + sign * spec.swing_v
        where = f"code {code} at the {end} of the swing, IN {vin:.3f} V, OUT {vout:.3f} V"
        try:
            found = state_of(design.parts, corner, vdd, nodes, biases, vin, vout, ladder_ohm, vref, code,
                             state["rest"]["nodes"])
        except DesignError as error:
            state["short"].append(f"{where}, {error}")
            break
        state["short"] += [f"{where}, {said}" for said in saturation_misses(design.parts, corner, found, ACTIVE[end])]
        ends[code, end] = found
    state["ends"] = ends


def operating_point(parts: dict, corner, vdd: float, vref: float, values: dict, spec) -> dict:
    """The states of one corner, at rest and at each code's swing ends, with every device short of VDSS."""
    state = rest_of(parts, corner, vdd, vref, values)
    corner_ends(Design(None, None, parts, {}), spec, corner, state)
    rest = state["rest"]
    return dict(state, supply=supply_of(rest["ops"]), ops=rest["ops"], nodes=rest["nodes"], offset=rest["offset"])


def supply_current(parts: dict, corner, vdd: float, vref: float, values: dict) -> float:
    return supply_of(rest_of(parts, corner, vdd, vref, values)["rest"]["ops"])


def build_network(parts: dict, values: dict, ops: dict, code: int, load_f: float, wiring: dict = None,
                  temp_c: float = None):
    """The VGA's small-signal network at one code: the input by source VIN, the supply by source VDD, VREF and
    the select lines quiet, and Tian's probe VP from OUT to FB. With temp_c, every resistor has its thermal
    noise at that temperature."""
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
            circuit.mos(name, *(flat(name, net) for net in (part.d, part.g, part.s, part.b)), ops[name])
        elif isinstance(part, Resistor):
            circuit.resistor(flat(name, part.plus), flat(name, part.minus), values[name], temp_c, f"{name} thermal")
        else:
            circuit.capacitance(flat(name, part.top), flat(name, part.bottom), values[name])
    return circuit


def loop_figures(circuit, tag: str) -> dict:
    """Phase margin, gain margin and crossover of the loop that Tian's probe sees."""
    loop = network.loop_gain(circuit, LOOP_HZ, "VP", "FB")
    try:
        crossing, phase = network.feedback_crossover(LOOP_HZ, loop, LOOP_PHASE_AT_1HZ_DEG)
    except DesignError as error:
        raise DesignError(f"{tag}: {error}") from None
    return {"pm": 180.0 + phase, "ugf": crossing / 1e6,
            "gm": network.gain_margin(LOOP_HZ, loop, crossing, GAIN_MARGIN_PHASE_DEG), "loop": loop}


def input_noise(circuit) -> float:
    """The output noise density at NOISE_HZ over the gain from IN there, in nV/rtHz."""
    gain = abs(circuit.solve([NOISE_HZ], drives={"VIN": 1.0}).v("OUT")[0])
    return math.sqrt(circuit.output_noise([NOISE_HZ], "OUT")[0]) / gain * 1e9


def noise_figures(parts: dict, values: dict, state: dict, load_f: float, wiring: dict, temp_c: float) -> dict:
    """The input-referred noise at NOISE_HZ at each code, in nV/rtHz."""
    return {f"in_c{code}_nv": input_noise(build_network(parts, values, rest_ops(state, code), code, load_f, wiring,
                                                        temp_c))
            for code in CODES}


def rest_ops(state: dict, code: int) -> dict:
    """The rest state's operating points with the switches of one code."""
    return state["rest"]["ops"] if code == CODES[0] else dict(state["rest"]["ops"], **state["switches"][code])


def figures(parts: dict, values: dict, state: dict, supply: float, load_f: float, wiring: dict,
            temp_c: float) -> dict:
    """The predicted figures of one corner in each row's unit, the noise aside."""
    found = {"idd_ua": supply * 1e6}
    for code in CODES:
        ops = rest_ops(state, code)
        circuit = build_network(parts, values, ops, code, load_f, wiring, temp_c)
        gain = circuit.solve(BANDWIDTH_HZ, drives={"VIN": 1.0}).v("OUT")
        found[f"g{code}_db"] = 20 * math.log10(np.interp(math.log(GAIN_HZ), np.log(BANDWIDTH_HZ), np.abs(gain)))
        rest = loop_figures(circuit, f"code {code} at rest")
        found[f"t_c{code}_rest"] = np.interp(math.log(GAIN_HZ), np.log(LOOP_HZ), np.abs(rest["loop"]))
        found[f"pm_c{code}_deg"], found[f"gm_c{code}_db"], found[f"ugf_c{code}_mhz"] = (
            rest["pm"], rest["gm"], rest["ugf"])
        if code == CODES[-1]:
            magnitude = np.abs(gain)
            bandwidth = network.falls_below(BANDWIDTH_HZ, magnitude, magnitude[0] / math.sqrt(2))
            found["bw3_mhz"] = (bandwidth or BANDWIDTH_HZ[-1]) / 1e6
            ripple = circuit.solve([RIPPLE_HZ], drives={"VDD": 1.0}).v("OUT")[0]
            found["ripple_100k_db"] = 20 * math.log10(abs(ripple))
            found["loop_100k"] = abs(rest["loop"][int(np.argmin(np.abs(LOOP_HZ - RIPPLE_HZ)))])
        for end in ENDS:
            circuit = build_network(parts, values, state["ends"][code, end]["ops"], code, load_f, wiring)
            swung = loop_figures(circuit, f"code {code} at the {end} of the swing")
            found[f"pm_c{code}_{end}_deg"], found[f"gm_c{code}_{end}_db"] = swung["pm"], swung["gm"]
            found[f"t_c{code}_{end}"] = np.interp(math.log(LOW_HZ), np.log(LOOP_HZ), np.abs(swung["loop"]))
    found["step_err_db"] = max(abs(found[f"g{code + 1}_db"] - found[f"g{code}_db"] - IDEAL_STEP_DB)
                               for code in CODES[:-1])
    return found


def rows(spec) -> tuple:
    return tuple(row for row in FIGURES if row in spec.rows)


def held(spec, row: str) -> bool:
    """A row the search holds: a binding row, or a stretch row it predicts well enough to hold."""
    return not spec.rows[row].stretch or row in HELD_STRETCH


def missed(spec, values: dict) -> list:
    return [row for row in rows(spec) if held(spec, row) and FIGURES[row] in values
            and not meets(spec, row, values[FIGURES[row]])]


def short_end_gains(values: dict) -> list:
    """The code-0 states whose loop gain falls under END_LOOP_GAIN: at rest at GAIN_HZ, at the ends at LOW_HZ."""
    return [(f"loop_gain_code0_{state}", values[f"t_c0_{state}"]) for state in ("rest",) + ENDS
            if values[f"t_c0_{state}"] < END_LOOP_GAIN]


def binding(spec, row: str) -> bool:
    """A row that a design must meet: the specification's binding rows and the swing's loop gains."""
    return row not in spec.rows or not spec.rows[row].stretch


def choices(load_f: float) -> list:
    grid = itertools.product(CC_LOAD, PAIRS, MIRROR, SINK, FOLD, CASCODE, SECOND, LOAD_RATIO, UNIT, STACK_RATIO,
                             NMOS_SHARE, LEAD_PF, GBW_FACTOR)
    return [(folded.Folded(cc_f=round(part * load_f, 15), nmos_pair_gm_id=pairs[0], nmos_pair_l_um=pairs[1],
                           pmos_pair_gm_id=pairs[2], pmos_pair_l_um=pairs[3], mirror_gm_id=mirror[0],
                           mirror_l_um=mirror[1], sink_gm_id=sink[0], sink_l_um=sink[1], fold=fold,
                           cascode_gm_id=cascode[0], pcascode_l_um=cascode[1], ncascode_l_um=cascode[2],
                           second_gm_id=second[0], second_l_um=second[1], load_ratio=ratio, unit_gm_id=unit[0],
                           unit_l_um=unit[1], stack_ratio=stack, nmos_share=share, lead_f=round(lead * 1e-12, 15)),
             factor)
            for part, pairs, mirror, sink, fold, cascode, second, ratio, unit, stack, share, lead, factor in grid]


def gbw_need(spec) -> float:
    """The op-amp GBW that puts the closed-loop bandwidth at code 3 on the bandwidth row's min with its margin."""
    row = spec.rows.get("bandwidth_18db")
    if row is None or row.minimum is None:
        raise SizingError(f"{spec.path}: rows.bandwidth_18db: expected a min, which sets the GBW")
    return (row.minimum + spec.margin("bandwidth_18db", row.minimum)) * 1e6 * 2 ** CODES[-1]


def relative_slack(spec, row: str, value: float) -> float:
    """How far inside its limit a figure lies, in parts of the limit; a swing state's loop gain in parts of
    END_LOOP_GAIN."""
    if row not in spec.rows:
        return (value - END_LOOP_GAIN) / END_LOOP_GAIN
    bounds = (spec.rows[row].minimum, spec.rows[row].maximum)
    return inside(spec, row, value) / max(abs(bound) for bound in bounds if bound is not None)


def estimated_current(choice: folded.Folded, gm1: float, load: float) -> float:
    n_half, p_half = folded.pair_currents(choice, gm1)
    return 2 * (n_half + p_half) * (1 + choice.fold / 2) + choice.load_ratio * load + BIAS_UNITS * folded.UNIT_CURRENT


def compensate(design: Design, spec, table, first: dict) -> None:
    """Cc and RZ from gm15 at rest at the first corner to size at."""
    gm15 = first["rest"]["ops"]["M15"]["gm"]
    for part in opamp.compensation(design.choice.cc_f, gm15, design.rz_factor, table, spec.size_at[0], node="N2"):
        design.parts[part.name] = part


def evaluate(design: Design, spec, corners: dict, table, cache: dict) -> list:
    """The rows that miss their margin, cheapest first at each corner: the bias at rest, the noise, the swing
    ends, then every figure. A binding miss ends the walk at its corner; stretch misses are gathered over
    every corner. A device short of VDSS is a DesignError."""
    first = spec.size_at[0]
    compensate(design, spec, table, corner_state(design, spec, corners[first], table, first, cache))
    found = []
    for name, corner in corners.items():
        state = corner_state(design, spec, corner, table, name, cache)
        if state["short"]:
            raise DesignError(f"{name}: {state['short'][0]}")
        values = tia.passive_values(design, table, corner.passives)
        noise = noise_figures(design.parts, values, state, spec.load_f, spec.wiring, corner.temp)
        noisy = [(row, name, noise[FIGURES[row]]) for row in missed(spec, noise)]
        if noisy:
            design.figures[name] = noise
            return found + noisy
        corner_ends(design, spec, corner, state)
        if state["short"]:
            raise DesignError(f"{name}: {state['short'][0]}")
        design.figures[name] = dict(noise, **figures(design.parts, values, state, state["supply_at_row"], spec.load_f,
                                                     spec.wiring, corner.temp))
        design.operating[name] = state
        short = [(row, name, design.figures[name][FIGURES[row]]) for row in missed(spec, design.figures[name])]
        short += [(row, name, value) for row, value in short_end_gains(design.figures[name])]
        found += short
        if any(binding(spec, row) for row, _, _ in short):
            return found
    return found


def size(spec, root: Path = tables.ROOT, thin: bool = False) -> dict:
    """The first candidate, in the order of estimated current, that meets every row that the sizer predicts
    with its margin at every corner; else the first that meets every binding row, with the stretch rows it
    leaves unmet."""
    if spec.block != "vga":
        raise SizingError(f"{spec.path}: block: expected vga, got {spec.block}")
    for row in ("supply_current", "bandwidth_18db"):
        if row not in spec.rows:
            raise SizingError(f"{spec.path}: rows.{row}: expected the row, which the search needs")
    corners = tia.corners_of(spec, root)
    order = sorted(corners, key=lambda name: EVALUATION_ORDER.index(name) if name in EVALUATION_ORDER else 99)
    corners = {name: corners[name] for name in order}
    table = passives.load(spec.kit, root)
    sizing = corners[spec.size_at[0]]
    vref = spec.vref_ratio * sizing.vdd
    need = gbw_need(spec)
    unit_ohm = spec.ladder_ohm / len(LADDER)
    load = ladder_current(spec)

    def gm1_of(choice, factor):
        return 2 * math.pi * need * choice.cc_f * factor

    ordered = sorted(choices(spec.load_f), key=lambda item: estimated_current(item[0], gm1_of(*item), load))
    evaluated, chosen, fallback, closest = 0, None, None, None
    rejected = collections.Counter()
    for choice, factor in ordered:
        if evaluated >= spec.candidates or chosen:
            break
        gm1 = gm1_of(choice, factor)
        try:
            parts, currents = build(choice, gm1, sizing, table, vref, unit_ohm, load)
        except DesignError as error:
            evaluated += 1
            rejected[f"sizing: {error}"] += 1
            continue
        cache = {}
        for rz_factor in RZ_FACTOR:
            if evaluated >= spec.candidates:
                break
            evaluated += 1
            design = Design(choice, gm1, dict(parts), currents, rz_factor)
            try:
                misses = evaluate(design, spec, corners, table, cache)
            except DesignError as error:
                rejected[str(error)] += 1
                break
            if not misses:
                chosen = design
                break
            bound = [miss for miss in misses if binding(spec, miss[0])]
            if not bound and len(design.figures) == len(corners) and fallback is None:
                fallback = design
            slack = min(relative_slack(spec, row, value) for row, _, value in bound or misses)
            if closest is None or (not bound, len(design.figures), slack) > closest[0]:
                closest = ((not bound, len(design.figures), slack), misses)
            # only the phase and gain margins move with RZ
            if any(not row.startswith(("phase_margin", "gain_margin")) for row, _, _ in bound or misses):
                break
    stretch = []
    if chosen is None and fallback is not None:
        chosen = fallback
        stretch = sorted({row for row in rows(spec) if held(spec, row) and spec.rows[row].stretch
                          for values in chosen.figures.values() if not meets(spec, row, values[FIGURES[row]])})
    if chosen is None:
        if closest is None:
            common, count = rejected.most_common(1)[0] if rejected else ("nothing", 0)
            raise SizingError(f"{spec.path}: rows: none of {evaluated} candidates could be biased at every corner; "
                              f"{count} failed as {common}")
        said = "; ".join(f"rows.{row} reached {value:.4g} {spec.rows[row].unit} at {corner}" if row in spec.rows
                         else f"the {row.replace('_', ' ')} reached {value:.4g} at {corner} (at least "
                              f"{END_LOOP_GAIN:g})" for row, corner, value in closest[1])
        raise SizingError(f"{spec.path}: no candidate of {evaluated} meets every row with its margin; the closest "
                          f"missed {said}")
    chosen.figures = {name: chosen.figures[name] for name in spec.size_at}
    return dict(design=chosen, evaluated=evaluated, need_gbw=need, corners=corners, passives=table,
                rejected=rejected, thin=[], stretch=stretch)


def document(spec, result: dict) -> dict:
    """The sized file's content: cells and devices for the views, the search, and each predicted figure
    beside its limit at every corner."""
    design = result["design"]
    cells = [{"name": name, "instance": instance, "about": about, "ports": dict(ports),
              "devices": [tia.device_entry(design.parts[member]) for member in MEMBERS[name] if member in design.parts]}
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
                          if name in design.parts and not name.startswith("MT")}
                 for corner in spec.size_at}
    choice = asdict(design.choice)
    cc_pf, lead_pf = rounded(choice.pop("cc_f") * 1e12), rounded(choice.pop("lead_f") * 1e12)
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
            **({"stretch_unmet": result["stretch"]} if result.get("stretch") else {}),
            "gbw_need_mhz": rounded(result["need_gbw"] / 1e6),
            "choice": {"cc_pf": cc_pf, **choice, "lead_pf": lead_pf, "gm1_us": rounded(design.gm1 * 1e6),
                       "rz_gm15": design.rz_factor, "ladder_kohm": rounded(spec.ladder_ohm / 1e3)},
        },
        "predicted": predicted,
        "nodes_v": {corner: {name: round(value, 3) for name, value in design.operating[corner]["nodes"].items()}
                    for corner in spec.size_at},
        "operating_point": operating,
    }
