import pytest

import second_simulation


@pytest.mark.parametrize("decibels", [False, True])
def test_quarter_tolerance_catches_a_factor_of_two(decibels):
    assert second_simulation.tolerance_catches_a_factor_of_two(decibels)


@pytest.mark.parametrize("first, second, decibels, inside", [
    (100.0, 110.0, False, True), (100.0, 140.0, False, False), (-43.0, -41.5, True, True), (-43.0, -40.0, True, False),
])
def test_a_quarter_holds_in_either_order(first, second, decibels, inside):
    for pair in ((first, second), (second, first)):
        assert (second_simulation.within(*pair, decibels) <= second_simulation.TOLERANCE) == inside
