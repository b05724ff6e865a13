import math
import re
from pathlib import Path

import numpy as np
import pytest

from anthill_sizer import kit as kits
from anthill_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.sp"
ELECTRODES = ROOT / "benches" / "electrodes.inc"
NETLIST = ROOT / "netlist" / "tia.spice"
CASES = ROOT / "tests" / "cases"
STEPS = {"loop_step": CASES / "tia_loop_step.sp", "current_step": CASES / "tia_current_step.sp"}
PENDING = ROOT / "signoff" / "pending"
KIT = "ihp-sg13g2"
LOAD_F = 1e-12
TOLERANCE = 0.25
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s+=\s+({NUMBER})\s*$", re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


class MarginError(ValueError):
    pass


def loop_deck(tia: Path, libraries=()) -> str:
    """benches/loop.sp as signoff would run it, with the tia subcircuit from the given file."""
    title, _, body = BENCH.read_text().partition("\n")
    return "\n".join([title, ".param vdd=1.2", *libraries, f".include {tia}", body.replace("$ROOT", str(ROOT))])


def log(root: Path) -> str:
    folders = list(root.iterdir())
    assert len(folders) == 1, f"{root}: expected one run, found {len(folders)}"
    return (folders[0] / "ngspice.log").read_text(errors="replace")


def figures(text: str) -> dict:
    return {name: float(value) for name, value in PRINTED.findall(text)}


def run_bench(deck: str, root: Path) -> dict:
    """The figures the bench prints; a failed run raises SpiceError."""
    ngspice.run(ngspice.Job("loop", deck, outputs=()), root=root)
    return figures(log(root))


def spice_number(text: str, where: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.lower())
    if not match:
        raise ValueError(f"{where}: expected a number with a SPICE suffix, got {text!r}")
    return float(match[1]) * SUFFIXES[match[2]]


def elements(path: Path) -> dict:
    """Name: (nodes, value) of every element inside the case's subcircuit."""
    found, inside = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] in (".subckt", ".ends"):
            inside = words[0] == ".subckt"
        elif inside:
            found[words[0]] = (tuple(words[1:-1]), spice_number(words[-1], f"{path.name}:{number}"))
    return found


def loop_gain(case: dict, frequency) -> np.ndarray:
    """T of an ideal case from its element values, positive real for negative feedback."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    nodes, gain = case["esense"]
    sign = {("vref", "fb"): 1.0, ("fb", "vref"): -1.0}[nodes[2:]]
    gain = sign * gain * np.ones_like(s)
    if "chigh" in case:
        high = case["chigh"][1] * case["rhigh"][1]
        gain = gain * s * high / (1 + s * high)
    stage = 1
    while f"r{stage}" in case:
        gain = gain / (1 + s * case[f"r{stage}"][1] * case[f"c{stage}"][1])
        stage += 1

    # rl at FB and the bench's load on OUT, driven through rout
    load = case["rl"][1] / (1 + s * case["rl"][1] * LOAD_F)
    return gain * load / (load + case["rout"][1])


def start_deg(case: dict) -> float:
    return float(np.degrees(np.angle(loop_gain(case, 1.0))))


def margin_deg(case: dict) -> float:
    """180 deg plus the continuous arg T where |T| first falls through 1."""
    frequency = np.logspace(0, 10, 200001)
    gain = loop_gain(case, frequency)
    magnitude = np.abs(gain)
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude[index:index + 2])
    fraction = level[0] / (level[0] - level[1])
    return float(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))


def overshoot(values) -> float:
    """Peak beyond the final value over the final change; the first point is the operating point."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MarginError(f"step: expected at least 3 finite points, got {values.size} with "
                          f"{np.count_nonzero(~np.isfinite(values))} not finite")
    change = values[-1] - values[0]
    if change == 0:
        raise MarginError("step: the output has no final change")
    return float(np.max((values - values[-1]) * np.sign(change)) / abs(change))


def margin_from_overshoot(peak: float) -> float:
    """Phase margin in deg of the second-order loop with this overshoot."""
    if not 0 < peak < 1:
        raise MarginError(f"step: expected an overshoot between 0 and 1 of the change, got {peak!r}")
    damping = -math.log(peak) / math.hypot(math.pi, math.log(peak))
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)))


def agree(step_deg: float, bench_deg: float) -> bool:
    return abs(step_deg / bench_deg - 1) <= TOLERANCE


def step_deck(name: str) -> str:
    models = kits.kit_folder(KIT) / kits.KITS[KIT].models
    return STEPS[name].read_text().format(models=models, netlist=NETLIST, electrodes=ELECTRODES)


def listed(name: str) -> bool:
    return any(line.split()[:1] == [f"misses:loop_step:{name}"] for line in PENDING.read_text().splitlines())


def test_deck_opens_with_title_supply_and_subcircuit():
    deck = loop_deck(CASES / "loop_pm_54.sp")
    lines = deck.splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert lines[1:3] == [".param vdd=1.2", f".include {CASES / 'loop_pm_54.sp'}"]
    assert "$ROOT" not in deck and f".include {ROOT}/benches/electrodes.inc" in deck


def test_figures_read_only_numbers():
    text = "ugf1                =  8.096513e+05\npm_deg = -1.000000e+01\npm_e2_deg = nan\nugf_mhz = 0.8x\n"
    assert figures(text) == {"ugf1": 8.096513e5, "pm_deg": -10.0}


