import math
from pathlib import Path

import pytest
import yaml

from anthill_sizer import predict, tables

CASES = Path(__file__).resolve().parent / "cases" / "holdout_ops.yaml"
POINT = {"name": "pair", "device": "nmos", "corner": "tt", "w_um": 30.0, "l_um": 1.2, "ng": 10, "m": 1,
         "vgs": 0.347, "vds": 0.55, "vsb": 0.33, "why": "input pair in moderate inversion"}
SCALES = {"gm": 2e-4, "gds": 3e-6, "cgg": 5e-14}


def write_points(folder: Path, points: list) -> Path:
    path = folder / "ops.yaml"
    path.write_text(yaml.safe_dump({"points": points}, sort_keys=False))
    return path


def row(name: str, errors: dict) -> dict:
    return {"point": dict(POINT, name=name), "errors": errors}


# error and misses

@pytest.mark.parametrize("off_by, missed", [(0.1499, False), (-0.1499, False), (0.1501, True), (-0.1501, True)])
@pytest.mark.parametrize("quantity", predict.CHECKED)
def test_miss_turns_at_15_percent(quantity, off_by, missed):
    simulation = SCALES[quantity]
    errors = dict.fromkeys(predict.CHECKED, 0.0)
    errors[quantity] = predict.error(simulation * (1 + off_by), simulation)
    assert errors[quantity] == pytest.approx(abs(off_by), rel=1e-9)
    assert predict.misses(errors) == ([quantity] if missed else [])


@pytest.mark.parametrize("prediction, simulation", [(1.0, -1.0), (-1.0, 1.0), (1.0, 0.0), (0.0, 0.0)],
                         ids=["sign_change_down", "sign_change_up", "simulated_zero", "both_zero"])
@pytest.mark.parametrize("quantity", predict.CHECKED)
def test_sign_change_or_simulated_zero_is_a_miss(quantity, prediction, simulation):
    scale = SCALES[quantity]
    errors = dict.fromkeys(predict.CHECKED, 0.0)
    errors[quantity] = predict.error(prediction * scale, simulation * scale)
    assert errors[quantity] == math.inf
    assert predict.misses(errors) == [quantity]


def test_misses_counts_a_nan_error():
    assert predict.misses({"gm": 0.01, "gds": math.nan, "cgg": 0.01}) == ["gds"]


# worst

@pytest.mark.parametrize("reverse", [False, True], ids=["small_first", "large_first"])
@pytest.mark.parametrize("quantity", predict.CHECKED)
def test_worst_picks_the_larger_error(quantity, reverse):
    # the other quantities rank the rows the other way round
    small = row("small", dict(dict.fromkeys(predict.CHECKED, 0.9), **{quantity: 0.02}))
    large = row("large", dict(dict.fromkeys(predict.CHECKED, 0.0), **{quantity: 0.3}))
    rows = [large, small] if reverse else [small, large]
    assert predict.worst(rows, quantity)["point"]["name"] == "large"


def test_worst_picks_an_infinite_error():
    rows = [row("finite", dict.fromkeys(predict.CHECKED, 0.5)), row("sign", dict.fromkeys(predict.CHECKED, math.inf))]
    assert predict.worst(rows, "gm")["point"]["name"] == "sign"


def test_worst_of_no_rows_raises():
    with pytest.raises(ValueError, match="no rows"):
        predict.worst([], "gm")


# read_points

def test_read_points_reads_the_committed_cases():
    points = predict.read_points(CASES)
    assert points and all(set(point) == set(predict.FIELDS) for point in points)


