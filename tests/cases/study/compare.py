import argparse
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from anthill_sizer import files
from anthill_sizer import kit as kits
from anthill_sizer import ngspice
from anthill_sizer.spec import Corner

ROOT = Path(__file__).resolve().parents[3]
STUDY = Path(__file__).resolve().parent
LIMITS = ROOT / "signoff" / "tia.limits.toml"
BENCHES = ROOT / "benches"
NETLISTS = {"miller": STUDY / "tia_miller.spice", "indirect": STUDY / "tia_indirect.spice"}
RUNS = ROOT / "build" / "study"
OPAMP = "tia_opamp_indirect"
CORNERS = ("tt", "ss", "ff")
RIPPLE_CORNER = "ss"
STEPS = (1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4)

# devices scaled together through m
# The cascode bias, RZ and CC keep their size, so the bias diode takes a larger share of a smaller tail.
SCALED = {
    "partial": ("pair, tail and second stage", ("XM1", "XM2", "XM5", "XM6", "XM7")),
    "whole": ("pair, mirror, cascodes, tail and second stage",
              ("XM1", "XM2", "XM3", "XM4", "XMC1", "XMC2", "XM5", "XM6", "XM7")),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s+=\s+({NUMBER})\s*$", re.MULTILINE)
WANTED = {"psr": ("ripple_100k_db",), "loop": ("pm_deg", "pm_e2_deg", "ugf_mhz", "loop_gain_100k"),
          "dc": ("idd_ua", "vos_mv"), "noise": ("in_100k_pa",)}
LOOP_GAIN = "let gain1 = mag(t1)\nmeas ac loop_gain_100k find gain1 at=100k"


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    kit: str
    corners: dict
    supply_vdd: float
    margin_deg: float
    noise_pa: float


@dataclass
class Step:
    factor: float
    current_ua: dict = field(default_factory=dict)
    margin_deg: dict = field(default_factory=dict)
    noise_pa: dict = field(default_factory=dict)
    ripple_db: float = None
    loop_gain: float = None


def number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_limits(path: Path) -> Limits:
    """Kit, corners, the supply row's VDD, the phase-margin minimum and the input-noise maximum."""
    document = files.read_toml(path, StudyError, "limits file")
    if not isinstance(document.get("kit"), str):
        raise StudyError(f"{path}: kit: expected the kit's name")

    corners = {}
    for index, entry in enumerate(document.get("corner", [])):
        try:
            corner = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry["res"], entry["cap"])
        except (KeyError, TypeError):
            raise StudyError(f"{path}: corner[{index}]: expected name, process, vdd, temp, res and cap") from None
        if not (number(corner.vdd) and number(corner.temp)):
            raise StudyError(f"{path}: corner[{index}]: expected vdd and temp as numbers")
        corners[corner.name] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise StudyError(f"{path}: corner: expected {', '.join(missing)}, found {', '.join(corners) or 'none'}")

    rows = {entry.get("name"): entry for entry in document.get("spec", [])}
    supply = rows.get("supply_current", {}).get("at", {}).get("vdd")
    margin = rows.get("phase_margin", {}).get("min")
    noise = rows.get("input_noise", {}).get("max")
    if not number(supply):
        raise StudyError(f"{path}: spec supply_current: expected at.vdd as a number")
    if not number(margin):
        raise StudyError(f"{path}: spec phase_margin: expected min as a number")
    if not number(noise):
        raise StudyError(f"{path}: spec input_noise: expected max as a number")
    return Limits(document["kit"], corners, float(supply), float(margin), float(noise))


def libraries(kit_name: str, corner: Corner) -> list:
    record = kits.kit(kit_name)
    models = kits.kit_folder(kit_name) / record.models
    lines = []
    for kind, name in (("mos", corner.process), ("res", corner.res), ("cap", corner.cap)):
        library, sections = record.corner_libs[kind]
        if name not in sections:
            raise StudyError(f"{LIMITS}: corner {corner.name}: {kind} {name!r}: expected one of {', '.join(sections)}")
        lines.append(f".lib {models / library} {sections[name]}")
    return lines + [f".temp {corner.temp:g}"]


def deck(bench: Path, netlist: Path, header: list, vdd: float, extra: str = "") -> str:
    """The bench as signoff runs it: title, supply, models and temperature, the cells, then the body."""
    title, _, body = bench.read_text().partition("\n")
    lines = body.replace("$ROOT", str(ROOT)).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise StudyError(f"{bench}: .endc: expected one line, found {len(ends)}")
    if extra:
        lines.insert(ends[0], extra)
    return "\n".join([title, f".param vdd={vdd:g}", *header, f".include {netlist}", *lines]) + "\n"


