import hashlib
import json
import sys
import zipfile
from pathlib import Path

import numpy as np

from anthill_sizer import kit as kits
from anthill_sizer import ngspice

FORMAT = "anthill-sizer gm/ID table 1"
ROOT = Path("build/tables")

# grid
# 0.17 and 0.2 um follow the steep fall of gm per finger just above the minimum width at short L,
# which the 0.15 and 0.3 um columns alone put up to 46% off
WIDTHS_UM = (0.15, 0.17, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0)
LENGTHS_UM = (0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.5, 0.7, 1.0, 2.0, 4.0, 10.0)
VGS_STEP = 0.025
VGS = tuple(round(VGS_STEP * index, 4) for index in range(55))
VDS = (0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
AXES = ("w_um", "l_um", "vsb", "vds", "vgs")
CORNERS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
DEVICES = ("nmos", "pmos")

# hot tables: (process, temperature) pairs that only the supply-current rows at 125 C read
# They hold the DC quantities alone, which the bias and op-amp solves need, to keep the build's time and size.
HOT = {"tt_hot": ("tt", 125.0), "ff_hot": ("ff", 125.0)}
HOT_STORED = ("id", "gm", "gds", "vdss", "vth")

# table quantity: the PSP operating-point values that add up to it, magnitudes for either polarity. PSP's
# capacitances are intrinsic only, so the overlap capacitances and the drain junction are added here:
# without them ft at L 0.5 um reads about 25% high against an .ac of the same finger. cdg and csg are the
# drain's and source's transcapacitances to the gate; in saturation cdg is far larger than cgd, and a
# network with only reciprocal caps reads the phase margin several degrees high.
SAVED = {
    "id": ("ids",), "gm": ("gm",), "gds": ("gds",), "gmb": ("gmb",),
    "cgg": ("cgg", "cgsol", "cgdol"), "cgs": ("cgs", "cgsol"), "cgd": ("cgd", "cgdol"),
    "cdd": ("cdd", "cgdol", "cjd"), "cdg": ("cdg", "cgdol"), "csg": ("csg", "cgsol"),
    "vth": ("vth",), "vdss": ("vdss",), "sid": ("sid",), "sfl": ("sfl",),
}
PSP = tuple(dict.fromkeys(name for parts in SAVED.values() for name in parts))
BIAS = ("vgs", "vds", "vsb")

# The overlap capacitances grow as a*ng + b, not as ng times one finger: b is a part held once per
# device. A two-finger instance at one L gives it as 2*C(1) - C(2); the overlaps do not depend on L.
FIXED = {"cgs_fixed": "cgsol", "cgd_fixed": "cgdol"}
PAIR_L_UM = 1.0
STORED = tuple(SAVED) + tuple(FIXED)
MAX_TOTAL_BYTES = 150 * 10**6


def names() -> tuple:
    """Every table a device has: the sign-off corners, then the hot pairs."""
    return tuple(CORNERS) + tuple(HOT)


def process_of(corner: str) -> str:
    return HOT[corner][0] if corner in HOT else corner


def temp_of(corner: str) -> float:
    return HOT[corner][1] if corner in HOT else CORNERS[corner]


def stored_of(corner: str) -> tuple:
    return HOT_STORED if corner in HOT else STORED


class TableError(ValueError):
    pass


def grid() -> dict:
    return {"w_um": WIDTHS_UM, "l_um": LENGTHS_UM, "vsb": VSB, "vds": VDS, "vgs": VGS}


def model_name(kit_name: str, device: str) -> str:
    record = kits.kit(kit_name)
    if device not in DEVICES:
        raise TableError(f"device: expected one of {', '.join(DEVICES)}, got {device!r}")
    return record.nmos if device == "nmos" else record.pmos


def op_vector(instance: str, model: str, name: str) -> str:
    return f"@n.{instance}.n{model}[{name}]"


def sweep_vectors(model: str) -> tuple:
    saved = tuple(op_vector(f"xl{index}", model, name)
                  for index in range(len(LENGTHS_UM)) for name in PSP)
    pair = tuple(op_vector("xpair", model, name) for name in FIXED.values())
    return saved + pair + tuple(op_vector("xl0", model, name) for name in BIAS)


def freshness_key(kit_name: str) -> str:
    """Hash of the models the corners read, the kit, the grid and this writer's own sources."""
    record = kits.kit(kit_name)
    folder = kits.kit_folder(kit_name)
    digest = hashlib.sha256()
    digest.update(json.dumps({"format": FORMAT, "kit": kit_name, "grid": grid(),
                              "corners": CORNERS, "hot": HOT, "hot_stored": HOT_STORED, "saved": SAVED,
                              "fixed": FIXED, "pair": PAIR_L_UM}, sort_keys=True).encode())
    return digested(digest, kit_name, [(relative, folder / relative) for relative in record.mos_model_files],
                    ("tables.py", "ngspice.py", "kit.py"))


def digested(digest, kit_name: str, models: list, sources: tuple) -> str:
    """The digest after each kit file (name, path) and each of the package's own sources named."""
    for name, path in models:
        if not path.is_file():
            raise TableError(f"{path}: model file of kit '{kit_name}' is missing")
        digest.update(name.encode() + hashlib.sha256(path.read_bytes()).digest())
    here = Path(__file__).resolve().parent
    for source in sources:
        digest.update(source.encode() + hashlib.sha256((here / source).read_bytes()).digest())
    return digest.hexdigest()


def deck(kit_name: str, device: str, corner: str, width_um: float) -> str:
    """One finger of one width at every L, swept over VGS at each VDS and VSB."""
    record = kits.kit(kit_name)
    model = model_name(kit_name, device)
    library, sections = record.corner_libs["mos"]
    sign = 1 if device == "nmos" else -1
    vectors = sweep_vectors(model)
    lines = [
        f"{model} w={width_um}u ng=1, {corner}",
        f".lib {library} {sections[process_of(corner)]}",
        f".temp {temp_of(corner)}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    lines += [f"xl{index} d g 0 b {model} w={width_um}u l={length}u ng=1 m=1"
              for index, length in enumerate(LENGTHS_UM)]
    lines.append(f"xpair d g 0 b {model} w={2 * width_um:g}u l={PAIR_L_UM}u ng=2 m=1")
    vgs_end = sign * VGS[-1]
    lines += [
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "save " + " ".join(vectors),
        f"foreach vsb {' '.join(str(v) for v in VSB)}",
        f"  alter vb dc = {'-' if sign > 0 else ''}$vsb",
        f"  foreach vds {' '.join(str(v) for v in VDS)}",
        f"    alter vd dc = {'-' if sign < 0 else ''}$vds",
        f"    dc vg 0 {vgs_end} {sign * VGS_STEP}",
        "    write out.raw " + " ".join(vectors),
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def job(kit_name: str, device: str, corner: str, width_um: float) -> ngspice.Job:
    return ngspice.Job(name=f"table-{device}-{corner}-w{width_um}", deck=deck(kit_name, device, corner, width_um),
                       vectors=sweep_vectors(model_name(kit_name, device)))


def assemble(kit_name: str, device: str, corner: str, results: list) -> dict:
    """Arrays (W, L, VSB, VDS, VGS) of each quantity from one run per finger width."""
    model = model_name(kit_name, device)
    shape = (len(WIDTHS_UM), len(LENGTHS_UM), len(VSB), len(VDS), len(VGS))
    stored = stored_of(corner)
    arrays = {name: np.empty(shape, dtype=np.float32) for name in stored}
    for w_index, result in enumerate(results):
        plots = result["out.raw"]
        if len(plots) != len(VSB) * len(VDS):
            raise TableError(f"{device} {corner} w={WIDTHS_UM[w_index]}: {len(plots)} sweeps, "
                             f"expected {len(VSB) * len(VDS)}")
        for plot_index, plot in enumerate(plots):
            b_index, d_index = divmod(plot_index, len(VDS))
            bias = {name: plot[op_vector("xl0", model, name)] for name in BIAS}
            expected = {"vgs": np.array(VGS), "vds": VDS[d_index], "vsb": VSB[b_index]}
            for name in BIAS:
                if bias[name].shape != (len(VGS),) or not np.allclose(bias[name], expected[name], atol=1e-6):
                    raise TableError(f"{device} {corner} w={WIDTHS_UM[w_index]}: sweep {plot_index} "
                                     f"has {name} {bias[name][:3]}..., expected {expected[name]}")
            for l_index in range(len(LENGTHS_UM)):
                for name, parts in SAVED.items():
                    if name not in arrays:
                        continue
                    arrays[name][w_index, l_index, b_index, d_index] = sum(
                        plot[op_vector(f"xl{l_index}", model, part)] for part in parts)
            for name, part in FIXED.items():
                if name not in arrays:
                    continue
                single = np.array([plot[op_vector(f"xl{l_index}", model, part)] for l_index in range(len(LENGTHS_UM))])
                if not np.allclose(single, single[0], rtol=1e-6, atol=1e-24):
                    raise TableError(f"{device} {corner} w={WIDTHS_UM[w_index]}: sweep {plot_index}: {part} "
                                     f"changes with L, so one two-finger instance can't give its fixed part")
                arrays[name][w_index, :, b_index, d_index] = 2 * single[0] - plot[op_vector("xpair", model, part)]
    return arrays


def path_of(root: Path, kit_name: str, device: str, corner: str) -> Path:
    return Path(root) / kit_name / f"{device}_{corner}.npz"


def write(path: Path, kit_name: str, device: str, corner: str, key: str, arrays: dict) -> None:
    """Written under a temporary name and renamed when whole, so a failed build leaves the old file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.stem}.partial.npz")
    axes = {f"axis_{name}": np.array(values, dtype=np.float64) for name, values in grid().items()}
    meta = {"format": FORMAT, "kit": kit_name, "device": device, "corner": corner,
            "process": process_of(corner), "temp": temp_of(corner), "freshness": key}
    np.savez_compressed(partial, meta=np.array(json.dumps(meta, sort_keys=True)), **axes, **arrays)
    partial.replace(path)


def build(kit_name: str = "ihp-sg13g2", root: Path = ROOT, executor=None, out=sys.stderr) -> list:
    key = freshness_key(kit_name)
    combos = [(device, corner) for device in DEVICES for corner in names()]
    jobs = [job(kit_name, device, corner, width) for device, corner in combos for width in WIDTHS_UM]

    def progress(done, total):
        # a terminal gets one bar redrawn in place, a log a line each tenth
        terminal = out.isatty()
        if not terminal and done not in (0, total) and done * 10 // total == (done - 1) * 10 // total:
            return
        filled = round(30 * done / total)
        start = "\r" if terminal else ""
        end = "" if terminal and done < total else "\n"
        out.write(f"{start}tables [{'#' * filled}{'.' * (30 - filled)}] {done}/{total} runs done, "
                  f"{total - done} left{end}")
        out.flush()

    progress(0, len(jobs))
    results = ngspice.run_all(jobs, executor=executor, kit_name=kit_name, progress=progress)
    written = []
    for index, (device, corner) in enumerate(combos):
        chunk = results[index * len(WIDTHS_UM):(index + 1) * len(WIDTHS_UM)]
        path = path_of(root, kit_name, device, corner)
        write(path, kit_name, device, corner, key, assemble(kit_name, device, corner, chunk))
        written.append(path)
    total = sum(path.stat().st_size for path in written)
    if total > MAX_TOTAL_BYTES:
        raise TableError(f"{Path(root) / kit_name}: tables take {total} bytes, over {MAX_TOTAL_BYTES}")
    return written


def load(kit_name: str, device: str, corner: str, root: Path = ROOT, key: str = None) -> dict:
    """A table checked for kit, device, corner, freshness and shape; any fault is one line naming file and key."""
    path = path_of(root, kit_name, device, corner)
    if not path.is_file():
        raise TableError(f"{path}: no table for {device} at {corner}; build it with anthill-sizer tables")
    try:
        with np.load(path, allow_pickle=False) as stored:
            contents = {name: stored[name] for name in stored.files}
        meta = json.loads(str(contents.pop("meta")))
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path}: not a readable table ({type(error).__name__}); rebuild it with "
                         f"anthill-sizer tables") from None
    if not isinstance(meta, dict) or meta.get("format") != FORMAT:
        raise TableError(f"{path}: key 'format': expected {FORMAT!r}, found {meta.get('format') if isinstance(meta, dict) else meta!r}")
    for name, expected in (("kit", kit_name), ("device", device), ("corner", corner)):
        if meta.get(name) != expected:
            raise TableError(f"{path}: key '{name}': expected {expected!r}, found {meta.get(name)!r} "
                             f"(a foreign table)")
    expected_key = key or freshness_key(kit_name)
    if meta.get("freshness") != expected_key:
        raise TableError(f"{path}: key 'freshness': expected {expected_key[:16]}, found "
                         f"{str(meta.get('freshness'))[:16]} (a stale table: models, grid or writer changed); "
                         f"rebuild it with anthill-sizer tables")
    for name, values in grid().items():
        axis = contents.get(f"axis_{name}")
        if axis is None or axis.shape != (len(values),) or not np.allclose(axis, values):
            raise TableError(f"{path}: key 'axis_{name}': expected {len(values)} values {values[0]} to {values[-1]}")
    shape = tuple(len(values) for values in grid().values())
    for name in stored_of(corner):
        if name not in contents or contents[name].shape != shape:
            found = contents[name].shape if name in contents else "nothing"
            raise TableError(f"{path}: key '{name}': expected an array of shape {shape}, found {found}")
        if not np.all(np.isfinite(contents[name])):
            raise TableError(f"{path}: key '{name}': not every value is a number")
    return {"meta": meta, "path": path, **{name: contents[name] for name in stored_of(corner)}}
