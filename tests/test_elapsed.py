import os
import subprocess
import sys
import time
from pathlib import Path

SCRIPT = Path("benches/elapsed.py").resolve()


def run(folder: Path, *arguments) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def files_aged(folder: Path, deck_age: float, log_age: float) -> None:
    now = time.time()
    for name, age in (("run.sp", deck_age), ("run.log", log_age)):
        (folder / name).write_text(name + "\n")
        os.utime(folder / name, (now - age, now - age))


def test_prints_the_time_between_deck_and_log(tmp_path):
    files_aged(tmp_path, 41.25, 0)
    completed = run(tmp_path, "aggressor")
    assert completed.returncode == 0
    assert completed.stdout == "aggressor_seconds = 41.2\n" or completed.stdout == "aggressor_seconds = 41.3\n"


def test_missing_log_fails(tmp_path):
    (tmp_path / "run.sp").write_text("deck\n")
    completed = run(tmp_path, "aggressor")
    assert completed.returncode == 2 and "run.log" in completed.stderr and completed.stdout == ""


def test_log_older_than_deck_fails(tmp_path):
    files_aged(tmp_path, 0, 10)
    assert run(tmp_path, "aggressor").returncode == 2


def test_needs_the_bench_name(tmp_path):
    assert run(tmp_path).returncode == 2