def figures(text: str, wanted, where) -> dict:
    found = {name: float(value) for name, value in PRINTED.findall(text)}
    for name in wanted:
        if name not in found:
            raise StudyError(f"{where}: {name}: expected a line '{name} = NUMBER', found none")
    return {name: found[name] for name in wanted}


def simulate(name: str, text: str, wanted) -> dict:
    """One ngspice run in its own folder under build/study; the figures its log prints."""
    root = RUNS / name
    shutil.rmtree(root, ignore_errors=True)
    ngspice.run(ngspice.Job(name, text, outputs=()), root=root)
    log = next(root.iterdir()) / "ngspice.log"
    return figures(log.read_text(errors="replace"), wanted, log)


def scaled(text: str, devices, factor: float, where) -> str:
    """The netlist with each named device of the indirect op-amp at m=factor."""
    lines = text.splitlines()
    wanted = {device.upper() for device in devices}
    found, inside = set(), False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == OPAMP
        elif head == ".ends":
            inside = False
        elif inside and words[0].upper() in wanted:
            if words[0].upper() in found:
                raise StudyError(f"{where}: {words[0]}: expected once in .subckt {OPAMP}, found twice")
            if words[-1].lower() != "m=1":
                raise StudyError(f"{where}: {words[0]}: expected m=1 as its last word, found {words[-1]!r}")
            lines[index] = " ".join(words[:-1] + [f"m={factor:g}"])
            found.add(words[0].upper())
    missing = sorted(wanted - found)
    if missing:
        raise StudyError(f"{where}: {', '.join(missing)}: expected in .subckt {OPAMP}, not found")
    return "\n".join(lines) + "\n"


def meets(step: Step, ripple_db: float, margin_deg: float) -> bool:
    return step.ripple_db <= ripple_db and all(step.margin_deg[corner] >= margin_deg for corner in CORNERS)


def quiet(step: Step, noise_pa: float) -> bool:
    return all(value <= noise_pa for value in step.noise_pa.values())


def least(steps, ripple_db: float, margin_deg: float, noise_pa: float = None):
    """The step that meets the bar with the least supply current at the ripple corner, or None."""
    passing = [step for step in steps if meets(step, ripple_db, margin_deg)
               and (noise_pa is None or quiet(step, noise_pa))]
    return min(passing, key=lambda step: step.current_ua[RIPPLE_CORNER], default=None)


def ripple(label: str, netlist: Path, limits: Limits, corner: Corner) -> dict:
    text = deck(BENCHES / "psr.sp", netlist, libraries(limits.kit, corner), corner.vdd)
    return simulate(f"{label}-{corner.name}-psr", text, WANTED["psr"])


def loop(label: str, netlist: Path, limits: Limits, corner: Corner) -> dict:
    text = deck(BENCHES / "loop.sp", netlist, libraries(limits.kit, corner), corner.vdd, LOOP_GAIN)
    return simulate(f"{label}-{corner.name}-loop", text, WANTED["loop"])


def current(label: str, netlist: Path, limits: Limits, corner: Corner) -> dict:
    """The dc bench at the supply row's VDD, with the corner's models and temperature."""
    text = deck(BENCHES / "dc.sp", netlist, libraries(limits.kit, corner), limits.supply_vdd)
    return simulate(f"{label}-{corner.name}-dc", text, WANTED["dc"])


def noise(label: str, netlist: Path, limits: Limits, corner: Corner) -> dict:
    text = deck(BENCHES / "noise.sp", netlist, libraries(limits.kit, corner), corner.vdd)
    return simulate(f"{label}-{corner.name}-noise", text, WANTED["noise"])


def measure(label: str, netlist: Path, limits: Limits, corner: Corner) -> dict:
    found = ripple(label, netlist, limits, corner)
    found |= loop(label, netlist, limits, corner)
    found |= noise(label, netlist, limits, corner)
    return found | current(label, netlist, limits, corner)


def sweep(name: str, devices, limits: Limits) -> list:
    source = NETLISTS["indirect"]
    folder = RUNS / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    steps = []
    for factor in STEPS:
        netlist = folder / f"{name}-{factor:g}.spice"
        netlist.write_text(scaled(source.read_text(), devices, factor, source))
        label = f"{name}-{factor:g}"
        step = Step(factor)
        for corner in (limits.corners[key] for key in CORNERS):
            found = loop(label, netlist, limits, corner)
            step.margin_deg[corner.name] = found["pm_deg"]
            if corner.name == RIPPLE_CORNER:
                step.loop_gain = found["loop_gain_100k"]
                step.ripple_db = ripple(label, netlist, limits, corner)["ripple_100k_db"]
            if corner.name in ("tt", RIPPLE_CORNER):
                step.current_ua[corner.name] = current(label, netlist, limits, corner)["idd_ua"]
                step.noise_pa[corner.name] = noise(label, netlist, limits, corner)["in_100k_pa"]
        steps.append(step)
    return steps


