from dataclasses import dataclass, field
from pathlib import Path

from anthill_sizer import files
from anthill_sizer import kit as kits
from anthill_sizer import units

CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
PROCESSES = ("tt", "ss", "ff")
SECTIONS = ("typ", "wcs", "bcs")
# rows whose limits may lie at or below zero
SIGNED_UNITS = ("dB",)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    vdd: float = None
    temp: float = None

    def holds(self, value: float) -> bool:
        """Met when inside both bounds; a limit is met exactly at its value."""
        if self.minimum is not None and not value >= self.minimum:
            return False
        if self.maximum is not None and not value <= self.maximum:
            return False
        return True

    def slack(self, value: float) -> float:
        """Distance inside the nearer bound, in the row's unit; negative when the row fails."""
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    def worst(self, values: dict) -> str:
        """The corner whose value lies least inside the limit; the first named wins a tie."""
        return min(values, key=lambda corner: self.slack(values[corner]))


@dataclass(frozen=True)
class Spec:
    path: Path
    block: str
    kit: str
    load_f: float
    vref_ratio: float
    corners: dict
    size_at: tuple
    rows: dict
    candidates: int
    electrode_cases: tuple = ()
    electrode: str = None
    stability: tuple = ()
    feedback_ohm: float = None
    ladder_ohm: float = None
    swing_v: float = None
    loop_gain_min: float = None
    loop_gain_corner: str = None
    margins: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)

    def margin(self, row: str, bound: float) -> float:
        """The margin of a row at one of its bounds, in the row's unit."""
        return self.margins[row].at(bound) if row in self.margins else 0.0


class Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, key: str, expected: str, got=None):
        tail = "" if got is None else f", got {got!r}"
        raise SpecError(f"{self.path}: {key}: expected {expected}{tail}")

    def table(self, data, key: str) -> dict:
        if not isinstance(data, dict):
            self.fail(key, "a mapping", data)
        return data

    def known(self, data: dict, key: str, allowed) -> None:
        for name in data:
            if name not in allowed:
                where = f"{key}.{name}" if key else str(name)
                self.fail(where, f"a known key ({', '.join(allowed)})", name)

    def take(self, data: dict, key: str, name: str):
        if name not in data:
            self.fail(f"{key}.{name}" if key else name, "a value; the key is missing")
        return data[name]

    def quantity(self, text, key: str, unit: str, positive=True, prefixed=True) -> float:
        try:
            if positive:
                return units.positive(text, unit, prefixed)
            return units.parse(text, unit, prefixed)
        except units.UnitError as error:
            self.fail(key, str(error).removeprefix("expected "))

    def word(self, value, key: str, allowed=None) -> str:
        if not isinstance(value, str) or not value.strip():
            self.fail(key, "a name", value)
        if allowed is not None and value not in allowed:
            self.fail(key, f"one of {', '.join(allowed)}", value)
        return value


