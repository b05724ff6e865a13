import math
from pathlib import Path

import pytest
import yaml

from anthill_sizer import cli, ngspice, spec
from anthill_sizer import kit as kits
from anthill_sizer.views import netlist

SIZED = Path("designs/vga/sized.yaml")
SPEC = Path("specs/vga.yaml")
NETLIST = Path("netlist/vga.spice")
DECK = Path("tests/cases/vga_second_simulation.sp")
CORNERS = ("tt", "ss", "ff")
TOLERANCE = 0.25
# predicted row: the figure the deck writes
FIGURES = {"gain_0db": "g0", "gain_6db": "g1", "gain_12db": "g2", "gain_18db": "g3", "bandwidth_18db": "bw3_mhz",
           "supply_current": "idd_ua"}
# dB figures compare as magnitudes, so 25% is about 2 dB
DECIBELS = ("gain_0db", "gain_6db", "gain_12db", "gain_18db")


def magnitude(row: str, value: float) -> float:
    return 10 ** (value / 20) if row in DECIBELS else value


def simulate(corner: str) -> dict:
    specification = spec.load(SPEC)
    chosen = specification.corners[corner]
    supply = specification.rows["supply_current"].vdd
    models = kits.kit_folder(specification.kit) / kits.KITS[specification.kit].models
    deck = DECK.read_text().format(
        models=models, netlist=NETLIST.resolve(), process=chosen.process, res=chosen.res, cap=chosen.cap,
        temp=chosen.temp, vdd=chosen.vdd, vref=chosen.vdd * specification.vref_ratio, load=specification.load_f,
        supply_vdd=supply, supply_vref=supply * specification.vref_ratio)
    vectors = ("g0_db", "g1_db", "g2_db", "g3_db", "bw3_mhz", "idd_ua")
    plots = ngspice.run(ngspice.Job(f"vga-second-simulation-{corner}", deck, vectors=vectors))
    found = {name: float(values[0]) for name, values in plots["out.raw"][-1].items()}
    return {key.removesuffix("_db") if key.endswith("_db") else key: value for key, value in found.items()}


@pytest.fixture(scope="module")
def simulated() -> dict:
    return {corner: simulate(corner) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row", FIGURES)
def test_prediction_within_a_quarter_of_the_schematic(simulated, row, corner):
    predicted = yaml.safe_load(SIZED.read_text())["predicted"][row][corner]
    figure = simulated[corner][FIGURES[row]]
    error = abs(magnitude(row, predicted) / magnitude(row, figure) - 1)
    assert error <= TOLERANCE, f"{row} at {corner}: predicted {predicted:.4g}, simulated {figure:.4g} ({error:.0%})"


def test_second_simulation_reads_every_figure(simulated):
    for corner in CORNERS:
        assert set(simulated[corner]) >= set(FIGURES.values())
        assert all(math.isfinite(value) for value in simulated[corner].values())


def test_quarter_tolerance_catches_a_factor_of_two():
    for row in FIGURES:
        value = 12.0 if row in DECIBELS else 40.0
        for factor in (2.0, 0.5):
            changed = value + 20 * math.log10(factor) if row in DECIBELS else factor * value
            assert abs(magnitude(row, changed) / magnitude(row, value) - 1) > TOLERANCE


def test_committed_netlist_builds_the_same_in_two_folders(tmp_path):
    built = []
    for folder in ("one", "two/deeper"):
        root = tmp_path / folder
        netlist.build(SIZED, root)
        built.append((root / "netlist" / "vga.spice").read_bytes())
    assert built[0] == built[1] == NETLIST.read_bytes()


def bad_spec(tmp_path, change) -> Path:
    data = yaml.safe_load(SPEC.read_text())
    change(data)
    path = tmp_path / "vga.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda data: data["design"].pop("ladder_resistor"), ["design.ladder_resistor", "missing"]),
    (lambda data: data["design"].update(ladder_resistor="-5 kOhm"), ["design.ladder_resistor"]),
    (lambda data: data.update(electrode={"case": "E1"}), ["electrode", "no electrode for block vga"]),
    (lambda data: data.update(block="mixer"), ["block", "mixer"]),
    (lambda data: (data["rows"].pop("bandwidth_18db"), data["design"]["margins"].pop("bandwidth_18db")),
     ["rows.bandwidth_18db"]),
    (lambda data: data["rows"]["gain_0db"].update(max="-0.5 dB"), ["rows.gain_0db.max"]),
])
def test_bad_specification_stops_with_exit_2(tmp_path, capsys, change, words):
    path = bad_spec(tmp_path, change)
    assert cli.main(["size", str(path), "-o", str(tmp_path / "sized.yaml")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1, error
    for word in words:
        assert word in error, f"{word!r} not in {error!r}"
    assert not (tmp_path / "sized.yaml").exists()
