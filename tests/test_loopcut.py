from pathlib import Path

import pytest

from arasnap.loopcut import OPEN_PORTS, LoopCutError, logical_lines, open_loop, parse_device

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def devices(text):
    lines = logical_lines(text)
    assert lines[0].split()[:2] == [".subckt", "arasnap_bitcell_open"]
    assert lines[-1].split()[0] == ".ends"
    return {device.name.lower(): device for device in map(parse_device, lines[1:-1])}


def test_small_netlist_opens_both_inverters():
    opened = open_loop((CASES / "loopcut_cell.sp").read_text())
    assert logical_lines(opened)[0].split()[2:] == list(OPEN_PORTS)

    cell = devices(opened)
    assert set(cell) == {"xpdq", "xpuq", "xpdb", "xpub", "xpgq", "xpgb"}
    assert cell["xpdq"].gate == cell["xpuq"].gate == "INA"
    assert cell["xpdb"].gate == cell["xpub"].gate == "INB"
    assert cell["xpgq"].gate == cell["xpgb"].gate == "wl"

    # outputs, access paths and sizes stay as they were
    assert cell["xpdq"].drain == "q" and cell["xpdb"].source == "qb"
    assert (cell["xpgq"].drain, cell["xpgq"].source) == ("bl", "q")
    assert cell["xpdq"].rest == "w=0.4u l=0.13u"
    assert "q" not in {device.gate for device in cell.values()}
    assert "qb" not in {device.gate for device in cell.values()}


def test_project_cell_opens():
    cell = devices(open_loop((ROOT / "cells" / "arasnap_bitcell.sp").read_text()))
    assert {cell[name].gate for name in ("xpdq", "xpuq")} == {"INA"}
    assert {cell[name].gate for name in ("xpdb", "xpub")} == {"INB"}
    assert not any("m=" in device.rest for device in cell.values())


def test_missing_subcircuit_fails():
    text = (CASES / "loopcut_cell.sp").read_text()
    with pytest.raises(LoopCutError, match="arasnap_bitcell not found"):
        open_loop(text.replace("arasnap_bitcell", "arasnap_cell"))


def test_missing_pull_up_fails():
    with pytest.raises(LoopCutError, match="no inverter drives QB from Q"):
        open_loop((CASES / "loopcut_half_inverter.sp").read_text())


def test_missing_storage_net_fails():
    text = (CASES / "loopcut_cell.sp").read_text()
    with pytest.raises(LoopCutError, match="storage net q not found"):
        open_loop(text.replace(" q ", " qx "), q="q", qb="qb")


def test_cut_off_subcircuit_fails():
    with pytest.raises(LoopCutError, match="no .ends"):
        open_loop((CASES / "loopcut_no_ends.sp").read_text())


def test_wrong_ports_fail():
    text = (CASES / "loopcut_cell.sp").read_text()
    with pytest.raises(LoopCutError, match="ports"):
        open_loop(text.replace("arasnap_bitcell bl blb wl vdd vss", "arasnap_bitcell bl blb wl vdd"))


def test_garbled_device_line_fails():
    text = (CASES / "loopcut_cell.sp").read_text()
    with pytest.raises(LoopCutError, match="unreadable device"):
        open_loop(text.replace("xpgb blb wl qb vss", "xpgb blb wl qb"))
