import math
import re
from decimal import Decimal

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
# units that take no SI prefix
PLAIN = ("dB", "deg", "degC", "%")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class UnitError(ValueError):
    pass


def parse(text, unit: str, prefixed: bool = True) -> float:
    """'100 pF' with unit 'F' gives 1e-10; a plain number or another unit is an error. With prefixed False
    the text must carry the unit exactly as given, so '60 uA' in uA gives 60."""
    expected = f"a number with the unit {unit}, as '1.5 {unit}'"
    if isinstance(text, bool) or not isinstance(text, str):
        raise UnitError(f"expected {expected}, got {text!r}")
    prefixes = "" if unit in PLAIN or not prefixed else "fpnumkMG"
    match = re.fullmatch(rf"\s*({NUMBER})\s*([{prefixes}]?){re.escape(unit)}\s*" if prefixes else
                         rf"\s*({NUMBER})\s*(){re.escape(unit)}\s*", text)
    if not match:
        raise UnitError(f"expected {expected}, got {text!r}")
    # scaled in decimal, so that '2.2 fF' is the double nearest 2.2e-15 and not 2.2 * 1e-15
    value = float(Decimal(match.group(1)).scaleb(PREFIXES[match.group(2)]))
    if not math.isfinite(value):
        raise UnitError(f"expected a finite number of {unit}, got {text!r}")
    return value


def positive(text, unit: str, prefixed: bool = True) -> float:
    value = parse(text, unit, prefixed)
    if not value > 0:
        raise UnitError(f"expected a value above zero in {unit}, got {text!r}")
    return value


def format(value: float, unit: str, digits: int = 3) -> str:
    """31193.6, 'Hz' gives '31.2 kHz'."""
    if value == 0:
        return f"0 {unit}"
    exponent = min(max(math.floor(math.log10(abs(value)) / 3) * 3, -15), 9)
    prefix = {power: prefix for prefix, power in PREFIXES.items()}[exponent]
    return f"{value / 10 ** exponent:.{digits}g} {prefix}{unit}"
