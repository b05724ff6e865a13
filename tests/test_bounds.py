import math
from types import SimpleNamespace

import pytest

from anthill_sizer import spec as specs
from anthill_sizer.sizing import bounds

SOURCE = SimpleNamespace(cp_f=100e-12, rl_ohm=50e3, cl_f=2e-12)
RF = SimpleNamespace(w_um=0.5, l_um=19.0, b=9, m=1)


class Passives:
    def __init__(self, ohms):
        self.ohms = ohms

    def rppd_ohm(self, corner, w_um, l_um, b):
        return self.ohms[corner]


class Nmos:
    def __init__(self, gm_id):
        self.gm_id = gm_id

    def at(self, quantity, **point):
        return self.gm_id


def corners(temps: dict, gm_id: float = 25.0) -> dict:
    return {name: SimpleNamespace(temp=temp, passives=name, nmos=Nmos(gm_id)) for name, temp in temps.items()}


def specification(noise=1.0, zt=(80.0, 120.0), supply=60.0, margins=None) -> specs.Spec:
    rows = {"input_noise": specs.Row("input_noise", "noise.in_100k_pa", "pA/rtHz", maximum=noise),
            "transimpedance": specs.Row("transimpedance", "ac.zt_10k_kohm", "kOhm", minimum=zt[0], maximum=zt[1]),
            "supply_current": specs.Row("supply_current", "dc.idd_ua", "uA", maximum=supply, vdd=1.2)}
    return specs.Spec(path="spec.yaml", block="tia", kit="ihp-sg13g2", electrode_cases=(), electrode="E1",
                      stability=(), load_f=1e-12, vref_ratio=0.5, corners={}, size_at=(), rows=rows,
                      feedback_ohm=100e3, candidates=10, margins=margins or {})


def floor(ohm: float, temp: float) -> float:
    return math.sqrt(4 * bounds.BOLTZMANN * (temp + 273.15) / ohm) * 1e12


# rf's own noise

@pytest.mark.parametrize("nudge, ruled", [(1.001, False), (0.999, True)])
def test_noise_limit_just_past_rf_own_noise(nudge, ruled):
    found = bounds.unmeetable(specification(noise=floor(100e3, 125) * nudge, supply=1e6), corners({"ss": 125}),
                              SOURCE, Passives({"ss": 100e3}), RF, 1.25)
    assert ("input_noise" in [row for row, _ in found]) == ruled


def test_hottest_corner_rules_in_either_order():
    limit = floor(100e3, 27) * 1.05
    for order in ({"tt": 27, "ss": 125}, {"ss": 125, "tt": 27}):
        found = bounds.unmeetable(specification(noise=limit, supply=1e6), corners(order), SOURCE,
                                  Passives({"tt": 100e3, "ss": 100e3}), RF, 1.25)
        assert found and found[0][0] == "input_noise" and "at ss" in found[0][1]


# rf's spread against the window

@pytest.mark.parametrize("high, ruled", [(1.499, False), (1.501, True)])
def test_spread_just_past_the_window(high, ruled):
    found = bounds.unmeetable(specification(noise=100.0, supply=1e6), corners({"ff": -40, "ss": 125}), SOURCE,
                              Passives({"ff": 80e3, "ss": 80e3 * high}), RF, 1.25)
    assert ("transimpedance" in [row for row, _ in found]) == ruled


def test_percent_margins_narrow_the_window():
    margins = {"transimpedance": specs.Margin(fraction=0.05)}
    spread = (114.0 / 84.0) * 1.001
    found = bounds.unmeetable(specification(noise=100.0, supply=1e6, margins=margins), corners({"ff": -40, "ss": 125}),
                              SOURCE, Passives({"ff": 84e3, "ss": 84e3 * spread}), RF, 1.25)
    assert [row for row, _ in found] == ["transimpedance"]


# the current that the noise row's gm1 costs

def least_current(noise: float, temp: float = 27.0, gm_id: float = 25.0, ratio: float = 1.25) -> float:
    admittance = abs(bounds.source_admittance(SOURCE, bounds.NOISE_HZ) + 1 / 100e3)
    kelvin = temp + 273.15
    room = (noise * 1e-12) ** 2 - 4 * bounds.BOLTZMANN * kelvin / 100e3
    gm1 = 8 * bounds.BOLTZMANN * kelvin * bounds.GAMMA_LEAST * admittance ** 2 / room
    return gm1 / gm_id * (2 + ratio) * 1e6


@pytest.mark.parametrize("nudge, ruled", [(1.001, False), (0.999, True)])
def test_supply_just_past_the_noise_rows_current(nudge, ruled):
    least = least_current(0.45)
    found = bounds.unmeetable(specification(noise=0.45, supply=least * nudge), corners({"tt": 27}), SOURCE,
                              Passives({"tt": 100e3}), RF, 1.25)
    assert ("supply_current" in [row for row, _ in found]) == ruled


def test_noise_gm_is_the_largest_over_the_corners():
    for order in ({"tt": 27, "ss": 125}, {"ss": 125, "tt": 27}):
        found = bounds.noise_gm(specification(noise=0.6), corners(order), SOURCE,
                                Passives({"tt": 100e3, "ss": 100e3}), RF)
        one = bounds.noise_gm(specification(noise=0.6), corners({"ss": 125}), SOURCE, Passives({"ss": 100e3}), RF)
        assert found == pytest.approx(one)