def test_read_points_missing_file(tmp_path):
    path = tmp_path / "none.yaml"
    with pytest.raises(predict.CaseError, match="no such file") as caught:
        predict.read_points(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("content", [b"points: [\n  {name: pair, w_um: 30\n", b"\x89PNG\r\n\x1a\n\x00\x00\xff\xfe"],
                         ids=["unclosed_list", "binary"])
def test_read_points_not_yaml(tmp_path, content):
    path = tmp_path / "ops.yaml"
    path.write_bytes(content)
    with pytest.raises(predict.CaseError, match="not YAML") as caught:
        predict.read_points(path)
    assert str(path) in str(caught.value) and "\n" not in str(caught.value)


def without(point: dict, key: str) -> dict:
    return {name: value for name, value in point.items() if name != key}


BROKEN = [
    ("missing_key", [without(POINT, "vds")], "vds"),
    ("unknown_key", [dict(POINT, temp=27)], "temp"),
    ("zero_width", [dict(POINT, w_um=0)], "w_um"),
    ("zero_length", [dict(POINT, l_um=0.0)], "l_um"),
    ("negative_voltage", [dict(POINT, vgs=-0.1)], "vgs"),
    ("string_for_a_number", [dict(POINT, l_um="1.2u")], "l_um"),
    ("boolean_for_a_number", [dict(POINT, vds=True)], "vds"),
    ("nan_for_a_number", [dict(POINT, vsb=math.nan)], "vsb"),
    ("zero_fingers", [dict(POINT, ng=0)], "ng"),
    ("fractional_multiplier", [dict(POINT, m=1.5)], "m"),
    ("unknown_device", [dict(POINT, device="nfet")], "device"),
    ("unknown_corner", [dict(POINT, corner="fs")], "corner"),
    ("duplicated_name", [POINT, dict(POINT, vgs=0.4)], "name"),
    ("empty_why", [dict(POINT, why=" ")], "why"),
    ("no_points", [], "points"),
]


@pytest.mark.parametrize("points, key", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_read_points_refuses(tmp_path, points, key):
    path = write_points(tmp_path, points)
    with pytest.raises(predict.CaseError) as caught:
        predict.read_points(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ") and f"'{key}'" in message and "\n" not in message


# listed_misses

def test_listed_misses_reads_only_predict_miss_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("\n".join([
        "# misses:predict:commented   a comment",
        "brief:prediction_invariant   unmet: two points miss",
        "misses:predict:pmos_tt_narrow_short   gm 23.3% off",
        "misses:predict:nmos_ff_narrow_short\tgds 17.3% off",
        "misses:drc:pmos_tt_pair   another check's miss",
        "misses:predict:bare",
        "",
    ]))
    assert predict.listed_misses(pending) == {"pmos_tt_narrow_short", "nmos_ff_narrow_short", "bare"}


def test_listed_misses_missing_pending_file(tmp_path):
    with pytest.raises(predict.CaseError, match="no such file"):
        predict.listed_misses(tmp_path / "pending")


# check without ngspice

NAMES = ("alpha", "beta", "gamma")
WITHIN = {"gm": 0.02, "gds": 0.05, "cgg": 0.1499}
CHECK_CASES = [
    ("all_within", {}, [], 0, "PASS"),
    ("unlisted_miss", {"beta": {"gds": 0.2}}, [], 1, "FAIL"),
    ("listed_miss_still_misses", {"beta": {"gds": 0.2}}, ["beta"], 0, "PASS"),
    ("listed_miss_now_passes", {}, ["beta"], 1, "FAIL"),
    ("listed_name_not_a_point", {}, ["delta"], 1, "FAIL"),
]


def scored(point: dict, errors: dict) -> dict:
    simulated = dict(SCALES)
    predicted = {name: SCALES[name] * (1 + errors[name]) for name in predict.CHECKED}
    return {"point": point, "predicted": predicted, "simulated": simulated,
            "errors": {name: predict.error(predicted[name], simulated[name]) for name in predict.CHECKED}}


@pytest.mark.parametrize("errors, listed, code, verdict", [case[1:] for case in CHECK_CASES],
                         ids=[case[0] for case in CHECK_CASES])
def test_check_verdict(monkeypatch, capsys, tmp_path, errors, listed, code, verdict):
    cases = write_points(tmp_path, [dict(POINT, name=name) for name in NAMES])
    pending = tmp_path / "pending"
    pending.write_text("".join(f"misses:predict:{name}   listed as a miss\n" for name in listed))

    def score(kit_name, root, points, executor=None):
        return [scored(point, dict(WITHIN, **errors.get(point["name"], {}))) for point in points]

    monkeypatch.setattr(predict, "score", score)
    assert predict.check("ihp-sg13g2", tmp_path / "tables", cases, pending) == code
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"prediction invariant: {verdict}")


# random_points

def test_random_points_repeat_for_one_seed():
    assert predict.random_points(20, seed=7) == predict.random_points(20, seed=7)


def test_random_points_differ_between_seeds():
    assert predict.random_points(20, seed=7) != predict.random_points(20, seed=8)


def test_random_points_lie_inside_the_grid():
    grid = tables.grid()
    for point in predict.random_points(300, seed=3):
        values = dict(point, w_um=point["w_um"] / point["ng"])
        for name in tables.AXES:
            assert grid[name][0] - 1e-9 <= values[name] <= grid[name][-1] + 1e-9, (name, point)
        assert point["device"] in tables.DEVICES and point["corner"] in tables.CORNERS


def test_random_points_read_back_as_cases(tmp_path):
    points = predict.random_points(25, seed=5)
    assert predict.read_points(write_points(tmp_path, points)) == points


@pytest.mark.parametrize("count", [0, -3])
def test_random_points_refuse_no_points(count):
    with pytest.raises(predict.CaseError, match="at least 1 point"):
        predict.random_points(count, seed=7)
