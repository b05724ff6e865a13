import os
import stat
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from anthill_sizer import ngspice

DIVIDER = """divider
v1 top 0 1.2
r1 top out 1k
r2 out 0 3k
.control
set filetype=binary
op
write out.raw v(out) i(v1)
.endc
.end
"""


def divider(**overrides):
    return ngspice.Job(**dict(dict(name="divider", deck=DIVIDER, vectors=("v(out)", "i(v1)")), **overrides))


def test_run_reads_the_operating_point(tmp_path):
    plots = ngspice.run(divider(), root=tmp_path)["out.raw"]
    assert len(plots) == 1
    assert plots[0]["v(out)"][0] == pytest.approx(0.9, rel=1e-9)
    assert plots[0]["i(v1)"][0] == pytest.approx(-0.3e-3, rel=1e-9)


def test_each_run_has_its_own_folder_with_one_thread(tmp_path):
    ngspice.run(divider(), root=tmp_path)
    ngspice.run(divider(), root=tmp_path)
    folders = sorted(tmp_path.iterdir())
    assert len(folders) == 2
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()
        assert (folder / "deck.sp").read_text() == DIVIDER
        assert not (folder / "out.raw").exists()


def test_error_line_fails_and_names_the_deck(tmp_path):
    job = divider(deck=DIVIDER.replace("r2 out 0 3k", "x2 out 0 nosuch"))
    with pytest.raises(ngspice.SpiceError) as caught:
        ngspice.run(job, root=tmp_path)
    assert "deck.sp" in str(caught.value) and "nosuch" in str(caught.value)


def test_failed_write_fails(tmp_path):
    job = divider(deck=DIVIDER.replace("write out.raw v(out) i(v1)", "write out.raw v(nowhere)"))
    with pytest.raises(ngspice.SpiceError, match="(?i)error"):
        ngspice.run(job, root=tmp_path)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match=r"no vector v\(other\)"):
        ngspice.run(divider(vectors=("v(out)", "v(other)")), root=tmp_path)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="wrote no other.raw"):
        ngspice.run(divider(outputs=("out.raw", "other.raw")), root=tmp_path)


def test_not_a_number_fails():
    with pytest.raises(ngspice.SpiceError, match="not a number"):
        ngspice.check_plots([{"v(out)": np.array([0.9, np.nan])}], ("v(out)",))
    with pytest.raises(ngspice.SpiceError, match="not a number"):
        ngspice.check_plots([{"v(out)": np.array([np.inf])}], ())


def test_output_over_its_bound_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "MAX_OUTPUT_BYTES", 64)
    with pytest.raises(ngspice.SpiceError, match="over 64 bytes"):
        ngspice.run(divider(), root=tmp_path)


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "echo 'simulation ended badly'\nexit 3\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.SpiceError, match="exit 3: simulation ended badly"):
        ngspice.run(divider(), root=tmp_path / "runs")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="ngspice: not found"):
        ngspice.run(divider(), root=tmp_path / "runs")


def test_run_all_keeps_job_order_on_a_given_executor(tmp_path):
    jobs = [divider(name=f"divider{index}", deck=DIVIDER.replace("3k", f"{index + 1}k")) for index in range(3)]
    seen = []
    with ThreadPoolExecutor(max_workers=2) as executor:
        results = ngspice.run_all(jobs, executor=executor, root=tmp_path,
                                  progress=lambda done, total: seen.append((done, total)))
    voltages = [result["out.raw"][0]["v(out)"][0] for result in results]
    assert voltages == pytest.approx([1.2 * k / (1 + k) for k in (1, 2, 3)])
    assert seen == [(1, 3), (2, 3), (3, 3)]


@pytest.mark.parametrize("given, expected", [("1", 1), ("2", 2)])
def test_workers_from_the_environment(monkeypatch, given, expected):
    monkeypatch.setenv("ANTHILL_WORKERS", given)
    assert ngspice.workers() == expected


@pytest.mark.parametrize("given", ["0", "two", "-1"])
def test_garbled_worker_count_fails(monkeypatch, given):
    monkeypatch.setenv("ANTHILL_WORKERS", given)
    with pytest.raises(ngspice.SpiceError, match="ANTHILL_WORKERS"):
        ngspice.workers()


# raw files
def raw_file(path, names, rows, flags="real", points=None):
    header = ["Title: test", "Plotname: Operating Point", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = "\n".join(header + ["Binary:"]).encode() + b"\n" + np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(data)
    return path


def test_raw_plain_names_and_two_plots(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(@n.x1[ids])", "v(@n.x1[vth])"], [[0, 1, 2], [1, 3, 4]])
    path.write_bytes(path.read_bytes() * 2)
    plots = ngspice.read_raw(path)
    assert len(plots) == 2
    assert list(plots[1]) == ["v(v-sweep)", "@n.x1[ids]", "@n.x1[vth]"]
    assert plots[1]["@n.x1[vth]"].tolist() == [2, 4]


def test_raw_cut_short_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(a)", "v(b)"], [[0, 1], [1, 3]])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(ngspice.SpiceError, match="cut short"):
        ngspice.read_raw(path)


def test_raw_without_counts_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: test\nFlags: real\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + bytes(8))
    with pytest.raises(ngspice.SpiceError, match="counts"):
        ngspice.read_raw(path)


def test_raw_count_disagreeing_with_its_list_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(a)", "v(b)"], [[0, 1]])
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(ngspice.SpiceError, match="lists 2 variables and says 3"):
        ngspice.read_raw(path)


def test_raw_ascii_and_complex_fail(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: t\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
                    "Values:\n0\t1.0\n")
    with pytest.raises(ngspice.SpiceError, match="filetype=binary"):
        ngspice.read_raw(path)
    complex_path = raw_file(tmp_path / "c.raw", ["v(a)"], [[0.0]], flags="complex")
    with pytest.raises(ngspice.SpiceError, match="only real plots"):
        ngspice.read_raw(complex_path)


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(ngspice.SpiceError, match="no plot"):
        ngspice.read_raw(path)
