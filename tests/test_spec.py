import itertools
import tomllib
from pathlib import Path

import pytest
import yaml

from anthill_sizer import cli, spec
from anthill_sizer.sizing import tia

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/tia.yaml"
BLOCKS = ("tia", "vga")
TOP_KEYS = ("block", "kit", "electrode", "load", "vref", "corners", "size_at", "rows", "design")
MISSING = object()

# Rows of the configuration that the sizer does not predict, each with its reason. A _mismatch row repeats its
# row over tt's samples, which only signoff runs, and is skipped by its suffix.
UNPREDICTED = {
    "tia": {
        "powerup_current_fast": "a transient from every node at 0 V, which only signoff simulates",
        "powerup_current_slow": "a transient from every node at 0 V, which only signoff simulates",
        "powerup_output_fast": "a transient from every node at 0 V, which only signoff simulates",
        "powerup_output_slow": "a transient from every node at 0 V, which only signoff simulates",
    },
    "vga": {
        "swing_code0": "a transient the sizer does not model, held instead by the headroom check of design.swing",
        "ringing_code0": "a transient the sizer does not model; gain_margin_code0_top holds its loop at that input",
        "offset_sigma": "a statistic of mismatch samples, which the sizer's tables do not hold",
    },
}


@pytest.fixture(scope="module")
def loaded():
    return spec.load(SPEC)


def locked(block) -> dict:
    return tomllib.loads((ROOT / f"signoff/{block}.limits.toml").read_text())


def configured(block) -> dict:
    """The locked rows and corners with the configuration's own."""
    own = tomllib.loads((ROOT / f"signoff/{block}.toml").read_text())
    assert own["include"] == f"signoff/{block}.limits.toml"
    limits = locked(block)
    return {"spec": limits["spec"] + own.get("spec", []), "corner": limits["corner"] + own.get("corner", [])}


