import collections
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from anthill_sizer import electrode, lookup, passives, tables
from anthill_sizer.sizing import bias, bounds, devices, network, opamp
from anthill_sizer.sizing.devices import Capacitor, DesignError, Mos, Resistor

FORMAT = "anthill-sizer sized 1"
PORTS = ("VDD", "VSS", "VREF", "IN", "OUT", "FB")
CELLS = {
    "tia_opamp": ("xopamp", "two-stage Miller op-amp with an NMOS input pair",
                  {"VDD": "VDD", "VSS": "VSS", "INN": "IN", "INP": "VREF", "OUT": "OUT", "NBIAS": "NBIAS"}),
    "tia_bias": ("xbias", "constant-gm reference with start-up", {"VDD": "VDD", "VSS": "VSS", "NBIAS": "NBIAS"}),
    "tia_feedback": ("xfeedback", "feedback network", {"IN": "IN", "FB": "FB", "VSS": "VSS", "VREF": "VREF"}),
}
MEMBERS = {"tia_opamp": ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "RZ", "CC"),
           "tia_bias": ("MB1", "MB2", "MB3", "MB4", "RB", "MS1", "MS2", "MS3"),
           "tia_feedback": ("RF", "CF", "CIN")}
DEVICE_NAMES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LOOP_GAIN = "loop_gain_100k"
BINDING = ("supply_current", "supply_current_hot", "transimpedance", "bandwidth", "input_noise", "phase_margin",
           "supply_ripple")
PREDICTED = BINDING + ("phase_margin_e2", "phase_margin_e3")
FIGURES = {"supply_current": "idd_ua", "supply_current_hot": "idd_hot_ua", "transimpedance": "zt_10k_kohm",
           "bandwidth": "bw_mhz", "input_noise": "in_100k_pa", "phase_margin": "pm_deg",
           "supply_ripple": "ripple_100k_db", "phase_margin_e2": "pm_e2_deg", "phase_margin_e3": "pm_e3_deg"}
# the supply current at a row's own temperature, as signoff's at = {vdd, temp} runs it at each corner
HOT_ROWS = ("supply_current_hot",)

# the candidate grid, walked in the order of estimated supply current
# Cc in parts of the load, Cf in parts of 1/(2 pi Rf BW), the bandwidth row's own feedback capacitor
CC_LOAD = (0.4, 0.5, 0.75, 1.0)
PAIR_GM_ID = (18.0, 21.0, 24.0)
PAIR_L_UM = (2.0, 4.0)
MIRROR = ((10.0, 4.0), (12.0, 4.0), (12.0, 2.0), (14.0, 2.0))
SECOND_L_UM = (0.5, 1.0)
OUT_RATIO = (1.25, 1.5, 2.0, 3.0)
GBW_FACTOR = (1.0, 1.3, 1.6, 2.0)
SINK = ((14.0, 10.0),)
CF_BANDWIDTH = (0.5, 0.63, 0.38, 0.75)
# CIN from IN to VREF stands in for the source capacitance that the smallest case lacks, so that the
# loop's feedback factor at high frequency barely depends on the case. It is tried at these multiples of
# the lack; the exact lack left 2 deg of margin with E3 after extraction.
CIN_FACTORS = (1.5, 2.0, 3.0)
# The lack is counted up to the largest case or this many times Cf, whichever is more; E1 loads IN with
# 2.5 times the shipped Cf, and a source much smaller than that against Cf leaves the feedback factor high
# with every case.
SOURCE_PER_CF = 2.5
# candidates whose drawn current must be seen at a corner before the search stops on the current it
# estimates for the rest
STOP_AFTER = 20
ROUNDING = 1e-12
CIN_SIDE_UM = 25.0
RZ_FACTOR = (8.0, 10.0, 6.0, 5.0, 12.0)
# rows that neither Cf nor RZ moves much: once one fails, the rest of a candidate's Cf and RZ are skipped
CORE_ROWS = ("supply_current", "supply_current_hot", "input_noise", "supply_ripple", "loop_gain_100k")
# corners most likely to fail go first, so a poor candidate costs one corner
EVALUATION_ORDER = ("ss", "ss_bcs", "ff", "tt")

# analyses
ZT_HZ = np.logspace(4, 8, 4 * 20 + 1)
LOOP_HZ = np.logspace(0, 10, 10 * 10 + 1)
RIPPLE_HZ = 1e5
NOISE_HZ = 1e5
LOOP_PHASE_AT_1HZ_DEG = 10.0


class SizingError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    nmos: lookup.Table
    pmos: lookup.Table
    passives: str = None
    hot: "Corner" = None

    def table(self, device: str) -> lookup.Table:
        return self.nmos if device == "nmos" else self.pmos


@dataclass
class Design:
    choice: opamp.Choice
    gm1: float
    parts: dict
    cf_f: float = None
    rz_factor: float = None
    cin_factor: float = 0.0
    figures: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)
    rejected: str = None
    short_of: list = field(default_factory=list)


def table_at(spec, key: str, process: str, temp: float) -> str:
    """The MOS table of a (process, temperature) pair; a pair that no table holds is an error."""
    held = [name for name in tables.names() if tables.process_of(name) == process]
    found = next((name for name in held if abs(tables.temp_of(name) - temp) < 1e-6), None)
    if found is None:
        temps = ", ".join(f"{tables.temp_of(name):g}" for name in held)
        raise SizingError(f"{spec.path}: {key}: expected a temperature that a {process} table holds ({temps} "
                          f"degC), got {temp:g} degC")
    return found