def parser() -> argparse.ArgumentParser:
    return argparse.ArgumentParser(
        description="Miller against indirect compensation of the TIA: ripple, loop gain, margin and current at "
                    "tt, ss and ff, then the indirect op-amp scaled down in fixed steps.")


def study() -> int:
    start = time.monotonic()
    limits = read_limits(LIMITS)
    for path in NETLISTS.values():
        if not path.is_file():
            raise StudyError(f"{path}: no such netlist")

    # both netlists at every corner
    print(f"{'netlist':<9} {'corner':<6} {'idd_ua':>8} {'ripple_db':>10} {'T_100k':>8} {'pm_deg':>7} "
          f"{'pm_e2':>7} {'ugf_mhz':>8} {'vos_mv':>7} {'in_pa':>6}")
    table = {}
    for label, netlist in NETLISTS.items():
        for name in CORNERS:
            found = table[(label, name)] = measure(label, netlist, limits, limits.corners[name])
            print(f"{label:<9} {name:<6} {found['idd_ua']:>8.2f} {found['ripple_100k_db']:>10.2f} "
                  f"{found['loop_gain_100k']:>8.1f} {found['pm_deg']:>7.1f} {found['pm_e2_deg']:>7.1f} "
                  f"{found['ugf_mhz']:>8.2f} {found['vos_mv']:>7.2f} {found['in_100k_pa']:>6.3f}")
    print(f"idd_ua is at vdd={limits.supply_vdd:g} V, every other figure at the corner's own supply")

    # the indirect op-amp scaled down
    bar = table[("miller", RIPPLE_CORNER)]["ripple_100k_db"]
    print(f"\nbar: ripple at most {bar:.2f} dB at {RIPPLE_CORNER} (the Miller design's), "
          f"pm_deg at least {limits.margin_deg:g} at {', '.join(CORNERS)}")
    print(f"noise: in_100k_pa at most {limits.noise_pa:g} at tt and {RIPPLE_CORNER}, printed beside the bar")
    for name, (words, devices) in SCALED.items():
        print(f"\n{name}: m of {words} ({' '.join(devices)})")
        print(f"{'m':>5} {'idd_tt':>8} {'idd_ss':>8} {'ripple_ss':>10} {'T_100k_ss':>10} "
              + " ".join(f"{'pm_' + corner:>7}" for corner in CORNERS) + f" {'in_tt':>6} {'in_ss':>6}  verdict")
        steps = sweep(name, devices, limits)
        for step in steps:
            verdict = "meets" if meets(step, bar, limits.margin_deg) else "misses"
            if not quiet(step, limits.noise_pa):
                verdict += ", noise over"
            print(f"{step.factor:>5g} {step.current_ua['tt']:>8.2f} {step.current_ua['ss']:>8.2f} "
                  f"{step.ripple_db:>10.2f} {step.loop_gain:>10.1f} "
                  + " ".join(f"{step.margin_deg[corner]:>7.1f}" for corner in CORNERS)
                  + f" {step.noise_pa['tt']:>6.3f} {step.noise_pa['ss']:>6.3f}  {verdict}")
        for words, chosen in (("the bar", least(steps, bar, limits.margin_deg)),
                              ("the bar and the noise row", least(steps, bar, limits.margin_deg, limits.noise_pa))):
            if chosen is None:
                print(f"{name}: no step meets {words}")
                continue
            print(f"{name}: least current meeting {words} at m={chosen.factor:g}")
            for corner in ("tt", RIPPLE_CORNER):
                miller = table[("miller", corner)]["idd_ua"]
                saved = miller - chosen.current_ua[corner]
                print(f"  {corner}: {chosen.current_ua[corner]:.2f} uA against Miller's {miller:.2f} uA, "
                      f"{saved:.2f} uA ({saved / miller:.0%}) less")

    print(f"\nstudy: {time.monotonic() - start:.0f} s, runs under {RUNS}")
    return 0


def main(argv=None) -> int:
    parser().parse_args(argv)
    try:
        return study()
    except (StudyError, kits.KitError) as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 2
    except ngspice.SpiceError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
