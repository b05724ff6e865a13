import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from anthill_sizer import ngspice, tables

KIT = "ihp-sg13g2"
KEY = "0123456789abcdef" * 4
SHAPE = tuple(len(values) for values in tables.grid().values())


@pytest.fixture(scope="module")
def arrays():
    return {name: np.full(SHAPE, 1e-6, dtype=np.float32) for name in tables.STORED}


def stored(tmp_path, arrays, device="nmos", corner="tt", kit=KIT, key=KEY):
    path = tables.path_of(tmp_path, KIT, device, corner)
    tables.write(path, kit, device, corner, key, arrays)
    return path


def rewrite(path, **changes):
    """The same table with some of its entries replaced; meta changes go in as a dict under 'meta'."""
    with np.load(path, allow_pickle=False) as table:
        contents = {name: table[name] for name in table.files}
    meta = json.loads(str(contents["meta"]))
    meta.update(changes.pop("meta", {}))
    contents.update(changes, meta=np.array(json.dumps(meta)))
    contents = {name: value for name, value in contents.items() if value is not None}
    np.savez_compressed(path, **contents)


# grid
def test_grid_ends():
    assert tables.VGS[0] == 0 and tables.VGS[-1] == 1.35 and len(tables.VGS) == 55
    assert tables.VDS[0] == 0 and tables.VDS[-1] == 1.35 and len(tables.VDS) == 16
    assert sum(1 for value in tables.VDS if value <= 0.2) > sum(1 for value in tables.VDS if 0.2 < value <= 0.4)
    assert tables.VSB == (0.0, 0.2, 0.4, 0.6, 0.8)
    assert tables.WIDTHS_UM == (0.15, 0.17, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0)
    assert tables.LENGTHS_UM[0] == 0.13 and tables.LENGTHS_UM[-1] == 10 and len(tables.LENGTHS_UM) == 12
    for axis in tables.grid().values():
        assert list(axis) == sorted(set(axis))


@pytest.mark.parametrize("device", tables.DEVICES)
def test_deck_saves_vdss_one_finger_each_length(device):
    deck = tables.deck(KIT, device, "ss", 0.5)
    assert "[vdss]" in deck and "vdsat" not in deck
    assert ".temp 125.0" in deck and ".lib cornerMOSlv.lib mos_ss" in deck
    instances = [line for line in deck.splitlines() if line.startswith("xl")]
    assert len(instances) == len(tables.LENGTHS_UM)
    assert all(" w=0.5u " in line and " ng=1 " in line for line in instances)


def test_pmos_deck_reverses_the_bias():
    nmos, pmos = tables.deck(KIT, "nmos", "tt", 1.0), tables.deck(KIT, "pmos", "tt", 1.0)
    assert "dc vg 0 1.35 0.025" in nmos and "dc vg 0 -1.35 -0.025" in pmos
    assert "alter vb dc = -$vsb" in nmos and "alter vb dc = $vsb" in pmos
    assert "alter vd dc = $vds" in nmos and "alter vd dc = -$vds" in pmos


def test_unknown_device_fails():
    with pytest.raises(tables.TableError, match="device: expected"):
        tables.deck(KIT, "npn", "tt", 1.0)


# freshness key
def test_key_follows_the_grid(monkeypatch):
    before = tables.freshness_key(KIT)
    assert tables.freshness_key(KIT) == before
    monkeypatch.setattr(tables, "VSB", (0.0, 0.2, 0.4))
    assert tables.freshness_key(KIT) != before


def test_key_follows_the_writer_sources(monkeypatch, tmp_path):
    before = tables.freshness_key(KIT)
    package = Path(tables.__file__).parent
    for source in ("tables.py", "ngspice.py", "kit.py"):
        shutil.copy(package / source, tmp_path / source)
    monkeypatch.setattr(tables, "__file__", str(tmp_path / "tables.py"))
    assert tables.freshness_key(KIT) == before
    (tmp_path / "tables.py").write_text((tmp_path / "tables.py").read_text() + "\n# changed\n")
    assert tables.freshness_key(KIT) != before


def test_key_needs_every_model_file(monkeypatch, tmp_path):
    folder = tmp_path / KIT
    for relative in ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi"):
        (folder / relative).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match="cornerMOSlv.lib"):
        tables.freshness_key(KIT)


