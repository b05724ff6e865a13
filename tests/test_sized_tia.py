import math
import re
from pathlib import Path

import pytest
import yaml

from anthill_sizer import ngspice, spec
from anthill_sizer import kit as kits
from anthill_sizer.sizing import tia
from anthill_sizer.views import netlist

SIZED = Path("designs/tia/sized.yaml")
SPEC = Path("specs/tia.yaml")
NETLIST = Path("netlist/tia.spice")
DECK = Path("tests/cases/tia_second_simulation.sp")
PENDING = Path("signoff/pending")
CORNERS = ("tt", "ss", "ff")
TOLERANCE = 0.25
# predicted row: the figure the deck writes
FIGURES = {"transimpedance": "zt_10k_kohm", "bandwidth": "bw_mhz", "input_noise": "in_100k_pa",
           "supply_ripple": "ripple_100k_db", "supply_current": "idd_ua"}


def magnitude(row: str, value: float) -> float:
    """dB figures compare as magnitudes, so 25% is about 2 dB."""
    return 10 ** (value / 20) if row == "supply_ripple" else value


def listed() -> set:
    return set(re.findall(r"^misses:sizer:(\w+:\w+)\s", PENDING.read_text(), re.MULTILINE))


def simulate(corner: str) -> dict:
    specification = spec.load(SPEC)
    case = tia.load_sources(specification)[specification.electrode]
    chosen = specification.corners[corner]
    supply = specification.rows["supply_current"].vdd
    models = kits.kit_folder(specification.kit) / kits.KITS[specification.kit].models
    deck = DECK.read_text().format(
        models=models, netlist=NETLIST.resolve(), process=chosen.process, res=chosen.res, cap=chosen.cap,
        temp=chosen.temp, vdd=chosen.vdd, vref=chosen.vdd * specification.vref_ratio, load=specification.load_f,
        cp=case.cp_f, rl=case.rl_ohm, cl=case.cl_f, supply_vdd=supply, supply_vref=supply * specification.vref_ratio)
    plots = ngspice.run(ngspice.Job(f"second-simulation-{corner}", deck, vectors=tuple(FIGURES.values())))
    return {name: float(values[0]) for name, values in plots["out.raw"][-1].items()}


@pytest.fixture(scope="module")
def simulated() -> dict:
    return {corner: simulate(corner) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row", FIGURES)
def test_prediction_within_a_quarter_of_the_schematic(simulated, row, corner):
    predicted = yaml.safe_load(SIZED.read_text())["predicted"][row][corner]
    figure = simulated[corner][FIGURES[row]]
    error = abs(magnitude(row, predicted) / magnitude(row, figure) - 1)
    if error > TOLERANCE and f"{corner}:{row}" in listed():
        pytest.xfail(f"misses:sizer:{corner}:{row} predicted {predicted:.4g}, simulated {figure:.4g}")
    assert error <= TOLERANCE, f"{row} at {corner}: predicted {predicted:.4g}, simulated {figure:.4g} ({error:.0%})"


def test_second_simulation_reads_every_figure(simulated):
    for corner in CORNERS:
        assert set(simulated[corner]) >= set(FIGURES.values())
        assert all(math.isfinite(value) for value in simulated[corner].values())


def test_quarter_tolerance_catches_a_factor_of_two():
    for row in FIGURES:
        value = -43.0 if row == "supply_ripple" else 40.0
        for factor in (2.0, 0.5):
            changed = value + 20 * math.log10(factor) if row == "supply_ripple" else factor * value
            assert abs(magnitude(row, changed) / magnitude(row, value) - 1) > TOLERANCE


def test_committed_netlist_builds_the_same_in_two_folders(tmp_path):
    built = []
    for folder in ("one", "two/deeper"):
        root = tmp_path / folder
        netlist.build(SIZED, root)
        built.append((root / "netlist" / "tia.spice").read_bytes())
    assert built[0] == built[1] == NETLIST.read_bytes()
