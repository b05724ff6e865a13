import math
from pathlib import Path

from anthill_sizer import files, ngspice, passives, spec, tables
from anthill_sizer import kit as kits
from anthill_sizer.sizing import network, tia
from anthill_sizer.sizing.devices import Capacitor, Mos, Resistor

PARAMS = Path("veriloga/tia_params.va")
SIZED = Path("designs/tia/sized.yaml")
SPEC = Path("specs/tia.yaml")
# the model's corner parameter; the order is the model's own and never changes
CORNER_INDEX = {"tt": 0, "ss": 1, "ff": 2, "ss_bcs": 3}
DEVICE_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# the sized file rounds each current to four digits
OPERATING_TOLERANCE = 2e-3
NOISE_HZ = 1e5
SUPPLY_STEP_V = 0.01


class ModelError(ValueError):
    pass


def read_design(path: Path) -> tia.Design:
    """The devices of a sized file as the sizer holds them."""
    content = files.read_yaml(path, ModelError, "sized file")
    if not isinstance(content, dict) or content.get("format") != tia.FORMAT:
        raise ModelError(f"{path}: format: expected {tia.FORMAT!r}")
    parts = {}
    try:
        for cell in content["cells"]:
            for entry in cell["devices"]:
                name = entry["name"]
                if entry["device"] in DEVICE_KINDS:
                    parts[name] = Mos(name, DEVICE_KINDS[entry["device"]], entry["role"], entry["d"], entry["g"],
                                      entry["s"], entry["b"], float(entry["finger_w_um"]), float(entry["l_um"]),
                                      int(entry["ng"]), int(entry["m"]))
                elif entry["device"] == "rppd":
                    parts[name] = Resistor(name, entry["role"], entry["plus"], entry["minus"], entry["body"],
                                           float(entry["w_um"]), float(entry["l_um"]), int(entry["b"]),
                                           int(entry["m"]))
                elif entry["device"] == "cap_cmim":
                    parts[name] = Capacitor(name, entry["role"], entry["top"], entry["bottom"], float(entry["w_um"]),
                                            float(entry["l_um"]), int(entry["m"]))
                else:
                    raise ModelError(f"{path}: cells.{cell['name']}.{name}.device: unknown {entry['device']!r}")
        operating = content["operating_point"]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: cells: a device entry lacks or garbles {error}") from None
    missing = [name for members in tia.MEMBERS.values() for name in members if name not in parts]
    if missing:
        raise ModelError(f"{path}: cells: expected devices {', '.join(missing)}")
    return tia.Design(choice=None, gm1=None, parts=parts, operating=operating)


def check_operating(path: Path, corner: str, stored: dict, ops: dict) -> None:
    """The look-ups must land on the operating point that the sized file holds."""
    if corner not in stored:
        raise ModelError(f"{path}: operating_point.{corner}: missing")
    for name, entry in stored[corner].items():
        found = ops[name]["id"] * 1e6
        if abs(found - entry["id_ua"]) > OPERATING_TOLERANCE * abs(entry["id_ua"]) + 1e-6:
            raise ModelError(f"{path}: operating_point.{corner}.{name}.id_ua: the tables give {found:.4g} uA, "
                             f"the sized file {entry['id_ua']:.4g} uA; the sized file is stale")


def opamp_network(design: tia.Design, corner: tia.Corner, values: dict, ops: dict, load_f: float) -> network.Network:
    """The op-amp and its bias alone, IN driven by VIN against VREF, the supply by VDD, the bench's load on OUT."""
    kept = {name: part for name, part in design.parts.items() if name not in tia.MEMBERS["tia_feedback"]}
    alone = tia.Design(choice=None, gm1=None, parts=kept)
    circuit = network.Network(grounds=("VSS", "VREF"))
    circuit.voltage_source("VDD", "VDD", "VSS")
    circuit.voltage_source("VIN", "IN", "VSS")
    circuit.capacitance("OUT", "VSS", load_f)
    tia.stamp_parts(circuit, alone, corner, values, ops)
    return circuit


def input_noise(circuit: network.Network, frequency: float) -> tuple:
    """The op-amp's input-referred white density (V^2/Hz) and flicker coefficient (V^2) at one frequency."""
    gain = circuit.solve([frequency], drives={"VIN": 1.0}).v("OUT")[0]
    parts = circuit.noise_parts([frequency], "OUT")
    white = sum(value[0] for label, value in parts.items() if not label.endswith("flicker")) / abs(gain) ** 2
    flicker = sum(value[0] for label, value in parts.items() if label.endswith("flicker")) / abs(gain) ** 2
    return white, flicker * frequency


