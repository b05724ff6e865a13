import math
from pathlib import Path

import numpy as np

from anthill_sizer import tables

# per-finger quantities that add up over fingers and multipliers; the rest hold per device
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "csg", "sid", "sfl")
DERIVED = ("gm_id", "gm_gds", "ft", "id_w")
OVERLAP_FIXED = {"cgg": ("cgs_fixed", "cgd_fixed"), "cgs": ("cgs_fixed",), "cgd": ("cgd_fixed",),
                 "cdd": ("cgd_fixed",), "cdg": ("cgd_fixed",), "csg": ("cgs_fixed",)}
LOG_AXES = ("w_um", "l_um")
UNITS = {"w_um": "um", "l_um": "um", "vsb": "V", "vds": "V", "vgs": "V"}
BISECTIONS = 48
WEIGHTS_KEPT = 100000


class OutOfGrid(ValueError):
    pass


class Table:
    def __init__(self, loaded: dict):
        self.meta = loaded["meta"]
        self.path = loaded["path"]
        self.device = self.meta["device"]
        self.corner = self.meta["corner"]
        self.axes = {name: np.array(values, dtype=np.float64) for name, values in tables.grid().items()}
        self.data = {name: loaded[name].astype(np.float64) for name in tables.stored_of(self.corner)}
        # flat copies, and logarithms that are NaN where a value is not positive, for fast cells
        self.flat = {name: values.ravel() for name, values in self.data.items()}
        with np.errstate(divide="ignore", invalid="ignore"):
            self.logarithm = {name: np.where(values > 0, np.log(np.where(values > 0, values, 1.0)), np.nan)
                              for name, values in self.flat.items()}
        self.strides = np.cumprod((1,) + tuple(len(self.axes[name]) for name in reversed(tables.AXES)))[-2::-1]
        self.partial = {}
        self.coordinates = {name: np.log(axis) if name in LOG_AXES else axis for name, axis in self.axes.items()}
        self.weights = {}
        self.inverted = {}

    def where(self, point: dict) -> list:
        """Cubic Hermite weights on each axis as (indices, weights); a value off the grid names its axis."""
        found = []
        for name in tables.AXES:
            if name not in point:
                raise OutOfGrid(f"{self.device} {self.corner}: no value given for {name}")
            value, axis = float(point[name]), self.axes[name]
            if not math.isfinite(value) or value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
                raise OutOfGrid(f"{self.device} {self.corner}: {name} = {value:g} {UNITS[name]} is outside "
                                f"the table's grid, {axis[0]:g} to {axis[-1]:g} {UNITS[name]}")
            value = min(max(value, axis[0]), axis[-1])
            key = (name, value)
            if key not in self.weights:
                if len(self.weights) > WEIGHTS_KEPT:
                    self.weights.clear()
                coordinate = math.log(value) if name in LOG_AXES else value
                self.weights[key] = hermite(self.coordinates[name], coordinate)
            found.append(self.weights[key])
        return found

    def cell(self, point: dict) -> tuple:
        """Flat indices and weights of the cell around point; the part over W, L and VSB is kept, because a
        device's look-ups share it."""
        found = self.where(point)
        key = tuple(float(point[name]) for name in tables.AXES[:3])
        if key not in self.partial:
            if len(self.partial) > WEIGHTS_KEPT:
                self.partial.clear()
            (i0, w0), (i1, w1), (i2, w2) = found[:3]
            base = (i0 * self.strides[0])[:, None, None] + (i1 * self.strides[1])[None, :, None] \
                + (i2 * self.strides[2])[None, None, :]
            self.partial[key] = (base, np.multiply.outer(np.multiply.outer(w0, w1), w2))
        base, weights = self.partial[key]
        (i3, w3), (i4, w4) = found[3:]
        index = base[..., None, None] + (i3 * self.strides[3])[:, None] + i4 * self.strides[4]
        return index, weights[..., None, None] * np.multiply.outer(w3, w4)

    def contract(self, quantity: str, cell: tuple) -> float:
        """Tensor-product cubic in (log W, log L, VSB, VDS, VGS), taken in the logarithm where every value
        that counts is positive: currents, conductances and noise span decades between grid points."""
        index, weights = cell
        logarithm = float(np.dot(weights.ravel(), self.logarithm[quantity].take(index).ravel()))
        if math.isfinite(logarithm):
            return math.exp(logarithm)
        return float(np.dot(weights.ravel(), self.flat[quantity].take(index).ravel()))

    def base(self, quantity: str, point: dict) -> float:
        return self.contract(quantity, self.cell(point))

    def at(self, quantity: str, **point) -> float:
        """A per-finger quantity, or gm_id (1/V), gm_gds, ft (Hz), id_w (A/um), at one point of the grid."""
        if quantity in self.data:
            return self.base(quantity, point)
        if quantity == "gm_id":
            return ratio(self.base("gm", point), self.base("id", point), quantity, self, point)
        if quantity == "gm_gds":
            return ratio(self.base("gm", point), self.base("gds", point), quantity, self, point)
        if quantity == "ft":
            return ratio(self.base("gm", point), 2 * math.pi * self.base("cgg", point), quantity, self, point)
        if quantity == "id_w":
            return self.base("id", point) / float(point["w_um"])
        raise KeyError(f"quantity: expected one of {', '.join(tables.STORED + DERIVED)}, got {quantity!r}")

    def vgs_for_gm_id(self, gm_id: float, w_um: float, l_um: float, vds: float, vsb: float) -> float:
        """The VGS, on the falling side of gm/ID against VGS, where the device reaches gm_id."""
        key = (gm_id, w_um, l_um, vds, vsb)
        if key not in self.inverted:
            self.inverted[key] = self.invert_gm_id(gm_id, w_um, l_um, vds, vsb)
        return self.inverted[key]

    def invert_gm_id(self, gm_id: float, w_um: float, l_um: float, vds: float, vsb: float) -> float:
        fixed = dict(w_um=w_um, l_um=l_um, vds=vds, vsb=vsb)
        curve = []
        for vgs in self.axes["vgs"]:
            gm, current = self.base("gm", dict(fixed, vgs=vgs)), self.base("id", dict(fixed, vgs=vgs))
            curve.append(gm / current if current > 0 else math.nan)
        curve = np.array(curve)
        reached = curve[np.isfinite(curve)]
        if reached.size == 0 or not reached.min() <= gm_id <= reached.max():
            span = f"{reached.min():.3g} to {reached.max():.3g}" if reached.size else "nothing"
            raise OutOfGrid(f"{self.device} {self.corner}: gm/ID = {gm_id:g} 1/V is out of reach at L = {l_um:g} um, "
                            f"VDS = {vds:g} V, VSB = {vsb:g} V (the table spans {span})")
        for index in range(len(curve) - 2, -1, -1):
            high, low = curve[index], curve[index + 1]
            if np.isfinite(high) and np.isfinite(low) and high >= gm_id >= low:
                bottom, top = self.axes["vgs"][index], self.axes["vgs"][index + 1]
                break
        else:
            raise OutOfGrid(f"{self.device} {self.corner}: gm/ID = {gm_id:g} 1/V is reached only where gm/ID "
                            f"rises with VGS, at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        for _ in range(BISECTIONS):
            middle = (bottom + top) / 2
            if self.at("gm_id", vgs=middle, **fixed) > gm_id:
                bottom = middle
            else:
                top = middle
        return (bottom + top) / 2

    def size_for_current(self, current: float, gm_id: float, w_um: float, l_um: float, vds: float,
                         vsb: float) -> dict:
        """Fingers of width w_um that carry current at gm_id: VGS, fingers (not rounded) and total width."""
        if not current > 0:
            raise ValueError(f"current: expected a positive drain current, got {current!r}")
        vgs = self.vgs_for_gm_id(gm_id, w_um, l_um, vds, vsb)
        fingers = current / self.at("id", w_um=w_um, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb)
        return {"vgs": vgs, "fingers": fingers, "w_um": fingers * w_um}

    def scaled(self, quantity: str, w_um: float, ng: int, m: int = 1, **bias) -> float:
        """A device of total width w_um in ng fingers, m times. Extensive quantities are per finger times ng
        times m, but for the part of the overlap capacitances that a device holds once."""
        point = dict(bias, w_um=w_um / ng)
        per_finger = self.at(quantity, **point)
        if quantity not in EXTENSIVE:
            return per_finger
        fixed = sum(self.at(name, **point) for name in OVERLAP_FIXED.get(quantity, ()))
        return ((per_finger - fixed) * ng + fixed) * m

    def scaled_many(self, quantities, w_um: float, ng: int, m: int = 1, **bias) -> dict:
        """scaled() of several stored quantities at one point, interpolation weights found once."""
        for name in quantities:
            if name not in self.data:
                raise KeyError(f"quantity: the {self.corner} table holds {', '.join(self.data)}, not {name!r}")
        cell = self.cell(dict(bias, w_um=w_um / ng))
        per_finger = {name: self.contract(name, cell) for name in
                      set(quantities) | {part for name in quantities for part in OVERLAP_FIXED.get(name, ())}}
        found = {}
        for name in quantities:
            if name not in EXTENSIVE:
                found[name] = per_finger[name]
                continue
            fixed = sum(per_finger[part] for part in OVERLAP_FIXED.get(name, ()))
            found[name] = ((per_finger[name] - fixed) * ng + fixed) * m
        return found


def hermite(grid: np.ndarray, x: float) -> tuple:
    """Indices and weights of cubic Hermite interpolation at x, slopes by central differences (one-sided
    at the ends); zero weights are left out."""
    last = len(grid) - 1
    i = int(min(np.searchsorted(grid, x, side="right") - 1, last - 1))
    h = grid[i + 1] - grid[i]
    t = (x - grid[i]) / h
    weights = dict.fromkeys(range(max(i - 1, 0), min(i + 2, last) + 1), 0.0)
    weights[i] += 2 * t**3 - 3 * t**2 + 1
    weights[i + 1] += -2 * t**3 + 3 * t**2
    for node, slope_weight in ((i, t**3 - 2 * t**2 + t), (i + 1, t**3 - t**2)):
        low, high = max(node - 1, 0), min(node + 1, last)
        scale = slope_weight * h / (grid[high] - grid[low])
        weights[high] += scale
        weights[low] -= scale
    kept = [(index, weight) for index, weight in weights.items() if weight != 0]
    return np.array([index for index, _ in kept]), np.array([weight for _, weight in kept])


def ratio(top: float, bottom: float, quantity: str, table: Table, point: dict) -> float:
    if not bottom > 0:
        where = ", ".join(f"{name} = {point[name]:g}" for name in tables.AXES)
        raise OutOfGrid(f"{table.device} {table.corner}: {quantity} is undefined at {where} (its divisor is {bottom:g})")
    return top / bottom


def open_table(kit_name: str, device: str, corner: str, root: Path = tables.ROOT) -> Table:
    return Table(tables.load(kit_name, device, corner, root))