def passives_at(spec, key: str, corner, temp: float) -> str:
    found = passives.name_for(corner.res, temp)
    if found is None or corner.res != corner.cap:
        held = ", ".join(f"{section} at {value:g} degC" for section, value in passives.CORNERS.values())
        raise SizingError(f"{spec.path}: {key}: expected res and cap of one section at a temperature that the "
                          f"passives table holds ({held}), got res {corner.res}, cap {corner.cap} at {temp:g} degC")
    return found


def corners_of(spec, root: Path) -> dict:
    """The tables of each corner to size at, and of the same corner at the hot rows' temperature."""
    for name, row in spec.rows.items():
        if (row.temp is not None) != (name in HOT_ROWS):
            raise SizingError(f"{spec.path}: rows.{name}.temp: expected a temperature on {', '.join(HOT_ROWS)} "
                              f"alone, got {row.temp}")
        if name in HOT_ROWS and (row.figure != "dc.idd_ua" or row.vdd is None):
            raise SizingError(f"{spec.path}: rows.{name}: expected figure dc.idd_ua with a vdd, got "
                              f"{row.figure} at vdd {row.vdd}")
    hot_temps = {spec.rows[row].temp for row in HOT_ROWS if row in spec.rows}
    if len(hot_temps) > 1:
        raise SizingError(f"{spec.path}: rows: expected one temperature for {', '.join(HOT_ROWS)}, got "
                          f"{sorted(hot_temps)}")

    # every table and passives corner named before any is opened, so a bad temperature fails first
    named = {}
    for name in spec.size_at:
        corner = spec.corners[name]
        key = f"corners.{name}"
        named[name] = [(table_at(spec, f"{key}.temp", corner.process, corner.temp),
                        passives_at(spec, key, corner, corner.temp), corner.temp)]
        for temp in hot_temps:
            named[name].append((table_at(spec, f"rows.{HOT_ROWS[0]}.temp", corner.process, temp),
                                passives_at(spec, key, corner, temp), temp))

    found = {}
    for name, pairs in named.items():
        corner = spec.corners[name]
        opened = [Corner(name if index == 0 else f"{name} at {temp:g} degC", corner.vdd, temp,
                         *(lookup.open_table(spec.kit, device, table, root) for device in ("nmos", "pmos")), section)
                  for index, (table, section, temp) in enumerate(pairs)]
        found[name] = opened[0]
        if len(opened) > 1:
            found[name].hot = opened[1]
    return found


def flat(name: str, net: str) -> str:
    """A cell's net as the top cell names it."""
    cell = next(cell for cell, members in MEMBERS.items() if name in members)
    return CELLS[cell][2].get(net, net)


def build_network(design: Design, corner: Corner, values: dict, ops: dict, source: electrode.Electrode,
                  load_f: float, wiring: dict = None) -> network.Network:
    """The TIA's small-signal network at one corner: the electrode from E into IN driven by source VS, the
    supply as source VDD, VREF quiet, and Tian's probe VP from OUT to FB."""
    circuit = network.Network(grounds=("VSS", "VREF"))
    circuit.voltage_source("VDD", "VDD", "VSS")
    circuit.voltage_source("VS", "E", "VSS")
    circuit.voltage_source("VP", "FB", "OUT")
    circuit.capacitance("E", "EM", source.cp_f)
    circuit.conductance("EM", "IN", 1 / source.rl_ohm)
    circuit.capacitance("EM", "IN", source.cl_f)
    circuit.capacitance("OUT", "VSS", load_f)
    # wiring to substrate, as the last extraction of the layout found it
    for net, farad in (wiring or {}).items():
        circuit.capacitance(net, "VSS", farad)

    stamp_parts(circuit, design, corner, values, ops)
    return circuit


def stamp_parts(circuit: network.Network, design: Design, corner: Corner, values: dict, ops: dict) -> None:
    """Every device of the design into the network, with its noise."""
    for name, part in design.parts.items():
        if isinstance(part, Mos):
            d, g, s, b = (flat(name, net) for net in (part.d, part.g, part.s, part.b))
            circuit.mos(name, d, g, s, b, ops[name])
        elif isinstance(part, Resistor):
            circuit.resistor(flat(name, part.plus), flat(name, part.minus), values[name], corner.temp,
                             f"{name} thermal")
        else:
            circuit.capacitance(flat(name, part.top), flat(name, part.bottom), values[name])


def passive_values(design: Design, table, corner: str) -> dict:
    found = {}
    for name, part in design.parts.items():
        if isinstance(part, Resistor):
            found[name] = table.rppd_ohm(corner, part.w_um, part.l_um, part.b) / part.m
        elif isinstance(part, Capacitor):
            found[name] = table.cmim_farad(corner, part.w_um, part.l_um) * part.m
    return found


SUPPLY = ("MB3", "MB4", "MS1", "M3", "M4", "M6")


