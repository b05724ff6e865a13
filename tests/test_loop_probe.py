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
SWEEP = np.logspace(0, 10, 200001)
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


def numbered(printed: dict, stem: str, unit: str) -> list:
    """The figures stem1_unit, stem2_unit and on, in order. A gap in the numbers fails."""
    pattern = re.compile(rf"{stem}(\d+)_{unit}")
    numbers = sorted(int(match[1]) for match in map(pattern.fullmatch, printed) if match)
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"{stem}N_{unit}: expected numbers 1 to {len(numbers)}, got {numbers}")
    return [printed[f"{stem}{number}_{unit}"] for number in numbers]


def mixed_deck(e1: Path, e2: Path, folder: Path) -> str:
    """The bench with the E2 instance on another case, renamed tia_e2, since an ideal tia cannot tell E1 from E2."""
    text = e2.read_text()
    if text.count(".subckt tia ") != 1:
        raise ValueError(f"{e2.name}: expected one .subckt tia")
    renamed = folder / f"{e2.stem}_e2.sp"
    renamed.write_text(text.replace(".subckt tia ", ".subckt tia_e2 "))
    deck = loop_deck(e1, [f".include {renamed}"])
    instance = "xe2 vdd 0 vref in2 out2 fb2 tia\n"
    if deck.count(instance) != 1:
        raise ValueError(f"{BENCH.name}: expected one line {instance.strip()!r}")
    return deck.replace(instance, "xe2 vdd 0 vref in2 out2 fb2 tia_e2\n")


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
    for name, (_, value) in case.items():
        if name.startswith("ebuffer") or name == "eout":
            gain = gain * value
    if "chigh" in case:
        high = case["chigh"][1] * case["rhigh"][1]
        gain = gain * s * high / (1 + s * high)
    stage = 1
    while f"r{stage}" in case:
        gain = gain / (1 + s * case[f"r{stage}"][1] * case[f"c{stage}"][1])
        stage += 1

    # lead networks of rlead parallel to clead, into rshunt
    stage = 1
    while f"rlead{stage}" in case:
        series, shunt, capacitance = (case[f"{kind}{stage}"][1] for kind in ("rlead", "rshunt", "clead"))
        parallel = series * shunt / (series + shunt)
        gain = gain * shunt / (series + shunt) * (1 + s * series * capacitance) / (1 + s * parallel * capacitance)
        stage += 1

    # lag networks of rlag into rzero and clag in series
    stage = 1
    while f"rlag{stage}" in case:
        series, zero, capacitance = (case[f"{kind}{stage}"][1] for kind in ("rlag", "rzero", "clag"))
        gain = gain * (1 + s * zero * capacitance) / (1 + s * (series + zero) * capacitance)
        stage += 1

    # all-pass sections, twice the low pass of rallpass and callpass less the input
    stage = 1
    while f"rallpass{stage}" in case:
        low = 1 / (1 + s * case[f"rallpass{stage}"][1] * case[f"callpass{stage}"][1])
        gain = gain * (case[f"eallpass{stage}"][1] * low + case[f"edirect{stage}"][1])
        stage += 1

    # rl at FB and the bench's load on OUT, driven through rout
    load = case["rl"][1] / (1 + s * case["rl"][1] * LOAD_F)
    return gain * load / (load + case["rout"][1])


def start_deg(case: dict) -> float:
    return float(np.degrees(np.angle(loop_gain(case, 1.0))))


def response(case: dict):
    """|T|, 20 log10 |T| and the continuous arg T in deg over the bench's sweep, finely sampled."""
    gain = loop_gain(case, SWEEP)
    magnitude = np.abs(gain)
    return magnitude, 20 * np.log10(magnitude), np.degrees(np.unwrap(np.angle(gain)))


def falls(case: dict) -> list:
    """(frequency, 180 deg plus arg T) at every fall of |T| through 1, interpolated in log |T|."""
    magnitude, _, phase = response(case)
    found = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        level = np.log(magnitude[index:index + 2])
        fraction = level[0] / (level[0] - level[1])
        frequency = SWEEP[index] * (SWEEP[index + 1] / SWEEP[index]) ** fraction
        found.append((float(frequency), float(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))))
    return found


def margin_deg(case: dict) -> float:
    """The least phase margin over every fall of |T| through 1."""
    return min(margin for _, margin in falls(case))