# stored tables
def test_written_table_loads(tmp_path, arrays):
    stored(tmp_path, arrays)
    loaded = tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)
    assert loaded["meta"]["temp"] == 27.0
    assert loaded["gm"].shape == SHAPE and not list(tmp_path.rglob(".*partial*"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table for pmos at ff; build it with anthill-sizer tables"):
        tables.load(KIT, "pmos", "ff", tmp_path, key=KEY)


@pytest.mark.parametrize("garbage", [b"", b"not a table at all", b"PK\x03\x04 cut short"])
def test_garbled_table_fails(tmp_path, garbage):
    path = tables.path_of(tmp_path, KIT, "nmos", "tt")
    path.parent.mkdir(parents=True)
    path.write_bytes(garbage)
    with pytest.raises(tables.TableError, match="not a readable table") as caught:
        tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)
    assert str(path) in str(caught.value) and "\n" not in str(caught.value)


def test_table_of_another_kit_fails(tmp_path, arrays):
    stored(tmp_path, arrays, kit="nokit")
    with pytest.raises(tables.TableError, match="key 'kit': expected 'ihp-sg13g2', found 'nokit'"):
        tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)


@pytest.mark.parametrize("field, value", [("device", "pmos"), ("corner", "ff"), ("format", "other 0")])
def test_table_under_the_wrong_name_fails(tmp_path, arrays, field, value):
    path = stored(tmp_path, arrays)
    rewrite(path, meta={field: value})
    with pytest.raises(tables.TableError, match=f"key '{field}'"):
        tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)


def test_stale_table_fails(tmp_path, arrays):
    stored(tmp_path, arrays, key="f" * 64)
    with pytest.raises(tables.TableError, match="key 'freshness'.*stale"):
        tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)


def test_table_keyed_with_todays_writer_is_fresh(tmp_path, arrays):
    stored(tmp_path, arrays, key=tables.freshness_key(KIT))
    tables.load(KIT, "nmos", "tt", tmp_path)


@pytest.mark.parametrize("change", ["missing", "shape", "nan"])
def test_damaged_quantity_fails(tmp_path, arrays, change):
    path = stored(tmp_path, arrays)
    damaged = {"missing": None, "shape": np.zeros((2, 2), dtype=np.float32),
               "nan": np.where(np.arange(arrays["gds"].size).reshape(SHAPE) == 7, np.nan, arrays["gds"])}[change]
    rewrite(path, gds=damaged)
    with pytest.raises(tables.TableError, match="key 'gds'"):
        tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)


def test_changed_axis_fails(tmp_path, arrays):
    path = stored(tmp_path, arrays)
    rewrite(path, axis_vsb=np.array([0.0, 0.25, 0.4, 0.6, 0.8]))
    with pytest.raises(tables.TableError, match="key 'axis_vsb'"):
        tables.load(KIT, "nmos", "tt", tmp_path, key=KEY)


def test_failed_write_keeps_the_good_table(tmp_path, arrays, monkeypatch):
    path = stored(tmp_path, arrays)
    before = path.read_bytes()

    def broken(*args, **kwargs):
        raise OSError("disk full")

    monkeypatch.setattr(tables.np, "savez_compressed", broken)
    with pytest.raises(OSError):
        tables.write(path, KIT, "nmos", "tt", KEY, arrays)
    assert path.read_bytes() == before


# sweeps into arrays
def sweep_plot(model, vds, vsb, offset=0.0, overlap_slope=0.25):
    plot = {tables.op_vector("xl0", model, "vgs"): np.array(tables.VGS) + offset,
            tables.op_vector("xl0", model, "vds"): np.full(len(tables.VGS), vds),
            tables.op_vector("xl0", model, "vsb"): np.full(len(tables.VGS), vsb)}
    for index, length in enumerate(tables.LENGTHS_UM):
        for psp in tables.PSP:
            plot[tables.op_vector(f"xl{index}", model, psp)] = np.full(len(tables.VGS), length)
        for psp in tables.FIXED.values():
            plot[tables.op_vector(f"xl{index}", model, psp)] = np.full(len(tables.VGS), 1.0 + overlap_slope)
    for psp in tables.FIXED.values():
        plot[tables.op_vector("xpair", model, psp)] = np.full(len(tables.VGS), 1.0 + 2 * overlap_slope)
    return plot


