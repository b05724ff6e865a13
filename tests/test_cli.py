import numpy as np
import pytest

from anthill_sizer import cli, tables

KIT = "ihp-sg13g2"


def one_line_error(capsys, words):
    error = capsys.readouterr().err
    assert error.count("\n") == 1, error
    for word in words:
        assert word in error, f"{word!r} not in {error!r}"


def test_nokit_stops_with_exit_2(capsys):
    assert cli.main(["--kit", "nokit", "predict", "--check"]) == 2
    one_line_error(capsys, ["'nokit'", "nokit"])


def test_tables_for_nokit_stop_with_exit_2(capsys):
    assert cli.main(["--kit", "nokit", "tables"]) == 2
    one_line_error(capsys, ["'nokit'"])


def test_missing_tables_stop_predict(tmp_path, capsys):
    assert cli.main(["--tables", str(tmp_path), "predict", "--check"]) == 2
    one_line_error(capsys, ["no table", "anthill-sizer tables"])


def test_stale_table_stops_predict(tmp_path, capsys):
    arrays = {name: np.full([len(axis) for axis in tables.grid().values()], 1e-6, dtype=np.float32)
              for name in tables.STORED}
    for device in tables.DEVICES:
        for corner in tables.CORNERS:
            tables.write(tables.path_of(tmp_path, KIT, device, corner), KIT, device, corner, "0" * 64, arrays)
    assert cli.main(["--tables", str(tmp_path), "predict", "--check"]) == 2
    one_line_error(capsys, ["key 'freshness'", "stale"])


def test_missing_holdout_list_stops_predict(tmp_path, capsys):
    assert cli.main(["predict", "--check", "--cases", str(tmp_path / "none.yaml")]) == 2
    one_line_error(capsys, ["none.yaml", "no such file"])


@pytest.mark.parametrize("arguments, words", [
    (["predict"], ["--check", "--draw"]),
    (["predict", "--check", "--draw", "3", "--seed", "1"], ["--check", "--draw"]),
    (["predict", "--draw", "3"], ["--seed"]),
    (["predict", "--draw", "0", "--seed", "1"], ["at least 1"]),
])
def test_predict_usage(capsys, arguments, words):
    assert cli.main(arguments) == 2
    one_line_error(capsys, words)