def load(path) -> Spec:
    path = Path(path)
    reader = Reader(path)
    data = files.read_yaml(path, SpecError, "specification file")
    data = reader.table(data, "(top)")
    reader.known(data, "", ("block", "kit", "reason", "electrode", "load", "vref", "corners", "size_at", "rows",
                            "design"))
    if "reason" in data:
        reader.word(data["reason"], "reason")

    block = reader.word(reader.take(data, "", "block"), "block")
    kit_name = reader.word(reader.take(data, "", "kit"), "kit")
    try:
        kits.kit(kit_name)
    except kits.KitError as error:
        reader.fail("kit", f"an installed kit ({error})")

    # the TIA sizes against an electrode and its feedback resistor, the VGA against its ladder
    resistor = {"tia": "feedback_resistor", "vga": "ladder_resistor"}.get(block)
    if resistor is None:
        reader.fail("block", "a block that a sizer exists for (tia, vga)", block)
    cases, case, stability = (), None, ()
    if block == "tia":
        cases, case, stability = electrodes(reader, reader.table(reader.take(data, "", "electrode"), "electrode"))
    elif "electrode" in data:
        reader.fail("electrode", f"no electrode for block {block}", data["electrode"])

    load_f = reader.quantity(reader.take(data, "", "load"), "load", "F")
    vref = reader.take(data, "", "vref")
    if isinstance(vref, bool) or not isinstance(vref, (int, float)) or not 0 < vref < 1:
        reader.fail("vref", "VREF as a fraction of VDD, above 0 and below 1", vref)

    corners = {}
    for name, given in reader.table(reader.take(data, "", "corners"), "corners").items():
        key = f"corners.{name}"
        given = reader.table(given, key)
        reader.known(given, key, CORNER_KEYS)
        values = {item: reader.take(given, key, item) for item in CORNER_KEYS}
        corners[name] = Corner(
            name=str(name),
            process=reader.word(values["process"], f"{key}.process", PROCESSES),
            vdd=reader.quantity(values["vdd"], f"{key}.vdd", "V"),
            temp=reader.quantity(values["temp"], f"{key}.temp", "degC", positive=False),
            res=reader.word(values["res"], f"{key}.res", SECTIONS),
            cap=reader.word(values["cap"], f"{key}.cap", SECTIONS))
    if not corners:
        reader.fail("corners", "at least one corner")
    size_at = reader.take(data, "", "size_at")
    if not isinstance(size_at, list) or not size_at:
        reader.fail("size_at", "a list of corner names", size_at)
    for name in size_at:
        reader.word(name, "size_at", tuple(corners))

    rows = {}
    for name, given in reader.table(reader.take(data, "", "rows"), "rows").items():
        rows[name] = row(reader, f"rows.{name}", str(name), reader.table(given, f"rows.{name}"))

    design = reader.table(reader.take(data, "", "design"), "design")
    reader.known(design, "design", (resistor, "candidates", "loop_gain_100k", "margins", "wiring")
                 + (("swing",) if block == "vga" else ()))
    ohm = reader.quantity(reader.take(design, "design", resistor), f"design.{resistor}", "Ohm")
    candidates = reader.take(design, "design", "candidates")
    if isinstance(candidates, bool) or not isinstance(candidates, int) or candidates < 1:
        reader.fail("design.candidates", "a whole number of at least 1", candidates)
    loop_min = loop_corner = None
    if "loop_gain_100k" in design:
        loop = reader.table(design["loop_gain_100k"], "design.loop_gain_100k")
        reader.known(loop, "design.loop_gain_100k", ("min", "corner"))
        loop_min = reader.take(loop, "design.loop_gain_100k", "min")
        if isinstance(loop_min, bool) or not isinstance(loop_min, (int, float)) or not loop_min > 0:
            reader.fail("design.loop_gain_100k.min", "a loop gain magnitude above zero", loop_min)
        loop_min = float(loop_min)
        loop_corner = reader.word(reader.take(loop, "design.loop_gain_100k", "corner"),
                                  "design.loop_gain_100k.corner", tuple(corners))
    margins = {}
    for name, text in reader.table(reader.take(design, "design", "margins"), "design.margins").items():
        if name not in rows:
            reader.fail(f"design.margins.{name}", f"the name of a row ({', '.join(rows)})", name)
        margins[name] = margin(reader, f"design.margins.{name}", rows[name], text)

    swing = None
    if "swing" in design:
        swing = reader.quantity(design["swing"], "design.swing", "V")
        if swing >= min(vref, 1 - vref) * min(corner.vdd for corner in corners.values()):
            reader.fail("design.swing", "an amplitude about VREF that stays inside the rails at every corner",
                        design["swing"])

    wiring = {}
    for net, text in reader.table(design.get("wiring", {}), "design.wiring").items():
        farad = reader.quantity(text, f"design.wiring.{net}", "F", positive=False)
        if farad < 0:
            reader.fail(f"design.wiring.{net}", "a capacitance of zero or more", text)
        wiring[str(net)] = farad

    return Spec(path=path, block=block, kit=kit_name, electrode_cases=cases, electrode=case, stability=stability,
                load_f=load_f, vref_ratio=float(vref), corners=corners, size_at=tuple(size_at), rows=rows,
                feedback_ohm=ohm if block == "tia" else None, ladder_ohm=ohm if block == "vga" else None,
                swing_v=swing, candidates=candidates, loop_gain_min=loop_min,
                loop_gain_corner=loop_corner, margins=margins, wiring=wiring)