def biases_of(design: Design, corner: Corner, vdd: float, vref: float, values: dict) -> tuple:
    """(VGS, VDS, VSB) of every device, with the op-amp's and the reference's own solutions."""
    parts = design.parts
    reference = bias.solve(corner.nmos, corner.pmos, parts, values["RB"], vdd)
    amplifier = opamp.solve(corner.nmos, corner.pmos, parts, reference["nbias"], vdd, vref)
    biases = dict(amplifier["biases"])
    nbias, pbias, nr, st = reference["nbias"], reference["pbias"], reference["nr"], reference["st"]
    biases.update({
        "MB1": (nbias, nbias, 0.0), "MB2": (nbias - nr, pbias - nr, nr), "MB3": (vdd - pbias, vdd - nbias, 0.0),
        "MB4": (vdd - pbias, vdd - pbias, 0.0), "MS1": (vdd, vdd - st, 0.0), "MS2": (nbias, st, 0.0),
        "MS3": (st, pbias, 0.0),
    })
    return biases, reference, amplifier


def supply_current(design: Design, corner: Corner, vdd: float, vref: float, values: dict) -> float:
    """The current drawn from VDD, by DC look-ups alone, as the hot tables hold nothing else."""
    biases = biases_of(design, corner, vdd, vref, values)[0]
    return sum(devices.current(corner.table(design.parts[name].device), design.parts[name], *biases[name])
               for name in SUPPLY)


def operating_point(design: Design, corner: Corner, vdd: float, vref: float, values: dict) -> dict:
    """Every device's bias and small-signal values, and the supply current, at one corner and supply."""
    parts = design.parts
    biases, reference, amplifier = biases_of(design, corner, vdd, vref, values)
    nbias, pbias, nr, st = reference["nbias"], reference["pbias"], reference["nr"], reference["st"]
    short = opamp.saturation({"nmos": corner.nmos, "pmos": corner.pmos},
                             {name: parts[name] for name in ("M1", "M2", "M4", "M5", "M6", "M7")},
                             {name: biases[name] for name in ("M1", "M2", "M4", "M5", "M6", "M7")})
    ops = {name: devices.operating(corner.table(parts[name].device), parts[name], *biases[name]) for name in biases}
    supply = sum(ops[name]["id"] for name in SUPPLY)
    return dict(ops=ops, supply=supply, short=short, offset=amplifier["systematic_offset"],
                nodes=dict(amplifier["nodes"], NBIAS=nbias, PBIAS=pbias, NR=nr, ST=st))


def phase_margin(design, corner, values, ops, source, load_f, wiring=None) -> tuple:
    circuit = build_network(design, corner, values, ops, source, load_f, wiring)
    gain = network.loop_gain(circuit, LOOP_HZ, "VP", "FB")
    frequency, phase = network.feedback_crossover(LOOP_HZ, gain, LOOP_PHASE_AT_1HZ_DEG)
    at_ripple = int(np.argmin(np.abs(LOOP_HZ - RIPPLE_HZ)))
    return 180.0 + phase, frequency, abs(gain[at_ripple])


def stability_figures(design: Design, corner: Corner, spec, sources: dict, values: dict, ops: dict) -> dict:
    """The phase margin with each stability case, which the search asks for only once the binding rows hold."""
    return {f"pm_{name.lower()}_deg": phase_margin(design, corner, values, ops, sources[name], spec.load_f,
                                                   spec.wiring)[0] for name in spec.stability}


def figures(design: Design, corner: Corner, spec, sources: dict, values: dict, ops: dict, supply: float) -> dict:
    """The predicted figures of one corner, in each row's unit, the stability cases left out."""
    main = sources[spec.electrode]
    circuit = build_network(design, corner, values, ops, main, spec.load_f, spec.wiring)
    drive = circuit.solve(ZT_HZ, drives={"VS": 1.0})
    zt = np.abs(drive.v("OUT") / drive.i("VS"))
    bandwidth = network.falls_below(ZT_HZ, zt, zt[0] / math.sqrt(2))
    at_noise = int(np.argmin(np.abs(ZT_HZ - NOISE_HZ)))
    gain = np.abs(drive.v("OUT")[at_noise] / drive.v("IN")[at_noise])
    noise = math.sqrt(circuit.output_noise([NOISE_HZ], "OUT")[0]) / zt[at_noise]
    ripple = circuit.solve([RIPPLE_HZ], drives={"VDD": 1.0}).v("OUT")[0]
    margin, crossing, loop = phase_margin(design, corner, values, ops, main, spec.load_f, spec.wiring)
    return {
        "idd_ua": supply * 1e6,
        "zt_10k_kohm": zt[0] / 1e3,
        "bw_mhz": (bandwidth or ZT_HZ[-1]) / 1e6,
        "in_100k_pa": noise * 1e12,
        "pm_deg": margin,
        "ripple_100k_db": 20 * math.log10(abs(ripple)),
        "gbw_mhz": gain * NOISE_HZ / 1e6,
        "ugf_mhz": crossing / 1e6,
        "loop_100k": loop,
    }


NOISE_GROUPS = {"RF": ("RF thermal",), "pair thermal": ("M1 thermal", "M2 thermal"),
                "pair flicker": ("M1 flicker", "M2 flicker"), "mirror thermal": ("M3 thermal", "M4 thermal"),
                "mirror flicker": ("M3 flicker", "M4 flicker")}


