import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from anthill_sizer import kit as kits
from anthill_sizer import ngspice
from layout import primitive_set
from layout import primitives as p
from layout.tech import DBU_UM, KIT, LAYERS

OUT = Path("build/pcells")
OWN_GDS = Path("build/gds")
SCHEMATIC = "netlist/primitives/{cell}.spice"
LIBRARY = "SG13_dev"
KIT_PYTHON = Path("libs.tech/klayout/python")
PCELL_API = Path("pycell4klayout-api/source/python")
PEERS = {p.nmos: "nmos", p.pmos: "pmos", p.rppd: "rppd", p.cap_cmim: "cmim"}
SIDES = ("own", "kit")
# The kit's multi-finger MOS leaves its gate fingers apart, each without a contact. Each is labelled G on
# the GatPoly pin layer, which Magic reads as a port, and the configuration joins them.
GATE_PIN = (5, 2)

# the kit's taps and how far they stand from the device, nm
TAP_SIZE = 1000
TAP_GAP = 600
NTAP_GAP = 130
NTAP_WELL = 240

# one bias for the MOS figures, V
VDD = 1.2
VGATE = 0.6
VDRAIN = 0.6
FREQUENCY = 1e6
R_PROBE_V = 0.1
SIGNOFF_MINUTES = 5


class CompareError(RuntimeError):
    """A tool, file or report section that the comparison needs is missing or unreadable."""


# the kit's PCell library

def load_library(kit_name: str, scratch: Path = OUT / "tmp") -> db.Library:
    """Import the kit's PCell library and return it; a missing kit or library is a CompareError."""
    try:
        folder = kits.kit_folder(kit_name)
    except kits.KitError as error:
        raise CompareError(str(error)) from None
    python = folder / KIT_PYTHON
    api = python / PCELL_API
    for needed in (python / "sg13g2_pycell_lib", api):
        if not needed.is_dir():
            raise CompareError(f"kit {kit_name}: no PCell library, {needed} is missing")
    for path in (str(api), str(python)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The library writes each preprocessed module to the temporary folder under a fixed name while it
    # loads, so two runs sharing /tmp could read each other's half-written files. Each run gets its own.
    scratch.mkdir(parents=True, exist_ok=True)
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcell-lib-", dir=scratch)
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as error:
        raise CompareError(f"kit {kit_name}: the PCell library does not load: {error}") from None
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise CompareError(f"kit {kit_name}: the PCell library registers no {LIBRARY}")
    return library


def length(value_um: float) -> str:
    return f"{value_um:g}u"


def pcell_parameters(drawer, params: dict) -> tuple:
    """The kit's PCell name and parameters for one own primitive."""
    name = PEERS.get(drawer)
    if name in ("nmos", "pmos"):
        return name, {"w": length(params["w_um"]), "l": length(params["l_um"]), "ng": params["ng"]}
    if name == "rppd":
        return name, {"w": length(params["w_um"]), "l": length(params["l_um"]), "b": params["bends"]}
    if name == "cmim":
        return name, {"w": length(params["w_um"]), "l": length(params["l_um"])}
    raise CompareError(f"no kit PCell stands for {getattr(drawer, '__name__', drawer)}")


# labels and taps on the kit's cells

def layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*LAYERS[name])


