import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from anthill_sizer import files, ngspice, units

CASES = Path("tests/cases/electrodes.yaml")
FIELDS = {"name": None, "CP": "F", "RL": "Ohm", "CL": "F", "reason": None}
NAME = re.compile(r"[A-Za-z0-9_-]+")

# cross-check against ngspice .ac
POINTS_PER_DECADE = 10
START_HZ = 10.0
STOP_HZ = 100e6
MAGNITUDE_TOLERANCE = 1e-3
PHASE_TOLERANCE_DEG = 0.1
VECTORS = ("frequency_hz", "admittance_real", "admittance_imaginary")


class ElectrodeError(ValueError):
    pass


@dataclass(frozen=True)
class Electrode:
    name: str
    cp_f: float
    rl_ohm: float
    cl_f: float
    reason: str


def load(path: Path = CASES) -> dict:
    """Every case of the electrode file by name; every fault names the file, the case and the key."""
    path = Path(path)
    document = files.read_yaml(path, ElectrodeError)
    if not isinstance(document, dict) or not isinstance(document.get("cases"), list) or not document["cases"]:
        raise ElectrodeError(f"{path}: key 'cases': expected a list of electrode cases")

    cases = {}
    for index, entry in enumerate(document["cases"]):
        # keys
        where = f"{path}: cases[{index}]"
        if not isinstance(entry, dict):
            raise ElectrodeError(f"{where}: expected a mapping with {', '.join(FIELDS)}")
        if isinstance(entry.get("name"), str):
            where = f"{path}: case {entry['name']}"
        unknown = set(entry) - set(FIELDS)
        if unknown:
            raise ElectrodeError(f"{where}: unknown key '{sorted(map(str, unknown))[0]}'")
        missing = [key for key in FIELDS if key not in entry]
        if missing:
            raise ElectrodeError(f"{where}: key '{missing[0]}' is missing")

        # name and reason
        name = entry["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ElectrodeError(f"{where}: key 'name': expected letters, digits, '_' or '-', got {name!r}")
        if name in cases:
            raise ElectrodeError(f"{where}: key 'name': {name} is given twice")
        reason = entry["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise ElectrodeError(f"{where}: key 'reason': expected a sentence, got {reason!r}")

        # values
        values = {}
        for key in ("CP", "RL", "CL"):
            try:
                value = units.parse(entry[key], FIELDS[key])
            except units.UnitError as error:
                raise ElectrodeError(f"{where}: key '{key}': {error}") from None
            if value <= 0:
                raise ElectrodeError(f"{where}: key '{key}': expected a positive value, got {entry[key]!r}")
            values[key] = value
        cases[name] = Electrode(name, values["CP"], values["RL"], values["CL"], reason.strip())
    return cases


@functools.cache
def admittance(electrode: Electrode):
    """Y(s) = I/V of CP in series with RL parallel to CL, as lcapy derives it."""
    # lcapy is imported here: it pulls in sympy and adds over a second to every command's start
    from lcapy import C, R, s

    network = C(electrode.cp_f) + (R(electrode.rl_ohm) | C(electrode.cl_f))
    return network.Y(s)


def roots(expression, what: str, electrode: Electrode) -> tuple:
    found = []
    for root, multiplicity in expression.items():
        value = complex(root.sympy)
        if abs(value.imag) > 1e-9 * abs(value):
            raise ElectrodeError(f"{electrode.name}: {what} {value} is not real; the network has real roots only")
        found += [value.real] * int(multiplicity.sympy)
    return tuple(sorted(found, reverse=True))


def zeros_and_poles(electrode: Electrode) -> tuple:
    """(zeros, poles) of the derived Y(s) in rad/s, each from the origin outwards."""
    derived = admittance(electrode)
    return roots(derived.zeros(), "zero", electrode), roots(derived.poles(), "pole", electrode)


def coefficients(polynomial) -> list:
    """Coefficients from the highest power of s down."""
    return [float(term.sympy) for term in polynomial.coeffs()]


def polynomial_text(terms: list) -> str:
    order = len(terms) - 1
    parts = []
    for index, value in enumerate(terms):
        power = order - index
        if value == 0:
            continue
        variable = "" if power == 0 else " s" if power == 1 else f" s^{power}"
        parts.append(f"{value:.4g}{variable}")
    return " + ".join(parts).replace("+ -", "- ") or "0"


def ratio_text(electrode: Electrode) -> str:
    """The derived Y(s) with the denominator's lowest term scaled to 1."""
    derived = admittance(electrode)
    numerator, denominator = coefficients(derived.N), coefficients(derived.D)
    scale = next(value for value in reversed(denominator) if value != 0)
    numerator = [value / scale for value in numerator]
    denominator = [value / scale for value in denominator]
    return f"({polynomial_text(numerator)}) / ({polynomial_text(denominator)})"


def evaluate(electrode: Electrode, frequencies_hz) -> np.ndarray:
    """Y(j 2 pi f) of the derived expression, in siemens."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    values = admittance(electrode).evaluate(2j * np.pi * frequencies)
    return np.asarray(values, dtype=complex).reshape(frequencies.shape)


def sweep(points_per_decade: int = POINTS_PER_DECADE, start: float = START_HZ, stop: float = STOP_HZ) -> np.ndarray:
    """The frequencies of ngspice's .ac dec over the same span."""
    decades = math.log10(stop / start)
    count = round(decades * points_per_decade) + 1
    return start * 10 ** (np.arange(count) / points_per_decade)


def ac_deck(electrode: Electrode, points_per_decade: int = POINTS_PER_DECADE, start: float = START_HZ,
            stop: float = STOP_HZ) -> str:
    """The same network driven by 1 V AC; Y is written as real vectors, since the runner reads real plots."""
    lines = [
        f"electrode {electrode.name}",
        "vstimulus in 0 dc 0 ac 1",
        f"cp in middle {electrode.cp_f:.15g}",
        f"rl middle 0 {electrode.rl_ohm:.15g}",
        f"cl middle 0 {electrode.cl_f:.15g}",
        ".control",
        "set filetype=binary",
        f"ac dec {points_per_decade} {start:.15g} {stop:.15g}",
        "let frequency_hz = real(frequency)",
        "let admittance_real = -real(i(vstimulus))",
        "let admittance_imaginary = -imag(i(vstimulus))",
        "settype notype admittance_real admittance_imaginary",
        "setscale frequency_hz",
        "write out.raw " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def subcircuits(cases: dict, source: Path = CASES) -> str:
    """One subcircuit a case between its driven end A and the summing node B, and a _quiet twin whose RL
    makes no noise, for the noise bench."""
    lines = [f"* Generated by anthill-sizer electrode --spice from {source}; edit that file, not this one.",
             "* CP in series with RL parallel to CL."]
    for name, case in cases.items():
        for suffix, option in (("", ""), ("_quiet", " noisy=0")):
            lines += [f".subckt electrode_{name.lower()}{suffix} a b",
                      f"cp a middle {case.cp_f:.15g}",
                      f"rl middle b {case.rl_ohm:.15g}{option}",
                      f"cl middle b {case.cl_f:.15g}",
                      ".ends"]
    return "\n".join(lines) + "\n"


def write_subcircuits(cases: dict, path: Path, source: Path = CASES) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(subcircuits(cases, source))
    partial.replace(path)
    return path


def simulate(electrode: Electrode) -> tuple:
    """(frequencies in Hz, complex admittance in S) from ngspice .ac over the checked span."""
    job = ngspice.Job(name=f"electrode-{electrode.name}", deck=ac_deck(electrode), vectors=VECTORS)
    plots = ngspice.run(job)["out.raw"]
    if len(plots) != 1:
        raise ngspice.SpiceError(f"electrode {electrode.name}: {len(plots)} plots in out.raw, expected 1")
    plot = plots[0]
    return plot["frequency_hz"], plot["admittance_real"] + 1j * plot["admittance_imaginary"]


def worst_errors(curve, reference) -> tuple:
    """(worst |curve/reference| - 1 as a fraction, worst phase of curve/reference in degrees)."""
    curve = np.asarray(curve, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if curve.shape != reference.shape or curve.ndim != 1 or not curve.size:
        raise ElectrodeError(f"curves of {curve.shape} and {reference.shape} points: "
                             f"expected two equal, non-empty lists")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = curve / reference
    if not np.all(np.isfinite(ratio)):
        bad = int(np.argmin(np.isfinite(ratio)))
        raise ElectrodeError(f"point {bad}: {curve[bad]} against {reference[bad]}, expected finite values "
                             f"and a non-zero reference")
    magnitude = float(np.max(np.abs(np.abs(ratio) - 1)))
    phase = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    return magnitude, phase


def within_tolerance(errors: tuple) -> bool:
    magnitude, phase = errors
    return magnitude <= MAGNITUDE_TOLERANCE and phase <= PHASE_TOLERANCE_DEG


def compare(electrode: Electrode, simulation: tuple = None) -> tuple:
    """Worst magnitude error (fraction) and phase error (degrees) of the derived Y(s) against ngspice .ac."""
    frequencies, simulated = simulation if simulation is not None else simulate(electrode)
    expected = sweep()
    if len(frequencies) != len(expected) or not np.allclose(frequencies, expected, rtol=1e-9, atol=0):
        raise ngspice.SpiceError(f"electrode {electrode.name}: .ac gave {len(frequencies)} points, expected "
                                 f"{len(expected)} from {units.format(START_HZ, 'Hz')} to "
                                 f"{units.format(STOP_HZ, 'Hz')}")
    return worst_errors(evaluate(electrode, frequencies), simulated)


def root_text(values: tuple) -> str:
    return " and ".join(f"{value:.4g} rad/s ({units.format(abs(value) / (2 * math.pi), 'Hz')})"
                        for value in values)


def report(cases: dict, simulations: dict = None) -> list:
    """Four lines a case: Y(s), zeros, poles and the worst errors against ngspice .ac."""
    span = f"{units.format(START_HZ, 'Hz')} to {units.format(STOP_HZ, 'Hz')}"
    lines = []
    for name, electrode in cases.items():
        zeros, poles = zeros_and_poles(electrode)
        errors = compare(electrode, (simulations or {}).get(name))
        verdict = "within" if within_tolerance(errors) else "outside"
        lines += [
            f"{name} Y(s) = {ratio_text(electrode)} S",
            f"{name} zeros {root_text(zeros)}",
            f"{name} {'pole' if len(poles) == 1 else 'poles'} {root_text(poles)}",
            f"{name} against ngspice .ac, {span}: worst {errors[0] * 100:.2g}% in "
            f"magnitude and {errors[1]:.2g} deg in phase, {verdict} {MAGNITUDE_TOLERANCE * 100:g}% and "
            f"{PHASE_TOLERANCE_DEG:g} deg",
        ]
    return lines