def noise_budget(design: Design, corner: Corner, spec, sources: dict, values: dict, ops: dict) -> dict:
    """Input-referred noise at 100 kHz in pA/rtHz by source group; the groups add as powers to the total."""
    circuit = build_network(design, corner, values, ops, sources[spec.electrode], spec.load_f, spec.wiring)
    drive = circuit.solve([NOISE_HZ], drives={"VS": 1.0})
    zt = abs(drive.v("OUT")[0] / drive.i("VS")[0])
    parts = {label: value[0] for label, value in circuit.noise_parts([NOISE_HZ], "OUT").items()}
    grouped = {name: sum(parts[label] for label in labels) for name, labels in NOISE_GROUPS.items()}
    grouped["rest"] = sum(parts.values()) - sum(grouped.values())
    grouped["total"] = sum(parts.values())
    return {name: math.sqrt(max(value, 0.0)) / zt * 1e12 for name, value in grouped.items()}


def binding(spec) -> tuple:
    return tuple(row for row in BINDING if row in spec.rows)


def stability_rows(spec) -> tuple:
    return tuple(row for row in (f"phase_margin_{name.lower()}" for name in spec.stability) if row in spec.rows)


def missed(spec, corner: str, values: dict) -> set:
    """Binding rows that miss their margin at one corner, and the loop gain at 100 kHz where the
    specification asks for it at this corner."""
    found = {row for row in binding(spec) if FIGURES[row] in values and not meets(spec, row, values[FIGURES[row]])}
    if spec.loop_gain_min is not None and corner == spec.loop_gain_corner and "loop_100k" in values \
            and values["loop_100k"] < spec.loop_gain_min:
        found.add(LOOP_GAIN)
    return found


def inside(spec, row: str, value: float, margin: bool = True) -> float:
    """How far a value lies inside its row's bounds, less the row's margin at each bound when margin is set;
    negative when it misses."""
    limit = spec.rows[row]
    sides = []
    if limit.minimum is not None:
        sides.append(value - limit.minimum - (spec.margin(row, limit.minimum) if margin else 0.0))
    if limit.maximum is not None:
        sides.append(limit.maximum - value - (spec.margin(row, limit.maximum) if margin else 0.0))
    return min(sides)


def meets(spec, row: str, value: float, margin: bool = True) -> bool:
    """A row's own check, tightened by the specification's margin for that row when margin is set. A
    margin in percent is met exactly at its bound, whatever the rounding of the product."""
    limit = spec.rows[row]
    scale = max(abs(bound) for bound in (limit.minimum, limit.maximum) if bound is not None)
    return inside(spec, row, value, margin) >= -ROUNDING * scale


def choices(load_f: float) -> list:
    grid = itertools.product(CC_LOAD, PAIR_GM_ID, PAIR_L_UM, MIRROR, SECOND_L_UM, OUT_RATIO, GBW_FACTOR, SINK)
    return [(opamp.Choice(round(part * load_f, 15), pair_gm_id, pair_l, mirror[0], mirror[1], second_l, ratio, sink[0],
                          sink[1]), factor) for part, pair_gm_id, pair_l, mirror, second_l, ratio, factor, sink in grid]


def feedback_farads(spec, table, rf: Resistor) -> list:
    """Cf choices in parts of the capacitor that alone would put Rf's pole at the bandwidth row's minimum."""
    bandwidth = spec.rows.get("bandwidth")
    if bandwidth is None or bandwidth.minimum is None:
        raise SizingError(f"{spec.path}: rows.bandwidth: expected a min, which sets Cf")
    ohm = table.rppd_ohm(spec.size_at[0], rf.w_um, rf.l_um, rf.b) / rf.m
    whole = 1 / (2 * math.pi * ohm * bandwidth.minimum * 1e6)
    return [round(part * whole, 15) for part in CF_BANDWIDTH]


def noise_group(choice: opamp.Choice, factor: float) -> tuple:
    """What sets the input noise: the pair, its mirror and its current."""
    return choice.cc_f, choice.pair_gm_id, choice.pair_l_um, choice.mirror_gm_id, choice.mirror_l_um, factor


def gbw_need(spec, corners: dict, sources: dict, rf: Resistor, table) -> float:
    """The op-amp GBW for which |A(100 kHz)| times the feedback factor at 100 kHz reaches the ripple row's
    bound with its margin, at the corner that needs most."""
    ripple = spec.rows["supply_ripple"].maximum
    bound = ripple - spec.margin("supply_ripple", ripple)
    loop = 10 ** (-bound / 20)
    need = 0.0
    for name in corners:
        source = sources[spec.electrode]
        s = 2j * math.pi * RIPPLE_HZ
        source_impedance = 1 / (s * source.cp_f) + 1 / (1 / source.rl_ohm + s * source.cl_f)
        feedback = table.rppd_ohm(corners[name].passives, rf.w_um, rf.l_um, rf.b)
        beta = abs(source_impedance / (source_impedance + feedback))
        need = max(need, loop / beta * RIPPLE_HZ)
    return need


def high_frequency_farad(case: electrode.Electrode) -> float:
    """The source's capacitance into IN well above its corner frequencies: CP in series with CL."""
    return case.cp_f * case.cl_f / (case.cp_f + case.cl_f)


def lacking_farad(spec, sources: dict, cf_f: float) -> float:
    """The high-frequency source capacitance that the smallest case lacks, the source's own case and the
    stability cases together, against the largest of them or SOURCE_PER_CF times Cf, whichever is more."""
    farads = [high_frequency_farad(sources[name]) for name in (spec.electrode, *spec.stability)]
    return max(max(farads), SOURCE_PER_CF * cf_f) - min(farads)


