import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILDS = ["tables", "size", "views", "gds", "lef", "primitives", "model"]


def configurations():
    return sorted(path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def make(*arguments, path=None):
    # Drop the calling make's flags and variables, or a PYTHON given to make test on its command line reaches
    # this make too.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHON")}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def fake_signoff(folder, verdicts):
    """A stand-in signoff that prints a verdict a configuration and exits as the real one does."""
    lines = ['case "$2" in']
    for name, verdict in verdicts.items():
        status = 0 if verdict in ("SIGNOFF PASS", "SIGNOFF OPEN") else 1
        lines.append(f'  signoff/{name}.toml) echo "checks of {name}"; echo "{verdict}"; exit {status};;')
    lines += ['  *) echo "SIGNOFF ERROR"; exit 2;;', "esac"]
    script = folder / "signoff"
    script.write_text("#!/bin/bash\n" + "\n".join(lines) + "\n")
    script.chmod(0o755)
    return f"{folder}:/usr/bin:/bin"


def run_signoff(tmp_path, path):
    skipped = [word for build in BUILDS for word in ("-o", build)]
    return make("signoff", f"BUILD={tmp_path / 'build'}", *skipped, path=path)


def test_make_n_signoff_runs_every_configuration():
    done = make("-n", "signoff")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"signoff run signoff/([\w.-]+)\.toml", done.stdout) == configurations()
    assert configurations() == ["tia", "vga"]


def test_make_prints_each_verdict(tmp_path):
    (tmp_path / "bin").mkdir()
    path = fake_signoff(tmp_path / "bin", {"tia": "SIGNOFF PASS", "vga": "SIGNOFF OPEN"})
    done = run_signoff(tmp_path, path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^tia: SIGNOFF PASS ", done.stdout, re.M), done.stdout
    assert re.search(r"^vga: SIGNOFF OPEN ", done.stdout, re.M), done.stdout
    assert (tmp_path / "build/signoff/tia.txt").read_text() == "checks of tia\nSIGNOFF PASS\n"


@pytest.mark.parametrize("verdicts", [
    {"tia": "SIGNOFF FAIL", "vga": "SIGNOFF OPEN"},
    {"tia": "SIGNOFF PASS", "vga": "SIGNOFF FAIL"},
])
def test_a_failed_verdict_fails_make_after_every_run(tmp_path, verdicts):
    (tmp_path / "bin").mkdir()
    done = run_signoff(tmp_path, fake_signoff(tmp_path / "bin", verdicts))
    assert done.returncode != 0
    for name, verdict in verdicts.items():
        assert re.search(rf"^{name}: {verdict} ", done.stdout, re.M), done.stdout


def test_missing_signoff_fails_make(tmp_path):
    done = run_signoff(tmp_path, "/usr/bin:/bin")
    assert done.returncode != 0
    assert "signoff: command not found" in (tmp_path / "build/signoff/tia.txt").read_text()


def test_an_unreadable_configuration_fails_make(tmp_path):
    (tmp_path / "bin").mkdir()
    path = fake_signoff(tmp_path / "bin", {"tia": "SIGNOFF PASS"})
    done = run_signoff(tmp_path, path)
    assert done.returncode != 0
    assert re.search(r"^vga: SIGNOFF ERROR ", done.stdout, re.M), done.stdout


def test_venv_is_made_when_missing(tmp_path):
    done = make("-n", "venv", f"BUILD={tmp_path}")
    assert done.returncode == 0, done.stderr
    assert f"-m venv {tmp_path}/venv" in done.stdout
    assert "pip install" in done.stdout and "-e '.[test]'" in done.stdout


def test_venv_is_remade_when_older_than_pyproject(tmp_path):
    stamp = tmp_path / "venv/.installed"
    stamp.parent.mkdir()
    stamp.touch()
    built = (ROOT / "pyproject.toml").stat().st_mtime
    os.utime(stamp, (built + 10, built + 10))
    assert "-m venv" not in make("-n", "venv", f"BUILD={tmp_path}").stdout
    os.utime(stamp, (built - 10, built - 10))
    assert f"-m venv {tmp_path}/venv" in make("-n", "venv", f"BUILD={tmp_path}").stdout


def test_a_given_python_is_used_as_it_is(tmp_path):
    done = make("-n", "unit", f"BUILD={tmp_path}", "PYTHON=/opt/some/python")
    assert "-m venv" not in done.stdout
    assert "/opt/some/python -m pytest" in done.stdout
