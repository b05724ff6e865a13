import hashlib
import json
import re
from pathlib import Path

import pytest

from anthill_sizer.views import datasheet

LIMITS = """kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "transimpedance"
figure = "ac.zt_10k_kohm"
min = 80
max = 120
unit = "kOhm"

[[spec]]
name = "phase_margin_mismatch"
figure = "loop.pm_deg"
min = 55
unit = "deg"
samples = 3

[[spec]]
name = "supply_current_mismatch"
figure = "dc.idd_ua"
max = 60
unit = "uA"
samples = 3
"""
CONFIG = """include = "{limits}"

[[spec]]
name = "powerup_current_fast"
figure = "powerup.powerup_idd_fast"
min = 0.95
max = 1.05
unit = "x"
"""
VALUES = """row,where,value,unit,netlist
transimpedance,tt,99.7,kOhm,layout
transimpedance,ss,111.8,kOhm,layout
phase_margin_mismatch,tt sample 1,73.0,deg,layout
phase_margin_mismatch,tt sample 2,71.0,deg,layout
phase_margin_mismatch,tt sample 3,75.0,deg,layout
supply_current_mismatch,tt sample 1,28.0,uA,layout
supply_current_mismatch,tt sample 2,29.0,uA,layout
supply_current_mismatch,tt sample 3,27.0,uA,layout
powerup_current_fast,tt,1.0,x,layout
powerup_current_fast,ss,1.01,x,layout
"""
VREF_LOG = "\n".join(f"{name} = {value}" for name, value in (
    ("vref_gain_10k_db", 2.37), ("vref_gain_100k_db", 9.08), ("vref_phase_100k_deg", 11.9),
    ("vref_noise_room_nv", 26.9), ("vref_ripple_room_db", -51.3))) + "\n"


def make_run(root: Path) -> dict:
    """A small signoff run folder with every input the datasheet reads."""
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/limits.toml").write_text(LIMITS)
    config = root / "signoff/config.toml"
    config.write_text(CONFIG.format(limits=root / "signoff/limits.toml"))
    bench = root / "benches/ac.sp"
    bench.parent.mkdir()
    bench.write_text("* ac\n")
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec/values.csv").write_text(VALUES)
    report = {"verdict": "PASS", "figures": {"tia.area_um2": 26847.16, "tia.wiring_fF": 1198.1},
              "checks": {"spec": {"items": [{"name": name, "status": "pass"} for name in
                                            ("transimpedance", "phase_margin_mismatch", "supply_current_mismatch",
                                             "powerup_current_fast")]}},
              "inputs": {"benches/ac.sp": hashlib.sha256(bench.read_bytes()).hexdigest()}}
    (run / "report.json").write_text(json.dumps(report))
    vref = root / "vref"
    for corner in ("tt", "ss"):
        (vref / "spec/vref" / corner).mkdir(parents=True)
        (vref / "spec/vref" / corner / "run.log").write_text(VREF_LOG)
    return dict(run=run, vref_run=vref, config=config, root=root)


@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "commit", lambda root: "abc1234")
    return make_run(tmp_path)


# worst, typical and best

ROW_BOTH = {"name": "transimpedance", "min": 80, "max": 120}
ROW_MIN = {"name": "phase_margin", "min": 55}
ROW_MAX = {"name": "supply_current", "max": 60}


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_a_lower_limit_picks_the_least_as_worst(order):
    values = [("tt", 73.0), ("ss", 78.0), ("ff", 68.0)][::order]
    worst, typical, best = datasheet.spread(ROW_MIN, values)
    assert worst == ("ff", 68.0) and typical == ("tt", 73.0) and best == ("ss", 78.0)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_an_upper_limit_picks_the_greatest_as_worst(order):
    values = [("tt", 29.0), ("ss", 35.0), ("ff", 26.0)][::order]
    worst, _, best = datasheet.spread(ROW_MAX, values)
    assert worst == ("ss", 35.0) and best == ("ff", 26.0)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_a_window_picks_the_nearest_edge_as_worst(order):
    values = [("tt", 99.7), ("ss", 111.8), ("ff", 89.0)][::order]
    worst, _, best = datasheet.spread(ROW_BOTH, values)
    assert worst == ("ss", 111.8) and best == ("tt", 99.7)