def feedback_parts(spec, table, cf_f: float, cin_f: float = 0.0) -> dict:
    corner = spec.size_at[0]
    rf = bias.resistor("RF", "feedback resistor", "FB", "IN", spec.feedback_ohm, table, corner)
    side = round(table.cmim_side_um(corner, cf_f), 2)
    # top plate on IN, so the bottom plate's capacitance to substrate sits on FB, which OUT drives
    parts = {"RF": rf, "CF": Capacitor("CF", "feedback capacitor", "IN", "FB", side, side)}
    if cin_f > 0:
        # bottom plate on VREF, which the bench or the chip holds quiet; split into squares no larger than
        # the other caps, so that CIN does not set the height of the passives' shelf
        pieces = math.ceil(cin_f / table.cmim_farad(corner, CIN_SIDE_UM, CIN_SIDE_UM))
        side = round(table.cmim_side_um(corner, cin_f / pieces), 2)
        parts["CIN"] = Capacitor("CIN", "input capacitor", "IN", "VREF", side, side, pieces)
    return parts


def size(spec, root: Path = tables.ROOT, progress=None, thin: bool = False) -> dict:
    """The first candidate, in the order of estimated current, that meets every binding row and every
    stability row with its margins at every corner; else the first that meets the binding rows. With thin
    set, a candidate that meets every limit but not every margin is taken where none meets the margins."""
    sources = load_sources(spec)
    for key, name in (("electrode.case", spec.electrode), *(("electrode.stability", name) for name in spec.stability)):
        if name not in sources:
            raise SizingError(f"{spec.path}: {key}: expected a case of {', '.join(map(str, spec.electrode_cases))} "
                              f"({', '.join(sources)}), got {name!r}")
    corners = corners_of(spec, root)
    order = sorted(corners, key=lambda name: EVALUATION_ORDER.index(name) if name in EVALUATION_ORDER else 99)
    corners = {name: corners[name] for name in order}
    table = passives.load(spec.kit, root)
    first = spec.size_at[0]
    sizing = corners[first]
    vref_of = {name: spec.vref_ratio * corner.vdd for name, corner in corners.items()}
    source = sources[spec.electrode]

    # rows that no op-amp meets with this Rf and source stop here, with the bound that shows it
    rf = feedback_parts(spec, table, 1e-12)["RF"]
    ruled_out = bounds.unmeetable(spec, corners, source, table, rf, min(OUT_RATIO))
    if ruled_out:
        raise SizingError(f"{spec.path}: " + "; ".join(f"rows.{row}: cannot be met: {reason}"
                                                         for row, reason in ruled_out))

    # ranges from the specification
    need = gbw_need(spec, corners, sources, rf, table)
    floor = bounds.noise_gm(spec, corners, source, table, rf)
    feedback = feedback_farads(spec, table, rf)

    def gm1_of(choice, factor):
        return max(2 * math.pi * need * choice.cc_f, floor) * factor

    # candidates in the order of their estimated current; the bound counts every one looked at
    ordered = sorted(choices(spec.load_f), key=lambda item: estimated_current(item[0], gm1_of(*item)))
    evaluated, best, chosen, fallback, thinnest, stopped = 0, None, None, None, None, None
    reached = {}
    rejected = collections.Counter()
    noisy = set()
    # the least ratio of drawn to estimated current seen at each corner and supply row
    drawn = {}
    for choice, factor in ordered:
        if evaluated >= spec.candidates or chosen:
            break
        if noise_group(choice, factor) in noisy:
            continue
        gm1 = gm1_of(choice, factor)
        estimate = estimated_current(choice, gm1)
        over = [(row, corner, estimate * ratio) for (row, corner), (ratio, seen) in drawn.items()
                if seen >= STOP_AFTER and not meets(spec, row, estimate * ratio * 1e6)]
        if over and fallback is None:
            row, corner, least = over[0]
            stopped = (f"rows.{row}: the search stops at its current bound: every candidate from number "
                       f"{evaluated + 1} on is estimated at {estimate * 1e6:.3g} uA or more, which at the least ratio "
                       f"of drawn to estimated current in {drawn[row, corner][1]} candidates draws "
                       f"{least * 1e6:.3g} uA at {corner}, over the max less its margin")
            break
        try:
            core, unit, unit_current = opamp.size(choice, gm1, sizing.nmos, sizing.pmos, sizing.vdd,
                                                  vref_of[first])
            parts = {part.name: part for part in core}
            for part in bias.size(sizing.nmos, sizing.pmos, unit, unit_current, sizing.vdd, table, first):
                parts[part.name] = part
            parts["RF"] = rf
        except DesignError as error:
            evaluated += 1
            rejected[f"sizing: {error}"] += 1
            continue
        states = {}
        # CIN from the largest down: a set of Cf and RZ whose stability rows miss with the largest CIN is left,
        # and one that meets them takes the least CIN that still does
        core_missed = False
        for cf_f, rz_factor in itertools.product(feedback, RZ_FACTOR):
            passing = None
            for cin_factor in sorted(CIN_FACTORS, reverse=True):
                if evaluated >= spec.candidates:
                    break
                evaluated += 1
                design = Design(choice, gm1, dict(parts), cf_f, rz_factor, cin_factor)
                outcome = evaluate(design, spec, corners, sources, table, vref_of, states)
                if progress:
                    progress(evaluated, spec.candidates)
                if outcome is None:
                    rejected[design.rejected] += 1
                    core_missed = True
                    break
                note_reached(spec, reached, design.figures)
                for name, values in design.figures.items():
                    for row in ("supply_current", "supply_current_hot"):
                        if row in spec.rows and FIGURES[row] in values:
                            ratio = values[FIGURES[row]] * 1e-6 / estimate
                            least, seen = drawn.get((row, name), (ratio, 0))
                            drawn[row, name] = (min(least, ratio), seen + 1)
                score = worst_slack(spec, design.figures)
                if best is None or score > best[0]:
                    best = (score, design)
                misses = set().union(*(missed(spec, name, values) for name, values in design.figures.items()))
                whole = len(design.figures) == len(corners) and not design.short_of
                if not misses and whole:
                    add_stability(design, spec, corners, sources, table)
                    if all(meets(spec, row, values[FIGURES[row]]) for values in design.figures.values()
                           for row in stability_rows(spec)):
                        passing = design
                        continue
                    # the least current that meets every binding row, kept while the search looks on for one
                    # that meets the stability rows as well
                    fallback = fallback or design
                    break
                if thinnest is None and whole and design.figures and all(
                        meets(spec, row, values[FIGURES[row]], margin=False)
                        for values in design.figures.values() for row in binding(spec)):
                    thinnest = (evaluated, design)
                if "input_noise" in misses:
                    noisy.add(noise_group(choice, factor))
                if (misses | set(design.short_of)) & set(CORE_ROWS):
                    core_missed = True
                    break
                if passing:
                    break
            if passing:
                chosen = passing
            if chosen or core_missed or evaluated >= spec.candidates:
                break
    chosen = chosen or fallback
    thin_rows = []
    if chosen is None and thinnest is not None:
        number, design = thinnest
        thin_rows = sorted({row for values in design.figures.values() for row in binding(spec)
                            if not meets(spec, row, values[FIGURES[row]])})
        if not thin:
            raise SizingError(f"{spec.path}: " + ", ".join(f"rows.{row}" for row in thin_rows)
                              + f": no candidate of {evaluated} meets every row with its margin; candidate {number} "
                              f"meets every limit, thin on {', '.join(thin_rows)}; size with --thin to write it")
        add_stability(design, spec, corners, sources, table)
        chosen = design

    if chosen is None:
        if stopped:
            others = {row: found for row, found in reached.items() if found[0] < 0 and row not in HOT_ROWS
                      and row != "supply_current"}
            below = f"; below it, {unmet_message(spec, others, best[1], evaluated)}" if others and best else ""
            raise SizingError(f"{spec.path}: {stopped}{below}")
        if best is None:
            common, count = rejected.most_common(1)[0]
            raise SizingError(f"{spec.path}: rows: none of {evaluated} candidates could be biased at every corner; "
                              f"{count} failed as {common}")
        raise SizingError(f"{spec.path}: {unmet_message(spec, reached, best[1], evaluated)}")
    chosen.figures = {name: chosen.figures[name] for name in spec.size_at}
    return dict(design=chosen, evaluated=evaluated, need_gbw=need, corners=corners, passives=table, vref=vref_of,
                rejected=rejected, thin=thin_rows)