def gain_margins_db(case: dict) -> list:
    """-20 log10 |T| wherever arg T crosses -180 deg going down, interpolated in arg T."""
    _, level, phase = response(case)
    found = []
    for index in np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]:
        fraction = (phase[index] + 180) / (phase[index] - phase[index + 1])
        found.append(float(-(level[index] + fraction * (level[index + 1] - level[index]))))
    return found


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


def test_numbered_figures_come_in_order():
    printed = {"pm_fall2_deg": 40.0, "pm_fall1_deg": 70.0, "pm_e2_fall1_deg": 10.0, "pm_deg": 40.0}
    assert numbered(printed, "pm_fall", "deg") == [70.0, 40.0]
    assert numbered(printed, "pm_e2_fall", "deg") == [10.0]
    assert numbered(printed, "gain_margin_cross", "db") == []


def test_gap_in_numbered_figures_fails():
    with pytest.raises(ValueError, match=r"expected numbers 1 to 2, got \[1, 3\]"):
        numbered({"pm_fall1_deg": 70.0, "pm_fall3_deg": 40.0}, "pm_fall", "deg")


def test_mixed_deck_puts_e2_on_its_own_case(tmp_path):
    deck = mixed_deck(CASES / "loop_pm_54.sp", CASES / "loop_lag_11.sp", tmp_path)
    assert "xe1 vdd 0 vref in1 out1 fb1 tia\n" in deck and "xe2 vdd 0 vref in2 out2 fb2 tia_e2\n" in deck
    assert ".subckt tia_e2 " in (tmp_path / "loop_lag_11_e2.sp").read_text()
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* no subcircuit\n")
    with pytest.raises(ValueError, match="expected one .subckt tia"):
        mixed_deck(CASES / "loop_pm_54.sp", garbled, tmp_path)


