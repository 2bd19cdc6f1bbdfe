"""Parsing of the logic and flow benches' reports."""

import json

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


def test_slacks_read_both():
    assert flow.slacks("setup 0.0327\nhold -0.1500\n") == (0.0327, -0.15)
    assert flow.slacks("hold 0.2\nsetup -1.25\n") == (-1.25, 0.2)


@pytest.mark.parametrize("text", ["setup 0.1\n", "setup 0.1\nhold abc\n", "setup 1\nsetup 2\nhold 0\n", ""])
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