def load_sources(spec) -> dict:
    """The electrode cases of every case file the specification names; a name given twice is an error."""
    found = {}
    for path in spec.electrode_cases:
        for name, case in electrode.load(path).items():
            if name in found:
                raise SizingError(f"{spec.path}: electrode.cases: expected each case once, got {name} again in {path}")
            found[name] = case
    return found


def add_stability(design, spec, corners, sources, table) -> None:
    for name, corner in corners.items():
        values = passive_values(design, table, corner.passives)
        design.figures[name].update(stability_figures(design, corner, spec, sources, values,
                                                      design.operating[name]["ops"]))


def note_reached(spec, reached: dict, found: dict) -> None:
    """Each binding row's best worst-corner slack over the candidates so far, with its corner and value."""
    for row in binding(spec):
        seen = [(inside(spec, row, values[FIGURES[row]]), name, values[FIGURES[row]])
                for name, values in found.items() if FIGURES[row] in values]
        if seen:
            worst = min(seen)
            if row not in reached or worst[0] > reached[row][0]:
                reached[row] = worst
    if spec.loop_gain_min is not None and spec.loop_gain_corner in found and "loop_100k" in found[spec.loop_gain_corner]:
        loop = found[spec.loop_gain_corner]["loop_100k"]
        if LOOP_GAIN not in reached or loop - spec.loop_gain_min > reached[LOOP_GAIN][0]:
            reached[LOOP_GAIN] = (loop - spec.loop_gain_min, spec.loop_gain_corner, loop)


