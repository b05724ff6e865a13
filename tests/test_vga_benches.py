import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from anthill_sizer import ngspice
from anthill_sizer.sizing import network
from test_loop_probe import elements, falls, figures, log, loop_gain, numbered, spice_number

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {"loop": ROOT / "benches" / "vga_loop.sp", "step": ROOT / "benches" / "vga_step.sp",
           "noise": ROOT / "benches" / "vga_noise.sp"}
CONFIGURATION = ROOT / "signoff" / "vga.toml"
CASES = ROOT / "tests" / "cases"
CODES = range(4)
SWING_V = 0.38
TAGS = [f"_c{code}{end}" for code in CODES for end in ("", "_top", "_bottom")]
BENCH_SWEEP = np.logspace(0, 10, 801)
MARGIN_DEG = 45.0
PM_LIMIT_DEG = 55.0
GM_LIMIT_DB = 10.0
RING_LIMIT_MV = 1.0
NOISE_LIMIT_NV = 30.0
STEP_V = 0.01
RISE_S = 1e-9
WINDOW_S = (2e-6, 3e-6)
NOISE_HZ = 100e3
BOLTZMANN = 1.380649e-23


def deck(bench: str, case: Path, temp_c: float = None) -> str:
    """The bench as signoff would run it, with the vga subcircuit from the given file."""
    title, _, body = BENCHES[bench].read_text().partition("\n")
    temperature = [f".temp {temp_c}"] if temp_c is not None else []
    return "\n".join([title, ".param vdd=1.2", *temperature, f".include {case}", body.replace("$ROOT", str(ROOT))])


def run(bench: str, case: Path, root: Path, temp_c: float = None):
    """The figures the bench prints and its log; a failed run raises SpiceError."""
    ngspice.run(ngspice.Job(f"vga-{bench}", deck(bench, case, temp_c), outputs=()), root=root)
    text = log(root)
    return figures(text), text


def value(path: Path, name: str) -> float:
    """The value of one element of a case, its last word."""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.lower().split()
        if words and words[0] == name:
            return spice_number(words[-1], f"{path.name}:{number}")
    raise ValueError(f"{path.name}: no element {name}")


def level(tag: str) -> float:
    """V(IN) - V(VREF) of the bench's case with this tag."""
    code = int(tag[2])
    return {"": 0.0, "_top": 1.0, "_bottom": -1.0}[tag[3:]] * SWING_V / 2**code


def reference(case: dict) -> dict:
    """The loop figures of an ideal case: its falls on a fine sweep, and the gain margin as the sizer's check on
    the bench's own sweep, or -20 log10 |T| at its top where no frequency is late."""
    gain = loop_gain(case, BENCH_SWEEP)
    crossing, _ = network.crossover(BENCH_SWEEP, gain)
    margin = network.gain_margin(BENCH_SWEEP, gain, crossing, MARGIN_DEG)
    if math.isinf(margin):
        margin = -20 * math.log10(abs(gain[-1]))
    every = falls(case)
    return {"falls": [deg for _, deg in every], "pm": min(deg for _, deg in every), "ugf": every[0][0],
            "gm": margin}


