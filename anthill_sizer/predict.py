import math
import re
import statistics
from pathlib import Path

import numpy as np
from anthill_sizer import kit as kits
from anthill_sizer import files, lookup, ngspice, tables

LIMIT = 0.15
CHECKED = ("gm", "gds", "cgg")
FIELDS = {"name": str, "device": str, "corner": str, "w_um": float, "l_um": float, "ng": int, "m": int,
          "vgs": float, "vds": float, "vsb": float, "why": str}
# ngspice refuses a save or write line of a few hundred vectors
POINTS_PER_RUN = 30
MISS_ROW = re.compile(r"^misses:predict:(\S+)\s")


class CaseError(ValueError):
    pass


def read_points(path: Path) -> list:
    """The holdout list; every fault names the file, the point and the key."""
    document = files.read_yaml(path, CaseError)
    if not isinstance(document, dict) or not isinstance(document.get("points"), list) or not document["points"]:
        raise CaseError(f"{path}: key 'points': expected a list of operating points")
    points, names = [], set()
    for index, entry in enumerate(document["points"]):
        where = f"{path}: points[{index}]"
        if not isinstance(entry, dict):
            raise CaseError(f"{where}: expected a mapping with {', '.join(FIELDS)}")
        unknown = set(entry) - set(FIELDS)
        if unknown:
            raise CaseError(f"{where}: unknown key '{sorted(unknown)[0]}'")
        point = {}
        for key, kind in FIELDS.items():
            if key not in entry:
                raise CaseError(f"{where}: key '{key}' is missing")
            value = entry[key]
            if kind is str:
                if not isinstance(value, str) or not value.strip():
                    raise CaseError(f"{where}: key '{key}': expected words, got {value!r}")
            elif kind is int:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise CaseError(f"{where}: key '{key}': expected a whole number of at least 1, got {value!r}")
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise CaseError(f"{where}: key '{key}': expected a number, got {value!r}")
                value = float(value)
                if value < 0 or (value == 0 and key in ("w_um", "l_um")):
                    raise CaseError(f"{where}: key '{key}': expected a positive number, got {value!r}")
            point[key] = value
        if point["device"] not in tables.DEVICES:
            raise CaseError(f"{where}: key 'device': expected one of {', '.join(tables.DEVICES)}")
        if point["corner"] not in tables.CORNERS:
            raise CaseError(f"{where}: key 'corner': expected one of {', '.join(tables.CORNERS)}")
        if point["name"] in names:
            raise CaseError(f"{where}: key 'name': {point['name']} is given twice")
        names.add(point["name"])
        points.append(point)
    return points


def listed_misses(path: Path) -> set:
    """Names of the holdout points that signoff/pending lists as known misses (misses:predict:NAME)."""
    if not path.is_file():
        raise CaseError(f"{path}: no such file")
    return {match.group(1) for line in path.read_text().splitlines() if (match := MISS_ROW.match(line + " "))}


