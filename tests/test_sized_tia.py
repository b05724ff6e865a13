import math
import re
from pathlib import Path

import pytest
import yaml

from anthill_sizer import electrode, ngspice
from anthill_sizer import kit as kits
from anthill_sizer.views import netlist

SIZED = Path("designs/tia/sized.yaml")
NETLIST = Path("netlist/tia.spice")
DECK = Path("tests/cases/tia_tt_second_simulation.sp")
PENDING = Path("signoff/pending")
TOLERANCE = 0.25
# predicted row: the figure the deck writes
FIGURES = {"transimpedance": "zt_10k_kohm", "bandwidth": "bw_mhz", "input_noise": "in_100k_pa",
           "supply_ripple": "ripple_100k_db", "supply_current": "idd_ua"}


def magnitude(row: str, value: float) -> float:
    """dB figures compare as magnitudes, so 25% is about 2 dB."""
    return 10 ** (value / 20) if row == "supply_ripple" else value


def listed() -> set:
    return set(re.findall(r"^misses:sizer:tt:(\w+)\s", PENDING.read_text(), re.MULTILINE))


@pytest.fixture(scope="module")
def simulated() -> dict:
    sized = yaml.safe_load(SIZED.read_text())
    case = electrode.load(electrode.CASES)[sized_source()]
    models = kits.kit_folder("ihp-sg13g2") / kits.KITS["ihp-sg13g2"].models
    load = yaml.safe_load(Path(sized["spec"]).read_text())["load"].replace(" ", "")
    deck = DECK.read_text().format(models=models, netlist=NETLIST.resolve(), load=load, cp=case.cp_f,
                                   rl=case.rl_ohm, cl=case.cl_f)
    plots = ngspice.run(ngspice.Job("second-simulation", deck, vectors=tuple(FIGURES.values())))["out.raw"]
    return {name: float(values[0]) for name, values in plots[-1].items()}


def sized_source() -> str:
    sized = yaml.safe_load(SIZED.read_text())
    return yaml.safe_load(Path(sized["spec"]).read_text())["electrode"]["case"]


@pytest.mark.parametrize("row", FIGURES)
def test_prediction_within_a_quarter_of_the_schematic(simulated, row):
    predicted = yaml.safe_load(SIZED.read_text())["predicted"][row]["tt"]
    figure = simulated[FIGURES[row]]
    error = abs(magnitude(row, predicted) / magnitude(row, figure) - 1)
    if error > TOLERANCE and row in listed():
        pytest.xfail(f"misses:sizer:tt:{row} predicted {predicted:.4g}, simulated {figure:.4g}")
    assert error <= TOLERANCE, f"{row}: predicted {predicted:.4g}, simulated {figure:.4g} ({error:.0%} apart)"


def test_second_simulation_reads_the_deck_figures(simulated):
    assert set(simulated) >= set(FIGURES.values())
    assert all(math.isfinite(value) for value in simulated.values())


def test_quarter_tolerance_catches_a_factor_of_two():
    for row in FIGURES:
        value = -43.0 if row == "supply_ripple" else 40.0
        doubled = value + 20 * math.log10(2) if row == "supply_ripple" else 2 * value
        assert abs(magnitude(row, doubled) / magnitude(row, value) - 1) > TOLERANCE


def test_committed_netlist_builds_the_same_in_two_folders(tmp_path):
    built = []
    for folder in ("one", "two/deeper"):
        root = tmp_path / folder
        netlist.build(SIZED, root)
        built.append((root / "netlist" / "tia.spice").read_bytes())
    assert built[0] == built[1] == NETLIST.read_bytes()
