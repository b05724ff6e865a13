import math
from pathlib import Path

import numpy as np
import pytest

from anthill_sizer import electrode, ngspice

CASES_FILE = Path(__file__).resolve().parent / "cases" / "electrodes.yaml"
CASES = electrode.load(CASES_FILE)
TITLES = ("CMOS Lab-on-a-Chip Devices for Individual Cell Biology",
          "Integrated Electronics for Molecular Biosensing")

GOOD = """cases:
  - name: E1
    CP: "100 pF"
    RL: "50 kOhm"
    CL: "2 pF"
    reason: a test case.
"""


@pytest.fixture(scope="module")
def simulations():
    """One ngspice .ac run a case, shared by every test here."""
    return {name: electrode.simulate(case) for name, case in CASES.items()}


def test_three_cases_as_in_the_table():
    values = {name: (case.cp_f, case.rl_ohm, case.cl_f) for name, case in CASES.items()}
    assert values == {"E1": (100e-12, 50e3, 2e-12), "E2": (3.36e-12, 1.83e6, 0.1e-12),
                      "E3": (11.7e-15, 240e6, 2.2e-15)}


def test_every_reason_cites_a_document():
    for case in CASES.values():
        assert any(title in case.reason for title in TITLES), case.name
        assert "section" in case.reason, case.name


@pytest.mark.parametrize("name", ["E1", "E2", "E3"])
def test_derived_model_holds_to_ngspice(name, simulations):
    magnitude, phase = electrode.compare(CASES[name], simulations[name])
    assert magnitude <= 1e-3, f"{name}: magnitude off by {magnitude:.3%}"
    assert phase <= 0.1, f"{name}: phase off by {phase:.3f} deg"
    assert electrode.within_tolerance((magnitude, phase))


def test_sweep_is_10_points_a_decade_from_10_hz_to_100_mhz(simulations):
    frequencies = simulations["E1"][0]
    assert len(frequencies) == 71
    assert frequencies[0] == pytest.approx(10.0, rel=1e-12)
    assert frequencies[-1] == pytest.approx(100e6, rel=1e-9)
    assert np.allclose(frequencies[1:] / frequencies[:-1], 10 ** 0.1, rtol=1e-9)


@pytest.mark.parametrize("name, pole_hz, pole_step, zero_hz, zero_step", [
    ("E1", 31.2e3, 0.1e3, 1.59e6, 0.01e6),
    ("E2", 25.1e3, 0.1e3, 870e3, 1e3),
    ("E3", 47.7e3, 0.1e3, 301e3, 1e3),
])
def test_zeros_and_pole_as_in_the_table(name, pole_hz, pole_step, zero_hz, zero_step):
    zeros, poles = electrode.zeros_and_poles(CASES[name])
    assert len(zeros) == 2 and len(poles) == 1
    assert zeros[0] == 0
    assert abs(abs(zeros[1]) / (2 * math.pi) - zero_hz) <= zero_step / 2
    assert abs(abs(poles[0]) / (2 * math.pi) - pole_hz) <= pole_step / 2


def test_e1_roots_in_closed_form():
    case = CASES["E1"]
    zeros, poles = electrode.zeros_and_poles(case)
    assert zeros[1] == pytest.approx(-1 / (case.rl_ohm * case.cl_f), rel=1e-12)
    assert poles[0] == pytest.approx(-1 / (case.rl_ohm * (case.cl_f + case.cp_f)), rel=1e-12)


def test_e1_curve_in_closed_form():
    case = CASES["E1"]
    frequencies = electrode.sweep()
    s = 2j * np.pi * frequencies
    closed = s * case.cp_f * (1 + s * case.rl_ohm * case.cl_f) / (1 + s * case.rl_ohm * (case.cl_f + case.cp_f))
    assert np.allclose(electrode.evaluate(case, frequencies), closed, rtol=1e-9, atol=0)


def zero_pole_curve(case, zero: float, frequencies) -> np.ndarray:
    """s CP (1 - s/zero) / (1 - s/pole), with the derived pole."""
    pole = electrode.zeros_and_poles(case)[1][0]
    s = 2j * np.pi * frequencies
    return s * case.cp_f * (1 - s / zero) / (1 - s / pole)


@pytest.mark.parametrize("name", ["E1", "E2", "E3"])
def test_zero_as_printed_in_the_source_misses_ngspice(name, simulations):
    case = CASES[name]
    frequencies, simulated = simulations[name]
    derived = electrode.worst_errors(zero_pole_curve(case, -1 / (case.rl_ohm * case.cl_f), frequencies), simulated)
    printed = electrode.worst_errors(zero_pole_curve(case, -case.rl_ohm * case.cl_f, frequencies), simulated)
    assert electrode.within_tolerance(derived)
    assert not electrode.within_tolerance(printed)
    assert printed[0] > 100 * electrode.MAGNITUDE_TOLERANCE


@pytest.mark.parametrize("factor, agrees", [
    (1.0009, True), (1.0011, False), (1 / 1.0009, True), (1 / 1.0011, False),
])
def test_magnitude_tolerance_edge(factor, agrees, simulations):
    reference = simulations["E1"][1]
    errors = electrode.worst_errors(reference * factor, reference)
    assert electrode.within_tolerance(errors) is agrees


