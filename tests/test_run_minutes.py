import os

import pytest

from arasnap import run_minutes


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_minutes_sum_each_bench_runs(tmp_path):
    touch(tmp_path / "spec/pattern/tt/run.sp", 1000)
    touch(tmp_path / "spec/pattern/tt/run.log", 1600)
    touch(tmp_path / "spec/pattern/ss/run.sp", 2000)
    touch(tmp_path / "spec/pattern/ss/run.log", 2300)
    touch(tmp_path / "spec/model/tt/header.spice", 500)
    touch(tmp_path / "spec/model/tt/command.log", 560)
    touch(tmp_path / "spec/model/tt/cell/low.dat", 620)

    table = run_minutes.minutes(tmp_path)
    assert table["pattern"] == (2, pytest.approx(15.0))
    assert table["model"] == (1, pytest.approx(2.0))


def test_fault_runs_are_named_by_fault(tmp_path):
    touch(tmp_path / "faults/early_sae/spec/read/ff/run.sp", 0)
    touch(tmp_path / "faults/early_sae/spec/read/ff/run.log", 90)
    assert run_minutes.minutes(tmp_path) == {"fault early_sae: read": (1, pytest.approx(1.5))}


def test_fault_log_is_not_a_bench_run(tmp_path):
    touch(tmp_path / "faults/early_sae/run.log", 0)
    touch(tmp_path / "faults/early_sae/run/spec/read/ff/run.sp", 100)
    touch(tmp_path / "faults/early_sae/run/spec/read/ff/run.log", 160)
    assert run_minutes.minutes(tmp_path) == {"fault early_sae: read": (1, pytest.approx(1.0))}


def test_no_runs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no runs"):
        run_minutes.minutes(tmp_path)
    assert run_minutes.main([str(tmp_path / "missing")]) == 1
