import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from anthill_sizer import passives, tables
from anthill_sizer import spec as spec_module
from anthill_sizer.sizing import folded, network, tia, vga

SPEC = Path("specs/vga.yaml")
SIZED = Path("designs/vga/sized.yaml")
MARGIN_DEG = vga.GAIN_MARGIN_PHASE_DEG


def loop(magnitude, phase_deg) -> np.ndarray:
    return np.asarray(magnitude, dtype=float) * np.exp(1j * np.radians(phase_deg))


def test_gain_margin_of_three_equal_poles_at_minus_180():
    # 4/(1 + jf/p)^3 reaches -180 deg at p*sqrt(3), where |T| is 4/8
    pole = 1e6
    frequencies = np.logspace(4, 8, 40001)
    gain = 4.0 / (1 + 1j * frequencies / pole) ** 3
    crossing = pole * math.sqrt(4 ** (2 / 3) - 1)
    found = network.gain_margin(frequencies, gain, crossing, 0.0)
    assert found == pytest.approx(20 * math.log10(2), abs=0.01)


def test_gain_margin_infinite_when_the_phase_stays_above_the_margin():
    frequencies = np.logspace(0, 10, 101)
    gain = 1e3 / (1 + 1j * frequencies / 1e3)
    assert network.gain_margin(frequencies, gain, 1e6, MARGIN_DEG) == math.inf


def test_gain_margin_negative_when_the_gain_rises_through_unity_again():
    # a resonance at 10 MHz with Q 50 lifts |T| to about 5 a decade above the crossover
    frequencies = np.logspace(0, 10, 10001)
    s = 1j * frequencies
    resonance = 1e7
    gain = 1e3 / (1 + s / 1e3) * resonance ** 2 / (s ** 2 + s * resonance / 50 + resonance ** 2)
    assert network.gain_margin(frequencies, gain, 1e6, MARGIN_DEG) < 0


