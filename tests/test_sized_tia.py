import math
import re
from pathlib import Path

import pytest
import yaml

import second_simulation
from anthill_sizer import spec
from anthill_sizer.sizing import tia

SIZED = Path("designs/tia/sized.yaml")
SPEC = Path("specs/tia.yaml")
NETLIST = Path("netlist/tia.spice")
DECK = Path("tests/cases/tia_second_simulation.sp")
PENDING = Path("signoff/pending")
CORNERS = ("tt", "ss", "ff")
TOLERANCE = second_simulation.TOLERANCE
# predicted row: the figure the deck writes
FIGURES = {"transimpedance": "zt_10k_kohm", "bandwidth": "bw_mhz", "input_noise": "in_100k_pa",
           "supply_ripple": "ripple_100k_db", "supply_current": "idd_ua"}


def listed() -> set:
    return set(re.findall(r"^misses:sizer:(\w+:\w+)\s", PENDING.read_text(), re.MULTILINE))


def simulate(corner: str) -> dict:
    specification = spec.load(SPEC)
    case = tia.load_sources(specification)[specification.electrode]
    values = second_simulation.deck_values(specification, corner, NETLIST, cp=case.cp_f, rl=case.rl_ohm, cl=case.cl_f)
    return second_simulation.run(DECK, values, f"second-simulation-{corner}", tuple(FIGURES.values()))


@pytest.fixture(scope="module")
def simulated() -> dict:
    return {corner: simulate(corner) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row", FIGURES)
def test_prediction_within_a_quarter_of_the_schematic(simulated, row, corner):
    predicted = yaml.safe_load(SIZED.read_text())["predicted"][row][corner]
    figure = simulated[corner][FIGURES[row]]
    error = second_simulation.within(predicted, figure, row == "supply_ripple")
    if error > TOLERANCE and f"{corner}:{row}" in listed():
        pytest.xfail(f"misses:sizer:{corner}:{row} predicted {predicted:.4g}, simulated {figure:.4g}")
    assert error <= TOLERANCE, f"{row} at {corner}: predicted {predicted:.4g}, simulated {figure:.4g} ({error:.0%})"


def test_second_simulation_reads_every_figure(simulated):
    for corner in CORNERS:
        assert set(simulated[corner]) >= set(FIGURES.values())
        assert all(math.isfinite(value) for value in simulated[corner].values())


def test_committed_netlist_builds_the_same_in_two_folders(tmp_path):
    assert second_simulation.builds_the_same_in_two_folders(SIZED, NETLIST, tmp_path)