def unmet_message(spec, reached: dict, closest, evaluated: int) -> str:
    """Every row that no candidate met with its margin, each with the best it reached; else the row that the
    closest candidate missed, since each row was met by some candidate but none met them all."""
    unmet = [(row, corner, value) for row, (slack, corner, value) in reached.items() if slack < 0]
    if not unmet:
        row, corner, value = worst_row(spec, closest.figures)
        return (f"rows.{row}: each row is met by some candidate of {evaluated}, but none meets every row with its "
                f"margin; the closest missed {row} with {value:.3g} at {corner}")
    parts = []
    for row, corner, value in unmet:
        if row == LOOP_GAIN:
            parts.append(f"design.loop_gain_100k reached {value:.3g} at {corner} (min {spec.loop_gain_min:g})")
            continue
        limit = spec.rows[row]
        bounds_text = " ".join(f"{side} {bound:g}" for side, bound in (("min", limit.minimum), ("max", limit.maximum))
                               if bound is not None)
        margin = spec.margins.get(row)
        parts.append(f"rows.{row} reached {value:.3g} {limit.unit} at {corner} ({bounds_text} {limit.unit}, margin "
                     f"{margin if margin is not None else 0})")
    names = ", ".join(f"rows.{row}" if row != LOOP_GAIN else "design.loop_gain_100k" for row, _, _ in unmet)
    return f"{names}: no candidate of {evaluated} meets each with its margin; " + "; ".join(parts)


def estimated_current(choice: opamp.Choice, gm1: float) -> float:
    return gm1 / choice.pair_gm_id * (2 + choice.out_ratio)


def evaluate(design, spec, corners, sources, table, vref_of, states: dict):
    """Figures at each corner in order, stopping at the first corner where a binding row misses its margin;
    None when the candidate can't be biased or leaves a device out of saturation. states keeps each corner's
    operating point, which Cf and RZ do not move."""
    supply_vdd = spec.rows["supply_current"].vdd
    try:
        for name, corner in corners.items():
            if name not in states:
                values = passive_values(design, table, corner.passives)
                state = operating_point(design, corner, corner.vdd, vref_of[name], values)
                if state["short"]:
                    design.rejected = f"{name}: {state['short'][0]}"
                    return None
                if abs(corner.vdd - supply_vdd) < 1e-9:
                    state["supply_at_row"] = state["supply"]
                else:
                    state["supply_at_row"] = supply_current(design, corner, supply_vdd, supply_vdd * spec.vref_ratio,
                                                            values)
                if corner.hot is not None:
                    row = spec.rows[HOT_ROWS[0]]
                    same = abs(corner.hot.temp - corner.temp) < 1e-9 and corner.hot.passives == corner.passives \
                        and abs(row.vdd - supply_vdd) < 1e-9
                    state["supply_hot"] = state["supply_at_row"] if same else supply_current(
                        design, corner.hot, row.vdd, row.vdd * spec.vref_ratio,
                        passive_values(design, table, corner.hot.passives))
                states[name] = state
            state = states[name]
            currents = {"idd_ua": state["supply_at_row"] * 1e6}
            if "supply_hot" in state:
                currents["idd_hot_ua"] = state["supply_hot"] * 1e6
            short = [row for row in binding(spec) if FIGURES[row] in currents
                     and not meets(spec, row, currents[FIGURES[row]])]
            if short:
                design.figures[name] = currents
                design.short_of = short
                return design.figures
            # RZ follows gm6 at the first corner evaluated, ss where there is one
            if "CC" not in design.parts:
                gm6 = states[next(iter(corners))]["ops"]["M6"]["gm"]
                cin_f = design.cin_factor * lacking_farad(spec, sources, design.cf_f)
                design.parts.update(feedback_parts(spec, table, design.cf_f, cin_f))
                for part in opamp.compensation(design.choice.cc_f, gm6, design.rz_factor, table, spec.size_at[0]):
                    design.parts[part.name] = part
            values = passive_values(design, table, corner.passives)
            design.figures[name] = figures(design, corner, spec, sources, values, state["ops"], state["supply_at_row"])
            design.figures[name].update(currents)
            design.operating[name] = state
            if missed(spec, name, design.figures[name]):
                return design.figures
    except DesignError as error:
        design.rejected = f"{name}: {error}"
        return None
    return design.figures


def shortfalls(spec, found: dict) -> list:
    """(slack beyond the margin as a fraction of the limit, row, corner, value) of every binding row at every
    corner reached, and of the loop gain at 100 kHz where it is asked for."""
    found_rows = []
    for name, values in found.items():
        for row in binding(spec):
            if FIGURES[row] not in values:
                continue
            limit = spec.rows[row]
            scale = abs(limit.maximum if limit.maximum is not None else limit.minimum)
            found_rows.append((inside(spec, row, values[FIGURES[row]]) / scale, row, name, values[FIGURES[row]]))
        if spec.loop_gain_min is not None and name == spec.loop_gain_corner:
            loop = values["loop_100k"]
            found_rows.append(((loop - spec.loop_gain_min) / spec.loop_gain_min, LOOP_GAIN, name, loop))
    return found_rows


def worst_slack(spec, found: dict) -> float:
    """The least slack beyond the margins; corners not reached count as failing by their number."""
    return min(item[0] for item in shortfalls(spec, found)) - (len(spec.size_at) - len(found))


def worst_row(spec, found: dict) -> tuple:
    """The binding row, corner and value that lie least inside their limit and margin."""
    _, row, corner, value = min(shortfalls(spec, found), key=lambda item: item[0])
    return row, corner, value


def rounded(value: float, digits: int = 4) -> float:
    return float(f"{float(value):.{digits}g}")