@pytest.mark.parametrize("peaks", [(0.5, 0.25), (0.25, 0.5)])
def test_gain_margin_reports_the_larger_late_peak(peaks):
    frequencies = np.array([1e5, 1e6, 1e7, 2e7, 3e7, 4e7, 5e7])
    magnitude = [10, 1, 0.1, peaks[0], 0.1, peaks[1], 0.1]
    phase = [-90, -90, -170, -170, -170, -170, -170]
    found = network.gain_margin(frequencies, loop(magnitude, phase), 1e6, MARGIN_DEG)
    assert found == pytest.approx(-20 * math.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("offset, expected", [(-0.01, -20 * math.log10(0.5)), (0.01, math.inf)])
def test_gain_margin_at_the_edge_of_the_phase_margin(offset, expected):
    frequencies = np.array([1e5, 1e6, 1e7])
    phase = [-90, -90, -180 + MARGIN_DEG + offset]
    found = network.gain_margin(frequencies, loop([10, 1, 0.5], phase), 1e6, MARGIN_DEG)
    assert found == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("frequencies, gain", [
    pytest.param(np.logspace(5, 8, 5), loop([10, 1, 0.5, 0.2], [-90, -90, -170, -170]), id="five_and_four"),
    pytest.param(np.array([1e7]), loop([10, 1, 0.5, 0.2], [-90, -90, -170, -170]), id="one_and_four"),
    pytest.param(np.array([]), np.array([], dtype=complex), id="empty"),
])
def test_gain_margin_refuses_garbled_arrays(frequencies, gain):
    with pytest.raises(ValueError):
        network.gain_margin(frequencies, gain, 1e6, MARGIN_DEG)


@pytest.fixture(scope="module")
def shipped():
    """The parts of designs/vga/sized.yaml built as vga.size builds its chosen candidate."""
    spec = spec_module.load(SPEC)
    search = yaml.safe_load(SIZED.read_text())["search"]
    chosen = search["choice"]
    corners = tia.corners_of(spec, tables.ROOT)
    table = passives.load(spec.kit, tables.ROOT)
    first = corners[spec.size_at[0]]

    # gm1 is written rounded, so take the GBW factor that gives it
    cc_f = round(chosen["cc_pf"] * 1e-12, 15)
    need = vga.gbw_need(spec)
    factor = min(vga.GBW_FACTOR, key=lambda each: abs(2 * math.pi * need * cc_f * each - chosen["gm1_us"] * 1e-6))
    gm1 = 2 * math.pi * need * cc_f * factor
    free = {key: value for key, value in chosen.items()
            if key not in ("cc_pf", "gm1_us", "rz_gm15", "ladder_kohm", "lead_pf")}
    choice = folded.Folded(cc_f=cc_f, lead_f=round(chosen["lead_pf"] * 1e-12, 15), **free)
    vref = spec.vref_ratio * first.vdd
    parts, currents = vga.build(choice, gm1, first, table, vref, spec.ladder_ohm / len(vga.LADDER),
                                vga.ladder_current(spec))
    design = vga.Design(choice, gm1, parts, currents, chosen["rz_gm15"])
    vga.compensate(design, spec, table, vga.corner_state(design, spec, first, table, spec.size_at[0], {}))
    return spec, design, corners, table


def short_at(shipped, corner: str, swing: float) -> list:
    spec, design, corners, table = shipped
    found = corners[corner]
    values = tia.passive_values(design, table, found.passives)
    swung = dataclasses.replace(spec, swing_v=swing)
    return vga.operating_point(design.parts, found, found.vdd, spec.vref_ratio * found.vdd, values, swung)["short"]


@pytest.mark.built
def test_built_parts_are_the_shipped_devices(shipped):
    devices = {entry["name"]: entry for cell in yaml.safe_load(SIZED.read_text())["cells"] for entry in cell["devices"]}
    parts = shipped[1].parts
    assert {name: tia.device_entry(part) for name, part in parts.items()} == {name: devices[name] for name in parts}
    assert set(devices) == set(parts)


@pytest.mark.built
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_shipped_design_holds_the_spec_swing(shipped, corner):
    assert short_at(shipped, corner, shipped[0].swing_v) == []


@pytest.mark.built
def test_swing_limit_at_ss_is_sharp_and_names_the_device(shipped):
    low, high = shipped[0].swing_v, 0.53
    assert short_at(shipped, "ss", low) == [] and short_at(shipped, "ss", high)
    while high - low > 1e-3:
        middle = (low + high) / 2
        if short_at(shipped, "ss", middle):
            high = middle
        else:
            low = middle

    assert short_at(shipped, "ss", high - 0.002) == []
    said = short_at(shipped, "ss", high + 0.002)
    assert said
    device = said[0].split(", ")[-1].split()[0]
    assert device in shipped[1].parts, said[0]


def test_relative_slack_of_a_loop_gain_and_of_a_row():
    spec = spec_module.load(SPEC)
    assert vga.relative_slack(spec, "loop_gain_code0_top", 300.0) == pytest.approx(
        (300.0 - vga.END_LOOP_GAIN) / vga.END_LOOP_GAIN)
    # phase_margin_code0 is at least 55 deg with 5 deg of margin
    assert vga.relative_slack(spec, "phase_margin_code0", 70.0) == pytest.approx((70.0 - 55.0 - 5.0) / 55.0)


@pytest.mark.parametrize("state", ["rest", "top", "bottom"])
@pytest.mark.parametrize("offset, short", [(-1e-6, True), (1e-6, False)])
def test_short_end_gains_at_the_limit(state, offset, short):
    values = {f"t_c0_{each}": 1e3 for each in ("rest",) + vga.ENDS}
    values[f"t_c0_{state}"] = vga.END_LOOP_GAIN + offset
    expected = [(f"loop_gain_code0_{state}", values[f"t_c0_{state}"])] if short else []
    assert vga.short_end_gains(values) == expected


@pytest.mark.parametrize("gains", [(150.0, 190.0), (190.0, 150.0)])
def test_short_end_gains_names_both_ends_in_either_order(gains):
    values = {"t_c0_rest": 1e3, "t_c0_top": gains[0], "t_c0_bottom": gains[1]}
    assert vga.short_end_gains(values) == [("loop_gain_code0_top", gains[0]), ("loop_gain_code0_bottom", gains[1])]


def test_short_end_gains_refuses_a_missing_state():
    with pytest.raises(KeyError):
        vga.short_end_gains({"t_c0_rest": 1e3, "t_c0_top": 1e3})


def test_binding_rows_are_the_locked_and_own_binding_rows_and_the_loop_gains():
    spec = spec_module.load(SPEC)
    assert vga.binding(spec, "input_noise_code1") and vga.binding(spec, "gain_margin_code0_top")
    assert vga.binding(spec, "loop_gain_code0_bottom")
    assert not vga.binding(spec, "supply_current") and not vga.binding(spec, "bandwidth_18db")
