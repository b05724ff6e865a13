import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from layout import compare_pcells as compare
from layout import primitive_set

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "wider_last_finger.patch"
CELL = "nmos_w10_l1_ng4"
CELLS = ["nmos_w10_l1_ng4", "rppd_w0p5_l10"]

NETLIST = """* nmos_w10_l1_ng4, extracted by Magic
.subckt nmos_w10_l1_ng4 D G S B
X0 S G D B sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.475p pd=2.88u
+ as=0.85p ps=5.68u w=2.5u l=1u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=1u pre_layout=0
Cw0 B D 3.468e-17
Rfloat0 net_0_0 0 1e15
.ends nmos_w10_l1_ng4
"""


def report(**changes) -> dict:
    items = {"drc": [{"name": "nmos_w10_l1_ng4", "status": "pass", "text": "no violation"},
                     {"name": "rppd_w0p5_l10/M1.d", "status": "fail", "text": "KLayout: 1 of 'Min. Metal1 area'"}],
             "lvs": [{"name": cell, "status": "pass", "text": "1 devices and 4 ports match"} for cell in CELLS]}
    checks = {check: {"status": "fail" if check == "drc" else "pass", "items": found} for check, found in items.items()}
    checks.update(changes)
    return {"verdict": "FAIL", "checks": checks}


def write(tmp_path, content, name="report.json") -> Path:
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def mos(widths, l=1.0):
    return [{"model": "sg13_lv_nmos", "nodes": ["D", "G", "S", "B"],
             "params": {"w": w * 1e-6, "l": l * 1e-6, "ad": 1e-12, "pd": 4e-6, "as": 1e-12, "ps": 4e-6}}
            for w in widths]


# report

def test_report_gives_each_cell_its_items(tmp_path):
    found = compare.read_report(write(tmp_path, report()), CELLS)
    assert found["nmos_w10_l1_ng4"]["drc"]["status"] == "pass"
    assert found["rppd_w0p5_l10"]["drc"]["status"] == "fail"
    assert compare.violations(found["rppd_w0p5_l10"]["drc"]) == "M1.d"
    assert found["rppd_w0p5_l10"]["lvs"]["status"] == "pass"


@pytest.mark.parametrize("content", [
    "{\"checks\": {\"drc\": ",
    "",
    {"verdict": "PASS"},
    report(drc=None),
    report(lvs={"status": "pass"}),
    report(lvs={"status": "skipped", "items": []}),
    report(drc={"status": "pass", "items": [{"name": "nmos_w10_l1_ng4", "status": "pass"}]}),
    report(drc={"status": "pass", "items": [{"name": "nmos_w10_l1_ng4", "status": "n/a", "text": "?"}]}),
    report(lvs={"status": "pass", "items": [{"name": "nmos_w10_l1_ng4", "status": "pass", "text": "match"}]}),
], ids=["cut", "empty", "no checks", "no drc", "no items", "unknown status", "item without text",
        "unknown item status", "cell missing"])
def test_garbled_or_missing_report_section_fails(tmp_path, content):
    with pytest.raises(compare.CompareError):
        compare.read_report(write(tmp_path, content), CELLS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="unreadable"):
        compare.read_report(tmp_path / "report.json", CELLS)


# extracted netlists

def test_netlist_gives_the_device(tmp_path):
    devices = compare.read_devices(write(tmp_path, NETLIST, "cell.spice"), CELL)
    summary = compare.summarise(devices, "nmos")
    assert (summary["w"], summary["l"], summary["ng"]) == (10.0, 1.0, 4)
    assert summary["diffusion"] == {"ad": 1.9, "pd": 11.52, "as": 2.65, "ps": 17.12}


@pytest.mark.parametrize("content", [
    NETLIST.replace("Cw0 B D 3.468e-17", "Cw0 B D lots"),
    NETLIST.replace("Cw0 B D 3.468e-17", "M0 D G S B nmos w=1u"),
    NETLIST.replace("X3 D G S B", "X3 D G S B sg13_lv_nmos w=one"),
    NETLIST.replace(".ends nmos_w10_l1_ng4\n", ""),
    NETLIST.replace(".subckt nmos_w10_l1_ng4", ".subckt nmos_w0p15_l0p13"),
    "",
], ids=["bad value", "unknown element", "bad parameter", "no ends", "other cell", "empty"])
def test_garbled_netlist_fails(tmp_path, content):
    with pytest.raises(compare.CompareError):
        compare.read_devices(write(tmp_path, content, "cell.spice"), CELL)


def test_finger_a_grid_step_wider_is_another_device():
    kit = compare.summarise(mos([2.5] * 4), "nmos")
    assert compare.same_device(compare.summarise(mos([2.5] * 4), "nmos"), kit)
    assert not compare.same_device(compare.summarise(mos([2.5] * 3 + [2.505]), "nmos"), kit)
    assert not compare.same_device(compare.summarise(mos([2.5] * 3), "nmos"), kit)
    assert not compare.same_device(compare.summarise(mos([2.5] * 4, l=1.005), "nmos"), kit)


def test_bent_resistor_within_half_a_grid_step_is_the_same():
    own = {"model": "rppd", "w": 0.5, "l": 10.0017, "b": 2}
    assert compare.same_device(own, {"model": "rppd", "w": 0.5, "l": 10.0, "b": 2})
    assert not compare.same_device(own, {"model": "rppd", "w": 0.5, "l": 10.0017, "b": 3})


def test_two_models_are_never_the_same_device():
    devices = mos([1.0]) + [{"model": "sg13_lv_pmos", "nodes": ["D", "G", "S", "B"], "params": {"w": 1e-6}}]
    summary = compare.summarise(devices, "nmos")
    assert not compare.same_device(summary, compare.summarise(mos([1.0, 1.0]), "nmos"))


# a missing kit

def test_missing_kit_fails(tmp_path, capsys):
    assert compare.main(["--kit", "nokit", "--out", str(tmp_path), CELL]) == 2
    assert "nokit" in capsys.readouterr().err


def test_kit_not_installed_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert compare.main(["--out", str(tmp_path), CELL]) == 2
    assert "not installed" in capsys.readouterr().err


def test_rings_are_left_out():
    assert not set(primitive_set.RINGS) & set(primitive_set.signed())


# runs of signoff

def copy_project(target: Path):
    listed = ["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"]
    tracked = subprocess.run(listed, cwd=ROOT, capture_output=True, text=True, check=True)
    for name in tracked.stdout.split("\0"):
        if name and (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)


@pytest.mark.built
def test_wider_finger_fails_the_comparison(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    copy_project(copy)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    drawn = subprocess.run([sys.executable, "-m", "layout.primitive_set", "build/gds"], cwd=copy,
                           capture_output=True, text=True, timeout=120)
    assert drawn.returncode == 0, drawn.stderr
    done = subprocess.run([sys.executable, "-m", "layout.compare_pcells", CELL], cwd=copy,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"{CELL}: own and kit extract to different devices" in done.stderr
    assert "'w': 10.005" in done.stderr


@pytest.mark.built
def test_every_signed_cell_extracts_to_the_kit_device(built):
    result = json.loads(built("build/pcells/compare.json").read_text())
    assert list(result["cells"]) == primitive_set.signed()
    for cell, entry in result["cells"].items():
        assert entry["same_device"], cell
        assert entry["own"]["drc"]["status"] == "pass", cell
        assert entry["own"]["lvs"]["status"] == "pass", cell
