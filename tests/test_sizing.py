import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from anthill_sizer import cli, lookup, spec, tables
from anthill_sizer.sizing import devices, network, opamp, tia
from anthill_sizer.sizing.devices import DesignError, Mos

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
TABLES = ROOT / tables.ROOT
BIAS = dict(l_um=0.8, vgs=0.63, vds=0.55, vsb=0.13)


# network

def test_rc_low_pass_against_the_closed_form():
    r, c = 10e3, 1e-9
    circuit = network.Network()
    circuit.voltage_source("VIN", "IN", "VSS")
    circuit.resistor("IN", "OUT", r)
    circuit.capacitance("OUT", "VSS", c)
    frequencies = np.array([1e3, 1 / (2 * math.pi * r * c), 1e6])
    solved = circuit.solve(frequencies, drives={"VIN": 1.0})
    expected = 1 / (1 + 2j * math.pi * frequencies * r * c)
    np.testing.assert_allclose(solved.v("OUT"), expected, rtol=1e-12)
    assert abs(solved.v("OUT")[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_source_current_flows_from_p_through_the_source_to_n():
    circuit = network.Network()
    circuit.voltage_source("V1", "A", "VSS")
    circuit.resistor("A", "VSS", 1e3)
    solved = circuit.solve([1.0], drives={"V1": 2.0})
    # the source drives 2 mA out of A into the resistor, so 2 mA flows from n to p inside it
    assert solved.i("V1")[0] == pytest.approx(-2e-3, rel=1e-12)


def test_resistor_noise_across_a_capacitor():
    r, c, temp_c = 50e3, 2e-12, 27.0
    circuit = network.Network()
    circuit.resistor("OUT", "VSS", r, temp_c)
    circuit.capacitance("OUT", "VSS", c)
    frequencies = np.array([1e3, 1 / (2 * math.pi * r * c), 1e8])
    expected = 4 * network.BOLTZMANN * (temp_c + 273.15) * r / (1 + (2 * math.pi * frequencies * r * c) ** 2)
    np.testing.assert_allclose(circuit.output_noise(frequencies, "OUT"), expected, rtol=1e-9)


def test_noise_parts_sum_to_the_total():
    circuit = network.Network()
    circuit.resistor("IN", "VSS", 20e3, 27.0, "source")
    circuit.resistor("IN", "OUT", 100e3, 27.0, "feedback")
    circuit.resistor("OUT", "VSS", 5e3, 27.0, "load")
    circuit.capacitance("OUT", "VSS", 1e-12)
    circuit.transconductance("OUT", "VSS", "IN", "VSS", 1e-3)
    circuit.noise_current("OUT", "VSS", lambda f: 1e-24 * (1 + 1e4 / f), "load")
    frequencies = np.logspace(2, 8, 7)
    parts = circuit.noise_parts(frequencies, "OUT")
    assert set(parts) == {"source", "feedback", "load"}
    assert all(np.all(part > 0) for part in parts.values())
    np.testing.assert_allclose(sum(parts.values()), circuit.output_noise(frequencies, "OUT"), rtol=1e-12)


def test_loop_gain_equals_the_return_ratio():
    """A one-pole amplifier (gm into Ro and Co) driving a divider R1, R2 and a load RL, CL through the probe."""
    gm, ro, co = 2e-3, 200e3, 0.5e-12
    r1, r2, rl, cl = 90e3, 10e3, 50e3, 3e-12
    circuit = network.Network()
    circuit.transconductance("OUT", "VSS", "INN", "VSS", gm)
    circuit.resistor("OUT", "VSS", ro)
    circuit.capacitance("OUT", "VSS", co)
    circuit.voltage_source("VP", "FB", "OUT")
    circuit.resistor("FB", "INN", r1)
    circuit.resistor("INN", "VSS", r2)
    circuit.resistor("FB", "VSS", rl)
    circuit.capacitance("FB", "VSS", cl)
    frequencies = np.logspace(0, 10, 41)
    s = 2j * math.pi * frequencies
    load = 1 / (1 / ro + s * co + 1 / (r1 + r2) + 1 / rl + s * cl)
    expected = gm * load * r2 / (r1 + r2)
    found = network.loop_gain(circuit, frequencies, "VP", "FB")
    np.testing.assert_allclose(found, expected, rtol=1e-9)


def test_loop_gain_refuses_a_node_off_the_probe():
    circuit = network.Network()
    circuit.voltage_source("VP", "FB", "OUT")
    circuit.resistor("OUT", "VSS", 1e3)
    circuit.resistor("FB", "VSS", 1e3)
    with pytest.raises(network.NetworkError):
        network.loop_gain(circuit, [1.0], "VP", "OUT")


def two_pole_margin(a0: float, p1: float, p2: float) -> tuple:
    """Crossover (Hz) and phase margin (deg) of a0 / ((1 + s/p1)(1 + s/p2)), poles in rad/s."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))


def test_crossover_of_a_two_pole_loop():
    a0, p1, p2 = 1e4, 2 * math.pi * 100, 2 * math.pi * 1e6
    s = 2j * math.pi * tia.LOOP_HZ
    gain = a0 / ((1 + s / p1) * (1 + s / p2))
    frequency, phase = network.crossover(tia.LOOP_HZ, gain)
    expected_frequency, expected_margin = two_pole_margin(a0, p1, p2)
    assert 45 < expected_margin < 60
    # linear interpolation in log f over 20 points a decade keeps the phase within about 0.05 deg
    assert 180 + phase == pytest.approx(expected_margin, abs=0.1)
    assert frequency == pytest.approx(expected_frequency, rel=5e-3)


@pytest.mark.parametrize("a0", [0.5, 1.0])
def test_crossover_of_a_loop_that_never_reaches_one(a0):
    s = 2j * math.pi * tia.LOOP_HZ
    assert network.crossover(tia.LOOP_HZ, a0 / (1 + s / (2 * math.pi * 1e3))) == (None, None)


def test_falls_below_in_log_log():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    # between 8 at 10 kHz and 2 at 100 kHz the level 4 lies halfway in log, so at sqrt(1e4 * 1e5)
    assert network.falls_below(frequencies, np.array([10.0, 8.0, 2.0, 1.0]), 4.0) == pytest.approx(10**4.5, rel=1e-12)
    assert network.falls_below(frequencies, np.array([10.0, 4.0, 2.0, 1.0]), 4.0) == pytest.approx(1e4, rel=1e-12)


def test_falls_below_never():
    assert network.falls_below(np.array([1e3, 1e4, 1e5]), np.array([10.0, 8.0, 4.0]), 4.0) is None


def test_floating_node_raises():
    circuit = network.Network()
    circuit.voltage_source("VIN", "IN", "VSS")
    circuit.resistor("IN", "VSS", 1e3)
    circuit.resistor("A", "B", 1e3)
    with pytest.raises(network.NetworkError, match="floats"):
        circuit.solve([1e3], drives={"VIN": 1.0})


def test_floating_node_raises_in_noise():
    circuit = network.Network()
    circuit.resistor("OUT", "VSS", 1e3, 27.0)
    circuit.resistor("A", "B", 1e3, 27.0)
    with pytest.raises(network.NetworkError, match="floats"):
        circuit.output_noise([1e3], "OUT")


# devices

def test_root_finds_a_known_zero():
    found = devices.root(lambda x: x**3 - 2, 0.0, 2.0, 1e-10)
    assert found == pytest.approx(2 ** (1 / 3), abs=1e-10)
    found = devices.root(lambda x: math.exp(x) - 3, 3.0, -2.0, 1e-10)
    assert found == pytest.approx(math.log(3), abs=1e-10)


def test_root_without_a_sign_change_raises():
    with pytest.raises(DesignError, match="no sign change"):
        devices.root(lambda x: x * x + 1, -1.0, 1.0, 1e-9)


def test_root_out_of_steps_raises():
    with pytest.raises(DesignError, match="in 3 steps"):
        devices.root(lambda x: x**3 - 2, 0.0, 2.0, 1e-12, count=3)


# finger widths
def test_drawn_finger_widths_lie_on_the_table_grid():
    assert set(opamp.FINGER_WIDTHS_UM) <= set(tables.WIDTHS_UM)
    assert opamp.FINGER_WIDTHS_UM == tuple(sorted(opamp.FINGER_WIDTHS_UM))


@pytest.mark.parametrize("width, expected", [(0.3, (0.15, 2)), (0.4, (0.15, 3)), (0.8, (0.3, 3)), (1.0, (0.5, 2)),
                                             (11.0, (5.0, 2))])
def test_fingers_take_only_drawn_widths(width, expected):
    assert opamp.fingers(width) == expected


def test_fingers_past_the_count_raise():
    with pytest.raises(DesignError, match="more than"):
        opamp.fingers(5.0 * (opamp.FINGERS_MAX + 1))


AXIS_ENDS = [("vgs", devices.VGS_MAX), ("vds", devices.VDS_MAX), ("vsb", devices.VSB_MAX)]


@pytest.mark.parametrize("axis, top", AXIS_ENDS)
def test_bias_point_just_outside_raises(axis, top):
    inside = dict(vgs=0.6, vds=0.6, vsb=0.2)
    for value in (-1e-6, top + 1e-6):
        with pytest.raises(DesignError, match=axis):
            devices.bias_point(**dict(inside, **{axis: value}))


@pytest.mark.parametrize("axis, top", AXIS_ENDS)
def test_bias_point_just_inside_passes(axis, top):
    inside = dict(vgs=0.6, vds=0.6, vsb=0.2)
    for value in (0.0, 1e-6, top - 1e-6, top):
        assert devices.bias_point(**dict(inside, **{axis: value}))[axis] == value


# built tables

@pytest.fixture(scope="module")
def opened():
    found = {}
    for device in tables.DEVICES:
        path = tables.path_of(TABLES, KIT, device, "tt")
        if not path.is_file():
            pytest.fail(f"{path} is missing: run the builds first (anthill-sizer tables)")
        found[device] = lookup.open_table(KIT, device, "tt", TABLES)
    return found


def transistor(device: str, ng: int = 2, m: int = 1) -> Mos:
    return Mos("M1", device, "test device", "D", "G", "S", "B", finger_w_um=2.0, l_um=1.0, ng=ng, m=m)


@pytest.mark.built
@pytest.mark.parametrize("device, target", [("nmos", 10e-6), ("pmos", 4e-6)])
@pytest.mark.parametrize("vds", [None, 0.6])
def test_vgs_for_meets_its_target(opened, device, target, vds):
    table, mos = opened[device], transistor(device)
    vgs = devices.vgs_for(table, mos, target, vds, 0.0)
    drain = vgs if vds is None else vds
    reached = table.scaled("id", mos.w_um, mos.ng, mos.m, l_um=mos.l_um, vgs=vgs, vds=drain, vsb=0.0)
    assert reached == pytest.approx(target, rel=1e-6)


@pytest.mark.built
@pytest.mark.parametrize("device", tables.DEVICES)
def test_vgs_for_beyond_reach_raises(opened, device):
    table, mos = opened[device], transistor(device)
    most = devices.current(table, mos, devices.VGS_MAX, 0.6)
    with pytest.raises(DesignError, match="out of reach"):
        devices.vgs_for(table, mos, most * 1.001, 0.6)


@pytest.mark.built
@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("ng, m", [(1, 1), (4, 2)])
def test_scaled_many_equals_scaled(opened, device, ng, m):
    table = opened[device]
    many = table.scaled_many(tables.STORED, 2.0 * ng, ng, m, **BIAS)
    assert set(many) == set(tables.STORED)
    for name in tables.STORED:
        assert many[name] == pytest.approx(table.scaled(name, 2.0 * ng, ng, m, **BIAS), rel=1e-12, abs=0), name


@pytest.mark.built
def test_size_refuses_a_noise_limit_out_of_reach(tmp_path, capsys):
    for device in tables.DEVICES:
        for corner in tables.CORNERS:
            if not tables.path_of(TABLES, KIT, device, corner).is_file():
                pytest.fail(f"{device} {corner} table is missing: run the builds first (anthill-sizer tables)")
    data = yaml.safe_load((ROOT / "specs/tia.yaml").read_text())
    data["electrode"]["cases"] = str(ROOT / data["electrode"]["cases"])
    data["rows"]["input_noise"]["max"] = "0.4 pA/rtHz"
    data["design"]["candidates"] = 30
    path = tmp_path / "tia.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    output = tmp_path / "sized.yaml"

    assert cli.main(["--tables", str(TABLES), "size", str(path), "-o", str(output)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1, error
    named = re.search(r": rows\.(\w+): ", error)
    assert named and named.group(1) in spec.load(path).rows, error
    assert str(path) in error and "cannot be met: Rf's own thermal noise" in error, error
    assert not output.exists()
