import pytest

from anthill_sizer import corners

LIMITS = """
kind = "analog"
[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 60
unit = "uA"
at = {vdd = 1.2}
samples = 40
[[spec]]
name = "transimpedance"
figure = "ac.zt_10k_kohm"
min = 80
max = 120
unit = "kOhm"
samples = 40
[[spec]]
name = "output_swing"
figure = "swing.vout_pp_v"
min = 0.8
unit = "V"
stretch = true
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "tia.limits.toml"
    path.write_text(LIMITS)
    return path


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("misses:corners:supply_current:ff   a known miss\n")
    return path


def fake(lines: dict):
    def run(config, bench, corner, vdd=None):
        return lines[(bench, corner)] + "\nNot a sign-off.\n"
    return run


def test_only_sampled_binding_rows(limits):
    rows = corners.sampled_rows(limits)
    assert [row.name for row in rows] == ["supply_current", "transimpedance"]
    assert rows[0].vdd == 1.2 and rows[1].vdd is None


def test_locked_file_has_six_sampled_rows():
    assert len(corners.sampled_rows(corners.Path("signoff/tia.limits.toml"))) == 6


@pytest.mark.parametrize("idd, zt, code", [
    (60.0, 80.0, 0), (60.0, 120.0, 0), (60.001, 100.0, 1), (50.0, 79.999, 1), (50.0, 120.001, 1),
])
def test_limits_just_met_and_just_missed(limits, pending, capsys, idd, zt, code):
    lines = {(bench, corner): text for corner in ("ss", "ff") for bench, text in (
        ("dc", f"dc {corner} vdd=1.2: idd_ua={idd}, vos_mv=0.2"), ("ac", f"ac {corner}: zt_10k=1e5, zt_10k_kohm={zt}"))}
    assert corners.check("config", limits, pending, run=fake(lines)) == code
    out = capsys.readouterr().out
    assert out.strip().splitlines()[-1].startswith("bench corners: " + ("PASS" if code == 0 else "FAIL"))


@pytest.mark.parametrize("first, second", [("ss", "ff"), ("ff", "ss")])
def test_a_miss_at_either_corner_fails(limits, tmp_path, capsys, first, second):
    pending = tmp_path / "pending"
    pending.write_text("")
    lines = {("dc", first): f"dc {first} vdd=1.2: idd_ua=61", ("dc", second): f"dc {second} vdd=1.2: idd_ua=50",
             ("ac", first): f"ac {first}: zt_10k_kohm=100", ("ac", second): f"ac {second}: zt_10k_kohm=100"}
    assert corners.check("config", limits, pending, run=fake(lines)) == 1
    assert f"fail supply_current at {first}" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "dc ss vdd=1.2: idd_ua=4x", "dc ss vdd=1.2: idd_ua", "something else", "dc ss vdd=1.2: idd_ua=1\ndc ss vdd=1.2: idd_ua=2",
])
def test_garbled_output_fails(text):
    with pytest.raises(corners.CornerError):
        corners.parse(text, "dc", "ss", 1.2)


def test_missing_figure_fails(limits, pending):
    lines = {(bench, corner): f"{bench} {corner}{' vdd=1.2' if bench == 'dc' else ''}: other=1"
             for corner in ("ss", "ff") for bench in ("dc", "ac")}
    with pytest.raises(corners.CornerError, match="no figure idd_ua"):
        corners.check("config", limits, pending, run=fake(lines))


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="limits file, found no such file"):
        corners.sampled_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname =")
    with pytest.raises(corners.CornerError, match="it is not TOML"):
        corners.sampled_rows(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(corners.CornerError, match="no binding row"):
        corners.sampled_rows(empty)


def test_missing_signoff_fails(monkeypatch, limits):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(corners.CornerError, match="not found"):
        corners.simulate("config", "dc", "ss")


def test_listed_miss_is_printed_and_does_not_fail(limits, pending, capsys):
    lines = {("dc", "ss"): "dc ss vdd=1.2: idd_ua=50", ("dc", "ff"): "dc ff vdd=1.2: idd_ua=61",
             ("ac", "ss"): "ac ss: zt_10k_kohm=100", ("ac", "ff"): "ac ff: zt_10k_kohm=100"}
    assert corners.check("config", limits, pending, run=fake(lines)) == 0
    out = capsys.readouterr().out
    assert "miss supply_current at ff" in out and "1 listed misses" in out


def test_a_listed_miss_at_another_corner_still_fails(limits, pending, capsys):
    lines = {("dc", "ss"): "dc ss vdd=1.2: idd_ua=61", ("dc", "ff"): "dc ff vdd=1.2: idd_ua=50",
             ("ac", "ss"): "ac ss: zt_10k_kohm=100", ("ac", "ff"): "ac ff: zt_10k_kohm=100"}
    assert corners.check("config", limits, pending, run=fake(lines)) == 1


def test_missing_pending_list_fails(limits, tmp_path):
    with pytest.raises(corners.CornerError, match="no such pending list"):
        corners.check("config", limits, tmp_path / "none", run=fake({}))