@pytest.mark.parametrize("name, expected", [("loop_pm_m10", -10.0), ("loop_pm_54", 54.0), ("loop_pm_56", 56.0)])
def test_bench_reads_a_known_margin(tmp_path, name, expected):
    case = elements(CASES / f"{name}.sp")
    [(frequency, analytic)] = falls(case)
    assert analytic == pytest.approx(expected, abs=0.01)
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    for tag in ("", "_e2"):
        figure = f"pm{tag}_deg"
        assert printed[figure] == pytest.approx(analytic, abs=1.0), f"{figure} {printed[figure]:.2f}, analytic {analytic:.2f}"
        assert numbered(printed, f"pm{tag}_fall", "deg") == [printed[figure]]
        assert printed[f"ugf{tag}_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)


@pytest.mark.parametrize("name, least", [("loop_falls_least_first", 0), ("loop_falls_least_second", 1)])
def test_every_fall_through_1_is_read_and_the_least_printed(tmp_path, name, least):
    case = elements(CASES / f"{name}.sp")
    analytic = [margin for _, margin in falls(case)]
    assert len(analytic) == 2 and analytic[least] < analytic[1 - least] - 10
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    for tag in ("", "_e2"):
        every = numbered(printed, f"pm{tag}_fall", "deg")
        assert every == pytest.approx(analytic, abs=1.0), f"pm{tag}_fallN_deg {every}, analytic {analytic}"
        assert printed[f"pm{tag}_deg"] == pytest.approx(analytic[least], abs=1.0)
        assert printed[f"ugf{tag}_mhz"] == pytest.approx(falls(case)[0][0] / 1e6, rel=0.01)


@pytest.mark.parametrize("name, expected", [("loop_gm_5p5", 5.5), ("loop_gm_6p5", 6.5)])
def test_gain_margin_either_side_of_6_db(tmp_path, name, expected):
    analytic = gain_margins_db(elements(CASES / f"{name}.sp"))
    assert analytic == pytest.approx([expected], abs=0.01)
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    for tag in ("", "_e2"):
        assert numbered(printed, f"gain_margin{tag}_cross", "db") == pytest.approx(analytic, abs=0.2)
        figure = printed[f"gain_margin{tag}_db"]
        assert figure == pytest.approx(expected, abs=0.2)
        assert (figure < 6) == (expected < 6), f"gain_margin{tag}_db {figure:.3f} against 6 dB, analytic {expected}"


@pytest.mark.parametrize("name, least", [("loop_crossings_least_first", 0), ("loop_crossings_least_second", 1)])
def test_every_crossing_of_minus_180_is_read_and_the_least_printed(tmp_path, name, least):
    analytic = gain_margins_db(elements(CASES / f"{name}.sp"))
    assert len(analytic) == 2 and analytic[least] < analytic[1 - least] - 3
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    for tag in ("", "_e2"):
        every = numbered(printed, f"gain_margin{tag}_cross", "db")
        assert every == pytest.approx(analytic, abs=0.2), f"gain_margin{tag}_crossN_db {every}, analytic {analytic}"
        assert printed[f"gain_margin{tag}_db"] == pytest.approx(analytic[least], abs=0.2)


@pytest.mark.parametrize("name, bottom, crossings", [("loop_dip_181", -181.0, 1), ("loop_dip_179", -179.0, 0)])
def test_gain_margin_only_where_arg_t_passes_minus_180(tmp_path, name, bottom, crossings):
    case = elements(CASES / f"{name}.sp")
    assert response(case)[2].min() == pytest.approx(bottom, abs=0.01)
    assert len(gain_margins_db(case)) == crossings
    printed = run_bench(loop_deck(CASES / f"{name}.sp"), tmp_path)
    text = log(tmp_path)
    for tag, electrode in (("", "E1"), ("_e2", "E2")):
        assert len(numbered(printed, f"gain_margin{tag}_cross", "db")) == crossings
        assert (f"gain_margin{tag}_db" in printed) == (crossings > 0)
        assert (f"{electrode} has no gain margin" in text) == (crossings == 0)
        assert f"pm{tag}_deg" in printed


def test_loop_gain_just_over_1_gives_a_margin(tmp_path):
    case = elements(CASES / "loop_gain_1p02.sp")
    assert abs(loop_gain(case, 1.0)) == pytest.approx(1.02, abs=0.001)
    analytic = [margin for _, margin in falls(case)]
    printed = run_bench(loop_deck(CASES / "loop_gain_1p02.sp"), tmp_path)
    for tag in ("", "_e2"):
        assert numbered(printed, f"pm{tag}_fall", "deg") == pytest.approx(analytic, abs=1.0)


def test_loop_gain_just_under_1_voids_the_run(tmp_path):
    case = elements(CASES / "loop_gain_0p98.sp")
    assert abs(loop_gain(case, 1.0)) == pytest.approx(0.98, abs=0.001)
    assert falls(case) == []
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        run_bench(loop_deck(CASES / "loop_gain_0p98.sp"), tmp_path)
    text = log(tmp_path)
    assert "E1 has no phase margin" in text and "E2 has no phase margin" in text
    assert not [name for name in figures(text) if name.startswith(("pm", "ugf"))]


# E2 on a case of its own, beside E1 on the 54 deg loop
@pytest.mark.parametrize("broken, note", [("loop_lag_11", "E2 prints no figures"),
                                          ("loop_inverted", "E2 prints no figures"),
                                          ("loop_gain_0p98", "E2 has no phase margin")])
def test_failed_e2_case_leaves_e1_standing(tmp_path, broken, note):
    printed = run_bench(mixed_deck(CASES / "loop_pm_54.sp", CASES / f"{broken}.sp", tmp_path), tmp_path / "run")
    text = log(tmp_path / "run")
    assert note in text
    assert printed["pm_deg"] == pytest.approx(54.0, abs=1.0)
    assert {"pm_fall1_deg", "ugf_mhz", "gain_margin_db"} <= set(printed)
    assert not [name for name in printed if "_e2" in name]
    assert not [line for line in text.splitlines() if "error" in line.lower()]


@pytest.mark.parametrize("broken, note", [("loop_lag_11", "E1 prints no figures"),
                                          ("loop_inverted", "E1 prints no figures"),
                                          ("loop_gain_0p98", "E1 has no phase margin")])
def test_failed_e1_case_voids_the_run(tmp_path, broken, note):
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        run_bench(mixed_deck(CASES / f"{broken}.sp", CASES / "loop_pm_54.sp", tmp_path), tmp_path / "run")
    text = log(tmp_path / "run")
    printed = figures(text)
    assert note in text
    assert not {"pm_deg", "pm_fall1_deg", "ugf_mhz"} & set(printed)
    assert printed["pm_e2_deg"] == pytest.approx(54.0, abs=1.0)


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
