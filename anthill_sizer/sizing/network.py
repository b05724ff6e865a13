import math

import numpy as np

from anthill_sizer.sizing.devices import DesignError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NetworkError(ValueError):
    pass


class Network:
    """A linear small-signal circuit solved by modified nodal analysis at many frequencies at once."""

    def __init__(self, grounds=("VSS",)):
        self.grounds = set(grounds)
        self.nodes = {}
        self.conductances = []
        self.capacitances = []
        self.transconductances = []
        self.transcapacitances = []
        self.sources = {}
        self.noise = []

    def node(self, name: str):
        if name in self.grounds:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def conductance(self, a: str, b: str, value: float) -> None:
        self.conductances.append((self.node(a), self.node(b), float(value)))

    def resistor(self, a: str, b: str, ohm: float, temp_c: float = None, label: str = None) -> None:
        """A resistor, with its thermal noise when a temperature is given."""
        if not ohm > 0:
            raise NetworkError(f"resistor {a}-{b}: expected a resistance above zero, got {ohm!r}")
        self.conductance(a, b, 1 / ohm)
        if temp_c is not None:
            density = 4 * BOLTZMANN * (temp_c + KELVIN) / ohm
            self.noise_current(a, b, lambda frequency, density=density: np.full_like(frequency, density),
                               label or f"{a}-{b}")

    def capacitance(self, a: str, b: str, value: float) -> None:
        self.capacitances.append((self.node(a), self.node(b), float(value)))

    def transconductance(self, out_p: str, out_n: str, in_p: str, in_n: str, value: float) -> None:
        """A current value*(v(in_p) - v(in_n)) from out_p through the element to out_n."""
        self.transconductances.append((self.node(out_p), self.node(out_n), self.node(in_p), self.node(in_n),
                                       float(value)))

    def transcapacitance(self, out_p: str, out_n: str, in_p: str, in_n: str, value: float) -> None:
        """A current s*value*(v(in_p) - v(in_n)) from out_p through the element to out_n."""
        self.transcapacitances.append((self.node(out_p), self.node(out_n), self.node(in_p), self.node(in_n),
                                       float(value)))

    def mos(self, name: str, d: str, g: str, s: str, b: str, op: dict) -> None:
        """A MOS at its operating point: gm, gmb, gds, the reciprocal capacitances, the transcapacitances from
        the gate to drain and source, and its thermal and flicker noise."""
        self.transconductance(d, s, g, s, op["gm"])
        self.transconductance(d, s, b, s, op["gmb"])
        self.conductance(d, s, op["gds"])
        self.capacitance(g, s, op["cgs"])
        self.capacitance(g, d, op["cgd"])
        self.capacitance(g, b, max(op["cgg"] - op["cgs"] - op["cgd"], 0.0))
        junction = max(op["cdd"] - op["cgd"], 0.0)
        self.capacitance(d, b, junction)
        # the tables hold no source junction; the drain's stands in for it
        self.capacitance(s, b, junction)
        # drain and source charge follow the gate by cdg and csg, not by the reciprocal cgd and cgs
        self.transcapacitance(d, b, g, b, -(op["cdg"] - op["cgd"]))
        self.transcapacitance(s, b, g, b, -(op["csg"] - op["cgs"]))
        self.noise_current(d, s, lambda f, white=op["sid"]: np.full_like(f, white), f"{name} thermal")
        self.noise_current(d, s, lambda f, flicker=op["sfl"]: flicker / f, f"{name} flicker")

    def voltage_source(self, name: str, p: str, n: str) -> None:
        """v(p) - v(n) equals the source's drive; its current flows from p through the source to n."""
        self.sources[name] = (self.node(p), self.node(n))

    def noise_current(self, a: str, b: str, density, label: str = "") -> None:
        """A noise current between a and b; density(frequency) in A^2/Hz."""
        self.noise.append((self.node(a), self.node(b), density, label))

    def size(self) -> int:
        return len(self.nodes) + len(self.sources)

    def matrices(self, frequencies: np.ndarray) -> np.ndarray:
        count = self.size()
        conductance = np.zeros((count, count))
        capacitance = np.zeros((count, count))

        def stamp(matrix, a, b, value):
            if a is not None:
                matrix[a, a] += value
            if b is not None:
                matrix[b, b] += value
            if a is not None and b is not None:
                matrix[a, b] -= value
                matrix[b, a] -= value

        for a, b, value in self.conductances:
            stamp(conductance, a, b, value)
        for a, b, value in self.capacitances:
            stamp(capacitance, a, b, value)
        for matrix, elements in ((conductance, self.transconductances), (capacitance, self.transcapacitances)):
            for out_p, out_n, in_p, in_n, value in elements:
                for row, sign_row in ((out_p, 1), (out_n, -1)):
                    for column, sign_column in ((in_p, 1), (in_n, -1)):
                        if row is not None and column is not None:
                            matrix[row, column] += sign_row * sign_column * value
        for index, (p, n) in enumerate(self.sources.values()):
            row = len(self.nodes) + index
            for node, sign in ((p, 1), (n, -1)):
                if node is not None:
                    conductance[node, row] += sign
                    conductance[row, node] += sign
        omega = 2j * math.pi * np.asarray(frequencies, dtype=float)
        return conductance[None, :, :] + omega[:, None, None] * capacitance[None, :, :]

    def solve(self, frequencies, drives: dict = None, currents: dict = None) -> "Solution":
        """Node voltages and source currents for the given source drives and injected currents (into a node)."""
        return self.solve_each(frequencies, [(drives, currents)])[0]

    def solve_each(self, frequencies, cases: list) -> list:
        """One solution for each (drives, currents) case, all against one set of matrices."""
        frequencies = np.asarray(frequencies, dtype=float)
        excitations = np.zeros((self.size(), len(cases)), dtype=complex)
        for column, (drives, currents) in enumerate(cases):
            drives, currents = drives or {}, currents or {}
            for name in drives:
                if name not in self.sources:
                    raise NetworkError(f"drive: no voltage source named {name}")
            for name, value in currents.items():
                index = self.node(name)
                if index is None:
                    raise NetworkError(f"current: {name} is a ground")
                excitations[index, column] += value
            for index, name in enumerate(self.sources):
                excitations[len(self.nodes) + index, column] = drives.get(name, 0.0)
        matrices = self.matrices(frequencies)
        try:
            values = np.linalg.solve(matrices, np.broadcast_to(excitations, (len(frequencies),) + excitations.shape))
        except np.linalg.LinAlgError:
            raise NetworkError("the small-signal network is singular: a node floats") from None
        return [Solution(self, values[..., column]) for column in range(len(cases))]

    def output_noise(self, frequencies, output: str) -> np.ndarray:
        """Noise density at output (V^2/Hz) from every noise current, by the adjoint network."""
        return sum(self.noise_parts(frequencies, output).values())

    def noise_parts(self, frequencies, output: str) -> dict:
        """Each label's share of the noise density at output, in V^2/Hz."""
        frequencies = np.asarray(frequencies, dtype=float)
        index = self.node(output)
        if index is None:
            raise NetworkError(f"noise output: {output} is a ground")
        unit = np.zeros(self.size())
        unit[index] = 1.0
        matrices = np.swapaxes(self.matrices(frequencies), 1, 2)
        try:
            gains = np.linalg.solve(matrices, np.broadcast_to(unit, (len(frequencies), self.size()))[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the small-signal network is singular: a node floats") from None
        parts = {}
        for a, b, density, label in self.noise:
            transfer = (gains[:, a] if a is not None else 0) - (gains[:, b] if b is not None else 0)
            parts[label] = parts.get(label, 0.0) + np.abs(transfer) ** 2 * density(frequencies)
        return parts


class Solution:
    def __init__(self, network: Network, values: np.ndarray):
        self.network = network
        self.values = values

    def v(self, name: str) -> np.ndarray:
        index = self.network.node(name)
        if index is None:
            return np.zeros(self.values.shape[0], dtype=complex)
        return self.values[:, index]

    def i(self, source: str) -> np.ndarray:
        """The current from the source's p node through it to its n node."""
        return self.values[:, len(self.network.nodes) + list(self.network.sources).index(source)]


def loop_gain(network: Network, frequencies, probe: str, node: str) -> np.ndarray:
    """Tian's loop gain from a voltage injection by the probe source (from its n side, the driver, to its p
    side, the load) and a current injection into node, its p side."""
    p, n = network.sources[probe]
    if network.node(node) != p:
        raise NetworkError(f"loop gain: {node} is not the p side of {probe}")
    driver = [name for name, index in network.nodes.items() if index == n][0]
    voltage, current = network.solve_each(frequencies, [({probe: 1.0}, None), (None, {node: 1.0})])
    voltage_gain = -voltage.v(driver) / voltage.v(node)
    through = current.i(probe)
    current_gain = through / (1 - through)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def crossover(frequencies: np.ndarray, gain: np.ndarray):
    """The first frequency where |gain| falls through 1, and the unwrapped phase there in degrees."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        return None, None
    high = below[0]
    low = high - 1
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    frequency = math.exp(math.log(frequencies[low]) + fraction * math.log(frequencies[high] / frequencies[low]))
    return frequency, phase[low] + fraction * (phase[high] - phase[low])


def feedback_crossover(frequencies: np.ndarray, gain: np.ndarray, start_limit_deg: float) -> tuple:
    """The crossover of a loop gain that starts as negative feedback, within start_limit_deg of 0 at its first
    frequency; anything else stops the design."""
    start = math.degrees(np.angle(gain[0]))
    if abs(start) > start_limit_deg:
        raise DesignError(f"arg T at 1 Hz is {start:.1f} deg, not near 0: the loop is not negative feedback")
    frequency, phase = crossover(frequencies, gain)
    if frequency is None:
        raise DesignError("the loop gain never crosses 1 between 1 Hz and 10 GHz")
    return frequency, phase


def gain_margin(frequencies: np.ndarray, gain: np.ndarray, crossing: float, margin_deg: float) -> float:
    """How far in dB |gain| stays below 1 above crossing wherever the phase margin there is under margin_deg;
    the classic gain margin at -180 degrees is one such point. Infinite where the phase never gets there, and
    negative where the gain rises through 1 again."""
    if len(frequencies) == 0 or len(frequencies) != len(gain):
        raise ValueError(f"gain_margin: expected as many gains as frequencies, at least one, got "
                         f"{len(gain)} and {len(frequencies)}")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    late = (frequencies > crossing) & (180.0 + phase < margin_deg)
    if not late.any():
        return math.inf
    return -20 * math.log10(float(np.abs(gain[late]).max()))


def falls_below(frequencies: np.ndarray, magnitude: np.ndarray, level: float):
    """The first frequency at which magnitude falls below level, interpolated in log-log (linearly in the
    magnitude where it reaches zero); None if never."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        return None
    high = below[0]
    if high == 0:
        return float(frequencies[0])
    low = high - 1
    if magnitude[high] > 0:
        fraction = (math.log(magnitude[low]) - math.log(level)) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    else:
        fraction = (magnitude[low] - level) / (magnitude[low] - magnitude[high])
    return math.exp(math.log(frequencies[low]) + fraction * math.log(frequencies[high] / frequencies[low]))