def electrodes(reader: Reader, electrode: dict) -> tuple:
    """The case files, the source's case and the stability cases."""
    reader.known(electrode, "electrode", ("cases", "case", "stability"))
    given = reader.take(electrode, "electrode", "cases")
    listed = given if isinstance(given, list) else [given]
    if not listed:
        reader.fail("electrode.cases", "a case file or a list of them", given)
    cases = tuple(Path(reader.word(name, "electrode.cases")) for name in listed)
    case = reader.word(reader.take(electrode, "electrode", "case"), "electrode.case")
    given = reader.take(electrode, "electrode", "stability")
    listed = given if isinstance(given, list) else [given]
    if not listed:
        reader.fail("electrode.stability", "a case name or a list of them", given)
    return cases, case, tuple(reader.word(name, "electrode.stability") for name in listed)


@dataclass(frozen=True)
class Margin:
    """How far inside a limit the sizer keeps its prediction: a fixed amount in the row's unit, or a
    fraction of the limit's own value at each bound."""
    amount: float = 0.0
    fraction: float = None

    def at(self, bound: float) -> float:
        return self.fraction * abs(bound) if self.fraction is not None else self.amount

    def __str__(self) -> str:
        return f"{self.fraction * 100:g}%" if self.fraction is not None else f"{self.amount:g}"


def margin(reader: Reader, key: str, limit: Row, text) -> Margin:
    """A margin in the row's unit, or in percent of the limit ("8 %" or "8%"), which keeps it in scale
    with the row's own limit."""
    if isinstance(text, str) and text.strip().endswith("%"):
        number = text.strip()[:-1].strip()
        try:
            percent = float(number)
        except ValueError:
            reader.fail(key, "a margin in the row's unit or in percent of its limit", text)
        if not 0 <= percent < 50:
            reader.fail(key, "a percentage of zero or more and under 50", text)
        found = Margin(fraction=percent / 100)
    else:
        amount = reader.quantity(text, key, limit.unit, positive=False, prefixed=False)
        if amount < 0:
            reader.fail(key, f"a margin of zero or more {limit.unit}", text)
        found = Margin(amount=amount)
    if limit.minimum is not None and limit.maximum is not None and \
            not limit.minimum + found.at(limit.minimum) < limit.maximum - found.at(limit.maximum):
        reader.fail(key, f"margins that leave room between min and max, {limit.minimum:g} to {limit.maximum:g} "
                    f"{limit.unit}", text)
    if limit.minimum is None and limit.unit not in SIGNED_UNITS and not found.at(limit.maximum) < limit.maximum:
        reader.fail(key, f"a margin under the row's max, {limit.maximum:g} {limit.unit}", text)
    return found


def row(reader: Reader, key: str, name: str, given: dict) -> Row:
    reader.known(given, key, ("figure", "unit", "min", "max", "stretch", "vdd", "temp"))
    figure = reader.word(reader.take(given, key, "figure"), f"{key}.figure")
    if figure.count(".") != 1:
        reader.fail(f"{key}.figure", "BENCH.NAME", figure)
    unit = reader.word(reader.take(given, key, "unit"), f"{key}.unit")
    if "min" not in given and "max" not in given:
        reader.fail(key, "a min or a max; both are missing")
    positive = unit not in SIGNED_UNITS
    bounds = {side: reader.quantity(given[side], f"{key}.{side}", unit, positive, prefixed=False)
              for side in ("min", "max") if side in given}
    if "min" in bounds and "max" in bounds and not bounds["min"] < bounds["max"]:
        reader.fail(f"{key}.max", f"a value above min ({given['min']})", given["max"])
    stretch = given.get("stretch", False)
    if not isinstance(stretch, bool):
        reader.fail(f"{key}.stretch", "true or false", stretch)
    vdd = reader.quantity(given["vdd"], f"{key}.vdd", "V") if "vdd" in given else None
    temp = reader.quantity(given["temp"], f"{key}.temp", "degC", positive=False) if "temp" in given else None
    return Row(name=name, figure=figure, unit=unit, minimum=bounds.get("min"), maximum=bounds.get("max"),
               stretch=stretch, vdd=vdd, temp=temp)
