import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from anthill_sizer import files

FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
CORNERS = ("ss", "ff")
MINUTES = 20


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float
    maximum: float
    unit: str
    vdd: float

    def holds(self, value: float) -> bool:
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)

    def limit(self) -> str:
        return " ".join(f"{side} {value:g}" for side, value in (("min", self.minimum), ("max", self.maximum))
                        if value is not None) + f" {self.unit}"


def sampled_rows(limits: Path) -> list:
    """The binding rows that carry mismatch samples, which signoff's spec check runs at tt's samples alone."""
    document = files.read_toml(limits, CornerError, "limits file")
    rows = []
    for index, entry in enumerate(document.get("spec", [])):
        if entry.get("stretch") or "samples" not in entry:
            continue
        figure = entry.get("figure", "")
        if figure.count(".") != 1 or not ("min" in entry or "max" in entry):
            raise CornerError(f"{limits}: spec[{index}]: expected a figure BENCH.NAME and a min or max")
        bench, name = figure.split(".")
        rows.append(Row(entry.get("name", name), bench, name, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("at", {}).get("vdd")))
    if not rows:
        raise CornerError(f"{limits}: no binding row with samples")
    return rows


def parse(text: str, bench: str, corner: str, vdd=None) -> dict:
    """The figures of the line that `signoff sim` prints for one bench at one corner."""
    head = f"{bench} {corner}" + (f" vdd={vdd:g}" if vdd is not None else "") + ":"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise CornerError(f"signoff sim {bench} {corner}: expected one line starting '{head}', found {len(lines)}")
    body = lines[0][len(head):].strip()
    pairs = [part.strip() for part in body.split(",") if part.strip()]
    figures = {}
    for pair in pairs:
        match = FIGURE.fullmatch(pair)
        if not match:
            raise CornerError(f"signoff sim {bench} {corner}: unparsed figure {pair!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(config: Path, bench: str, corner: str, vdd=None, schematic: bool = False) -> str:
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    if vdd is not None:
        command += ["--at", f"vdd={vdd:g}"]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise CornerError("signoff: not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise CornerError(f"signoff sim {bench} {corner}: no answer in {MINUTES} minutes") from None
    if completed.returncode != 0:
        last = (completed.stdout + completed.stderr).strip().splitlines() or ["no output"]
        raise CornerError(f"signoff sim {bench} {corner}: exit {completed.returncode}: {last[-1]}")
    return completed.stdout


def listed_misses(pending: Path) -> set:
    """(row, corner) of each known miss that signoff/pending lists as misses:corners:ROW:CORNER."""
    if not pending.is_file():
        raise CornerError(f"{pending}: no such pending list")
    return {tuple(match.groups()) for line in pending.read_text().splitlines()
            if (match := re.match(r"misses:corners:(\w+):(\w+)\s", line + " "))}


def judge(rows: list, corner: str, results: dict, listed: set = frozenset()) -> list:
    """One line a row: 'pass', 'fail', or 'miss' for a failing row that signoff/pending lists."""
    lines = []
    for row in rows:
        figures = results[(row.bench, row.vdd)]
        if row.figure not in figures:
            raise CornerError(f"signoff sim {row.bench} {corner}: no figure {row.figure} printed")
        value = figures[row.figure]
        verdict = "pass" if row.holds(value) else "miss" if (row.name, corner) in listed else "fail"
        lines.append(f"{verdict} {row.name} at {corner}: {value:.5g} {row.unit} ({row.limit()})")
    return lines


def check(config: Path, limits: Path, pending: Path = Path("signoff/pending"), corners=CORNERS,
          run=simulate, schematic: bool = False) -> int:
    rows = sampled_rows(limits)
    listed = listed_misses(pending)
    failed, misses = False, 0
    for corner in corners:
        results = {}
        for bench, vdd in dict.fromkeys((row.bench, row.vdd) for row in rows):
            printed = run(config, bench, corner, vdd, schematic) if schematic else run(config, bench, corner, vdd)
            results[(bench, vdd)] = parse(printed, bench, corner, vdd)
        for line in judge(rows, corner, results, listed):
            print(line)
            failed = failed or line.startswith("fail")
            misses += line.startswith("miss")
    listed_note = f", {misses} listed misses in signoff/pending" if misses else ""
    print(f"bench corners: {'FAIL' if failed else 'PASS'} ({len(rows)} rows at {', '.join(corners)}{listed_note})")
    return 1 if failed else 0