def corner_parameters(design, corner, values, ops, offset, load_f, vdd, vref) -> dict:
    pair, other, diode, mirror, tail, second, sink = (ops[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7"))
    supply = sum(ops[name]["id"] for name in tia.SUPPLY)
    step = [tia.supply_current(design, corner, vdd + sign * SUPPLY_STEP_V, vref, values) for sign in (1, -1)]
    circuit = opamp_network(design, corner, values, ops, load_f)
    white, flicker = input_noise(circuit, NOISE_HZ)

    def junction(op):
        return max(op["cdd"] - op["cgd"], 0.0)

    def bulk(op):
        return max(op["cgg"] - op["cgs"] - op["cgd"], 0.0)

    tail_v = vref - pair["vgs"]
    return {
        "vdd0": vdd,
        "vout0": vref,
        "vos": offset,
        "idd0": supply,
        "gsupply": (step[0] - step[1]) / (2 * SUPPLY_STEP_V),
        "ihalf": tail["id"] / 2,
        "iout0": second["id"],
        "gm1": pair["gm"],
        "gmb1": pair["gmb"],
        "gds1": pair["gds"],
        "gds2": other["gds"],
        "cgs1": pair["cgs"],
        "cgd1": pair["cgd"],
        "cgb1": bulk(pair),
        "xdg1": pair["cdg"] - pair["cgd"],
        "xsg1": pair["csg"] - pair["cgs"],
        "vgs1": pair["vgs"],
        "vtail": tail_v,
        "g5": tail["gds"],
        "c5": tail["cdd"] + junction(pair) + junction(other),
        "g3": diode["gm"] + diode["gds"],
        "c3_vdd": diode["cgs"] + bulk(diode) + junction(diode) - (diode["cdg"] - diode["cgd"]) + mirror["cgs"]
        + bulk(mirror),
        "c3_vss": junction(pair),
        "v3": vdd - diode["vgs"],
        "gm4": mirror["gm"],
        "g4": mirror["gds"],
        "cgd4": mirror["cgd"],
        "xdg4": mirror["cdg"] - mirror["cgd"],
        "c1_vdd": junction(mirror) + second["cgs"] + bulk(second),
        "c1_vss": junction(other),
        "v1": vdd - second["vgs"],
        "gm2": second["gm"],
        "g2_vdd": second["gds"],
        "g2_vss": sink["gds"],
        "c2_vdd": junction(second),
        "c2_vss": sink["cdd"],
        "cm": second["cgd"],
        "xdg2": second["cdg"] - second["cgd"],
        "cc": values["CC"],
        "rz": values["RZ"],
        "vmin": sink["vdss"],
        "vmax": vdd - second["vdss"],
        "en_white": white,
        "en_flicker": flicker,
        "in_white": 0.0,
        "rf": values["RF"],
        "cf": values["CF"],
        "cin": values["CIN"],
    }


def derived(p: dict) -> dict:
    """DC gain, the two poles and the zero of the macromodel's op-amp with the bench's load, by the usual
    two-stage estimates; a negative zero lies in the left half-plane."""
    g1 = p["g4"] + p["gds2"]
    g2 = p["g2_vdd"] + p["g2_vss"]
    c1 = p["c1_vdd"] + p["c1_vss"]
    c2 = p["c2_vdd"] + p["c2_vss"] + p["load"]
    cc = p["cc"] + p["cm"]
    gain = p["gm1"] / g1 * p["gm2"] / g2
    first = g1 * g2 / (p["gm2"] * cc) / (2 * math.pi)
    second = p["gm2"] * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
    zero = 1 / (2 * math.pi * p["cc"] * (1 / p["gm2"] - p["rz"]))
    return {"a0_db": 20 * math.log10(gain), "p1_hz": first, "p2_hz": second, "z_hz": zero,
            "gbw_hz": p["gm1"] / (2 * math.pi * cc), "rout_ohm": 1 / g2,
            "corner_hz": p["en_flicker"] / p["en_white"]}


def parameters(sized: Path = SIZED, specification: Path = SPEC, root: Path = tables.ROOT) -> dict:
    """Each corner's parameters, from the sized file's devices and the tables at its operating point."""
    specified = spec.load(specification)
    design = read_design(sized)
    corners = tia.corners_of(specified, root)
    table = passives.load(specified.kit, root)
    found = {}
    for name in specified.size_at:
        if name not in CORNER_INDEX:
            raise ModelError(f"{specification}: size_at: the model knows {', '.join(CORNER_INDEX)}, got {name!r}")
        corner = corners[name]
        values = tia.passive_values(design, table, corner.passives)
        vref = specified.vref_ratio * corner.vdd
        point = tia.operating_point(design, corner, corner.vdd, vref, values)
        check_operating(sized, name, design.operating, point["ops"])
        found[name] = dict(corner_parameters(design, corner, values, point["ops"], point["offset"],
                                             specified.load_f, corner.vdd,
                                             vref), temp=corner.temp, load=specified.load_f)
    return found


def number(value: float) -> str:
    return f"{value:.6e}"


def render(found: dict, sized: Path = SIZED) -> str:
    lines = [f"// Generated by anthill-sizer model from {sized} and the gm/ID tables; change the sized file, "
             "not this one."]
    for name, values in found.items():
        figures = derived(values)
        lines.append(f"{CORNER_INDEX[name]}: begin  // {name}, {values['vdd0']:g} V, {values['temp']:g} degC: "
                     f"A0 {figures['a0_db']:.1f} dB, poles {figures['p1_hz']:.4g} Hz and {figures['p2_hz']:.4g} Hz, "
                     f"zero {figures['z_hz']:.4g} Hz, GBW {figures['gbw_hz'] / 1e6:.4g} MHz, "
                     f"Rout {figures['rout_ohm'] / 1e3:.4g} kOhm, flicker corner {figures['corner_hz']:.4g} Hz")
        for key, value in values.items():
            if key in ("temp", "load"):
                continue
            lines.append(f"    {key} = {number(value)};")
        lines.append("end")
    return "\n".join(lines) + "\n"


def write(path: Path = PARAMS, sized: Path = SIZED, specification: Path = SPEC, root: Path = tables.ROOT) -> Path:
    text = render(parameters(sized, specification, root), sized)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path


# the figures that hold the model to the transistor level, with how far each may stray
BENCHES = ("dc", "ac", "noise", "loop", "psr")
LIMITS = {
    "zt_10k_kohm": ("relative", 0.02),
    "bw_mhz": ("relative", 0.10),
    "in_100k_pa": ("relative", 0.10),
    "idd_ua": ("relative", 0.05),
    "pm_deg": ("absolute", 5.0),
    "ripple_100k_db": ("absolute", 3.0),
}
NETLIST = Path("netlist/tia.spice")
OSDI = Path("build/osdi/tia.osdi")
MODEL_NAME = "tia_model"


def view_lines(view: str, corner, name: str, netlist: Path = NETLIST) -> list:
    """What a bench needs beside its own lines: the schematic with the kit's corner sections, or the model."""
    if view == "schematic":
        models = kits.kit_folder("ihp-sg13g2") / kits.KITS["ihp-sg13g2"].models
        return [f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".lib {models}/cornerRES.lib res_{corner.res}",
                f".lib {models}/cornerCAP.lib cap_{corner.cap}", f".include {Path(netlist).resolve()}"]
    if view == "model":
        return [f".model {MODEL_NAME}_{name} {MODEL_NAME} corner={CORNER_INDEX[name]}",
                ".subckt tia VDD VSS VREF IN OUT FB",
                f"n1 VDD VSS VREF IN OUT FB {MODEL_NAME}_{name}",
                ".ends"]
    raise ModelError(f"view: expected schematic or model, got {view!r}")


def bench_deck(bench: Path, view: str, corner, name: str, root: Path = Path("."), netlist: Path = NETLIST) -> str:
    """The bench's own deck at one corner on one view; its title line stays first."""
    text = Path(bench).read_text().replace("$ROOT", str(Path(root).resolve()))
    title, _, body = text.partition("\n")
    lines = [f"{title} ({view} at {name})", *view_lines(view, corner, name, netlist),
             f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n" + body


def run_benches(view: str, names, osdi: Path = OSDI, benches: Path = Path("benches"), specification: Path = SPEC,
                netlist: Path = NETLIST) -> dict:
    """Every figure that each bench prints, at each corner, on one view; a bench that prints nothing fails."""
    specified = spec.load(specification)
    jobs, keys = [], []
    for name in names:
        for bench in BENCHES:
            deck = bench_deck(benches / f"{bench}.sp", view, specified.corners[name], name, netlist=netlist)
            loads = (Path(osdi),) if view == "model" else ()
            if view == "model" and not Path(osdi).is_file():
                raise ModelError(f"{osdi}: missing; make osdi compiles it")
            jobs.append(ngspice.Job(f"model-{view}-{bench}-{name}", deck, outputs=(), osdi=loads, printed=True))
            keys.append((name, bench))
    found = {name: {} for name in names}
    for (name, bench), result in zip(keys, ngspice.run_all(jobs)):
        if not result["printed"]:
            raise ModelError(f"{bench} on the {view} at {name}: printed no figure")
        found[name].update(result["printed"])
    return found


def compare(model: dict, schematic: dict) -> list:
    """Each figure of LIMITS at one corner, as (figure, model, schematic, stray, limit, held)."""
    rows = []
    for figure, (kind, limit) in LIMITS.items():
        for side, values in (("model", model), ("schematic", schematic)):
            if figure not in values or not math.isfinite(values[figure]):
                raise ModelError(f"{figure}: the {side} did not print it")
        ours, theirs = model[figure], schematic[figure]
        if kind == "relative":
            if theirs == 0:
                raise ModelError(f"{figure}: the schematic printed 0, which no relative error can be taken of")
            stray = abs(ours / theirs - 1)
        else:
            stray = abs(ours - theirs)
        rows.append((figure, ours, theirs, stray, limit, stray <= limit))
    return rows
