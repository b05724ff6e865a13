import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
from pathlib import Path

import numpy as np

from anthill_sizer import files, ngspice

RUN = Path("build/signoff/tia")
VREF_RUN = Path("build/signoff/tia_vref")
CONFIG = Path("signoff/tia.toml")
DATASHEET = Path("doc/tia-datasheet.md")
PLOTS = Path("doc/tia-datasheet")
RUN_COMMAND = "signoff run signoff/tia.toml -v"
VREF_COMMAND = f"signoff sim signoff/tia.toml vref --corner tt,ss,ff,ss_bcs --out {VREF_RUN}"
CORNERS = ("tt", "ss", "ff")
# files of the tree that the run must have read as they stand now
TREE_INPUTS = ("benches/", "designs/", "netlist/", "xschem/", "lef/")
VREF_FIGURES = {"vref_gain_10k_db": "VREF to OUT at 10 kHz (dB)", "vref_gain_100k_db": "VREF to OUT at 100 kHz (dB)",
                "vref_noise_room_nv": "VREF noise room (nV/rtHz)",
                "vref_ripple_room_db": "VREF ripple room relative to VDD (dB)"}
PINS = (
    ("VDD", "supply", "1.2 V nominal, 1.08 V to 1.32 V over the corners"),
    ("VSS", "ground", "substrate and the bias reference"),
    ("VREF", "input", "mid-supply reference, VDD/2; the input pair's other gate and the bottom plate of CIN"),
    ("IN", "input", "electrode current in; the inverting input, with Rf, Cf and CIN on it"),
    ("OUT", "output", "V(OUT) = VREF - Zt I(IN); drives 1 pF"),
    ("FB", "input", "far end of Rf and Cf; tied to OUT in use, opened only to probe the loop"),
)


class DatasheetError(ValueError):
    pass


def read_values(path: Path) -> list:
    """spec/values.csv as (row, where, value, unit) tuples."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing; signoff run writes it")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header: expected row, where, value and unit, got {reader.fieldnames}")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number}: value {line['value']!r} is not a number")
            found.append((line["row"], line["where"], value, line["unit"]))
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def read_report(path: Path) -> dict:
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing; signoff run writes it")
    try:
        report = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: expected an object")
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report["verdict"] not in ("PASS", "OPEN"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}; a datasheet is made from a PASS or OPEN run")
    return report


def check_inputs(report: dict, path: Path, root: Path = Path(".")) -> None:
    """The run must have read the benches, the sized file and the views as they stand now."""
    for name, digest in report["inputs"].items():
        if not name.startswith(TREE_INPUTS):
            continue
        local = Path(root) / name
        if not local.is_file() or hashlib.sha256(local.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path}: inputs: {name} has changed since the run; run {RUN_COMMAND} again")


def rows_of(config: Path = CONFIG) -> list:
    """Every [[spec]] row of the configuration and its locked include, with its kind."""
    own = files.read_toml(config, DatasheetError, "configuration")
    if "include" not in own:
        raise DatasheetError(f"{config}: include: expected the locked limits file")
    locked = files.read_toml(Path(own["include"]), DatasheetError, "limits file")
    found = []
    for source, kind in ((locked, "binding"), (own, "own")):
        for row in source.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{config}: spec: a row without name or figure")
            found.append(dict(row, kind="stretch" if row.get("stretch") else kind))
    return found


def corners_of(config: Path = CONFIG) -> list:
    own = files.read_toml(config, DatasheetError, "configuration")
    locked = files.read_toml(Path(own["include"]), DatasheetError, "limits file")
    return locked.get("corner", []) + own.get("corner", [])


def margin(row: dict, value: float) -> float:
    """How far a value sits inside its row's limits, in the row's unit; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"{row['name']}: no min or max")
    return min(sides)


def corner_of(where: str) -> str:
    return where.split()[0]


