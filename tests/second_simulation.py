import math
from pathlib import Path

from anthill_sizer import kit as kits
from anthill_sizer import ngspice
from anthill_sizer.views import netlist

TOLERANCE = 0.25


def deck_values(specification, corner: str, netlist_path: Path, **more) -> dict:
    """What a second-simulation deck is formatted with at one corner of a specification."""
    chosen = specification.corners[corner]
    supply = specification.rows["supply_current"].vdd
    models = kits.kit_folder(specification.kit) / kits.KITS[specification.kit].models
    return dict(models=models, netlist=Path(netlist_path).resolve(), process=chosen.process, res=chosen.res,
                cap=chosen.cap, temp=chosen.temp, vdd=chosen.vdd, vref=chosen.vdd * specification.vref_ratio,
                load=specification.load_f, supply_vdd=supply, supply_vref=supply * specification.vref_ratio, **more)


def run(deck: Path, values: dict, name: str, vectors: tuple) -> dict:
    """The figures that a deck writes in its last plot, by name."""
    plots = ngspice.run(ngspice.Job(name, Path(deck).read_text().format(**values), vectors=vectors))
    return {key: float(value[0]) for key, value in plots["out.raw"][-1].items()}


def within(predicted: float, simulated: float, decibels: bool = False) -> float:
    """The relative error of a prediction; dB figures compare as magnitudes, so 25% is about 2 dB."""
    if decibels:
        predicted, simulated = 10 ** (predicted / 20), 10 ** (simulated / 20)
    return abs(predicted / simulated - 1)


def tolerance_catches_a_factor_of_two(decibels: bool) -> bool:
    value = -43.0 if decibels else 40.0
    for factor in (2.0, 0.5):
        changed = value + 20 * math.log10(factor) if decibels else factor * value
        if not within(changed, value, decibels) > TOLERANCE:
            return False
    return True


def builds_the_same_in_two_folders(sized: Path, committed: Path, root: Path) -> bool:
    built = []
    for folder in ("one", "two/deeper"):
        netlist.build(sized, root / folder)
        built.append((root / folder / "netlist" / committed.name).read_bytes())
    return built[0] == built[1] == committed.read_bytes()