def pieces(cell: db.Cell, name: str) -> list:
    """Merged polygons of one layer, left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def port(cell: db.Cell, metal: str, text: str, box: db.Box):
    layout = cell.layout()
    if metal == "GatPoly":
        pin = text_layer = layout.layer(*GATE_PIN)
    else:
        pin, text_layer = layer(layout, f"{metal}.pin"), layer(layout, f"{metal}.text")
    cell.shapes(pin).insert(box)
    centre = box.center()
    cell.shapes(text_layer).insert(db.Text(text, centre.x, centre.y))


def place_tap(top: db.Cell, kind: str, right: int, centre: int, height: int) -> db.Box:
    """A kit ptap1 or ntap1, 1 um wide, its Activ ending at `right`, flattened into top; returns its Metal1."""
    layout = top.layout()
    height = p.snap_up(max(height, TAP_SIZE))
    tap = layout.create_cell(f"{kind}tap1", LIBRARY, {"w": length(TAP_SIZE / 1000), "l": length(height / 1000)})
    if tap is None:
        raise CompareError(f"the PCell library draws no {kind}tap1")
    x, y = right - TAP_SIZE, p.snap_down(centre - height // 2)
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(x, y)))
    top.flatten(True)
    area = db.Box(x, y, x + TAP_SIZE, y + height)
    metal = db.Region(top.shapes(layer(layout, "Metal1"))).merged()
    strap = [polygon.bbox() for polygon in metal.each() if polygon.bbox().inside(area)]
    if len(strap) != 1:
        raise CompareError(f"the kit's {kind}tap1 has {len(strap)} Metal1 shapes")
    return strap[0]


def draw_kit_cell(name: str, drawer, params: dict, out_dir: Path) -> float:
    """The kit's PCell for one own primitive, labelled as the own cell is, its bulk on a kit tap.

    Returns the bounding-box area of the PCell alone, in um2.
    """
    pcell_name, pcell_params = pcell_parameters(drawer, params)
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(name)
    device = layout.create_cell(pcell_name, LIBRARY, pcell_params)
    if device is None:
        raise CompareError(f"{name}: the PCell library draws no {pcell_name}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    core = top.bbox()

    if pcell_name in ("nmos", "pmos"):
        # sources and drains alternate from the left, source first, as in the own cell
        columns = pieces(top, "Metal1")
        if len(columns) != params["ng"] + 1:
            raise CompareError(f"{name}: the kit's {pcell_name} has {len(columns)} Metal1 columns for "
                               f"{params['ng']} fingers")
        for index, column in enumerate(columns):
            port(top, "Metal1", "S" if index % 2 == 0 else "D", column.bbox())
        for gate in pieces(top, "GatPoly"):
            port(top, "GatPoly", "G", gate.bbox())
        if pcell_name == "nmos":
            tap = place_tap(top, "p", core.left - TAP_GAP, core.bottom + TAP_SIZE // 2, TAP_SIZE)
        else:
            # The ntap stands in the device's NWell, as tall as the well allows, so that the two wells
            # merge without a notch and no sliver of generated nBuLay is left between them (NBL.a).
            well = top.bbox_per_layer(layer(layout, "NWell"))
            implant = top.bbox_per_layer(layer(layout, "pSD"))
            tap = place_tap(top, "n", implant.left - NTAP_GAP, well.center().y,
                            well.height() - 2 * NTAP_WELL)
        port(top, "Metal1", "B", tap)
    elif pcell_name == "rppd":
        heads = pieces(top, "Metal1")
        if len(heads) != 2:
            raise CompareError(f"{name}: the kit's rppd has {len(heads)} Metal1 heads")
        heads.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        port(top, "Metal1", "A", heads[0].bbox())
        port(top, "Metal1", "B", heads[1].bbox())
        tap = place_tap(top, "p", core.left - TAP_GAP, core.bottom + TAP_SIZE // 2, TAP_SIZE)
        port(top, "Metal1", "SUB", tap)
    else:
        top_plate = top.bbox_per_layer(layer(layout, "TopMetal1"))
        bottom_plate = top.bbox_per_layer(layer(layout, "Metal5"))
        mim = top.bbox_per_layer(layer(layout, "MIM"))
        if top_plate.empty() or bottom_plate.empty() or mim.empty():
            raise CompareError(f"{name}: the kit's cmim lacks a plate or its MIM")
        port(top, "TopMetal1", "PLUS", top_plate)
        strip = (bottom_plate.left + mim.left) // 2
        port(top, "Metal5", "MINUS", db.Box(bottom_plate.left, bottom_plate.bottom, strip, bottom_plate.top))

    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.gds"
    partial = out_dir / f".{name}.partial.gds"
    layout.write(str(partial))
    partial.replace(target)
    return round(core.width() * core.height() * DBU_UM ** 2, 3)



# signoff on scratch configurations

def write_config(path: Path, kit_name: str, layout_pattern: str, cells: list, joined: bool) -> Path:
    lines = ['kind = "analog"', f'kit = "{kit_name}"', "", "[library]",
             "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
             f'layout = "{layout_pattern}"', f'schematic = "{SCHEMATIC}"']
    if joined:
        lines.append('joined = ["S", "D", "G"]')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff(arguments: list, log: Path) -> int:
    """One signoff command, its output in log; a missing signoff or a time-out is a CompareError."""
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as out:
            done = subprocess.run(["signoff", *arguments], stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=SIGNOFF_MINUTES * 60)
    except FileNotFoundError:
        raise CompareError("signoff: not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise CompareError(f"signoff {arguments[0]}: still running after {SIGNOFF_MINUTES} minutes "
                           f"(log {log})") from None
    return done.returncode


def last_line(log: Path) -> str:
    lines = log.read_text(errors="replace").strip().splitlines()
    return lines[-1] if lines else "no output"


def check_side(config: Path, extracted: Path, cores: int) -> Path:
    """signoff extract and signoff run --only drc,lvs on one configuration; returns its report."""
    name = config.stem
    logs = config.parent / "logs"
    status = signoff(["extract", str(config), "-j", str(cores), "--out", str(config.parent / "extract" / name),
                      "--to", str(extracted)], logs / f"{name}.extract.txt")
    if status != 0:
        raise CompareError(f"signoff extract {config}: exit {status}: {last_line(logs / f'{name}.extract.txt')}")

    # exit 1 is a FAIL verdict, which a kit cell's violations give; the report is still read
    status = signoff(["run", str(config), "--only", "drc,lvs", "-j", str(cores)], logs / f"{name}.run.txt")
    if status not in (0, 1):
        raise CompareError(f"signoff run {config}: exit {status}: {last_line(logs / f'{name}.run.txt')}")
    return Path("build/signoff") / name / "report.json"


# reading the report and the extracted netlists

def read_report(path: Path, cells: list, checks=("drc", "lvs")) -> dict:
    """{cell: {check: {"status": ..., "items": [(name, status, text), ...]}}}; a gap is a CompareError."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"{path}: unreadable: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CompareError(f"{path}: no checks section")
    found = {cell: {} for cell in cells}
    for check in checks:
        section = report["checks"].get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise CompareError(f"{path}: no {check} section with items")
        if section.get("status") not in ("pass", "fail"):
            raise CompareError(f"{path}: {check} has status {section.get('status')!r}")
        items = []
        for item in section["items"]:
            fields = [item.get(key) if isinstance(item, dict) else None for key in ("name", "status", "text")]
            if not all(isinstance(field, str) for field in fields) or fields[1] not in ("pass", "fail"):
                raise CompareError(f"{path}: {check}: garbled item {item!r}")
            items.append(tuple(fields))
        for cell in cells:
            own = [item for item in items if item[0] == cell or item[0].startswith(cell + "/")]
            if not own:
                raise CompareError(f"{path}: {check} has no item for {cell}")
            status = "fail" if any(item[1] == "fail" for item in own) else "pass"
            found[cell][check] = {"status": status, "items": own}
    return found


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def read_devices(path: Path, cell: str) -> list:
    """The devices of an extracted subcircuit, each {"model", "nodes", "params"}; parasitic C and R are left out.

    Any line that is neither a device, a parasitic, a comment nor the subcircuit's frame is a CompareError.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: unreadable: {error}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, opened, closed = [], False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        try:
            if head == ".subckt":
                if len(words) < 2 or words[1] != cell or opened:
                    raise ValueError("a second subcircuit or another cell's")
                opened = True
            elif head == ".ends" and opened:
                closed = True
            elif head[0] in "cr" and opened and not closed and len(words) == 4:
                spice_number(words[3])
            elif head[0] == "x" and opened and not closed:
                first = next(index for index, word in enumerate(words) if "=" in word)
                if first < 3:
                    raise ValueError("no model or nodes")
                params = {}
                for word in words[first:]:
                    key, _, value = word.partition("=")
                    params[key.lower()] = spice_number(value)
                devices.append({"model": words[first - 1], "nodes": words[1:first - 1], "params": params})
            else:
                raise ValueError("not a device, parasitic or frame line")
        except (ValueError, StopIteration) as error:
            raise CompareError(f"{path}: unparsed line {line.strip()!r}: {error}") from None
    if not (opened and closed):
        raise CompareError(f"{path}: no whole subcircuit {cell}")
    return devices


def um(value_m: float) -> float:
    return round(value_m * 1e6, 4)


def summarise(devices: list, kind: str) -> dict:
    """The device a cell extracts to: model, sizes in um, and for MOS the diffusion on D and S."""
    models = sorted({device["model"] for device in devices})
    if len(models) != 1:
        return {"models": models, "count": len(devices)}
    model = models[0]
    if kind in ("nmos", "pmos"):
        lengths = sorted({um(device["params"].get("l", math.nan)) for device in devices})
        summary = {"model": model, "w": round(sum(um(device["params"].get("w", math.nan)) for device in devices), 4),
                   "l": lengths[0] if len(lengths) == 1 else lengths, "ng": len(devices)}
        diffusion = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for device in devices:
            drain, source = device["nodes"][0], device["nodes"][2]
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                side = {"D": ("ad", "pd"), "S": ("as", "ps")}.get(node)
                if side is None:
                    continue
                diffusion[side[0]] += device["params"].get(area, math.nan) * 1e12
                diffusion[side[1]] += device["params"].get(perimeter, math.nan) * 1e6
        summary["diffusion"] = {key: round(value, 4) for key, value in diffusion.items()}
        return summary
    if len(devices) != 1:
        return {"model": model, "count": len(devices)}
    params = devices[0]["params"]
    summary = {"model": model, "w": um(params.get("w", math.nan)), "l": um(params.get("l", math.nan))}
    if kind == "rppd":
        summary["b"] = int(params.get("b", 0))
    return summary


def same_device(own: dict, kit: dict) -> bool:
    """Sizes agree to within half the 5 nm drawing grid, counts and models exactly."""
    keys = ("model", "models", "count", "w", "l", "ng", "b")
    for key in keys:
        a, b = own.get(key), kit.get(key)
        if isinstance(a, float) and isinstance(b, float):
            if not abs(a - b) < p.GRID / 2000:
                return False
        elif a != b:
            return False
    return True


# simulated figures

def deck(kind: str, cell: str, netlist: Path) -> tuple:
    """The deck for one extracted cell and the vectors it writes."""
    lines = [f"* {cell}: figures of the extracted netlist", ".lib cornerMOSlv.lib mos_tt",
             ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", f".include {netlist.resolve()}"]
    omega = f"(2 * pi * {FREQUENCY:g})"
    control = [".control", "set filetype=binary"]
    if kind in ("nmos", "pmos"):
        rail = VDD if kind == "pmos" else 0.0
        lines += [f"x1 d g s b {cell}", f"vg g 0 dc {VGATE:g} ac 0", f"vd d 0 dc {VDRAIN:g} ac 0",
                  f"vs s 0 dc {rail:g}", f"vb b 0 dc {rail:g}"]
        control += ["alter vg acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let cgg_ff = imag(-i(vg)) / {omega} * 1e15",
                    "alter vg acmag=0", "alter vd acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let cdd_ff = imag(-i(vd)) / {omega} * 1e15",
                    "setplot new", "let cgg_ff = ac1.cgg_ff", "let cdd_ff = ac2.cdd_ff"]
        vectors = ("cgg_ff", "cdd_ff")
    elif kind == "rppd":
        lines += [f"x1 a b sub {cell}", f"va a 0 dc {R_PROBE_V:g}", "vb b 0 dc 0", "vsub sub 0 dc 0"]
        control += ["op", f"let r_ohm = {R_PROBE_V:g} / -i(va)", "setplot new", "let r_ohm = op1.r_ohm"]
        vectors = ("r_ohm",)
    else:
        lines += [f"x1 plus minus {cell}", "vp plus 0 dc 0 ac 1", "vm minus 0 dc 0"]
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let c_ff = imag(-i(vp)) / {omega} * 1e15",
                    "setplot new", "let c_ff = ac1.c_ff"]
        vectors = ("c_ff",)
    control += ["write figures.raw " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vectors


def simulate(jobs: dict, kit_name: str, root: Path) -> dict:
    """{key: {figure: value}} for {key: (kind, cell, netlist)}, one thread a run."""
    keys = list(jobs)
    runs = []
    for key in keys:
        text, vectors = deck(*jobs[key])
        runs.append(ngspice.Job(name="-".join(key), deck=text, outputs=("figures.raw",), vectors=vectors))
    try:
        results = ngspice.run_all(runs, kit_name=kit_name, root=root)
    except (ngspice.SpiceError, kits.KitError, OSError) as error:
        raise CompareError(f"ngspice: {error}") from None
    figures = {}
    for key, job, result in zip(keys, runs, results):
        plot = result["figures.raw"][-1]
        figures[key] = {vector: round(float(plot[vector][0]), 4) for vector in job.vectors}
    return figures


# the comparison

def bbox_um2(gds: Path, cell: str) -> float:
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CompareError(f"{gds}: unreadable: {error}") from None
    found = layout.cell(cell)
    if found is None:
        raise CompareError(f"{gds}: no cell {cell}")
    box = found.dbbox()
    return round(box.width() * box.height(), 3)


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def compare(cells: list, kit_name: str, out_dir: Path) -> dict:
    started = time.monotonic()
    load_library(kit_name, out_dir / "tmp")
    found = primitive_set.primitives()
    unknown = [cell for cell in cells if cell not in primitive_set.signed()]
    if unknown:
        raise CompareError(f"not in the signed-off set: {', '.join(unknown)}")
    missing = [cell for cell in cells if not (OWN_GDS / f"{cell}.gds").is_file()]
    if missing:
        raise CompareError(f"no own layout for {', '.join(missing)} in {OWN_GDS}: run make primitives")

    kit_dir = out_dir / "gds"
    alone = {cell: draw_kit_cell(cell, *found[cell], kit_dir) for cell in cells}
    cores = len(os.sched_getaffinity(0))
    layouts = {"own": f"{OWN_GDS}/{{cell}}.gds", "kit": f"{kit_dir}/{{cell}}.gds"}
    checked, devices, netlists = {}, {}, {}
    for side in SIDES:
        config = write_config(out_dir / f"pcells_{side}.toml", kit_name, layouts[side], cells, joined=side == "kit")
        extracted = out_dir / "extracted" / side
        checked[side] = read_report(check_side(config, extracted, cores), cells)
        for cell in cells:
            netlists[side, cell] = extracted / f"{cell}.spice"
            devices[side, cell] = read_devices(netlists[side, cell], cell)

    kinds = {cell: PEERS[found[cell][0]] for cell in cells}
    figures = simulate({(side, cell): (kinds[cell], cell, netlists[side, cell]) for side in SIDES for cell in cells},
                       kit_name, out_dir / "ngspice")

    result = {"kit": kit_name, "commit": commit(), "command": "make compare-pcells", "cells": {}}
    for cell in cells:
        entry = {"kind": kinds[cell], "params": found[cell][1]}
        for side in SIDES:
            gds = Path(layouts[side].format(cell=cell))
            entry[side] = {"drc": checked[side][cell]["drc"], "lvs": checked[side][cell]["lvs"],
                           "device": summarise(devices[side, cell], kinds[cell]),
                           "bbox_um2": bbox_um2(gds, cell), "figures": figures[side, cell]}
        entry["kit"]["pcell_bbox_um2"] = alone[cell]
        entry["same_device"] = same_device(entry["own"]["device"], entry["kit"]["device"])
        result["cells"][cell] = entry
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


# the report

def faults(result: dict) -> list:
    """What fails the comparison: a pair that extracts to different devices, or an own cell that fails a check."""
    found = []
    for cell, entry in result["cells"].items():
        if not entry["same_device"]:
            found.append(f"{cell}: own and kit extract to different devices: {entry['own']['device']} "
                         f"against {entry['kit']['device']}")
        for check in ("drc", "lvs"):
            if entry["own"][check]["status"] != "pass":
                texts = "; ".join(f"{name}: {text}" for name, _, text in entry["own"][check]["items"])
                found.append(f"{cell}: the own cell fails {check}: {texts}")
    return found


def violations(check: dict) -> str:
    failed = [name.partition("/")[2] or text for name, status, text in check["items"] if status == "fail"]
    return ", ".join(failed) if failed else "pass"


def sizes(device: dict) -> str:
    if "model" not in device or "count" in device:
        return json.dumps(device)
    text = f"w {device['w']:g}, l {device['l']:g}"
    if "ng" in device:
        text += f", ng {device['ng']}"
    if "b" in device:
        text += f", b {device['b']}"
    return text


def pair(entry: dict, read) -> str:
    return f"{read(entry['own'])} / {read(entry['kit'])}"


def diffusion(entry: dict, area: str, perimeter: str) -> str:
    if entry["kind"] not in ("nmos", "pmos"):
        return ""
    return pair(entry, lambda side: f"{side['device']['diffusion'][area]:.4g}, {side['device']['diffusion'][perimeter]:.4g}")


FIGURES = {"nmos": "Cgg, Cdd fF", "pmos": "Cgg, Cdd fF", "rppd": "R ohm", "cmim": "C fF"}


def markdown(result: dict) -> str:
    lines = ["# Own primitives against the kit's PCells", "",
             f"Made by `{result['command']}` at commit {result['commit']}, kit {result['kit']}, in "
             f"{result['seconds']:g} s. Each pair gives own / kit. Sizes are in um, areas in um2. The kit's "
             "bounding box holds its tap, and the PCell's alone follows in brackets.", "",
             "| cell | extracts to (own / kit) | same | DRC own | DRC kit | LVS own / kit | bbox area | "
             "D ad, pd | S as, ps | figure |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, entry in result["cells"].items():
        values = lambda side: ", ".join(f"{value:.4g}" for value in side["figures"].values())
        lines.append(f"| {cell} | {pair(entry, lambda side: sizes(side['device']))} | "
                     f"{'yes' if entry['same_device'] else 'NO'} | {violations(entry['own']['drc'])} | "
                     f"{violations(entry['kit']['drc'])} | "
                     f"{entry['own']['lvs']['status']} / {entry['kit']['lvs']['status']} | "
                     f"{pair(entry, lambda side: format(side['bbox_um2'], '.4g'))} "
                     f"({entry['kit']['pcell_bbox_um2']:.4g}) | {diffusion(entry, 'ad', 'pd')} | "
                     f"{diffusion(entry, 'as', 'ps')} | {FIGURES[entry['kind']]} {pair(entry, values)} |")
    lines += ["", f"The standalone tap rings {' and '.join(primitive_set.RINGS)} have no kit peer and are left out."]
    return "\n".join(lines) + "\n"


def write_report(result: dict, out_dir: Path):
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "compare.json").write_text(json.dumps(result, indent=1) + "\n")
    (out_dir / "compare.md").write_text(markdown(result))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m layout.compare_pcells")
    parser.add_argument("cells", nargs="*", help="primitives of the signed-off set (default: all)")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        cells = args.cells or primitive_set.signed()
        result = compare(cells, args.kit, args.out)
        write_report(result, args.out)
    except (CompareError, p.DrawError, OSError) as error:
        print(f"compare-pcells: {error}", file=sys.stderr)
        return 2

    found = faults(result)
    for cell, entry in result["cells"].items():
        print(f"{cell}: {'same device' if entry['same_device'] else 'DIFFERENT devices'}; "
              f"kit drc {violations(entry['kit']['drc'])}")
    for line in found:
        print(f"compare-pcells: {line}", file=sys.stderr)
    print(f"compare-pcells: {len(cells)} pairs, {sum(entry['same_device'] for entry in result['cells'].values())} "
          f"extract to the same device, {result['seconds']:g} s; report in {args.out / 'compare.md'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
