import math
from pathlib import Path

import pytest
import yaml

import second_simulation
from anthill_sizer import cli, spec

SIZED = Path("designs/vga/sized.yaml")
SPEC = Path("specs/vga.yaml")
TIA_SPEC = Path("specs/tia.yaml")
NETLIST = Path("netlist/vga.spice")
DECK = Path("tests/cases/vga_second_simulation.sp")
CORNERS = ("tt", "ss", "ff")
TOLERANCE = second_simulation.TOLERANCE
# predicted row: the figure the deck writes
FIGURES = {"gain_0db": "g0", "gain_6db": "g1", "gain_12db": "g2", "gain_18db": "g3", "bandwidth_18db": "bw3_mhz",
           "supply_current": "idd_ua"}
DECIBELS = ("gain_0db", "gain_6db", "gain_12db", "gain_18db")


def simulate(corner: str) -> dict:
    values = second_simulation.deck_values(spec.load(SPEC), corner, NETLIST)
    vectors = ("g0_db", "g1_db", "g2_db", "g3_db", "bw3_mhz", "idd_ua")
    found = second_simulation.run(DECK, values, f"vga-second-simulation-{corner}", vectors)
    return {key.removesuffix("_db") if key.endswith("_db") else key: value for key, value in found.items()}


@pytest.fixture(scope="module")
def simulated() -> dict:
    return {corner: simulate(corner) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row", FIGURES)
def test_prediction_within_a_quarter_of_the_schematic(simulated, row, corner):
    predicted = yaml.safe_load(SIZED.read_text())["predicted"][row][corner]
    figure = simulated[corner][FIGURES[row]]
    error = second_simulation.within(predicted, figure, row in DECIBELS)
    assert error <= TOLERANCE, f"{row} at {corner}: predicted {predicted:.4g}, simulated {figure:.4g} ({error:.0%})"


def test_second_simulation_reads_every_figure(simulated):
    for corner in CORNERS:
        assert set(simulated[corner]) >= set(FIGURES.values())
        assert all(math.isfinite(value) for value in simulated[corner].values())


def test_committed_netlist_builds_the_same_in_two_folders(tmp_path):
    assert second_simulation.builds_the_same_in_two_folders(SIZED, NETLIST, tmp_path)


def bad_spec(tmp_path, change) -> Path:
    data = yaml.safe_load(SPEC.read_text())
    change(data)
    path = tmp_path / "vga.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def tia_with_swing(data):
    data.clear()
    data.update(yaml.safe_load(TIA_SPEC.read_text()))
    data["design"]["swing"] = "0.4 V"


@pytest.mark.parametrize("change, words", [
    (lambda data: data["design"].pop("ladder_resistor"), ["design.ladder_resistor", "missing"]),
    (lambda data: data["design"].update(ladder_resistor="-5 kOhm"), ["design.ladder_resistor"]),
    (lambda data: data.update(electrode={"case": "E1"}), ["electrode", "no electrode for block vga"]),
    (lambda data: data.update(block="mixer"), ["block", "mixer"]),
    (lambda data: (data["rows"].pop("bandwidth_18db"), data["design"]["margins"].pop("bandwidth_18db")),
     ["rows.bandwidth_18db"]),
    (lambda data: data["rows"]["gain_0db"].update(max="-0.5 dB"), ["rows.gain_0db.max"]),
    # 0.5 of the ss corner's 1.08 V leaves 0.54 V to either rail
    (lambda data: data["design"].update(swing="0.541 V"), ["design.swing", "inside the rails"]),
    (lambda data: data["design"].update(swing="0.4"), ["design.swing", "unit V"]),
    (lambda data: data["design"].update(swing="-0.4 V"), ["design.swing", "above zero"]),
    (tia_with_swing, ["design.swing", "known key"]),
])
def test_bad_specification_stops_with_exit_2(tmp_path, capsys, change, words):
    path = bad_spec(tmp_path, change)
    assert cli.main(["size", str(path), "-o", str(tmp_path / "sized.yaml")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1, error
    for word in words:
        assert word in error, f"{word!r} not in {error!r}"
    assert not (tmp_path / "sized.yaml").exists()


def test_swing_just_inside_the_rails_is_accepted(tmp_path):
    path = bad_spec(tmp_path, lambda data: data["design"].update(swing="0.539 V"))
    assert spec.load(path).swing_v == pytest.approx(0.539)