def spread(row: dict, values: list) -> tuple:
    """(worst, typical, best) of a row's values, as (where, value) pairs: worst and best by the margin to the
    limits, typical at tt, or the mean of the samples."""
    if not values:
        raise DatasheetError(f"{row['name']}: the run printed no value")
    ordered = sorted(values, key=lambda item: margin(row, item[1]))
    if "samples" in row and "statistic" not in row:
        typical = ("mean", statistics.fmean(value for _, value in values))
    else:
        at_tt = [item for item in values if corner_of(item[0]) == "tt"]
        typical = at_tt[0] if at_tt else ordered[len(ordered) // 2]
    return ordered[0], typical, ordered[-1]


def limit_text(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def figure(value: float) -> str:
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def read_sweep(path: Path, columns: int) -> np.ndarray:
    """A wrdata file with one scale column and named vectors, as an array of shape (points, columns)."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing; the bench writes it with wrdata")
    lines = Path(path).read_text().split("\n")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {line.strip()!r} is not numbers") from None
        if len(rows[-1]) != columns:
            raise DatasheetError(f"{path}: line {number}: expected {columns} columns, got {len(rows[-1])}")
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not a number")
    return data


def read_printed(path: Path, names) -> dict:
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing; run {VREF_COMMAND}")
    found = ngspice.printed(Path(path).read_text(errors="replace"))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def commit(root: Path = Path(".")) -> str:
    """The checked-out commit, marked when the files that signoff reads differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *TREE_INPUTS,
                                  "signoff/*.toml", "layout/"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: the commit of the run can't be read: {error}") from None
    return head + (" with uncommitted changes" if changed else "")


def plot_all(run: Path, values: list, folder: Path) -> dict:
    """The SVG plots beside the datasheet; returns {name: path}."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"svg.hashsalt": "tia-datasheet", "font.size": 8, "svg.fonttype": "none"})
    folder.mkdir(parents=True, exist_ok=True)
    written = {}

    def save(figure_, name):
        path = folder / f"{name}.svg"
        figure_.tight_layout()
        figure_.savefig(path, format="svg", metadata={"Date": None})
        pyplot.close(figure_)
        written[name] = path

    # |Zt| and phase
    canvas, (upper, lower) = pyplot.subplots(2, 1, figsize=(4.8, 4.0), sharex=True)
    for corner in CORNERS:
        sweep = read_sweep(run / "spec" / "ac" / corner / "zt_sweep.txt", 3)
        upper.loglog(sweep[:, 0], sweep[:, 1] / 1e3, label=corner)
        lower.semilogx(sweep[:, 0], np.degrees(np.unwrap(np.radians(sweep[:, 2]))), label=corner)
    upper.set_ylabel("|Zt| (kOhm)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend()
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    save(canvas, "zt")

    # input noise density
    canvas, axis = pyplot.subplots(figsize=(4.8, 2.6))
    for corner in CORNERS:
        sweep = read_sweep(run / "spec" / "noise" / corner / "noise_sweep.txt", 2)
        axis.loglog(sweep[:, 0], sweep[:, 1], label=corner)
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    save(canvas, "noise")

    # the 40 samples
    for name, row, label in (("samples_current", "supply_current_mismatch", "supply current (uA)"),
                             ("samples_phase_margin", "phase_margin_mismatch", "phase margin (deg)")):
        found = [value for entry, _, value, _ in values if entry == row]
        if not found:
            raise DatasheetError(f"{run / 'spec/values.csv'}: no {row} values")
        canvas, axis = pyplot.subplots(figsize=(4.8, 2.4))
        axis.plot(range(1, len(found) + 1), found, "o", markersize=3)
        axis.set_xlabel("mismatch sample at tt")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        save(canvas, name)
    return written


def sample_number(where: str) -> int:
    match = re.search(r"sample (\d+)$", where)
    return int(match.group(1)) if match else 0


def render(run: Path = RUN, vref_run: Path = VREF_RUN, config: Path = CONFIG, plots: dict = None,
           datasheet: Path = DATASHEET, root: Path = Path(".")) -> str:
    report = read_report(run / "report.json")
    check_inputs(report, run / "report.json", root)
    values = sorted(read_values(run / "spec" / "values.csv"), key=lambda item: (item[0], sample_number(item[1])))
    rows = rows_of(config)
    by_row = {}
    for name, where, value, unit in values:
        by_row.setdefault(name, []).append((where, value))
    units = {name: unit for name, _, _, unit in values}
    vref = {corner["name"]: read_printed(vref_run / "spec" / "vref" / corner["name"] / "run.log", VREF_FIGURES)
            for corner in corners_of(config)}
    figures = report["figures"]
    for key in ("tia.area_um2", "tia.wiring_fF"):
        if key not in figures:
            raise DatasheetError(f"{run / 'report.json'}: figures: no {key}")

    out = [f"<!-- Generated by anthill-sizer datasheet from {run}/report.json and {run}/spec/values.csv; "
           "run make datasheet, never edit. -->",
           "# TIA datasheet", "",
           f"Every figure below was printed by `{RUN_COMMAND}` at commit {commit(root)}, whose verdict was "
           f"{report['verdict']}, and the VREF figures by `{VREF_COMMAND}`. The rows are measured on the extracted "
           "layout with electrode case E1 as the source, 1 pF on OUT and VREF at VDD/2.", "",
           "## Pins", "", "| pin | kind | use |", "|---|---|---|"]
    out += [f"| {pin} | {kind} | {use} |" for pin, kind, use in PINS]

    out += ["", "## Operating conditions", "",
            "Each row holds at every corner below. A row's own `at` sets VDD or the temperature where the row "
            "names them, and each mismatch row runs 40 samples at tt.", "",
            "| corner | MOS | VDD (V) | temperature (degC) | rppd | cap_cmim |", "|---|---|---|---|---|---|"]
    out += [f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c['res']} | {c['cap']} |"
            for c in corners_of(config)]

    out += ["", "## Figures", "",
            "Worst and best are taken by the margin to the limit, over corners or samples. The output swing is a "
            "DC figure. Near 1 MHz a full-swing output is slew-limited on its falling edge and distorts heavily at "
            "slow, cold corners (ss, 1.08 V, -40 C). Typical is the tt value, or the mean of the samples. The "
            "status of a binding or own row is signoff's; a stretch row gates nothing and is marked met or unmet "
            "by its worst value.", "",
            "| row | kind | limit | unit | worst | typical | best | status |", "|---|---|---|---|---|---|---|---|"]
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    for row in rows:
        name = row["name"]
        if name not in by_row:
            raise DatasheetError(f"{run / 'spec/values.csv'}: no values for row {name}")
        worst, typical, best = spread(row, by_row[name])
        if row["kind"] == "stretch":
            status = "met" if margin(row, worst[1]) >= 0 else "unmet"
        elif name in items and "status" in items[name]:
            status = items[name]["status"]
        else:
            raise DatasheetError(f"{run / 'report.json'}: checks.spec: no item for row {name}")
        out.append(f"| {name} | {row['kind']} | {limit_text(row)} | {units[name]} | {figure(worst[1])} "
                   f"({worst[0]}) | {figure(typical[1])} | {figure(best[1])} ({best[0]}) | {status} |")

    out += ["", "## Mismatch", "",
            "Each row of 40 samples at tt, with fixed seeds.", "",
            "| row | unit | mean | sigma | least | greatest |", "|---|---|---|---|---|---|"]
    for row in rows:
        if "samples" not in row or "statistic" in row:
            continue
        found = [value for _, value in by_row[row["name"]]]
        if len(found) < 2:
            raise DatasheetError(f"{row['name']}: expected samples, got {len(found)} values")
        out.append(f"| {row['name']} | {units[row['name']]} | {figure(statistics.fmean(found))} | "
                   f"{figure(statistics.stdev(found))} | {figure(min(found))} | {figure(max(found))} |")

    out += ["", "## Power-up", "",
            "Each power-up row holds the state 50 us after a VDD ramp from every node at 0 V.", "",
            "| row | unit | " + " | ".join(c["name"] for c in corners_of(config)) + " |",
            "|---|---|" + "---|" * len(corners_of(config))]
    for row in rows:
        if not row["name"].startswith("powerup"):
            continue
        at = {corner_of(where): value for where, value in by_row[row["name"]]}
        out.append(f"| {row['name']} | {units[row['name']]} | "
                   + " | ".join(figure(at[c["name"]]) for c in corners_of(config)) + " |")

    out += ["", "## VREF requirement", "",
            "VREF reaches OUT with the noise gain of the source. The room is the largest white noise on VREF, and "
            "the largest VREF ripple relative to VDD's, that keep the input noise and ripple rows met.", "",
            "| corner | " + " | ".join(VREF_FIGURES.values()) + " |", "|---|" + "---|" * len(VREF_FIGURES)]
    out += [f"| {corner} | " + " | ".join(figure(found[name]) for name in VREF_FIGURES) + " |"
            for corner, found in vref.items()]

    out += ["", "## Area and wiring", "",
            "| figure | value |", "|---|---|",
            f"| area of the bounding box (um2) | {figure(figures['tia.area_um2'])} |",
            f"| wiring capacitance from extraction (fF) | {figure(figures['tia.wiring_fF'])} |"]

    if plots:
        relative = {name: Path(path).relative_to(Path(datasheet).parent) for name, path in plots.items()}
        out += ["", "## Plots", "",
                f"Drawn from the sweeps that the ac and noise benches wrote with wrdata into `{run}/spec/`.", "",
                f"![|Zt| and phase at tt, ss and ff]({relative['zt']})", "",
                f"![input noise density at tt, ss and ff]({relative['noise']})", "",
                f"![supply current over the 40 samples]({relative['samples_current']})", "",
                f"![phase margin over the 40 samples]({relative['samples_phase_margin']})"]
    return "\n".join(out) + "\n"


def table_lines(text: str) -> list:
    """The datasheet's table rows, the part that the run's figures fill in."""
    return [line for line in text.splitlines() if line.startswith("|")]


# Two signoff runs of one commit agree to about 0.3% in their least figures, so a figure is held to this part of
# itself or to this amount in its own unit, whichever is larger. The power-up outputs can move by more
# (misses:datasheet).
RELATIVE = 0.005
ABSOLUTE = 1e-4
# The aggressor transient's disturbance, a small difference of large swings, moved by 0.54% between the CI
# runs of one commit on 2 and 4 cores, so its rows are held within this part of themselves instead.
TRANSIENT_ROWS = {"digital_disturbance": 0.02}
CELL = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s+\(.*\))?\s*$")


def differences(committed: str, fresh: str) -> list:
    """Each table cell of the committed datasheet that the fresh one does not hold. Figures agree within
    RELATIVE or ABSOLUTE, whatever corner or sample they name, since two samples may tie; words agree exactly."""
    ours, theirs = table_lines(committed), table_lines(fresh)
    if len(ours) != len(theirs):
        return [f"{len(ours)} table lines against {len(theirs)}"]
    found = []
    for line, other in zip(ours, theirs):
        cells, others = line.strip("|").split("|"), other.strip("|").split("|")
        if len(cells) != len(others):
            found.append(f"{line} against {other}")
            continue
        relative = TRANSIENT_ROWS.get(cells[0].strip(), RELATIVE)
        for cell, given in zip(cells, others):
            first, second = CELL.match(cell), CELL.match(given)
            if first and second:
                a, b = float(first.group(1)), float(second.group(1))
                if abs(a - b) > max(relative * max(abs(a), abs(b)), ABSOLUTE):
                    found.append(f"{line.split('|')[1].strip()}: {cell.strip()} against {given.strip()}")
            elif cell.strip() != given.strip():
                found.append(f"{line.split('|')[1].strip()}: {cell.strip()} against {given.strip()}")
    return found


def write(run: Path = RUN, vref_run: Path = VREF_RUN, config: Path = CONFIG, datasheet: Path = DATASHEET,
          plots: Path = PLOTS) -> Path:
    values = read_values(run / "spec" / "values.csv")
    drawn = plot_all(run, values, plots)
    text = render(run, vref_run, config, drawn, datasheet)
    temporary = Path(datasheet).with_name(Path(datasheet).name + ".part")
    temporary.write_text(text)
    temporary.replace(datasheet)
    return Path(datasheet)