def sweeps(model, **wrong):
    plots = [sweep_plot(model, vds, vsb) for vsb in tables.VSB for vds in tables.VDS]
    if "bias" in wrong:
        plots[wrong["bias"]] = sweep_plot(model, 0.33, 0.0)
    if "overlap_l" in wrong:
        plots[wrong["overlap_l"]][tables.op_vector("xl7", model, "cgdol")] *= 1.01
    return [{"out.raw": plots}] * len(tables.WIDTHS_UM)


def test_assemble_places_each_length():
    arrays = tables.assemble(KIT, "nmos", "tt", sweeps("sg13_lv_nmos"))
    assert arrays["gm"].shape == SHAPE
    assert arrays["gm"][2, 5, 3, 4, 10] == pytest.approx(tables.LENGTHS_UM[5])
    assert arrays["cgg"][2, 5, 3, 4, 10] == pytest.approx(tables.LENGTHS_UM[5] + 2 * 1.25)
    assert arrays["cgs_fixed"][2, 5, 3, 4, 10] == pytest.approx(1.0)


def test_assemble_refuses_overlaps_that_change_with_length():
    with pytest.raises(tables.TableError, match="sweep 2: cgdol changes with L"):
        tables.assemble(KIT, "nmos", "tt", sweeps("sg13_lv_nmos", overlap_l=2))


def test_assemble_refuses_a_sweep_at_the_wrong_bias():
    with pytest.raises(tables.TableError, match="sweep 3 has vds"):
        tables.assemble(KIT, "nmos", "tt", sweeps("sg13_lv_nmos", bias=3))


def test_assemble_refuses_a_short_run():
    results = sweeps("sg13_lv_pmos")
    results[0] = {"out.raw": results[0]["out.raw"][:-1]}
    with pytest.raises(tables.TableError, match="79 sweeps, expected 80"):
        tables.assemble(KIT, "pmos", "tt", results)


def test_job_expects_every_saved_vector():
    job = tables.job(KIT, "pmos", "ff", 2.0)
    assert isinstance(job, ngspice.Job)
    assert len(job.vectors) == len(tables.LENGTHS_UM) * len(tables.PSP) + len(tables.FIXED) + 3
    assert "save " + " ".join(job.vectors) in job.deck


# hot tables

def test_hot_table_holds_the_dc_quantities_alone(tmp_path, arrays):
    hot = {name: arrays[name] for name in tables.HOT_STORED}
    stored(tmp_path, hot, corner="ff_hot")
    loaded = tables.load(KIT, "nmos", "ff_hot", tmp_path, key=KEY)
    assert loaded["meta"]["temp"] == 125.0 and loaded["meta"]["process"] == "ff"
    assert set(loaded) - {"meta", "path"} == set(tables.HOT_STORED)


def test_hot_table_without_gm_fails(tmp_path, arrays):
    hot = {name: arrays[name] for name in tables.HOT_STORED if name != "gm"}
    stored(tmp_path, hot, corner="tt_hot")
    with pytest.raises(tables.TableError, match="key 'gm': expected an array"):
        tables.load(KIT, "nmos", "tt_hot", tmp_path, key=KEY)


def test_hot_deck_reads_its_process_at_125_c():
    deck = tables.deck(KIT, "pmos", "ff_hot", 1.0)
    assert ".lib cornerMOSlv.lib mos_ff" in deck and ".temp 125.0" in deck
    assert tables.names() == ("tt", "ss", "ff", "tt_hot", "ff_hot")


def test_hot_table_keeps_only_its_own_quantities(tmp_path, arrays):
    from anthill_sizer import lookup
    stored(tmp_path, {name: arrays[name] for name in tables.HOT_STORED}, corner="ff_hot")
    table = lookup.Table(tables.load(KIT, "nmos", "ff_hot", tmp_path, key=KEY))
    point = dict(w_um=1.0, l_um=1.0, vgs=0.5, vds=0.5, vsb=0.0)
    assert table.at("id", **point) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(KeyError, match="the ff_hot table holds"):
        table.scaled_many(("id", "cgg"), 1.0, 1, l_um=1.0, vgs=0.5, vds=0.5, vsb=0.0)
