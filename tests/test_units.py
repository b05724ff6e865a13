import pytest

from anthill_sizer import units


@pytest.mark.parametrize("text, unit, value", [
    ("100 pF", "F", 100e-12), ("100pF", "F", 100e-12), ("2.2 fF", "F", 2.2e-15), ("3 nF", "F", 3e-9),
    ("4.7 uF", "F", 4.7e-6), ("10 mF", "F", 10e-3), ("1 F", "F", 1.0), ("50 kOhm", "Ohm", 50e3),
    ("1.83 MOhm", "Ohm", 1.83e6), ("2 GOhm", "Ohm", 2e9), ("1e3 pF", "F", 1e-9), (".5 Ohm", "Ohm", 0.5),
])
def test_parse(text, unit, value):
    assert units.parse(text, unit) == value


@pytest.mark.parametrize("text, unit", [
    ("100 pf", "F"), ("100 PF", "F"), ("100 pF", "Ohm"), ("50 kOhm", "F"), ("100", "F"), ("pF", "F"),
    ("1 2 pF", "F"), ("", "F"), ("1e999 pF", "F"), ("100 kohm", "Ohm"), (1e-10, "F"), ("100 pF", "H"), ("60 mA", "uA"),
])
def test_parse_refuses(text, unit):
    with pytest.raises(units.UnitError):
        units.parse(text, unit)


def test_parse_without_prefixes():
    assert units.parse("60 uA", "uA", prefixed=False) == 60
    assert units.parse("-40 dB", "dB") == -40
    assert units.parse("-40 degC", "degC") == -40
    with pytest.raises(units.UnitError):
        units.parse("0.06 mA", "uA", prefixed=False)
    with pytest.raises(units.UnitError):
        units.parse("-40 mdB", "dB")


@pytest.mark.parametrize("text", ["0 pF", "-1 pF"])
def test_positive_refuses_zero_and_below(text):
    with pytest.raises(units.UnitError, match="above zero"):
        units.positive(text, "F")


def test_positive_just_above_zero():
    assert units.positive("1e-300 F", "F") > 0


def test_format():
    assert units.format(31193.6, "Hz") == "31.2 kHz"
    assert units.format(0, "Hz") == "0 Hz"
