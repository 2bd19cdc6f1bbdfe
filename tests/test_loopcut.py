from pathlib import Path

import pytest

from arasnap.loopcut import (OPEN_PORTS, LoopCutError, find_subckt, logical_lines, open_cell, open_loop,
                             parse_device, tokens)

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


# one cell inside a slice, flat and hierarchical

def opened_slice(text, **where):
    opened = open_cell(text, **where)
    found = find_subckt(opened, where.get("top", "arasnap_slice") + "_open")
    devices = {}
    others = []
    for line in found.body:
        device = parse_device(line)
        if device is None:
            others.append(line)
        else:
            devices[device.name.lower()] = device
    return found.ports, devices, others


def flat_case():
    return (CASES / "loopcut_flat_slice.sp").read_text()


def test_flat_slice_opens_cell_15():
    ports, cell, others = opened_slice(flat_case())
    assert ports == ("WL14 WL15 BL BLB DL DLB SEL1 SELB1 VDD VSS "
                     "XCELL15_Q XCELL15_QB INA INB").split()

    # both pull-down fingers and the pull-up driving Q, source and drain either way
    assert [cell[name].gate for name in ("x6", "x7", "x8")] == ["INA"] * 3
    assert [cell[name].gate for name in ("x9", "x10")] == ["INB"] * 2
    assert cell["x7"].source == "XCELL15_Q" and cell["x8"].source == "XCELL15_Q"
    assert cell["x11"].gate == cell["x12"].gate == "WL15"

    # cell 14 and the mux leg are untouched
    assert [cell[f"x{index}"].gate for index in range(4)] == ["XCELL14_QB", "XCELL14_QB", "XCELL14_Q", "XCELL14_Q"]
    assert cell["x13"].gate == "SEL1"

    # parameters and continuation lines are kept
    assert cell["x6"].rest == "ad=0.034p pd=0.54u as=0.034p ps=0.54u w=0.2u l=0.13u"
    assert cell["x7"].rest == "ad=0.034p pd=0.54u as=0.034p ps=0.54u w=0.2u l=0.13u"
    assert cell["x8"].rest == "w=0.15u l=0.18u"

    # every capacitor stays where it was, storage nodes included
    original = [line for line in logical_lines(flat_case()) if line.startswith("C")]
    assert others == original
    assert len(original) == 9


def test_flat_slice_opens_another_cell():
    ports, cell, _ = opened_slice(flat_case(), instance="XCELL14")
    assert ports[-4:] == ["XCELL14_Q", "XCELL14_QB", "INA", "INB"]
    assert [cell[f"x{index}"].gate for index in range(4)] == ["INA", "INA", "INB", "INB"]
    assert cell["x6"].gate == "XCELL15_QB"


def test_flat_missing_cell_fails():
    with pytest.raises(LoopCutError, match="storage net XCELL3_Q not found"):
        open_cell(flat_case(), instance="XCELL3")


def test_flat_missing_slice_fails():
    with pytest.raises(LoopCutError, match="arasnap_slice not found"):
        open_cell(flat_case().replace("arasnap_slice", "arasnap_column"))


def without(text, name):
    lines = logical_lines(text)
    return "\n".join(line for line in lines if tokens(line)[0] != name) + "\n"


def test_flat_side_without_pull_up_fails():
    with pytest.raises(LoopCutError, match="no inverter drives XCELL15_QB from XCELL15_Q"):
        open_cell(without(flat_case(), "X10"))


def test_flat_side_without_pull_down_fails():
    with pytest.raises(LoopCutError, match="no inverter drives XCELL15_Q from XCELL15_QB"):
        open_cell(without(without(flat_case(), "X6"), "X7"))


def test_flat_storage_gate_off_the_inverters_fails():
    text = flat_case().replace(".ends", "X17 DL XCELL15_Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends")
    with pytest.raises(LoopCutError, match="X17 has a storage node at its gate but is no inverter"):
        open_cell(text)


def test_flat_garbled_device_at_storage_node_fails():
    text = flat_case().replace("X12 XCELL15_QB WL15 BLB VSS", "X12 XCELL15_QB WL15 BLB")
    with pytest.raises(LoopCutError, match="unreadable device"):
        open_cell(text)


def test_flat_existing_gate_net_fails():
    text = flat_case().replace("X13 BL SEL1 DL", "X13 BL SEL1 INA")
    with pytest.raises(LoopCutError, match="net INA already exists"):
        open_cell(text)


def test_flat_storage_net_in_pieces_fails():
    text = flat_case().replace("X9 XCELL15_QB XCELL15_Q VSS", "X9 XCELL15_QB XCELL15_Q__1 VSS")
    with pytest.raises(LoopCutError, match="split into pieces"):
        open_cell(text)


def test_schematic_slice_opens_cell_15():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("arasnap_bitcell.sp", "arasnap_slice.sp"))
    ports, cell, others = opened_slice(text)
    assert ports[-4:] == ["XCELL15_Q", "XCELL15_QB", "INA", "INB"]
    assert cell["xxcell15_xpdq"].gate == cell["xxcell15_xpuq"].gate == "INA"
    assert cell["xxcell15_xpdb"].gate == cell["xxcell15_xpub"].gate == "INB"
    assert (cell["xxcell15_xpgq"].drain, cell["xxcell15_xpgq"].gate, cell["xxcell15_xpgq"].source) == \
        ("BL", "WL15", "XCELL15_Q")
    assert cell["xxcell15_xpdq"].rest == "w=0.4u l=0.13u"

    # the other cells stay calls of the closed bitcell
    calls = [line.split() for line in others if line.startswith("XCELL")]
    assert [call[0] for call in calls] == [f"XCELL{row}" for row in range(15)]
    assert all(call[-1] == "arasnap_bitcell" for call in calls)


def test_inlined_instance_takes_flat_names():
    text = (CASES / "loopcut_cell.sp").read_text()
    ports, cell, _ = opened_slice(text, top="arasnap_user", instance="x1")
    assert ports == ["a", "b", "w", "vdd", "vss", "x1_Q", "x1_QB", "INA", "INB"]
    assert (cell["xx1_xpdq"].drain, cell["xx1_xpdq"].gate, cell["xx1_xpdq"].source) == ("x1_q", "INA", "vss")
    assert (cell["xx1_xpgb"].drain, cell["xx1_xpgb"].gate, cell["xx1_xpgb"].source) == ("b", "w", "x1_qb")


def test_a_block_repeated_word_for_word_is_one_definition():
    block = ".subckt inv A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends inv\n"
    assert find_subckt(block + block, "inv").body == ["XN Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u"]


def test_two_different_definitions_are_refused():
    block = ".subckt inv A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends inv\n"
    with pytest.raises(LoopCutError, match="defined twice"):
        find_subckt(block + block.replace("0.2u", "0.3u"), "inv")
