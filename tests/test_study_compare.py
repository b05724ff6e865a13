import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent / "cases" / "study"
specification = importlib.util.spec_from_file_location("study_compare", HERE / "compare.py")
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)

LIMITS_TEXT = compare.LIMITS.read_text()


def limits_file(tmp_path, text: str) -> Path:
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def step(factor, current, ripple=-50.0, margins=(60.0, 60.0, 60.0), noise=(0.8, 0.9)):
    return compare.Step(factor, {"tt": current * 0.8, "ss": current}, dict(zip(compare.CORNERS, margins)),
                        dict(zip(("tt", "ss"), noise)), ripple, 100.0)


def devices(path: Path, cell: str) -> dict:
    """Name: (nodes, model, parameters) of every device inside one subcircuit."""
    found, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            model = next(index for index, word in enumerate(words)
                         if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"))
            found[words[0].upper()] = (tuple(words[1:model]), words[model], tuple(words[model + 1:]))
    return found


def ports(path: Path, cell: str) -> list:
    return next(line.split()[2:] for line in path.read_text().splitlines() if line.split()[:2] == [".subckt", cell])


def test_limits_give_corners_supply_margin_and_noise():
    limits = compare.read_limits(compare.LIMITS)
    assert limits.kit == "ihp-sg13g2"
    assert set(compare.CORNERS) <= set(limits.corners)
    assert limits.corners["ss"] == compare.Corner("ss", "ss", 1.08, 125, "wcs", "wcs")
    assert (limits.supply_vdd, limits.margin_deg, limits.noise_pa) == (1.2, 55.0, 1.0)


@pytest.mark.parametrize("text, message", [
    ("kind = [", "it is not TOML"),
    (LIMITS_TEXT.replace('name = "ff"', 'name = "fs"'), "expected ff, found tt, ss, fs"),
    (LIMITS_TEXT.replace("vdd = 1.08", 'vdd = "1.08"'), "corner\\[1\\]: expected vdd and temp as numbers"),
    (LIMITS_TEXT.replace("at = {vdd = 1.2}", ""), "supply_current: expected at.vdd"),
    (LIMITS_TEXT.replace("min = 55", 'min = "55"'), "phase_margin: expected min"),
    (LIMITS_TEXT.replace("max = 1.0\n", ""), "input_noise: expected max"),
    (LIMITS_TEXT.replace('kit = "ihp-sg13g2"', ""), "kit: expected"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    with pytest.raises(compare.StudyError, match=message):
        compare.read_limits(limits_file(tmp_path, text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(compare.StudyError, match="limits file, found no such file"):
        compare.read_limits(tmp_path / "none.toml")


def test_deck_opens_with_title_supply_models_and_cells():
    limits = compare.read_limits(compare.LIMITS)
    netlist = compare.NETLISTS["indirect"]
    bench = compare.BENCHES / "loop.sp"
    lines = compare.deck(bench, netlist, compare.libraries(limits.kit, limits.corners["ss"]), 1.08,
                         compare.LOOP_GAIN).splitlines()
    assert lines[0] == bench.read_text().splitlines()[0]
    assert lines[1] == ".param vdd=1.08"
    assert [line.split()[-1] for line in lines[2:5]] == ["mos_ss", "res_wcs", "cap_wcs"]
    assert lines[5:7] == [".temp 125", f".include {netlist}"]
    extra = compare.LOOP_GAIN.splitlines()
    assert lines[lines.index(".endc") - len(extra):lines.index(".endc")] == extra
    assert not any("$ROOT" in line for line in lines)


@pytest.mark.parametrize("count", [0, 2])
def test_bench_without_one_endc_fails(tmp_path, count):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.control\nop\n" + ".endc\n" * count + ".end\n")
    with pytest.raises(compare.StudyError, match=f"expected one line, found {count}"):
        compare.deck(bench, compare.NETLISTS["miller"], [], 1.2, compare.LOOP_GAIN)


def test_unknown_corner_section_fails():
    corner = compare.Corner("hot", "ss", 1.08, 125, "high", "wcs")
    with pytest.raises(compare.StudyError, match="res 'high': expected one of typ, wcs, bcs"):
        compare.libraries("ihp-sg13g2", corner)


def test_unknown_kit_fails():
    with pytest.raises(compare.kits.KitError, match="nokit"):
        compare.libraries("nokit", compare.Corner("tt", "tt", 1.2, 27, "typ", "typ"))


def test_figures_read_numbers_and_refuse_a_missing_one():
    text = "pm_deg = 6.610000e+01\nloop_gain_100k      =  1.994367e+02\nugf_mhz = nan\n"
    assert compare.figures(text, ("pm_deg", "loop_gain_100k"), "log") == {"pm_deg": 66.1, "loop_gain_100k": 199.4367}
    with pytest.raises(compare.StudyError, match="log: ugf_mhz: expected a line"):
        compare.figures(text, ("pm_deg", "ugf_mhz"), "log")


def test_scaling_touches_the_named_devices_only():
    source = compare.NETLISTS["indirect"]
    before = source.read_text().splitlines()
    after = compare.scaled(source.read_text(), compare.SCALED["partial"][1], 0.6, source).splitlines()
    changed = {old.split()[0] for old, new in zip(before, after) if old != new}
    assert changed == set(compare.SCALED["partial"][1])
    assert all(new.endswith(" m=0.6") for old, new in zip(before, after) if old != new)


@pytest.mark.parametrize("text, device, message", [
    (".subckt tia_opamp_indirect A\nXM1 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n", "XM2", "XM2: expected in"),
    (".subckt tia_opamp_indirect A\nXM1 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=2\n.ends\n", "XM1", "found 'm=2'"),
    (".subckt tia_bias_indirect A\nXM1 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n", "XM1", "XM1: expected in"),
    (".subckt tia_opamp_indirect A\nXM1 a b c d sg13_lv_nmos m=1\nxm1 a b c d sg13_lv_nmos m=1\n.ends\n", "XM1",
     "found twice"),
])
def test_scaling_a_garbled_netlist_fails(text, device, message):
    with pytest.raises(compare.StudyError, match=message):
        compare.scaled(text, (device,), 0.5, "case.spice")


def test_bar_limits():
    assert compare.meets(step(1, 50, ripple=-47.0), -47.0, 55)
    assert not compare.meets(step(1, 50, ripple=-46.99), -47.0, 55)
    assert compare.meets(step(1, 50, margins=(55, 55, 55)), -47.0, 55)
    for index in range(3):
        margins = [55.0] * 3
        margins[index] = 54.99
        assert not compare.meets(step(1, 50, margins=margins), -47.0, 55)


def test_noise_limit():
    assert compare.quiet(step(1, 50, noise=(1.0, 1.0)), 1.0)
    assert not compare.quiet(step(1, 50, noise=(1.0, 1.01)), 1.0)
    assert not compare.quiet(step(1, 50, noise=(1.01, 0.9)), 1.0)


def test_least_current_in_either_order():
    high, low, failing = step(0.8, 40), step(0.6, 30), step(0.4, 20, ripple=-40)
    for steps in ([high, low, failing], [failing, low, high]):
        assert compare.least(steps, -47.0, 55) is low
    noisy = step(0.6, 30, noise=(0.9, 1.05))
    for steps in ([high, noisy], [noisy, high]):
        assert compare.least(steps, -47.0, 55, 1.0) is high
        assert compare.least(steps, -47.0, 55) is noisy
    assert compare.least([failing], -47.0, 55) is None


def test_variant_keeps_the_committed_ports_and_devices():
    committed, variant = compare.NETLISTS["miller"], compare.NETLISTS["indirect"]
    assert ports(variant, "tia") == ports(committed, "tia")
    drawn = devices(variant, "tia_opamp_indirect")
    for name, device in devices(committed, "tia_opamp").items():
        if name != "XRZ":
            assert drawn[name][1:] == device[1:], name
    assert drawn["XRZ"][1] == "rppd"
    assert devices(variant, "tia_bias_indirect") == devices(committed, "tia_bias")
    assert devices(variant, "tia_feedback") == devices(committed, "tia_feedback")


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_variant_margin_at_each_corner(tmp_path, monkeypatch, corner):
    monkeypatch.setattr(compare, "RUNS", tmp_path)
    limits = compare.read_limits(compare.LIMITS)
    found = compare.loop("indirect", compare.NETLISTS["indirect"], limits, limits.corners[corner])
    assert found["pm_deg"] >= limits.margin_deg, f"pm_deg {found['pm_deg']:.1f} at {corner}"