def deck(kit_name: str, corner: str, points: list, parts: tuple = None) -> tuple:
    """One .op of every point at one corner, each device xpN on its own sources; saves the PSP values
    that make up gm, gds and cgg, or the parts given."""
    if parts is None:
        parts = tuple(part for name in CHECKED for part in tables.SAVED[name])
    record = kits.kit(kit_name)
    library, sections = record.corner_libs["mos"]
    lines = [f"holdout operating points, {corner}", f".lib {library} {sections[tables.process_of(corner)]}",
             f".temp {tables.temp_of(corner)}"]
    vectors = []
    for index, point in enumerate(points):
        model = tables.model_name(kit_name, point["device"])
        sign = 1 if point["device"] == "nmos" else -1
        lines += [
            f"vg{index} g{index} 0 {sign * point['vgs']:.6g}",
            f"vd{index} d{index} 0 {sign * point['vds']:.6g}",
            f"vb{index} b{index} 0 {-sign * point['vsb']:.6g}",
            f"xp{index} d{index} g{index} 0 b{index} {model} w={point['w_um']:.6g}u l={point['l_um']:.6g}u "
            f"ng={point['ng']} m={point['m']}",
        ]
        vectors += [tables.op_vector(f"xp{index}", model, part) for part in parts]
    lines += [".control", "set filetype=binary", "save " + " ".join(vectors), "op",
              "write out.raw " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(vectors)


def simulate(kit_name: str, points: list, executor=None) -> list:
    """{gm, gds, cgg} of each point from ngspice .op, summed as the tables sum them."""
    corners = sorted({point["corner"] for point in points})
    jobs, members = [], []
    for corner in corners:
        every = [index for index, point in enumerate(points) if point["corner"] == corner]
        for start in range(0, len(every), POINTS_PER_RUN):
            chosen = every[start:start + POINTS_PER_RUN]
            text, vectors = deck(kit_name, corner, [points[index] for index in chosen])
            jobs.append(ngspice.Job(name=f"holdout-{corner}", deck=text, vectors=vectors))
            members.append(chosen)
    results = ngspice.run_all(jobs, executor=executor, kit_name=kit_name)
    simulated = [None] * len(points)
    for chosen, result in zip(members, results):
        plot = result["out.raw"][0]
        for position, index in enumerate(chosen):
            model = tables.model_name(kit_name, points[index]["device"])
            simulated[index] = {name: sum(float(plot[tables.op_vector(f"xp{position}", model, part)][0])
                                          for part in tables.SAVED[name]) for name in CHECKED}
    return simulated


def predicted(table: lookup.Table, point: dict) -> dict:
    bias = {name: point[name] for name in ("l_um", "vgs", "vds", "vsb")}
    return {name: table.scaled(name, point["w_um"], point["ng"], point["m"], **bias) for name in CHECKED}


def error(prediction: float, simulation: float) -> float:
    """Relative error of a prediction; a simulated zero or sign change counts as infinitely wrong."""
    if simulation == 0 or prediction * simulation < 0:
        return math.inf
    return abs(prediction - simulation) / abs(simulation)


def misses(errors: dict, limit: float = LIMIT) -> list:
    return [name for name in CHECKED if not errors[name] <= limit]


def worst(rows: list, quantity: str) -> dict:
    """The row whose error in quantity is largest; the first of equals."""
    if not rows:
        raise ValueError("worst: no rows")
    return max(rows, key=lambda row: row["errors"][quantity])


def score(kit_name: str, root: Path, points: list, executor=None) -> list:
    """Tables are opened before any simulation, so a missing or stale one stops the run at once."""
    opened = {key: lookup.open_table(kit_name, *key, root)
              for key in dict.fromkeys((point["device"], point["corner"]) for point in points)}
    rows = []
    for point, simulation in zip(points, simulate(kit_name, points, executor)):
        prediction = predicted(opened[point["device"], point["corner"]], point)
        errors = {name: error(prediction[name], simulation[name]) for name in CHECKED}
        rows.append({"point": point, "predicted": prediction, "simulated": simulation, "errors": errors})
    return rows


def percent(value: float) -> str:
    return f"{100 * value:6.1f}%" if math.isfinite(value) else "   inf"


def check(kit_name: str, root: Path, cases: Path, pending: Path, executor=None) -> int:
    points = read_points(cases)
    known = listed_misses(pending)
    unknown = sorted(known - {point["name"] for point in points})
    rows = score(kit_name, root, points, executor)

    width = max(len("point"), *(len(point["name"]) for point in points))
    print(f"{'point':<{width}} {'dev':<4} {'corner':<6} {'gm':>7} {'gds':>7} {'cgg':>7}  verdict")
    failures = [f"pending lists misses:predict:{name}, which is no point of {cases}" for name in unknown]
    for row in rows:
        point, errors = row["point"], row["errors"]
        missed = misses(errors)
        listed = point["name"] in known
        if missed and listed:
            verdict = f"miss ({', '.join(missed)}), listed in {pending}"
        elif missed:
            verdict = f"MISS ({', '.join(missed)} over {LIMIT:.0%})"
            failures.append(f"{point['name']}: {', '.join(missed)} over {LIMIT:.0%}")
        elif listed:
            verdict = f"PASSES but {pending} lists it as a miss"
            failures.append(f"{point['name']}: passes; remove misses:predict:{point['name']} from {pending}")
        else:
            verdict = "pass"
        print(f"{point['name']:<{width}} {point['device']:<4} {point['corner']:<6} "
              + " ".join(percent(errors[name]) for name in CHECKED) + f"  {verdict}")

    for name in CHECKED:
        top = worst(rows, name)
        middle = statistics.median(row["errors"][name] for row in rows)
        print(f"{name}: median {percent(middle).strip()}, worst {percent(top['errors'][name]).strip()} "
              f"({top['point']['name']})")
    if failures:
        for failure in failures:
            print(f"  {failure}")
        print(f"prediction invariant: FAIL: {len(failures)} unlisted misses or stale pending rows over "
              f"{len(rows)} points")
        return 1
    within = sum(1 for row in rows if not misses(row["errors"]))
    listed = len(rows) - within
    print(f"prediction invariant: PASS{' with listed misses' if listed else ''}: {within} of {len(rows)} points "
          f"within {LIMIT:.0%}" + (f", {listed} misses listed in {pending}" if listed else ""))
    return 0


def random_points(count: int, seed: int) -> list:
    """Log-uniform L and finger width, VGS 0.25 to 1.2 V, VDS 0.1 to 1.2 V, VSB 0 to 0.8 V, 1 to 10 fingers."""
    if count < 1:
        raise CaseError(f"--draw: expected at least 1 point, got {count}")
    generator = np.random.default_rng(seed)

    def span(low, high):
        return float(np.exp(generator.uniform(math.log(low), math.log(high))))

    points = []
    for index in range(count):
        ng = int(generator.choice([1, 2, 4, 10]))
        points.append({
            "name": f"draw{index}", "device": str(generator.choice(tables.DEVICES)),
            "corner": str(generator.choice(list(tables.CORNERS))),
            "w_um": span(tables.WIDTHS_UM[0], tables.WIDTHS_UM[-1]) * ng, "ng": ng, "m": 1,
            "l_um": span(tables.LENGTHS_UM[0], tables.LENGTHS_UM[-1]),
            "vgs": float(generator.uniform(0.25, 1.2)), "vds": float(generator.uniform(0.1, 1.2)),
            "vsb": float(generator.uniform(0, 0.8)), "why": "random draw",
        })
    return points


def draw(kit_name: str, root: Path, count: int, seed: int, executor=None) -> int:
    """Scores count random points; prints each quantity's median and worst error and gates nothing."""
    rows = score(kit_name, root, random_points(count, seed), executor)
    for name in CHECKED:
        values = [row["errors"][name] for row in rows]
        top = worst(rows, name)["point"]
        over = sum(1 for value in values if not value <= LIMIT)
        print(f"{name}: median {percent(statistics.median(values)).strip()}, worst "
              f"{percent(max(values)).strip()} ({top['device']} {top['corner']} W/ng {top['w_um'] / top['ng']:.3g} um "
              f"L {top['l_um']:.3g} um VGS {top['vgs']:.3f} VDS {top['vds']:.3f} VSB {top['vsb']:.3f}), "
              f"{over} of {count} over {LIMIT:.0%}")
    print(f"prediction draw: {count} points, seed {seed}; a score, not a gate")
    return 0