def late_bands(case: dict) -> list:
    """-20 log10 of the largest |T| in each run of late frequencies of the bench's sweep."""
    gain = loop_gain(case, BENCH_SWEEP)
    crossing, _ = network.crossover(BENCH_SWEEP, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    late = np.nonzero((BENCH_SWEEP > crossing) & (180 + phase < MARGIN_DEG))[0]
    runs = np.split(late, np.nonzero(np.diff(late) > 1)[0] + 1) if late.size else []
    return [float(-20 * np.log10(np.abs(gain[indices]).max())) for indices in runs]


def ring_mv(resistance: float, inductance: float, capacitance: float) -> float:
    """Peak-to-peak over the bench's window of a series RLC's capacitor voltage after the bench's ramp."""
    natural = 1 / math.sqrt(inductance * capacitance)
    decay = resistance / (2 * inductance)
    damped = math.sqrt(natural**2 - decay**2)

    # the ring after a step is exp(-decay t) (cos + decay / damped sin)(damped t); this is its integral
    def integral(time):
        sine, cosine = np.sin(damped * time), np.cos(damped * time)
        return np.exp(-decay * time) * (damped * sine - decay * cosine
                                        - decay / damped * (decay * sine + damped * cosine)) / natural**2

    time = np.linspace(*WINDOW_S, 100001)
    deviation = STEP_V * (integral(time) - integral(time - RISE_S)) / RISE_S
    return float(1e3 * (deviation.max() - deviation.min()))


def tank(name: str):
    path = CASES / f"{name}.sp"
    return tuple(value(path, element) for element in ("rtank", "ltank", "ctank"))


def density_nv(resistance: float, temp_c: float) -> float:
    return 1e9 * math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def test_deck_opens_with_title_supply_and_subcircuit():
    case = CASES / "vga_loop_pm_54.sp"
    for bench, path in BENCHES.items():
        lines = deck(bench, case, 125).splitlines()
        assert lines[0] == path.read_text().splitlines()[0]
        assert lines[1:4] == [".param vdd=1.2", ".temp 125", f".include {case}"]


def test_missing_element_fails():
    with pytest.raises(ValueError, match="no element rtank"):
        value(CASES / "vga_noise_resistors.sp", "rtank")


def test_garbled_element_value_fails(tmp_path):
    case = tmp_path / "garbled.sp"
    case.write_text("* garbled\n.subckt vga VDD VSS VREF IN OUT FB S0 S1 S2 S3\nrtank drive tank 2.8x\n.ends\n")
    with pytest.raises(ValueError, match=r"garbled.sp:3: .*'2.8x'"):
        value(case, "rtank")


# loop bench

@pytest.mark.parametrize("name, figure, known", [("vga_loop_pm_54", "pm", 54.0), ("vga_loop_pm_56", "pm", 56.0),
                                                 ("vga_loop_gm_9p5", "gm", 9.5), ("vga_loop_gm_10p5", "gm", 10.5)])
def test_loop_bench_reads_known_margins(tmp_path, name, figure, known):
    expected = reference(elements(CASES / f"{name}.sp"))
    assert expected[figure] == pytest.approx(known, abs=0.01)
    printed, _ = run("loop", CASES / f"{name}.sp", tmp_path)
    for tag in TAGS:
        pm, gm = printed[f"pm{tag}_deg"], printed[f"gm{tag}_db"]
        assert pm == pytest.approx(expected["pm"], abs=0.3), f"pm{tag}_deg {pm:.2f}, analytic {expected['pm']:.2f}"
        assert (pm < PM_LIMIT_DEG) == (expected["pm"] < PM_LIMIT_DEG)
        assert gm == pytest.approx(expected["gm"], abs=0.05), f"gm{tag}_db {gm:.3f}, analytic {expected['gm']:.3f}"
        assert (gm < GM_LIMIT_DB) == (expected["gm"] < GM_LIMIT_DB)
        assert printed[f"ugf{tag}_mhz"] == pytest.approx(expected["ugf"] / 1e6, rel=0.01)


# the same |T| above the crossover, with 180 deg + arg T dipping to 44 deg or to 46 deg
@pytest.mark.parametrize("name, least_deg", [("vga_loop_gm_9p5", 44.0), ("vga_loop_late_46", 46.0)])
def test_gain_margin_only_where_the_phase_is_under_45_deg(tmp_path, name, least_deg):
    case = elements(CASES / f"{name}.sp")
    gain = loop_gain(case, BENCH_SWEEP)
    crossing, _ = network.crossover(BENCH_SWEEP, gain)
    phase = 180 + np.degrees(np.unwrap(np.angle(gain)))
    assert phase[BENCH_SWEEP > crossing].min() == pytest.approx(least_deg, abs=0.01)
    late = least_deg < MARGIN_DEG
    top_db = -20 * math.log10(abs(gain[-1]))
    expected = reference(case)["gm"]
    if late:
        assert expected < top_db - 70
    else:
        assert expected == pytest.approx(top_db, abs=1e-9)

    printed, text = run("loop", CASES / f"{name}.sp", tmp_path)
    for tag in TAGS:
        assert printed[f"gm{tag}_db"] == pytest.approx(expected, abs=0.05)
        assert (f"gm{tag}_db: 180 deg + arg T stays at 45 deg or more" in text) != late


@pytest.mark.parametrize("name, larger", [("vga_loop_peaks_least_first", 0), ("vga_loop_peaks_least_second", 1)])
def test_gain_margin_reads_the_larger_late_peak(tmp_path, name, larger):
    case = elements(CASES / f"{name}.sp")
    bands = late_bands(case)
    assert len(bands) == 2 and bands[larger] < bands[1 - larger] - 5
    assert reference(case)["gm"] == pytest.approx(bands[larger], abs=1e-9)
    printed, _ = run("loop", CASES / f"{name}.sp", tmp_path)
    for tag in TAGS:
        figure = printed[f"gm{tag}_db"]
        assert figure == pytest.approx(bands[larger], abs=0.05), f"gm{tag}_db {figure:.2f}, bands {bands}"


@pytest.mark.parametrize("name, least", [("vga_loop_falls_least_first", 0), ("vga_loop_falls_least_second", 1)])
def test_every_fall_through_1_is_read_and_the_least_printed(tmp_path, name, least):
    expected = reference(elements(CASES / f"{name}.sp"))
    assert len(expected["falls"]) == 2 and expected["falls"][least] < expected["falls"][1 - least] - 10
    printed, _ = run("loop", CASES / f"{name}.sp", tmp_path)
    for tag in TAGS:
        every = numbered(printed, f"pm{tag}_fall", "deg")
        assert every == pytest.approx(expected["falls"], abs=1.0), f"pm{tag}_fallN_deg {every}"
        assert printed[f"pm{tag}_deg"] == pytest.approx(expected["falls"][least], abs=1.0)
        assert printed[f"ugf{tag}_mhz"] == pytest.approx(expected["ugf"] / 1e6, rel=0.01)
        assert printed[f"gm{tag}_db"] == pytest.approx(expected["gm"], abs=0.05)


def test_start_just_inside_prints(tmp_path):
    case = elements(CASES / "vga_loop_lag_9.sp")
    assert math.degrees(np.angle(loop_gain(case, 1.0))) == pytest.approx(-9.0, abs=0.01)
    printed, _ = run("loop", CASES / "vga_loop_lag_9.sp", tmp_path)
    expected = reference(case)
    for tag in TAGS:
        assert printed[f"pm{tag}_deg"] == pytest.approx(expected["pm"], abs=0.3)
        assert printed[f"gm{tag}_db"] == pytest.approx(expected["gm"], abs=0.05)


@pytest.mark.parametrize("name, start_deg", [("vga_loop_lag_11", -11.0), ("vga_loop_inverted", 180.0)])
def test_start_far_from_0_prints_nothing(tmp_path, name, start_deg):
    start = math.degrees(np.angle(loop_gain(elements(CASES / f"{name}.sp"), 1.0)))
    assert abs(start) == pytest.approx(abs(start_deg), abs=0.1)
    printed, text = run("loop", CASES / f"{name}.sp", tmp_path)
    assert not printed
    for tag in TAGS:
        assert f"pm{tag}_deg and gm{tag}_db are not printed: arg T at 1 Hz is" in text


def test_loop_gain_under_1_prints_nothing(tmp_path):
    case = elements(CASES / "vga_loop_gain_0p98.sp")
    assert abs(loop_gain(case, 1.0)) == pytest.approx(0.98, abs=0.001)
    printed, text = run("loop", CASES / "vga_loop_gain_0p98.sp", tmp_path)
    assert not printed
    assert text.count("|T| never falls through 1") == len(TAGS)


def biased(name: str, gain: float) -> dict:
    """A case whose sense is a B source, at the gain it has at one bias, in the form of loop_gain's cases."""
    path = CASES / f"{name}.sp"
    return {"esense": (("sensed", "vref", "vref", "fb"), gain), "r1": ((), value(path, "r1")),
            "c1": ((), value(path, "c1")), "eout": ((), 1.0), "rl": ((), value(path, "rl")),
            "rout": ((), value(path, "rout"))}


def test_each_case_sees_its_own_code_and_input(tmp_path):
    printed, _ = run("loop", CASES / "vga_loop_levels.sp", tmp_path)
    for tag in TAGS:
        expected = reference(biased("vga_loop_levels", 1000 * 2 ** int(tag[2]) * (1 + level(tag))))
        assert printed[f"ugf{tag}_mhz"] == pytest.approx(expected["ugf"] / 1e6, rel=0.005), tag
        assert printed[f"gm{tag}_db"] == pytest.approx(expected["gm"], abs=0.05), tag
        assert printed[f"pm{tag}_deg"] == pytest.approx(expected["pm"], abs=0.3), tag


def test_reversed_case_leaves_the_others_standing(tmp_path):
    assert 1 - 3 * level("_c0_top") < 0 < min(1 - 3 * level(tag) for tag in TAGS if tag != "_c0_top")
    printed, text = run("loop", CASES / "vga_loop_top_inverted.sp", tmp_path)
    assert "pm_c0_top_deg and gm_c0_top_db are not printed: arg T at 1 Hz is" in text
    assert not [name for name in printed if "_c0_top_" in name]
    for tag in TAGS:
        if tag != "_c0_top":
            expected = reference(biased("vga_loop_top_inverted", 1000 * (1 - 3 * level(tag))))
            assert printed[f"ugf{tag}_mhz"] == pytest.approx(expected["ugf"] / 1e6, rel=0.005), tag


# step bench

@pytest.mark.parametrize("name, expected_mv", [("vga_step_ring_1p2", 1.2), ("vga_step_ring_0p8", 0.8),
                                               ("vga_step_settles", 0.0)])
def test_step_bench_reads_the_ringing(tmp_path, name, expected_mv):
    analytic = ring_mv(*tank(name))
    assert analytic == pytest.approx(expected_mv, abs=0.005)
    printed, _ = run("step", CASES / f"{name}.sp", tmp_path)
    figure = printed["ring_mv"]
    assert figure == pytest.approx(analytic, rel=0.03, abs=0.005), f"ring_mv {figure:.4f}, analytic {analytic:.4f}"
    assert (figure > RING_LIMIT_MV) == (analytic > RING_LIMIT_MV)


# noise bench

@pytest.mark.parametrize("temp_c", [27, 125])
def test_noise_bench_refers_each_code_to_its_input(tmp_path, temp_c):
    path = CASES / "vga_noise_resistors.sp"
    before, after = value(path, "rinput"), value(path, "routput")

    # rinput's noise is filtered by cinput, while the signal passes them unchanged into the open input
    pole_hz = 1 / (2 * math.pi * before * value(path, "cinput"))
    filtered = before / (1 + (NOISE_HZ / pole_hz) ** 2)
    expected = [density_nv(filtered + after / 4**code, temp_c) for code in CODES]
    if temp_c == 27:
        assert expected == pytest.approx([31.0, 29.0, 28.48, 28.35], abs=0.01)
    printed, _ = run("noise", path, tmp_path, temp_c)
    for code in CODES:
        figure = printed[f"in_c{code}_nv"]
        assert figure == pytest.approx(expected[code], rel=0.005), f"in_c{code}_nv {figure:.3f}"
        assert (figure > NOISE_LIMIT_NV) == (expected[code] > NOISE_LIMIT_NV)


# every bench

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_vga_fails_the_run(tmp_path, bench):
    case = tmp_path / "other.sp"
    case.write_text((CASES / "vga_noise_resistors.sp").read_text().replace(".subckt vga ", ".subckt amplifier "))
    with pytest.raises(ngspice.SpiceError):
        run(bench, case, tmp_path / "run")


def test_rows_read_printed_figures(tmp_path):
    printed = {}
    for bench, case in (("loop", "vga_loop_pm_54"), ("step", "vga_step_ring_1p2"), ("noise", "vga_noise_resistors")):
        names, _ = run(bench, CASES / f"{case}.sp", tmp_path / bench)
        printed.update({f"{bench}.{name}": number for name, number in names.items()})
    rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
    figures_read = {row["figure"] for row in rows if row["figure"].split(".")[0] in BENCHES}
    assert len(figures_read) == 12 * 2 + 1 + 4
    assert figures_read <= set(printed), sorted(figures_read - set(printed))
