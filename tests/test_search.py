import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from anthill_sizer import spec as specs
from anthill_sizer.sizing import tia

SPEC = Path("specs/tia.yaml")
E1 = SimpleNamespace(cp_f=100e-12, rl_ohm=50e3, cl_f=2e-12)
E2 = SimpleNamespace(cp_f=3.36e-12, rl_ohm=1.83e6, cl_f=0.1e-12)
E3 = SimpleNamespace(cp_f=11.7e-15, rl_ohm=240e6, cl_f=2.2e-15)


@pytest.fixture(scope="module")
def loaded():
    return specs.load(SPEC)


def test_lack_is_the_same_whichever_case_is_the_source(loaded):
    sources = {"E1": E1, "E2": E2, "E3": E3}
    shipped = tia.lacking_farad(loaded, sources, 0.4e-12)
    swapped = specs.Spec(**{**loaded.__dict__, "electrode": "E3", "stability": ("E2", "E1")})
    assert tia.lacking_farad(swapped, sources, 0.4e-12) == pytest.approx(shipped)
    assert shipped == pytest.approx(tia.high_frequency_farad(E1) - tia.high_frequency_farad(E3))


@pytest.mark.parametrize("cf_f, largest", [(0.7e-12, "case"), (0.9e-12, "cf")])
def test_lack_counts_up_to_the_largest_case_or_cf(loaded, cf_f, largest):
    found = tia.lacking_farad(loaded, {"E1": E1, "E2": E2, "E3": E3}, cf_f)
    top = tia.high_frequency_farad(E1) if largest == "case" else tia.SOURCE_PER_CF * cf_f
    assert found == pytest.approx(top - tia.high_frequency_farad(E3))


def test_feedback_capacitors_follow_rf_and_the_bandwidth(loaded):
    table = SimpleNamespace(rppd_ohm=lambda corner, w, l, b: 100e3)
    rf = SimpleNamespace(w_um=0.5, l_um=19.0, b=9, m=1)
    whole = 1 / (2 * math.pi * 100e3 * 1e6)
    assert tia.feedback_farads(loaded, table, rf) == pytest.approx([part * whole for part in tia.CF_BANDWIDTH])
    wider = specs.Spec(**{**loaded.__dict__, "rows": {**loaded.rows, "bandwidth": specs.Row(
        "bandwidth", "ac.bw_mhz", "MHz", minimum=2.0)}})
    assert tia.feedback_farads(wider, table, rf)[0] == pytest.approx(tia.CF_BANDWIDTH[0] * whole / 2)


def test_a_bandwidth_row_without_a_min_stops_the_sizer(loaded):
    table = SimpleNamespace(rppd_ohm=lambda corner, w, l, b: 100e3)
    rf = SimpleNamespace(w_um=0.5, l_um=19.0, b=9, m=1)
    bare = specs.Spec(**{**loaded.__dict__, "rows": {**loaded.rows, "bandwidth": specs.Row(
        "bandwidth", "ac.bw_mhz", "MHz", maximum=9.0)}})
    with pytest.raises(tia.SizingError, match="rows.bandwidth: expected a min"):
        tia.feedback_farads(bare, table, rf)


def test_message_names_every_row_that_no_candidate_met(loaded):
    reached = {"input_noise": (-0.05, "ss", 0.9), "supply_current": (1.0, "ss", 40.0),
               "phase_margin": (-2.0, "ff", 58.0)}
    message = tia.unmet_message(loaded, reached, None, 100)
    assert message.startswith("rows.input_noise, rows.phase_margin: no candidate of 100")
    assert "0.9 pA/rtHz at ss" in message and "58 deg at ff" in message and "supply_current" not in message


def test_message_names_the_closest_when_each_row_was_met_alone(loaded):
    closest = SimpleNamespace(figures={"ss": {"idd_ua": 40.0, "idd_hot_ua": 40.0, "zt_10k_kohm": 100.0,
                                              "bw_mhz": 2.0, "in_100k_pa": 0.5, "pm_deg": 58.0,
                                              "ripple_100k_db": -50.0}})
    message = tia.unmet_message(loaded, {"phase_margin": (1.0, "ff", 70.0)}, closest, 100)
    assert "none meets every row" in message and "phase_margin with 58" in message


@pytest.mark.parametrize("seen, first", [([0.5, 0.3], 0.3), ([0.3, 0.5], 0.3)])
def test_reached_keeps_the_best_worst_corner_in_either_order(loaded, seen, first):
    reached = {}
    for noise in seen:
        tia.note_reached(loaded, reached, {"ss": {"in_100k_pa": noise}, "tt": {"in_100k_pa": 0.2}})
    assert reached["input_noise"][2] == first
