import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anthill_sizer import kit as kits

RUNS = Path("build/ngspice")
MAX_OUTPUT_BYTES = 200 * 2**20

PRINTED_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# ngspice prints these for a failed parse, a failed analysis or a run it gave up on; a warning passes
ERROR_LINE = re.compile(r"^\s*error\b|\berror:|\baborted\b|\btimestep too small\b|\btoo many args\b",
                        re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    outputs: tuple = ("out.raw",)
    vectors: tuple = ()
    osdi: tuple = ()
    printed: bool = False


def workers() -> int:
    """Cores this process may use; ANTHILL_WORKERS overrides."""
    given = os.environ.get("ANTHILL_WORKERS")
    if given:
        if not given.isdigit() or int(given) < 1:
            raise SpiceError(f"ANTHILL_WORKERS: expected a whole number of at least 1, got {given!r}")
        return int(given)
    return len(os.sched_getaffinity(0))


def run(job: Job, kit_name: str = "ihp-sg13g2", root: Path = RUNS) -> dict:
    """Run one deck in a fresh folder; returns {output file: [plot, ...]}, each plot {vector: array}."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice: not found on PATH")
    record = kits.kit(kit_name)
    kit_folder = kits.kit_folder(kit_name)

    root.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{job.name}-", dir=root))
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    # one thread a run; ngspice otherwise spreads device evaluation over every core
    spiceinit = (kit_folder / record.spiceinit).read_text()
    loads = "".join(f"osdi {Path(path).resolve()}\n" for path in job.osdi)
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n" + loads)

    env = dict(os.environ, PDK_ROOT=str(kits.pdk_root()), PDK=kit_name, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "wb") as out:
        completed = subprocess.run([executable, "-b", deck.name], cwd=folder, env=env,
                                   stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if log.stat().st_size > MAX_OUTPUT_BYTES:
        raise SpiceError(f"{deck}: log over {MAX_OUTPUT_BYTES} bytes")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if completed.returncode != 0:
        last = errors[0] if errors else (text.strip().splitlines() or ["no output"])[-1]
        raise SpiceError(f"{deck}: ngspice exit {completed.returncode}: {last}")
    if errors:
        raise SpiceError(f"{deck}: {errors[0]}")

    results = {"printed": printed(text)} if job.printed else {}
    for name in job.outputs:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"{deck}: ngspice wrote no {name}")
        if path.stat().st_size > MAX_OUTPUT_BYTES:
            raise SpiceError(f"{deck}: {name} over {MAX_OUTPUT_BYTES} bytes")
        try:
            plots = read_raw(path)
            check_plots(plots, job.vectors)
        except SpiceError as error:
            raise SpiceError(f"{deck}: {name}: {error}") from None
        results[name] = plots
        # the raw files of a table build run to hundreds of MB; the deck and log stay
        path.unlink()
    return results


def printed(text: str) -> dict:
    """Every "name = number" line of a log; a name printed twice keeps its last value."""
    return {match.group(1): float(match.group(2)) for match in map(PRINTED_LINE.match, text.splitlines()) if match}


def check_plots(plots: list, vectors) -> None:
    """Every plot holds each expected vector, and every value is a number."""
    for index, plot in enumerate(plots):
        for vector in vectors:
            if vector not in plot:
                raise SpiceError(f"plot {index} has no vector {vector}")
        for vector, values in plot.items():
            if not np.all(np.isfinite(values)):
                raise SpiceError(f"plot {index}: {vector} is not a number")


def run_all(jobs, executor=None, kit_name="ihp-sg13g2", root: Path = RUNS, progress=None) -> list:
    """Run jobs on the caller's executor, or on a local pool of workers(); results in job order."""
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=workers())
    try:
        futures = {executor.submit(run, job, kit_name, root): index for index, job in enumerate(jobs)}
        results = [None] * len(futures)
        for done, future in enumerate(as_completed(futures), 1):
            results[futures[future]] = future.result()
            if progress:
                progress(done, len(futures))
        return results
    finally:
        if own:
            executor.shutdown(cancel_futures=True)


def vector_name(name: str) -> str:
    """ngspice writes a saved device parameter as i(@dev[ids]) or v(@dev[vth]); the plain name is @dev[...]."""
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return match.group(1) if match else name


def read_raw(path: Path) -> list:
    """Every plot of a binary ngspice raw file (set filetype=binary), as {vector: float64 array}."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while data[position:].strip():
        header_end = data.find(b"Binary:\n", position)
        if header_end < 0:
            raise SpiceError(f"{path}: no binary values after byte {position}; the deck must set filetype=binary")
        header = data[position:header_end].decode(errors="replace").splitlines()
        fields, names, in_variables = {}, [], False
        for line in header:
            if in_variables and line.startswith(("\t", " ")):
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise SpiceError(f"{path}: garbled variable line {line.strip()!r}")
                names.append(vector_name(parts[1]))
                continue
            key, _, value = line.partition(":")
            in_variables = key == "Variables"
            fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: plot header without variable and point counts") from None
        if "real" not in fields.get("Flags", "").split():
            raise SpiceError(f"{path}: plot flags {fields.get('Flags')!r}; only real plots are read")
        if len(names) != count:
            raise SpiceError(f"{path}: header lists {len(names)} variables and says {count}")
        start = header_end + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise SpiceError(f"{path}: cut short, {len(data) - start} of {size} bytes")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        position = start + size
    if not plots:
        raise SpiceError(f"{path}: no plot")
    return plots
