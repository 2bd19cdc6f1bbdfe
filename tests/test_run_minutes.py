import shutil
from pathlib import Path

import pytest

from arasnap import cpu_time, run_minutes
from arasnap.run_minutes import RunMinutesError

CASES = Path(__file__).resolve().parent / "cases"


def place(root, folder, case, name="run.log"):
    target = root / folder / name
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, target)
    return target


# one log

def test_deck_log_gives_its_figure():
    assert run_minutes.cpu_seconds(CASES / "cpu_deck_run.log") == pytest.approx(412.37)


def test_command_log_gives_its_figure():
    assert run_minutes.cpu_seconds(CASES / "cpu_command.log") == pytest.approx(0.85)


def test_log_without_a_figure_fails():
    # it holds ngspice's wall-clock analysis time, which must not be taken
    with pytest.raises(RunMinutesError, match="no CPU figure"):
        run_minutes.cpu_seconds(CASES / "cpu_missing.log")


def test_garbled_figure_fails():
    with pytest.raises(RunMinutesError, match="unreadable"):
        run_minutes.cpu_seconds(CASES / "cpu_garbled.log")


def test_two_figures_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "cpu_deck_run.log").read_text() + "CPU time of this run: 3.00 s\n")
    with pytest.raises(RunMinutesError, match="2 CPU figures"):
        run_minutes.cpu_seconds(log)


def test_report_is_read_back(tmp_path, capsys):
    cpu_time.report(75.5)
    log = tmp_path / "command.log"
    log.write_text(capsys.readouterr().out)
    assert run_minutes.cpu_seconds(log) == pytest.approx(75.5)


def test_report_is_no_figure_line(capsys):
    cpu_time.report(1.0)
    assert "=" not in capsys.readouterr().out


# a run folder

def test_minutes_sum_each_bench_runs(tmp_path):
    place(tmp_path, "spec/pattern/tt", "cpu_deck_run.log")
    place(tmp_path, "spec/pattern/ss", "cpu_deck_run.log")
    place(tmp_path, "spec/rnm/tt_0", "cpu_command.log", "command.log")
    place(tmp_path, "spec/rnm/tt_1", "cpu_command.log", "command.log")
    place(tmp_path, "spec/rnm/tt_2", "cpu_command.log", "command.log")
    table = run_minutes.minutes(tmp_path)
    assert table["pattern"] == (2, pytest.approx(2 * 412.37 / 60))
    assert table["rnm"] == (3, pytest.approx(3 * 0.85 / 60))


def test_one_run_without_a_figure_fails_the_table(tmp_path):
    place(tmp_path, "spec/pattern/tt", "cpu_deck_run.log")
    place(tmp_path, "spec/offset/tt_7", "cpu_missing.log")
    with pytest.raises(RunMinutesError, match="offset/tt_7/run.log: no CPU figure"):
        run_minutes.minutes(tmp_path)
    assert run_minutes.main([str(tmp_path)]) == 1


def test_fault_runs_are_named_by_fault(tmp_path):
    place(tmp_path, "faults/early_sae/spec/read/ff", "cpu_deck_run.log")
    assert run_minutes.minutes(tmp_path) == {"fault early_sae: read": (1, pytest.approx(412.37 / 60))}


def test_fault_log_is_not_a_bench_run(tmp_path):
    place(tmp_path, "faults/early_sae", "cpu_missing.log")
    place(tmp_path, "faults/early_sae/run/spec/read/ff", "cpu_deck_run.log")
    assert run_minutes.minutes(tmp_path) == {"fault early_sae: read": (1, pytest.approx(412.37 / 60))}


def test_no_runs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(RunMinutesError, match="no runs"):
        run_minutes.minutes(tmp_path)
    assert run_minutes.main([str(tmp_path / "missing")]) == 1


def test_cpu_time_without_ngspice_above_fails(capsys):
    with pytest.raises(LookupError):
        cpu_time.simulator_seconds()
    assert cpu_time.main() == 1
    assert "no ngspice" in capsys.readouterr().err