@pytest.mark.parametrize("degrees, agrees", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_phase_tolerance_edge(degrees, agrees, simulations):
    reference = simulations["E1"][1]
    errors = electrode.worst_errors(reference * np.exp(1j * np.radians(degrees)), reference)
    assert electrode.within_tolerance(errors) is agrees


@pytest.mark.parametrize("where", [0, -1])
def test_worst_magnitude_in_either_order(where):
    reference = np.ones(5, dtype=complex)
    curve = np.ones(5, dtype=complex)
    curve[where] = 1.002
    curve[-1 - where] = 1.0005
    assert electrode.worst_errors(curve, reference)[0] == pytest.approx(0.002)


@pytest.mark.parametrize("where", [0, -1])
def test_worst_phase_in_either_order(where):
    reference = np.ones(5, dtype=complex)
    curve = np.ones(5, dtype=complex)
    curve[where] = np.exp(1j * np.radians(-0.3))
    curve[-1 - where] = np.exp(1j * np.radians(0.05))
    assert electrode.worst_errors(curve, reference)[1] == pytest.approx(0.3)


@pytest.mark.parametrize("curve, reference", [
    ([1, np.nan, 1], [1, 1, 1]),
    ([1, 1, 1], [1, 0, 1]),
    ([1, 1], [1, 1, 1]),
    ([], []),
])
def test_garbled_curves_raise(curve, reference):
    with pytest.raises(electrode.ElectrodeError):
        electrode.worst_errors(np.array(curve, dtype=complex), np.array(reference, dtype=complex))


def test_short_sweep_raises(simulations):
    frequencies, simulated = simulations["E1"]
    with pytest.raises(ngspice.SpiceError, match="70 points, expected 71"):
        electrode.compare(CASES["E1"], (frequencies[:-1], simulated[:-1]))


def test_deck_drives_the_network_with_1_v_ac():
    deck = electrode.ac_deck(CASES["E1"]).splitlines()
    assert deck[0] == "electrode E1"
    assert "vstimulus in 0 dc 0 ac 1" in deck
    assert {"cp in middle 1e-10", "rl middle 0 50000", "cl middle 0 2e-12"} <= set(deck)
    assert "set filetype=binary" in deck
    assert "ac dec 10 10 100000000" in deck


def test_report_four_lines_a_case(simulations):
    lines = electrode.report(CASES, simulations)
    assert len(lines) == 4 * len(CASES)
    e1 = [line for line in lines if line.startswith("E1 ")]
    assert e1[0] == "E1 Y(s) = (1e-17 s^2 + 1e-10 s) / (5.1e-06 s + 1) S"
    assert "(1.59 MHz)" in e1[1] and "(0 Hz)" in e1[1]
    assert "(31.2 kHz)" in e1[2]
    assert "within 0.1% and 0.1 deg" in e1[3]


@pytest.mark.parametrize("old, new, key, expected", [
    ('CP: "100 pF"', 'CP: "100 pf"', "CP", "a number with the unit F"),
    ('RL: "50 kOhm"', 'RL: "50 kF"', "RL", "a number with the unit Ohm"),
    ('CP: "100 pF"', "CP: 1.0e-10", "CP", "a number with the unit F"),
    ('CL: "2 pF"', 'CL: "0 pF"', "CL", "a positive value"),
    ('RL: "50 kOhm"', 'RL: "-50 kOhm"', "RL", "a positive value"),
    ('    CL: "2 pF"\n', "", "CL", "is missing"),
    ("    reason: a test case.\n", "", "reason", "is missing"),
    ("reason: a test case.", 'reason: ""', "reason", "a sentence"),
    ('CL: "2 pF"', 'Cl: "2 pF"', "Cl", "unknown key"),
    ("name: E1", "name: E 1", "name", "letters, digits"),
])
def test_bad_case_names_file_and_key(tmp_path, old, new, key, expected):
    path = tmp_path / "electrodes.yaml"
    assert old in GOOD
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(electrode.ElectrodeError) as raised:
        electrode.load(path)
    message = str(raised.value)
    assert "\n" not in message
    assert str(path) in message and f"'{key}'" in message and expected in message


def test_good_case_loads(tmp_path):
    path = tmp_path / "electrodes.yaml"
    path.write_text(GOOD)
    assert electrode.load(path)["E1"].cp_f == 100e-12


def test_case_given_twice(tmp_path):
    path = tmp_path / "electrodes.yaml"
    path.write_text(GOOD + GOOD.removeprefix("cases:\n"))
    with pytest.raises(electrode.ElectrodeError, match="'name': E1 is given twice"):
        electrode.load(path)


@pytest.mark.parametrize("text, expected", [
    ("cases: [\n", "not YAML"),
    ("electrodes: []\n", "key 'cases': expected a list"),
    ("cases: []\n", "key 'cases': expected a list"),
    ("cases:\n  - E1\n", "cases[0]: expected a mapping"),
])
def test_garbled_file(tmp_path, text, expected):
    path = tmp_path / "electrodes.yaml"
    path.write_text(text)
    with pytest.raises(electrode.ElectrodeError) as raised:
        electrode.load(path)
    assert str(raised.value).startswith(f"{path}: ") and expected in str(raised.value)
    assert "\n" not in str(raised.value)


def test_missing_file(tmp_path):
    path = tmp_path / "nothing.yaml"
    with pytest.raises(electrode.ElectrodeError, match="no such file") as raised:
        electrode.load(path)
    assert str(path) in str(raised.value)