def device_entry(part) -> dict:
    if isinstance(part, Mos):
        return {"name": part.name, "device": DEVICE_NAMES[part.device], "role": part.role, "d": part.d, "g": part.g,
                "s": part.s, "b": part.b, "finger_w_um": part.finger_w_um, "l_um": part.l_um, "ng": part.ng,
                "m": part.m}
    if isinstance(part, Resistor):
        return {"name": part.name, "device": "rppd", "role": part.role, "plus": part.plus, "minus": part.minus,
                "body": part.body, "w_um": part.w_um, "l_um": part.l_um, "b": part.b, "m": part.m}
    return {"name": part.name, "device": "cap_cmim", "role": part.role, "top": part.top, "bottom": part.bottom,
            "w_um": part.w_um, "l_um": part.l_um, "m": part.m}


def operating_entry(op: dict) -> dict:
    """One device's operating point as the sized file writes it."""
    return {"id_ua": rounded(op["id"] * 1e6), "gm_id": rounded(op["gm"] / op["id"], 3), "vgs": round(op["vgs"], 3),
            "vds": round(op["vds"], 3), "vdss": round(op["vdss"], 3)}


def document(spec, result: dict) -> dict:
    """The sized file's content: cells and devices for the views, the search, and each predicted figure
    beside its limit at every corner."""
    design = result["design"]
    cells = [{"name": name, "instance": instance, "about": about, "ports": dict(ports),
              "devices": [device_entry(design.parts[member]) for member in MEMBERS[name] if member in design.parts]}
             for name, (instance, about, ports) in CELLS.items()]
    choice = design.choice
    predicted = {}
    for row in (row for row in PREDICTED if row in spec.rows):
        if any(FIGURES[row] not in design.figures[name] for name in spec.size_at):
            continue
        limit = spec.rows[row]
        entry = {"figure": limit.figure, "unit": limit.unit}
        if limit.minimum is not None:
            entry["min"] = limit.minimum
        if limit.maximum is not None:
            entry["max"] = limit.maximum
        if row in spec.margins:
            margin = spec.margins[row]
            entry["margin"] = f"{margin.fraction * 100:g}%" if margin.fraction is not None else margin.amount
        values = {name: rounded(design.figures[name][FIGURES[row]]) for name in spec.size_at}
        entry.update(values)
        entry["worst"] = limit.worst(values)
        entry["met"] = all(limit.holds(value) for value in values.values())
        predicted[row] = entry
    loop = {name: rounded(design.figures[name]["loop_100k"]) for name in spec.size_at}
    predicted[LOOP_GAIN] = {"figure": f"|T(100 kHz)| with {spec.electrode}", "unit": "1", **loop}
    if spec.loop_gain_min is not None:
        predicted[LOOP_GAIN].update(min=spec.loop_gain_min, corner=spec.loop_gain_corner,
                                    met=loop[spec.loop_gain_corner] >= spec.loop_gain_min)
    predicted["gbw"] = {"figure": "|A(100 kHz)| x 100 kHz", "unit": "MHz",
                        **{name: rounded(design.figures[name]["gbw_mhz"]) for name in spec.size_at}}
    predicted["loop_crossover"] = {"figure": f"loop gain crossover with {spec.electrode}", "unit": "MHz",
                                   **{name: rounded(design.figures[name]["ugf_mhz"]) for name in spec.size_at}}
    sources = load_sources(spec)
    budgets = {name: noise_budget(design, result["corners"][name], spec, sources,
                                  passive_values(design, result["passives"], result["corners"][name].passives),
                                  design.operating[name]["ops"])
               for name in spec.size_at}
    predicted["noise_budget"] = {"figure": "input noise at 100 kHz by source, adding as powers", "unit": "pA/rtHz",
                                 **{group: {name: rounded(budgets[name][group], 3) for name in spec.size_at}
                                    for group in budgets[spec.size_at[0]]}}
    operating = {corner: {name: operating_entry(op) for name, op in design.operating[corner]["ops"].items()}
                 for corner in spec.size_at}
    return {
        "format": FORMAT,
        "block": spec.block,
        "kit": spec.kit,
        "spec": str(spec.path),
        "ports": list(PORTS),
        "cells": cells,
        "search": {
            "candidates": result["evaluated"],
            "bound": spec.candidates,
            **({"thin": result["thin"]} if result.get("thin") else {}),
            "gbw_need_mhz": rounded(result["need_gbw"] / 1e6),
            "choice": {"cc_pf": rounded(choice.cc_f * 1e12), "pair_gm_id": choice.pair_gm_id,
                       "pair_l_um": choice.pair_l_um, "mirror_gm_id": choice.mirror_gm_id,
                       "mirror_l_um": choice.mirror_l_um, "second_l_um": choice.second_l_um,
                       "out_ratio": choice.out_ratio, "sink_gm_id": choice.sink_gm_id,
                       "sink_l_um": choice.sink_l_um, "gm1_us": rounded(design.gm1 * 1e6),
                       "cf_pf": rounded(design.cf_f * 1e12), "rz_gm6": design.rz_factor,
                       "cin_lack": design.cin_factor},
        },
        "predicted": predicted,
        "nodes_v": {corner: {name: round(value, 3) for name, value in design.operating[corner]["nodes"].items()}
                    for corner in spec.size_at},
        "operating_point": operating,
    }


def write(path: Path, spec, content: dict) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = (f"# Generated by anthill-sizer size from {spec.path}; change the specification, not this file.\n"
            + yaml.safe_dump(content, sort_keys=False, width=120, default_flow_style=None))
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path