def test_spread_of_samples_is_typically_their_mean():
    row = dict(ROW_MIN, samples=3)
    assert datasheet.spread(row, [("tt sample 1", 70.0), ("tt sample 2", 74.0), ("tt sample 3", 72.0)])[1] == \
        ("mean", 72.0)


def test_margin_just_past_each_limit_is_negative():
    assert datasheet.margin(ROW_BOTH, 120.01) < 0 < datasheet.margin(ROW_BOTH, 119.99)
    assert datasheet.margin(ROW_BOTH, 79.99) < 0 < datasheet.margin(ROW_BOTH, 80.01)
    assert datasheet.margin(ROW_MIN, 54.99) < 0 < datasheet.margin(ROW_MIN, 55.01)


def test_a_row_without_values_or_limits_fails():
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.spread(ROW_MIN, [])
    with pytest.raises(datasheet.DatasheetError, match="no min or max"):
        datasheet.margin({"name": "area"}, 1.0)


# the run's files

def test_render_fills_every_section(folders):
    text = datasheet.render(**folders)
    assert text.splitlines()[0].startswith("<!-- Generated by anthill-sizer datasheet")
    assert "at commit abc1234" in text
    assert "| transimpedance | binding | 80 to 120 | kOhm | 111.8 (ss) | 99.7 | 99.7 (tt) | pass |" in text
    assert "| powerup_current_fast | own | 0.95 to 1.05 | x | 1.01 (ss) | 1 | 1 (tt) | pass |" in text
    assert "| phase_margin_mismatch | deg | 73 | 2 | 71 | 75 |" in text
    assert "| tt | 2.37 | 9.08 | 26.9 | -51.3 |" in text
    assert "| area of the bounding box (um2) | 26847 |" in text


def test_a_garbled_value_fails(folders):
    path = folders["run"] / "spec/values.csv"
    path.write_text(path.read_text().replace("99.7", "9x.7"))
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.render(**folders)


def test_a_missing_values_file_fails(folders):
    (folders["run"] / "spec/values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.render(**folders)


def test_a_row_that_the_run_did_not_print_fails(folders):
    path = folders["run"] / "spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "powerup" not in line) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="powerup_current_fast"):
        datasheet.render(**folders)


def test_a_failed_run_makes_no_datasheet(folders):
    path = folders["run"] / "report.json"
    path.write_text(path.read_text().replace('"PASS"', '"FAIL"'))
    with pytest.raises(datasheet.DatasheetError, match="verdict FAIL"):
        datasheet.render(**folders)


def test_a_bench_changed_since_the_run_fails(folders):
    (folders["root"] / "benches/ac.sp").write_text("* ac, changed\n")
    with pytest.raises(datasheet.DatasheetError, match="benches/ac.sp has changed"):
        datasheet.render(**folders)


def test_a_vref_figure_left_unprinted_fails(folders):
    log = folders["vref_run"] / "spec/vref/ss/run.log"
    log.write_text(VREF_LOG.replace("vref_noise_room_nv", "other"))
    with pytest.raises(datasheet.DatasheetError, match="vref_noise_room_nv"):
        datasheet.render(**folders)


def test_a_row_that_signoff_did_not_judge_fails(folders):
    path = folders["run"] / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no item for row transimpedance"):
        datasheet.render(**folders)


def test_a_stretch_row_past_its_limit_is_unmet(folders):
    path = folders["config"]
    path.write_text(path.read_text().replace('name = "powerup_current_fast"',
                                             'name = "powerup_current_fast"\nstretch = true')
                    .replace("max = 1.05", "max = 1.005"))
    assert "| powerup_current_fast | stretch | 0.95 to 1.005 | x | 1.01 (ss) | 1 | 1 (tt) | unmet |" in \
        datasheet.render(**folders)


def test_a_report_without_area_fails(folders):
    path = folders["run"] / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["tia.area_um2"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="tia.area_um2"):
        datasheet.render(**folders)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two points"),
    (" frequency zt\n 1e3 1e5\n 1e4 x\n", "not numbers"),
    (" frequency zt\n 1e3 1e5\n 1e4 1e5 3\n", "expected 2 columns"),
])
def test_a_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_sweep(path, 2)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="wrdata"):
        datasheet.read_sweep(tmp_path / "none.txt", 2)


