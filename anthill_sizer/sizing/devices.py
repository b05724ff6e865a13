import math
from dataclasses import dataclass

from anthill_sizer import lookup, tables

ROOT_STEPS = 60
VGS_TOLERANCE = 1e-6
SMALL_SIGNAL = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "csg", "sid", "sfl", "vdss", "vth")
VGS_MAX = tables.VGS[-1]
VDS_MAX = tables.VDS[-1]
VSB_MAX = tables.VSB[-1]


class DesignError(ValueError):
    """A candidate that can't be built or biased; the sizer rejects it and goes on."""


@dataclass
class Mos:
    name: str
    device: str
    role: str
    d: str
    g: str
    s: str
    b: str
    finger_w_um: float
    l_um: float
    ng: int
    m: int = 1

    @property
    def w_um(self) -> float:
        return self.finger_w_um * self.ng


@dataclass
class Resistor:
    name: str
    role: str
    plus: str
    minus: str
    body: str
    w_um: float
    l_um: float
    b: int
    m: int = 1


@dataclass
class Capacitor:
    name: str
    role: str
    top: str
    bottom: str
    w_um: float
    l_um: float
    m: int = 1


def bias_point(vgs: float, vds: float, vsb: float) -> dict:
    for name, value, top in (("vgs", vgs, VGS_MAX), ("vds", vds, VDS_MAX), ("vsb", vsb, VSB_MAX)):
        if not -1e-9 <= value <= top + 1e-9:
            raise DesignError(f"{name} = {value:.3f} V leaves the table's 0 to {top} V")
    return dict(vgs=min(max(vgs, 0.0), VGS_MAX), vds=min(max(vds, 0.0), VDS_MAX), vsb=min(max(vsb, 0.0), VSB_MAX))


def quantities(table: lookup.Table, mos: Mos, names, vgs: float, vds: float, vsb: float = 0.0) -> dict:
    try:
        return table.scaled_many(names, mos.w_um, mos.ng, mos.m, l_um=mos.l_um, **bias_point(vgs, vds, vsb))
    except lookup.OutOfGrid as error:
        raise DesignError(f"{mos.name}: {error}") from None


def quantity(table: lookup.Table, mos: Mos, name: str, vgs: float, vds: float, vsb: float) -> float:
    return quantities(table, mos, (name,), vgs, vds, vsb)[name]


def current(table: lookup.Table, mos: Mos, vgs: float, vds: float, vsb: float = 0.0) -> float:
    return quantity(table, mos, "id", vgs, vds, vsb)


def root(function, low: float, high: float, tolerance: float, count: int = ROOT_STEPS) -> float:
    """A zero of a function that changes sign between low and high, by the Illinois method; the bracket
    must hold a sign change, and count bounds the steps."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise DesignError(f"no sign change between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(count):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if abs(high - low) < tolerance or f_middle == 0:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
    raise DesignError(f"no zero found in {count} steps between {low:.4g} and {high:.4g}")


def vgs_for(table: lookup.Table, mos: Mos, target: float, vds=None, vsb: float = 0.0) -> float:
    """The VGS at which mos carries target amperes; with vds None the device is a diode (VDS = VGS).
    Newton steps in the logarithm of the current, kept inside a bracket that bisects when a step leaves it."""
    if current(table, mos, VGS_MAX, VGS_MAX if vds is None else vds, vsb) < target:
        raise DesignError(f"{mos.name}: {target * 1e6:.3g} uA is out of reach below VGS {VGS_MAX} V")
    low, high = 0.0, VGS_MAX
    vgs = 0.5
    for _ in range(ROOT_STEPS):
        values = quantities(table, mos, ("id", "gm", "gds"), vgs, vgs if vds is None else vds, vsb)
        if values["id"] < target:
            low = vgs
        else:
            high = vgs
        slope = (values["gm"] + (values["gds"] if vds is None else 0.0)) / values["id"]
        step = (math.log(target) - math.log(values["id"])) / slope
        following = vgs + step
        if not low < following < high:
            following = (low + high) / 2
        if abs(following - vgs) < VGS_TOLERANCE:
            return following
        vgs = following
    raise DesignError(f"{mos.name}: VGS for {target * 1e6:.3g} uA not found in {ROOT_STEPS} steps")


def operating(table: lookup.Table, mos: Mos, vgs: float, vds: float, vsb: float = 0.0) -> dict:
    """Every small-signal quantity of the whole device, with its bias."""
    values = quantities(table, mos, SMALL_SIGNAL, vgs, vds, vsb)
    values.update(vgs=vgs, vds=vds, vsb=vsb)
    return values