def test_garbled_element_value_fails(tmp_path):
    case = tmp_path / "garbled.sp"
    case.write_text(".subckt tia VDD VSS VREF IN OUT FB\nrl fb vref 10kk\n.ends\n")
    with pytest.raises(ValueError, match=r"garbled.sp:2: .*'10kk'"):
        elements(case)


@pytest.mark.parametrize("name, expected", [("loop_pm_m10", -10.0), ("loop_pm_54", 54.0), ("loop_pm_56", 56.0)])
def test_bench_reads_a_known_margin(tmp_path, name, expected):
    case = elements(CASES / f"{name}.sp")
    analytic = margin_deg(case)
    assert analytic == pytest.approx(expected, abs=0.01)
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    for figure in ("pm_deg", "pm_e2_deg"):
        assert printed[figure] == pytest.approx(analytic, abs=1.0), f"{figure} {printed[figure]:.2f}, analytic {analytic:.2f}"


def test_inverted_loop_fails_the_start_check(tmp_path):
    assert abs(start_deg(elements(CASES / "loop_inverted.sp"))) > 179
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        run_bench(loop_deck(CASES / "loop_inverted.sp"), tmp_path)
    text = log(tmp_path)
    assert "arg T at 1 Hz" in text and "pm_deg" not in figures(text)


@pytest.mark.parametrize("name, expected", [("loop_lag_9", -9.0), ("loop_lead_9", 9.0)])
def test_start_just_inside_passes(tmp_path, name, expected):
    case = elements(CASES / f"{name}.sp")
    assert start_deg(case) == pytest.approx(expected, abs=0.01)
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    assert printed["pm_deg"] == pytest.approx(margin_deg(case), abs=1.0)


@pytest.mark.parametrize("name, expected", [("loop_lag_11", -11.0), ("loop_lead_11", 11.0)])
def test_start_just_outside_fails(tmp_path, name, expected):
    assert start_deg(elements(CASES / f"{name}.sp")) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    text = log(tmp_path)
    assert "arg T at 1 Hz" in text and "pm_deg" not in figures(text)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_gives_the_margin_of_a_second_order_loop(damping):
    natural = 2 * np.pi * 1e6
    frequency = np.logspace(3, 9, 600001)
    s = 2j * np.pi * frequency
    gain = natural**2 / (s * (s + 2 * damping * natural))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    expected = 180 + np.degrees(np.angle(gain[crossing]))

    # closed-loop step from its operating point, settled well inside the window
    time = np.linspace(0, 40 / (damping * natural), 200001)
    damped = natural * math.sqrt(1 - damping**2)
    response = 1 - np.exp(-damping * natural * time) / math.sqrt(1 - damping**2) * np.sin(
        damped * time + math.acos(damping))
    assert margin_from_overshoot(overshoot(response)) == pytest.approx(expected, abs=0.05)


def test_monotonic_step_has_no_margin():
    response = 1 - np.exp(-np.linspace(0, 20, 2001))
    assert overshoot(response) == 0
    with pytest.raises(MarginError, match="between 0 and 1"):
        margin_from_overshoot(overshoot(response))


def test_overshoot_limits():
    assert margin_from_overshoot(1e-6) == pytest.approx(76.0, abs=1.0)
    assert 0 < margin_from_overshoot(0.999) < 1
    for peak in (0.0, -0.01, 1.0, float("nan")):
        with pytest.raises(MarginError):
            margin_from_overshoot(peak)


def test_garbled_step_fails():
    with pytest.raises(MarginError, match="no final change"):
        overshoot([0.6, 0.6, 0.6])
    with pytest.raises(MarginError, match="finite"):
        overshoot([0.6, np.nan, 0.55])
    with pytest.raises(MarginError, match="at least 3"):
        overshoot([0.6, 0.55])


def test_agreement_tolerance():
    assert agree(1.24 * 60, 60) and agree(0.76 * 60, 60)
    assert not agree(1.26 * 60, 60) and not agree(0.74 * 60, 60)
    assert not agree(120, 60) and not agree(60, 120)


# A current step on IN shows no overshoot: Rf and Cf filter the closed-loop response, so its damping is
# undefined (misses:loop_step:current_step). The same loop stepped where the probe sits does overshoot.
@pytest.mark.parametrize("name", STEPS)
def test_step_margin_agrees_with_the_loop_bench(tmp_path, name):
    deck = step_deck(name)
    values = ngspice.run(ngspice.Job("tia-step", deck, vectors=("v(out)",)),
                         root=tmp_path / "step")["out.raw"][-1]["v(out)"]

    # the loop bench at the step deck's own corner
    libraries = [line for line in deck.splitlines() if line.startswith((".lib", ".temp"))]
    bench = run_bench(loop_deck(NETLIST, libraries), tmp_path / "loop")["pm_deg"]

    peak = overshoot(values)
    change_mv = 1e3 * (values[-1] - values[0])
    if peak <= 0 and listed(name):
        pytest.xfail(f"misses:loop_step:{name}: no overshoot of its {change_mv:.2f} mV change; pm_deg {bench:.1f}")
    assert peak > 0, f"V(OUT) does not overshoot its {change_mv:.2f} mV change; the loop bench's pm_deg is {bench:.1f}"
    step = margin_from_overshoot(peak)
    assert agree(step, bench), f"step overshoot {peak:.2%} gives {step:.1f} deg, the loop bench {bench:.1f} deg"