def edited(tmp_path, where, value, block="tia") -> Path:
    """A copy of the block's specification with one key set to value, or removed when value is MISSING."""
    data = yaml.safe_load((ROOT / f"specs/{block}.yaml").read_text())
    *parents, last = where
    place = data
    for key in parents:
        place = place[key]
    if value is MISSING:
        del place[last]
    else:
        place[last] = value
    path = tmp_path / f"{block}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(capsys, tmp_path, path, key, words=()) -> None:
    assert cli.main(["size", str(path), "-o", str(tmp_path / "sized.yaml")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.endswith("\n"), error
    assert str(path) in error, error
    if key is not None:
        assert f": {key}: expected " in error, error
    else:
        assert ": expected " in error, error
    for word in words:
        assert word in error, f"{word!r} not in {error!r}"
    assert not (tmp_path / "sized.yaml").exists()


# comparisons with the signoff tables

def row_differences(loaded, rows) -> list:
    """Each key of a specification row that differs from the configuration row of its name."""
    expected = {row["name"]: row for row in rows}
    found = []
    for name, row in loaded.rows.items():
        if name not in expected:
            found.append(f"{name}: not a row of the configuration")
            continue
        given = expected[name]
        at = given.get("at", {})
        pairs = {"figure": (row.figure, given["figure"]), "unit": (row.unit, given["unit"]),
                 "min": (row.minimum, given.get("min")), "max": (row.maximum, given.get("max")),
                 "stretch": (row.stretch, given.get("stretch", False)),
                 "vdd": (row.vdd, at.get("vdd")), "temp": (row.temp, at.get("temp"))}
        found += [f"{name}.{key}: {ours!r} against {theirs!r}" for key, (ours, theirs) in pairs.items()
                  if ours != theirs]
    return found


def unlisted_rows(loaded, rows, unpredicted) -> list:
    """Configuration rows that are neither in the specification nor listed, and listed rows that are."""
    names = {row["name"] for row in rows if not row["name"].endswith("_mismatch")}
    found = [f"{name}: neither predicted nor listed" for name in sorted(names - set(loaded.rows) - set(unpredicted))]
    found += [f"{name}: listed but predicted" for name in sorted(set(unpredicted) & set(loaded.rows))]
    found += [f"{name}: listed but not a row of the configuration" for name in sorted(set(unpredicted) - names)]
    return found


def corner_differences(loaded, corners) -> list:
    """Corners found on one side only, and each value that differs between the two."""
    expected = {corner["name"]: corner for corner in corners}
    found = [f"{name}: missing from the specification" for name in sorted(set(expected) - set(loaded.corners))]
    found += [f"{name}: not a corner of the configuration" for name in sorted(set(loaded.corners) - set(expected))]
    for name in sorted(set(expected) & set(loaded.corners)):
        corner = loaded.corners[name]
        found += [f"{name}.{key}: {getattr(corner, key)!r} against {expected[name][key]!r}"
                  for key in spec.CORNER_KEYS if getattr(corner, key) != expected[name][key]]
    return found


def supply_difference(loaded, limits) -> list:
    """The supply row's vdd against the locked row's at table."""
    held = loaded.rows["supply_current"].vdd if "supply_current" in loaded.rows else None
    wanted = next(row for row in limits["spec"] if row["name"] == "supply_current")["at"]["vdd"]
    return [] if held == wanted else [f"supply_current.vdd: {held!r} against {wanted!r}"]


# the signoff tables

@pytest.mark.parametrize("block", BLOCKS)
def test_rows_equal_the_configured_table(block):
    loaded = spec.load(ROOT / f"specs/{block}.yaml")
    assert loaded.kit == locked(block)["kit"]
    assert row_differences(loaded, configured(block)["spec"]) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_every_row_is_predicted_or_listed(block):
    loaded = spec.load(ROOT / f"specs/{block}.yaml")
    assert unlisted_rows(loaded, configured(block)["spec"], UNPREDICTED[block]) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_corners_equal_the_configured_table(block):
    loaded = spec.load(ROOT / f"specs/{block}.yaml")
    assert corner_differences(loaded, configured(block)["corner"]) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_supply_row_is_held_at_the_locked_vdd(block):
    assert supply_difference(spec.load(ROOT / f"specs/{block}.yaml"), locked(block)) == []


@pytest.mark.parametrize("block, where, value, reported", [
    ("vga", ("rows", "gain_6db", "figure"), "gain.g2_db", "gain_6db.figure"),
    ("vga", ("rows", "bandwidth_18db"), {"figure": "gain.bw3_mhz", "unit": "kHz", "min": "1000 kHz",
                                         "stretch": True}, "bandwidth_18db.unit"),
    ("vga", ("rows", "gain_12db", "min"), "11.7 dB", "gain_12db.min"),
    ("vga", ("rows", "supply_ripple", "max"), "-41 dB", "supply_ripple.max"),
    ("vga", ("rows", "gain_0db", "stretch"), MISSING, "gain_0db.stretch"),
    ("vga", ("rows", "phase_margin_code3", "stretch"), True, "phase_margin_code3.stretch"),
    ("vga", ("rows", "supply_current", "vdd"), "1.08 V", "supply_current.vdd"),
    ("vga", ("rows", "supply_current", "vdd"), MISSING, "supply_current.vdd"),
    ("vga", ("rows", "phase_margin_code0", "temp"), "125 degC", "phase_margin_code0.temp"),
    ("vga", ("rows", "gain_24db"), {"figure": "gain.g4_db", "unit": "dB", "min": "23.8 dB", "stretch": True},
     "gain_24db"),
    ("tia", ("rows", "input_noise", "figure"), "noise.in_10k_pa", "input_noise.figure"),
    ("tia", ("rows", "supply_current_hot", "temp"), "85 degC", "supply_current_hot.temp"),
], ids=lambda item: "missing" if item is MISSING else None)
def test_changed_row_is_reported(tmp_path, block, where, value, reported):
    found = row_differences(spec.load(edited(tmp_path, where, value, block)), configured(block)["spec"])
    assert any(item.startswith(f"{reported}:") for item in found), found


@pytest.mark.parametrize("block, where, value, reported", [
    ("vga", ("rows", "supply_current", "vdd"), "1.08 V", "supply_current.vdd"),
    ("vga", ("rows", "supply_current", "vdd"), MISSING, "supply_current.vdd"),
    ("tia", ("rows", "supply_current", "vdd"), "1.32 V", "supply_current.vdd"),
], ids=lambda item: "missing" if item is MISSING else None)
def test_changed_supply_vdd_is_reported(tmp_path, block, where, value, reported):
    found = supply_difference(spec.load(edited(tmp_path, where, value, block)), locked(block))
    assert [item.split(":")[0] for item in found] == [reported], found


@pytest.mark.parametrize("block, where, value, reported", [
    ("vga", ("corners", "ss", "process"), "ff", "ss.process"),
    ("vga", ("corners", "ff", "vdd"), "1.2 V", "ff.vdd"),
    ("vga", ("corners", "ss", "temp"), "85 degC", "ss.temp"),
    ("vga", ("corners", "ff", "res"), "typ", "ff.res"),
    ("vga", ("corners", "tt", "cap"), "wcs", "tt.cap"),
    ("vga", ("corners", "ss_bcs"), {"process": "ss", "vdd": "1.08 V", "temp": "125 degC", "res": "bcs",
                                    "cap": "bcs"}, "ss_bcs"),
    ("tia", ("corners", "ss_bcs", "res"), "wcs", "ss_bcs.res"),
])
def test_changed_corner_is_reported(tmp_path, block, where, value, reported):
    found = corner_differences(spec.load(edited(tmp_path, where, value, block)), configured(block)["corner"])
    assert [item.split(":")[0] for item in found] == [reported], found


def test_missing_corner_is_reported():
    loaded = spec.load(ROOT / "specs/vga.yaml")
    corners = configured("vga")["corner"] + [dict(configured("vga")["corner"][0], name="tt_hot", temp=125)]
    assert corner_differences(loaded, corners) == ["tt_hot: missing from the specification"]


@pytest.mark.parametrize("block, dropped", [("vga", "swing_code0"), ("tia", "powerup_output_slow")])
def test_unlisted_row_is_reported(block, dropped):
    loaded = spec.load(ROOT / f"specs/{block}.yaml")
    listed = {name: why for name, why in UNPREDICTED[block].items() if name != dropped}
    assert unlisted_rows(loaded, configured(block)["spec"], listed) == [f"{dropped}: neither predicted nor listed"]


def test_listed_row_that_is_predicted_or_gone_is_reported(tmp_path):
    row = {"figure": "swing.err_mv", "unit": "mV", "max": "4 mV"}
    loaded = spec.load(edited(tmp_path, ("rows", "swing_code0"), row, "vga"))
    listed = dict(UNPREDICTED["vga"], swing_code1="no such row")
    assert unlisted_rows(loaded, configured("vga")["spec"], listed) == [
        "swing_code0: listed but predicted", "swing_code1: listed but not a row of the configuration"]


def test_own_hot_row_has_its_twin():
    rows = {row["name"]: row for row in configured("tia")["spec"]}
    base, twin = rows["supply_current_hot"], rows["supply_current_hot_mismatch"]
    assert twin.get("samples") == 40 and not base.get("samples")
    for key in ("figure", "min", "max", "unit", "cell", "at"):
        assert twin.get(key) == base.get(key), key


def test_each_mismatch_row_twins_a_binding_row():
    limits = locked("tia")
    rows = {row["name"]: row for row in limits["spec"]}
    twins = [row for row in limits["spec"] if row["name"].endswith("_mismatch")]
    binding = [row for row in limits["spec"] if not row.get("stretch") and not row["name"].endswith("_mismatch")]
    assert {row["name"] for row in twins} == {row["name"] + "_mismatch" for row in binding}
    for row in twins:
        base = rows[row["name"].removesuffix("_mismatch")]
        assert row.get("samples") == 40 and not base.get("samples"), row["name"]
        for key in ("figure", "min", "max", "unit", "cell", "at"):
            assert row.get(key) == base.get(key), f"{row['name']}: {key}"


def test_negative_decibels_and_degrees_are_accepted(tmp_path):
    found = spec.load(edited(tmp_path, ("corners", "tt", "temp"), "-40 degC"))
    assert found.rows["supply_ripple"].maximum == -40
    assert found.corners["tt"].temp == -40 and found.corners["ff"].temp == -40


# bad input

def test_yaml_that_does_not_parse(tmp_path, capsys):
    path = tmp_path / "tia.yaml"
    path.write_text(SPEC.read_text().replace("size_at: [tt, ss, ff, ss_bcs]", "size_at: [tt, ss, ff, ss_bcs"))
    refused(capsys, tmp_path, path, None, ["YAML"])


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "tia.yaml"
    path.write_text("")
    refused(capsys, tmp_path, path, "(top)", ["mapping"])


def test_missing_file(tmp_path, capsys):
    refused(capsys, tmp_path, tmp_path / "none.yaml", None, ["specification file", "no such file"])


@pytest.mark.parametrize("key", TOP_KEYS)
def test_missing_top_level_key(tmp_path, capsys, key):
    refused(capsys, tmp_path, edited(tmp_path, (key,), MISSING), key, ["missing"])


@pytest.mark.parametrize("where, value, key, words", [
    (("rows", "bandwidth", "figure"), MISSING, "rows.bandwidth.figure", ["missing"]),
    (("rows", "bandwidth", "unit"), MISSING, "rows.bandwidth.unit", ["missing"]),
    (("rows", "input_noise", "max"), MISSING, "rows.input_noise", ["min or a max"]),
    (("rows", "supply_current", "max"), "60 uAmp", "rows.supply_current.max", ["uA"]),
    (("rows", "supply_current", "max"), "60", "rows.supply_current.max", ["uA"]),
    (("rows", "supply_current", "max"), 60, "rows.supply_current.max", ["uA"]),
    (("rows", "supply_current", "max"), "0.06 mA", "rows.supply_current.max", ["uA"]),
    (("load",), "0 pF", "load", ["above zero"]),
    (("load",), "-1 pF", "load", ["above zero"]),
    (("corners", "ss", "vdd"), "0 V", "corners.ss.vdd", ["above zero"]),
    (("corners", "ss", "vdd"), "-1.08 V", "corners.ss.vdd", ["above zero"]),
    (("design", "feedback_resistor"), "0 kOhm", "design.feedback_resistor", ["above zero"]),
    (("design", "feedback_resistor"), "-100 kOhm", "design.feedback_resistor", ["above zero"]),
    (("rows", "transimpedance", "min"), "120 kOhm", "rows.transimpedance.max", ["above min"]),
    (("rows", "transimpedance", "min"), "130 kOhm", "rows.transimpedance.max", ["above min"]),
    (("gain",), "1 dB", "gain", ["known key"]),
    (("rows", "bandwidth", "typ"), "2 MHz", "rows.bandwidth.typ", ["known key"]),
    (("corners", "tt", "corner"), "tm", "corners.tt.corner", ["known key"]),
    (("electrode", "model"), "randles", "electrode.model", ["known key"]),
    (("design", "seed"), 1, "design.seed", ["known key"]),
    (("kit",), "nokit", "kit", ["nokit"]),
    (("design", "candidates"), 0, "design.candidates", ["whole number"]),
    (("design", "candidates"), 2.5, "design.candidates", ["whole number"]),
    (("design", "candidates"), "30", "design.candidates", ["whole number"]),
    (("vref",), 0, "vref", ["fraction of VDD"]),
    (("vref",), 1, "vref", ["fraction of VDD"]),
    (("vref",), 1.5, "vref", ["fraction of VDD"]),
    (("size_at",), ["tt", "typical"], "size_at", ["'typical'"]),
    (("design", "margins", "gain"), "1 dB", "design.margins.gain", ["name of a row"]),
    (("design", "margins", "input_noise"), "-0.1 pA/rtHz", "design.margins.input_noise", ["zero or more"]),
    (("design", "margins", "input_noise"), "1 pA/rtHz", "design.margins.input_noise", ["under the row's max"]),
    (("design", "margins", "transimpedance"), "20 kOhm", "design.margins.transimpedance", ["leave room between min and max"]),
    (("design", "loop_gain_100k"), "100", "design.loop_gain_100k", ["a mapping"]),
    (("electrode", "stability"), [], "electrode.stability", ["a case name"]),
    (("electrode", "stability"), ["E2", "E9"], "electrode.stability", ["'E9'"]),
    (("rows", "transimpedance", "temp"), "125 degC", "rows.transimpedance.temp", ["supply_current_hot alone"]),
    (("rows", "supply_current_hot", "temp"), "85 degC", "rows.supply_current_hot.temp", ["tt table", "85"]),
    (("rows", "supply_current_hot", "temp"), MISSING, "rows.supply_current_hot.temp", ["supply_current_hot alone"]),
    (("rows", "supply_current_hot", "vdd"), MISSING, "rows.supply_current_hot", ["with a vdd"]),
    (("corners", "ss_bcs", "temp"), "85 degC", "corners.ss_bcs.temp", ["ss table", "85"]),
    (("design", "loop_gain_100k"), {"min": 0, "corner": "ss"}, "design.loop_gain_100k.min", ["above zero"]),
    (("design", "loop_gain_100k"), {"min": "100", "corner": "ss"}, "design.loop_gain_100k.min", ["above zero"]),
    (("design", "loop_gain_100k"), {"min": 100, "corner": "sf"}, "design.loop_gain_100k.corner", ["one of"]),
    (("design", "loop_gain_100k"), {"min": 100}, "design.loop_gain_100k.corner", ["missing"]),
    (("design", "wiring"), {"IN": "-1 fF"}, "design.wiring.IN", ["zero or more"]),
    (("design", "wiring"), {"IN": "89 fOhm"}, "design.wiring.IN", ["unit F"]),
    (("design", "wiring"), ["IN"], "design.wiring", ["mapping"]),
], ids=lambda item: "missing" if item is MISSING else None)
def test_bad_input_stops_size(tmp_path, capsys, where, value, key, words):
    refused(capsys, tmp_path, edited(tmp_path, where, value), key, words)


def test_margins_just_inside_their_limits_are_accepted(tmp_path):
    path = edited(tmp_path, ("design", "margins", "input_noise"), "0.99 pA/rtHz")
    assert spec.load(path).margins["input_noise"].amount == 0.99
    path = edited(tmp_path, ("design", "margins", "transimpedance"), "19.9 kOhm")
    assert spec.load(path).margins["transimpedance"].amount == 19.9
    path = edited(tmp_path, ("design", "margins", "phase_margin"), "0 deg")
    assert spec.load(path).margins["phase_margin"].amount == 0


# limits and margins

def just_past(value: float, outward: int) -> float:
    return value + outward * abs(value) * 1e-9


@pytest.mark.parametrize("name, bound, outward", [
    ("bandwidth", 1.0, -1),
    ("supply_current", 60.0, 1),
    ("supply_ripple", -40.0, 1),
    ("transimpedance", 80.0, -1),
    ("transimpedance", 120.0, 1),
])
def test_limit_met_exactly_and_just_past(loaded, name, bound, outward):
    row = loaded.rows[name]
    assert row.holds(bound) and tia.meets(loaded, name, bound, margin=False)
    assert not row.holds(just_past(bound, outward))
    assert not tia.meets(loaded, name, just_past(bound, outward), margin=False)
    assert row.holds(just_past(bound, -outward))


@pytest.mark.parametrize("name, bound, outward", [
    ("bandwidth", 1.0, -1),
    ("supply_current", 60.0, 1),
    ("supply_ripple", -40.0, 1),
    ("input_noise", 1.0, 1),
    ("transimpedance", 80.0, -1),
    ("transimpedance", 120.0, 1),
])
def test_margin_met_exactly_and_just_past(loaded, name, bound, outward):
    tightened = bound - outward * loaded.margin(name, bound)
    assert tia.meets(loaded, name, tightened)
    assert tia.meets(loaded, name, just_past(tightened, -outward))
    assert not tia.meets(loaded, name, just_past(tightened, outward))
    assert tia.meets(loaded, name, just_past(tightened, outward), margin=False)


# the worst corner

def orders(values: dict):
    return [dict(order) for order in itertools.permutations(values.items())]


@pytest.mark.parametrize("name, values, worst", [
    ("bandwidth", {"tt": 1.5, "ss": 1.1}, "ss"),
    ("bandwidth", {"tt": 1.5, "ss": 0.9, "ff": 1.2}, "ss"),
    ("supply_current", {"tt": 50.0, "ff": 58.0}, "ff"),
    ("supply_current", {"tt": 50.0, "ss": 45.0, "ff": 61.0}, "ff"),
    ("supply_ripple", {"tt": -45.0, "ss": -41.0}, "ss"),
    ("supply_ripple", {"tt": -45.0, "ss": -41.0, "ff": -50.0}, "ss"),
    ("supply_ripple", {"tt": -45.0, "ss": -38.0, "ff": -50.0}, "ss"),
    ("transimpedance", {"tt": 82.0, "ss": 117.0}, "tt"),
    ("transimpedance", {"tt": 100.0, "ss": 83.0, "ff": 118.0}, "ff"),
])
def test_worst_corner_in_every_order(loaded, name, values, worst):
    for order in orders(values):
        assert loaded.rows[name].worst(order) == worst, order


def test_worst_row_in_every_order(loaded):
    passing = {"idd_ua": 40.0, "idd_hot_ua": 50.0, "zt_10k_kohm": 100.0, "bw_mhz": 2.0, "in_100k_pa": 0.5,
               "pm_deg": 70.0, "ripple_100k_db": -50.0, "loop_100k": 1000.0}
    found = {"tt": dict(passing), "ss": dict(passing, pm_deg=58.0), "ff": dict(passing, bw_mhz=1.35),
             "ss_bcs": dict(passing, idd_hot_ua=54.0)}
    slack = (58.0 - 55.0 - loaded.margin("phase_margin", 55.0)) / 55.0
    for order in orders(found):
        assert tia.worst_row(loaded, order) == ("phase_margin", "ss", 58.0)
        assert tia.worst_slack(loaded, order) == pytest.approx(slack)


# the loop-gain aid, where a specification gives it

def test_loop_gain_aid_is_held_only_where_given(tmp_path, loaded):
    values = {"idd_ua": 40.0, "idd_hot_ua": 50.0, "zt_10k_kohm": 100.0, "bw_mhz": 2.0, "in_100k_pa": 0.5,
              "pm_deg": 70.0, "ripple_100k_db": -50.0, "loop_100k": 99.0}
    assert loaded.loop_gain_min is None
    assert tia.missed(loaded, "ss", values) == set()
    aided = spec.load(edited(tmp_path, ("design", "loop_gain_100k"), {"min": 100, "corner": "ss"}))
    assert tia.missed(aided, "ss", values) == {tia.LOOP_GAIN}
    assert tia.missed(aided, "ss", dict(values, loop_100k=100.0)) == set()
    assert tia.missed(aided, "tt", values) == set()


def test_stability_cases_read_as_a_list_or_one_name(tmp_path, loaded):
    assert loaded.stability == ("E2", "E3")
    assert spec.load(edited(tmp_path, ("electrode", "stability"), "E2")).stability == ("E2",)


# margins in percent of the limit

def test_percent_margins_scale_with_each_bound(loaded):
    assert loaded.margins["supply_current"].fraction == pytest.approx(0.08)
    assert loaded.margin("supply_current", 60.0) == pytest.approx(4.8)
    assert loaded.margin("transimpedance", 80.0) == pytest.approx(4.0)
    assert loaded.margin("transimpedance", 120.0) == pytest.approx(6.0)
    assert tia.meets(loaded, "transimpedance", 84.0) and not tia.meets(loaded, "transimpedance", 83.99)
    assert tia.meets(loaded, "transimpedance", 114.0) and not tia.meets(loaded, "transimpedance", 114.01)
    assert tia.meets(loaded, "supply_current", 55.2) and not tia.meets(loaded, "supply_current", 55.21)


@pytest.mark.parametrize("text, words", [("50%", ["under 50"]), ("-1%", ["zero or more"]), ("eight %", ["percent"]),
                                         ("%", ["percent"])])
def test_bad_percent_margins_stop_size(tmp_path, capsys, text, words):
    path = edited(tmp_path, ("design", "margins", "supply_current"), text)
    refused(capsys, tmp_path, path, "design.margins.supply_current", words)


def test_percent_margins_that_close_the_window_stop_size(tmp_path, capsys):
    path = edited(tmp_path, ("design", "margins", "transimpedance"), "20%")
    refused(capsys, tmp_path, path, "design.margins.transimpedance", ["leave room between min and max"])
