"""Tests of .ci/bench_minutes.py, CI's account of each bench run's minutes."""

import importlib.util
import json
import os

import pytest

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("bench_minutes", os.path.join(HERE, "..", ".ci", "bench_minutes.py"))
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def touch(path, mtime):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("x\n")
    os.utime(path, (mtime, mtime))


@pytest.fixture
def run_folder(tmp_path):
    root = tmp_path / "valset"
    # a deck run of 3 minutes, a second of 12 minutes, a command bench of 1.5 minutes, a fault's run
    touch(str(root / "spec/settle/tt/run.sp"), 1000)
    touch(str(root / "spec/settle/tt/run.log"), 1180)
    touch(str(root / "spec/residue/ss_cold/run.sp"), 1000)
    touch(str(root / "spec/residue/ss_cold/run.log"), 1720)
    touch(str(root / "spec/model/tt/command.log.cmd"), 2000)
    touch(str(root / "spec/model/tt/command.log"), 2090)
    touch(str(root / "faults/cls/run/spec/residue/tt/run.sp"), 3000)
    touch(str(root / "faults/cls/run/spec/residue/tt/run.log"), 3600)
    (root / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN", "checks": {}}))
    return root


def test_known_minutes(run_folder):
    runs = {(bench, run): minutes for bench, run, minutes in bench_minutes.run_minutes(str(run_folder))}
    assert runs[("settle", "tt")] == pytest.approx(3.0)
    assert runs[("residue", "ss_cold")] == pytest.approx(12.0)
    assert runs[("model", "tt")] == pytest.approx(1.5)
    assert runs[("fault cls: residue", "tt")] == pytest.approx(10.0)


def test_total_and_longest(run_folder, capsys):
    assert bench_minutes.main(str(run_folder / "report.json")) == 0
    out = capsys.readouterr().out
    assert "total 26.5 core-minutes" in out
    assert "longest run 12.0 min" in out


def test_missing_report_fails(tmp_path):
    assert bench_minutes.main(str(tmp_path / "none" / "report.json")) == 1


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        bench_minutes.main(str(path))
