import math
import re
from pathlib import Path

import pytest

import second_simulation
from anthill_sizer import ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
TIA_SPEC = ROOT / "specs" / "tia.yaml"
VGA_SPEC = ROOT / "specs" / "vga.yaml"
CASES = ROOT / "tests" / "cases"
DECKS = {"chain": CASES / "chain_noise.sp", "tia": CASES / "chain_noise_tia.sp", "vga": CASES / "chain_noise_vga.sp"}
WRITTEN = {"chain": ("onoise", "zt"), "tia": ("onoise", "zt"), "vga": ("onoise", "gain")}
INPUTS = ("netlist/tia.spice", "netlist/vga.spice", "benches/electrodes.inc")
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss", "ff", "ss_bcs")
CODES = (0, 1, 2, 3)
LIMIT_PA = 1.0
# the point held to the sum in power of the TIA's and the VGA's own simulations
APART_POINT = ("tt", 3)
TOLERANCE = 0.05


def reading(plot: dict, names) -> dict:
    """One finite value of each named vector of a plot."""
    found = {}
    for name in names:
        if name not in plot:
            raise ValueError(f"no vector {name}")
        values = plot[name]
        if len(values) != 1:
            raise ValueError(f"{name}: expected one value at 100 kHz, got {len(values)}")
        value = float(values[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number: {value}")
        found[name] = value
    return found


def input_noise_pa(onoise_v: float, transimpedance_ohm: float) -> float:
    """Output noise density over |Zt| at the same frequency, in pA/√Hz."""
    if not (math.isfinite(onoise_v) and onoise_v >= 0):
        raise ValueError(f"output noise: expected a finite density of at least 0, got {onoise_v}")
    if not (math.isfinite(transimpedance_ohm) and transimpedance_ohm > 0):
        raise ValueError(f"|Zt|: expected a finite value above 0, got {transimpedance_ohm}")
    return onoise_v / transimpedance_ohm * 1e12


def summed_pa(tia_onoise_v: float, transimpedance_ohm: float, vga_onoise_v: float, gain: float) -> float:
    """The chain's input noise from the TIA's output noise and Zt and the VGA's output noise and gain."""
    return input_noise_pa(math.hypot(tia_onoise_v * gain, vga_onoise_v), transimpedance_ohm * gain)


def over(value_pa: float) -> bool:
    if not math.isfinite(value_pa) or value_pa < 0:
        raise ValueError(f"input noise: expected a finite density of at least 0, got {value_pa}")
    return value_pa > LIMIT_PA


def listed(corner: str, code: int, pending: str) -> bool:
    row = f"misses:chain:{corner}:code{code}"
    return any(line.split()[:1] == [row] for line in pending.splitlines())


def worst(figures: dict) -> tuple:
    """The key and value of the highest figure."""
    if not figures:
        raise ValueError("no figures")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{key}: not a number")
    key = max(figures, key=figures.get)
    return key, figures[key]


def agree(chain_pa: float, summed: float) -> bool:
    return abs(chain_pa / summed - 1) <= TOLERANCE


def selects(code: int, vdd: float) -> dict:
    return {f"select{line}": vdd if line == code else 0.0 for line in CODES}


def table(chain: dict, alone: dict) -> str:
    lines = [f"input-referred noise at 100 kHz, pA/√Hz, E1 as source (limit {LIMIT_PA:g})",
             f"{'corner':8}{'tia alone':>11}" + "".join(f"{f'code {code}':>9}" for code in CODES)]
    for corner in CORNERS:
        row = "".join(f"{chain[corner, code]:9.3f}" for code in CODES)
        lines.append(f"{corner:8}{alone[corner]:11.3f}{row}")
    (corner, code), value = worst(chain)
    lines.append(f"worst chain: {corner} code {code}, {value:.3f} pA/√Hz")
    return "\n".join(lines)


# synthetic figures

def test_input_noise_is_output_noise_over_transimpedance():
    assert input_noise_pa(64e-9, 100e3) == pytest.approx(0.64)
    assert input_noise_pa(0.0, 100e3) == 0.0


@pytest.mark.parametrize("onoise, transimpedance", [
    (math.nan, 100e3), (64e-9, math.nan), (math.inf, 100e3), (64e-9, 0.0), (64e-9, -100e3), (-64e-9, 100e3),
])
def test_input_noise_refuses_garbled_figures(onoise, transimpedance):
    with pytest.raises(ValueError):
        input_noise_pa(onoise, transimpedance)


def test_summed_figure_adds_the_vgas_noise_in_power():
    # 64 nV/√Hz of the TIA and 36 nV/√Hz of the VGA at its input make 73.4 nV/√Hz over 100 kOhm
    for gain in (1.0, 7.94):
        assert summed_pa(64e-9, 100e3, 36e-9 * gain, gain) == pytest.approx(math.hypot(64, 36) / 100, rel=1e-12)


@pytest.mark.parametrize("value, expected", [(1.001, True), (0.999, False), (1.0, False)])
def test_values_either_side_of_the_limit(value, expected):
    assert over(value) == expected


@pytest.mark.parametrize("value", [math.nan, math.inf, -0.5])
def test_limit_refuses_a_garbled_figure(value):
    with pytest.raises(ValueError):
        over(value)


@pytest.mark.parametrize("pending, expected", [
    ("misses:chain:tt:code3   reason\n", True),
    ("misses:chain:ss_bcs:code3 reason\nmisses:chain:tt:code3 reason\n", True),
    ("misses:chain:ss:code3   reason\n", False),
    ("misses:chain:tt:code2   reason\n", False),
    ("misses:chain:tt:code30  reason\n", False),
    ("misses:chain:tt         reason\n", False),
    ("# misses:chain:tt:code3 reason\n", False),
    ("vga:spec   reason, misses:chain:tt:code3\n", False),
    ("", False),
])
def test_listed_reads_the_whole_first_word(pending, expected):
    assert listed("tt", 3, pending) == expected


@pytest.mark.parametrize("order", [(("tt", 3), ("ss_bcs", 3)), (("ss_bcs", 3), ("tt", 3))])
def test_worst_in_either_order(order):
    values = {("tt", 3): 1.09, ("ss_bcs", 3): 1.41}
    assert worst({key: values[key] for key in order}) == (("ss_bcs", 3), 1.41)


def test_worst_refuses_a_nan_and_an_empty_table():
    with pytest.raises(ValueError):
        worst({("tt", 0): 0.9, ("tt", 1): math.nan})
    with pytest.raises(ValueError):
        worst({})


@pytest.mark.parametrize("plot", [
    {"zt": [1e5]},
    {"onoise": [math.nan], "zt": [1e5]},
    {"onoise": [6.4e-8], "zt": [math.inf]},
    {"onoise": [6.4e-8, 6.5e-8], "zt": [1e5, 1e5]},
    {"onoise": [], "zt": [1e5]},
])
def test_reading_fails_on_a_missing_or_garbled_vector(plot):
    with pytest.raises(ValueError):
        reading(plot, ("onoise", "zt"))


@pytest.mark.parametrize("kind", DECKS)
def test_every_deck_writes_what_is_read(kind):
    written = re.findall(r"^write out\.raw (.+)$", DECKS[kind].read_text(), re.MULTILINE)
    assert len(written) == 1 and set(written[0].split()) == set(WRITTEN[kind])


def test_agreement_catches_a_factor_of_two():
    assert agree(1.04, 1.0) and agree(1.0, 1.04) and agree(0.96, 1.0)
    assert not agree(1.06, 1.0) and not agree(1.0, 1.06)
    for pair in ((2.0, 1.0), (1.0, 2.0), (math.sqrt(2), 1.0), (1.0, math.sqrt(2))):
        assert not agree(*pair)


def test_select_lines_raise_one_code():
    assert selects(2, 1.2) == {"select0": 0.0, "select1": 0.0, "select2": 1.2, "select3": 0.0}


# the committed netlists

def job(kind: str, corner: str, code: int | None, specification, load_f: float) -> ngspice.Job:
    values = second_simulation.deck_values(specification, corner, ROOT / INPUTS[0], tia=ROOT / INPUTS[0],
                                           vga=ROOT / INPUTS[1], electrodes=ROOT / INPUTS[2])
    if code is not None:
        values.update(selects(code, values["vdd"]), load=load_f)
    name = f"chain-noise-{kind}-{corner}" + ("" if code is None else f"-code{code}")
    return ngspice.Job(name, DECKS[kind].read_text().format(**values), vectors=WRITTEN[kind])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory) -> dict:
    for relative in INPUTS:
        if not (ROOT / relative).is_file():
            pytest.fail(f"{relative} is missing: remake it with make designs")
    specification = spec.load(TIA_SPEC)
    load_f = spec.load(VGA_SPEC).load_f

    # one run a chain and corner, since every analysis solves the operating point again
    keys = [("chain", corner, code) for corner in CORNERS for code in CODES]
    keys += [("tia", corner, None) for corner in CORNERS] + [("vga", *APART_POINT)]
    jobs = [job(kind, corner, code, specification, load_f) for kind, corner, code in keys]
    results = ngspice.run_all(jobs, root=tmp_path_factory.mktemp("chain-noise"))
    return {key: reading(result["out.raw"][-1], WRITTEN[key[0]]) for key, result in zip(keys, results)}


@pytest.fixture(scope="module")
def chain(simulated) -> dict:
    return {(corner, code): input_noise_pa(simulated["chain", corner, code]["onoise"],
                                           simulated["chain", corner, code]["zt"])
            for corner in CORNERS for code in CODES}


@pytest.mark.built
def test_chain_noise_table(simulated, chain):
    alone = {corner: input_noise_pa(simulated["tia", corner, None]["onoise"], simulated["tia", corner, None]["zt"])
             for corner in CORNERS}
    print("\n" + table(chain, alone))
    quieter = [f"{corner} code {code}" for corner, code in chain if chain[corner, code] <= alone[corner]]
    assert not quieter, f"the chain reads no more than the TIA alone at {', '.join(quieter)}"


@pytest.mark.built
@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("corner", CORNERS)
def test_chain_noise_within_the_tias_own_limit(chain, corner, code):
    figure = chain[corner, code]
    if over(figure) and listed(corner, code, PENDING.read_text()):
        pytest.xfail(f"misses:chain:{corner}:code{code} {figure:.3f} pA/√Hz")
    assert not over(figure), f"chain at {corner} code {code}: {figure:.3f} pA/√Hz, limit {LIMIT_PA:g} pA/√Hz"


@pytest.mark.built
def test_chain_agrees_with_the_tia_and_the_vga_apart(simulated, chain):
    corner, code = APART_POINT
    tia, vga = simulated["tia", corner, None], simulated["vga", corner, code]
    summed = summed_pa(tia["onoise"], tia["zt"], vga["onoise"], vga["gain"])
    figure = chain[APART_POINT]
    said = f"{corner} code {code}: chain {figure:.4f} pA/√Hz, summed from the parts {summed:.4f} pA/√Hz"
    print(f"\n{said} "
          f"(TIA {tia['onoise'] * 1e9:.2f} nV/√Hz over {tia['zt'] / 1e3:.2f} kOhm, "
          f"VGA {vga['onoise'] / vga['gain'] * 1e9:.2f} nV/√Hz at its input, gain {vga['gain']:.3f})")
    assert agree(figure, summed), said
