import math
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest
import yaml

import second_simulation
from anthill_sizer import spec, tables
from anthill_sizer.sizing import tia
from anthill_sizer.views import netlist

pytestmark = pytest.mark.built

FAMILY = Path("tests/cases/specs/family.yaml")
SECOND = Path("tests/cases/tia_second_simulation.sp")
LOOP = Path("tests/cases/tia_loop_simulation.sp")
PENDING = Path("signoff/pending")
CORNERS = ("tt", "ss", "ff")
TOLERANCE = second_simulation.TOLERANCE
FIGURES = {"transimpedance": "zt_10k_kohm", "bandwidth": "bw_mhz", "input_noise": "in_100k_pa",
           "supply_current": "idd_ua", "phase_margin": "pm_deg"}


def family() -> list:
    return yaml.safe_load(FAMILY.read_text())["family"]


def name_of(entry: dict) -> str:
    return Path(entry["spec"]).stem


def listed() -> set:
    return set(re.findall(r"^misses:sizer_family:(\S+)\s", PENDING.read_text(), re.MULTILINE))


def size_one(path: str) -> dict:
    """One specification sized in a process of its own, with its time; an error is kept as its message."""
    start = time.monotonic()
    specification = spec.load(Path(path))
    try:
        result = tia.size(specification, tables.ROOT)
    except tia.SizingError as error:
        return {"error": str(error), "seconds": time.monotonic() - start}
    return {"document": tia.document(specification, result), "seconds": time.monotonic() - start}


@pytest.fixture(scope="module")
def sized() -> dict:
    paths = [entry["spec"] for entry in family()]
    with ProcessPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        results = dict(zip(paths, pool.map(size_one, paths)))
    for path, result in results.items():
        print(f"{path}: {result['seconds']:.1f} s, {'sized' if 'document' in result else 'stopped'}")
    return results


def simulate(specification, document: dict, folder: Path, corner: str) -> dict:
    """The design's netlist, drawn as the views draw it, run at one corner with its own source case."""
    sized_path = folder / "sized.yaml"
    if not sized_path.exists():
        sized_path.write_text(yaml.safe_dump(document, sort_keys=False))
        netlist.build(sized_path, folder)
    case = tia.load_sources(specification)[specification.electrode]
    values = second_simulation.deck_values(specification, corner, folder / "netlist/tia.spice", cp=case.cp_f,
                                           rl=case.rl_ohm, cl=case.cl_f)
    found = {}
    for deck, vectors in ((SECOND, ("zt_10k_kohm", "bw_mhz", "in_100k_pa", "idd_ua")), (LOOP, ("pm_deg",))):
        found.update(second_simulation.run(deck, values, f"family-{folder.name}-{corner}-{deck.stem}", vectors))
    return found


@pytest.mark.parametrize("entry", family(), ids=name_of)
def test_each_specification_is_sized_or_stopped_as_listed(sized, entry):
    result = sized[entry["spec"]]
    miss = name_of(entry) in listed()
    if entry.get("met"):
        if "error" in result and miss:
            pytest.xfail(f"misses:sizer_family:{name_of(entry)}: {result['error']}")
        assert "document" in result, result.get("error")
        return
    assert "error" in result, f"{entry['spec']} was sized, where the list expects it to stop"
    for row in entry["stops"]:
        assert f"rows.{row}" in result["error"], result["error"]


@pytest.mark.parametrize("entry", [entry for entry in family() if entry.get("met")], ids=name_of)
def test_each_design_found_holds_to_a_second_simulation(sized, entry, tmp_path):
    result = sized[entry["spec"]]
    if "document" not in result:
        if name_of(entry) in listed():
            pytest.xfail(f"misses:sizer_family:{name_of(entry)}: no design to simulate")
        pytest.fail(f"{entry['spec']} found no design: {result['error']}")
    specification = spec.load(Path(entry["spec"]))
    predicted = result["document"]["predicted"]
    errors = []
    for corner in CORNERS:
        simulated = simulate(specification, result["document"], tmp_path, corner)
        for row, figure in FIGURES.items():
            value = simulated[figure]
            assert math.isfinite(value), f"{row} at {corner} did not simulate"
            error = second_simulation.within(predicted[row][corner], value)
            print(f"{name_of(entry)} {corner} {row}: predicted {predicted[row][corner]:.4g}, simulated {value:.4g}")
            if error > TOLERANCE:
                errors.append(f"{row} at {corner}: predicted {predicted[row][corner]:.4g}, simulated {value:.4g}")
    assert not errors, "; ".join(errors)


def test_family_holds_eight_specifications_or_more_each_with_a_reason():
    entries = family()
    assert len(entries) >= 8
    for entry in entries:
        specification = yaml.safe_load(Path(entry["spec"]).read_text())
        assert entry["spec"] == "specs/tia.yaml" or specification.get("reason"), entry["spec"]
        assert entry.get("met") or entry.get("why"), entry["spec"]