# the committed datasheet against a fresh one

SHEET = "| row | worst |\n|---|---|\n| phase_margin | {} | pass |\n"


@pytest.mark.parametrize("first, second", [("73.44 (tt)", "73.44 (tt)"), ("0.6479 (tt sample 35)",
                                                                          "0.6479 (tt sample 30)"),
                                           ("-3.353e-05", "-3.342e-05"), ("100", "100.49")])
def test_figures_within_the_tolerance_agree(first, second):
    for pair in ((first, second), (second, first)):
        assert datasheet.differences(SHEET.format(pair[0]), SHEET.format(pair[1])) == []


@pytest.mark.parametrize("first, second", [("100", "100.51"), ("0.0100", "0.0102"), ("73.44", "n/a"),
                                           ("73.44 (tt)", "73.44 (tt) | extra")])
def test_figures_past_the_tolerance_differ(first, second):
    for pair in ((first, second), (second, first)):
        assert datasheet.differences(SHEET.format(pair[0]), SHEET.format(pair[1]))


@pytest.mark.parametrize("second, agree", [("0.03684", True), ("0.0380", False)])
def test_the_disturbance_is_held_within_its_own_part(second, agree):
    sheet = "| row | worst |\n|---|---|\n| digital_disturbance | {} | pass |\n"
    for pair in (("0.03704", second), (second, "0.03704")):
        assert (datasheet.differences(sheet.format(pair[0]), sheet.format(pair[1])) == []) == agree


def test_a_missing_table_line_differs():
    assert datasheet.differences(SHEET.format("1"), SHEET.format("1") + "| area | 2 |\n")


# differences on rows listed as misses

PENDING = Path("signoff/pending")


def listed(pending: str) -> set:
    return set(re.findall(r"^misses:datasheet:(\S+)\s", pending, re.MULTILINE))


def unlisted(found: list, rows: set) -> list:
    return [line for line in found if line.split(":")[0] not in rows]


@pytest.mark.parametrize("pending, rows", [
    ("misses:datasheet:powerup_output_fast   reason\n", {"powerup_output_fast"}),
    ("# misses:datasheet:powerup_output_fast   reason\n", set()),
    ("misses:loop_step:powerup_output_fast   reason\n", set()),
    ("misses:datasheet:powerup_output_fast   a\nmisses:datasheet:area   b\n", {"powerup_output_fast", "area"}),
    ("", set()),
])
def test_listed_rows_are_read_from_pending(pending, rows):
    assert listed(pending) == rows


def test_only_a_listed_row_is_let_differ():
    found = ["powerup_output_fast: -0.0009187 (ss) against -0.002438 (ss)", "bandwidth: 1.905 (ss) against 1.7 (ss)",
             "27 table lines against 28", "| area | 2 | against | area |"]
    assert unlisted(found, {"powerup_output_fast"}) == found[1:]
    assert unlisted(found, {"powerup_output"}) == found
    assert unlisted(found, set()) == found


# the committed datasheet against the run in CI

@pytest.mark.built
def test_committed_datasheet_holds_the_figures_of_the_run(built):
    fresh = built("build/datasheet/tia-datasheet.md").read_text()
    committed = datasheet.DATASHEET.read_text()
    assert committed.splitlines()[0].startswith("<!-- Generated by anthill-sizer datasheet")
    found = datasheet.differences(committed, fresh)
    assert unlisted(found, listed(PENDING.read_text())) == []
    for name in ("zt", "noise", "samples_current", "samples_phase_margin"):
        assert (datasheet.PLOTS / f"{name}.svg").is_file()
        assert f"tia-datasheet/{name}.svg" in committed
    if found:
        pytest.xfail("misses:datasheet: " + "; ".join(found))
