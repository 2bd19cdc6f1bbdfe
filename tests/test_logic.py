"""Parsing of the logic and flow benches' reports."""

import json
import re

import pytest

from arasnap import flow, logic
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_figure_reads_the_count():
    text = "directed: 221 checks, 0 failures\nfailures = 17\n"
    assert logic.figure(text, "failures") == 17


@pytest.mark.parametrize("text", [
    "directed: 221 checks, 0 failures\n",          # no line
    "failures = x\n",                               # garbled
    "failures = -3\n",                              # not a count
    "failures = 0\nfailures = 0\n",                 # twice
    "unknown_outputs = 0\n",                        # the other figure
])
def test_figure_refuses(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")


def test_kit_cells_takes_only_the_used_modules():
    netlist = "module top(input a, output y);\n  sg13g2_inv_1 u0 (.A(a), .Y(y));\nendmodule\n"
    used, text = logic.kit_cells(netlist, (CASES / "logic_cells.v").read_text())
    assert used == ["sg13g2_inv_1"]
    assert "module sg13g2_inv_1" in text and "sg13g2_buf_1" not in text


def test_kit_cells_missing_cell_fails():
    netlist = "  sg13g2_dfrbpq_1 r0 (.D(d), .Q(q));\n"
    with pytest.raises(logic.LogicError):
        logic.kit_cells(netlist, (CASES / "logic_cells.v").read_text())


def test_slacks_read_budget_and_both():
    assert flow.slacks("budget 0.6400\nsetup 0.0327\nhold -0.1500\n") == (0.64, 0.0327, -0.15)
    assert flow.slacks("hold 0.2\nsetup -1.25\nbudget 0.3\n") == (0.3, -1.25, 0.2)


@pytest.mark.parametrize("text", ["setup 0.1\n", "budget 0.6\nsetup 0.1\nhold abc\n",
                                  "budget 0.6\nsetup 1\nsetup 2\nhold 0\n", "setup 0.1\nhold 0.1\n", ""])
def test_slacks_refuse(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_route_violations_takes_the_larger(tmp_path):
    metrics = tmp_path / "route.json"
    report = tmp_path / "drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    report.write_text("violation type: Short\n  bbox\nviolation type: Metal2.S\n  bbox\n")
    assert flow.route_violations(metrics, report) == 2
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 5}))
    report.write_text("")
    assert flow.route_violations(metrics, report) == 5


def test_route_violations_missing_fails(tmp_path):
    metrics = tmp_path / "route.json"
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, report)
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 10}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, report)


@pytest.mark.parametrize("slow, fast", [((0.64, 0.03, 0.09), (0.35, 0.07, 0.12)), ((0.64, 0.08, 0.05), (0.35, 0.02, 0.20))])
def test_flow_reports_the_worse_corner(monkeypatch, capsys, tmp_path, slow, fast):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(flow, "run_flow", lambda work, env: None)
    monkeypatch.setattr(flow, "route_violations", lambda metrics, report: 0)
    monkeypatch.setattr(flow, "run_sta", lambda work, results, env, corner: {"slow": slow, "fast": fast}[corner])
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["output_budget_slow_ns"] == "0.6400" and printed["output_budget_fast_ns"] == "0.3500"
    assert float(printed["setup_slack_ns"]) == min(slow[1], fast[1])
    assert float(printed["hold_slack_ns"]) == min(slow[2], fast[2])
    assert float(printed["setup_slack_fast_ns"]) == fast[1]


def test_failed_corner_fails_the_flow(monkeypatch, capsys, tmp_path):
    def sta(work, results, env, corner):
        if corner == "fast":
            raise flow.FlowError("the timing script failed at the fast corner")
        return 0.64, 0.03, 0.09

    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(flow, "run_flow", lambda work, env: None)
    monkeypatch.setattr(flow, "route_violations", lambda metrics, report: 0)
    monkeypatch.setattr(flow, "run_sta", sta)
    assert flow.main() == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_sdc_has_a_budget_for_every_timed_corner():
    text = (Path(__file__).resolve().parent.parent / "flow" / "constraint.sdc").read_text()
    found = re.search(r"(?m)^set output_budgets \{([^}]*)\}$", text)
    assert found, "no output_budgets in flow/constraint.sdc"
    words = found[1].split()
    budgets = dict(zip(words[0::2], map(float, words[1::2])))
    assert budgets == {"slow": 0.63, "fast": 0.38}
    assert set(budgets) == set(flow.LIBERTY)
