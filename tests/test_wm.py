import shutil
from pathlib import Path

import numpy as np
import pytest

from arasnap import margins, wm
from arasnap.rnm import BenchError, read_sweep, read_table, rotated, run_sweeps, sweeps_deck

CASES = Path(__file__).parent / "cases"
SWEEPS = ("read", "write_q0", "write_q1")


def case_curves():
    return {name: read_sweep(CASES / f"wm_{name}.dat") for name in SWEEPS}


# sweep file to margin

def test_sweep_files_give_their_write_margins():
    to_zero, to_one = wm.write_margins(case_curves(), vdd=1.0)
    assert to_zero.margin == pytest.approx(0.30, abs=1e-3)
    assert to_one.margin == pytest.approx(0.15, abs=1e-3)
    assert to_zero.written and to_one.written


def test_read_file_gives_its_lobes():
    butterfly = margins.noise_margins(*read_sweep(CASES / "wm_read.dat"))
    assert (butterfly.lobe1, butterfly.lobe2) == pytest.approx((0.5, 0.5), abs=1e-3)
    assert butterfly.metastable_u == pytest.approx(0.0, abs=2e-3)


def swapped(tmp_path, name):
    rows = (CASES / f"wm_{name}.dat").read_text().splitlines()
    out = [rows[0]]
    for row in rows[1:]:
        u, q, qb = row.split()
        out.append(f"{u} {qb} {q}")
    path = tmp_path / f"{name}.dat"
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.mark.parametrize("name", SWEEPS)
def test_exchanged_storage_nodes_fail(tmp_path, name):
    with pytest.raises(BenchError, match="exchanged"):
        read_sweep(swapped(tmp_path, name))


def test_idle_cell_fails():
    u = np.linspace(-0.7, 0.7, 101)
    with pytest.raises(BenchError, match="not driven"):
        rotated(u, np.full_like(u, 0.5), np.full_like(u, 0.5))


# missing and garbled files

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="no sweep"):
        read_sweep(tmp_path / "read.dat")


def test_text_in_sweep_fails(tmp_path):
    rows = (CASES / "wm_read.dat").read_text().splitlines()
    rows[200] = "-1.0e-01  nan-ish  2.0e-01"
    path = tmp_path / "read.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError, match="no sweep"):
        read_sweep(path)


def test_cut_off_sweep_fails(tmp_path):
    rows = (CASES / "wm_read.dat").read_text().splitlines()
    path = tmp_path / "read.dat"
    path.write_text("\n".join(rows[:6]) + "\n")
    with pytest.raises(BenchError, match="at least 10"):
        read_sweep(path)


def test_half_written_row_fails(tmp_path):
    rows = (CASES / "wm_read.dat").read_text().splitlines()
    rows[-1] = rows[-1].split()[0]
    path = tmp_path / "read.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError, match="no sweep"):
        read_sweep(path)


def test_wrong_columns_fail(tmp_path):
    text = (CASES / "wm_read.dat").read_text().replace("v(qb)", "v(bl)", 1)
    path = tmp_path / "read.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match="expected"):
        read_sweep(path)


def test_missing_probe_fails():
    with pytest.raises(BenchError, match="expected"):
        read_table(CASES / "wm_read.dat", probes=("bl", "blb"))


def test_truncated_write_sweep_fails(tmp_path):
    rows = (CASES / "wm_write_q0.dat").read_text().splitlines()
    path = tmp_path / "write_q0.dat"
    path.write_text("\n".join(rows[:500]) + "\n")
    curves = case_curves()
    curves["write_q0"] = read_sweep(path)
    with pytest.raises(ValueError, match="truncated"):
        wm.write_margins(curves, vdd=1.0)


# ideal pair through the deck writer and ngspice

def test_ideal_pair_in_ngspice_gives_its_square(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "ideal_pair.sp", tmp_path)
    deck = sweeps_deck(None, ["ideal_pair.sp"], ["XPAIR q qb ina inb ideal_pair_open"],
                       [("hold", [])], vdd=1.0)
    table = run_sweeps(tmp_path, "pair", deck, ["hold"])["hold"]
    butterfly = margins.noise_margins(*rotated(*table))

    # a gain of 100 leaves the square short of the thresholds (0.40 and 0.45 V) by
    # (0.5 + t_other - t_own - 0.005) / 101
    gain = 100
    lobe1 = (0.5 + gain * 0.40 - 0.45 - 0.5 / gain) / (1 + gain)
    lobe2 = (0.5 + gain * 0.45 - 0.40 - 0.5 / gain) / (1 + gain)
    assert butterfly.lobe1 == pytest.approx(lobe1, abs=1e-3)
    assert butterfly.lobe2 == pytest.approx(lobe2, abs=1e-3)


def test_ngspice_error_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = sweeps_deck(None, ["missing_pair.sp"], ["XPAIR q qb ina inb ideal_pair_open"],
                       [("hold", [])], vdd=1.0)
    with pytest.raises(BenchError):
        run_sweeps(tmp_path, "pair", deck, ["hold"])


# figures

def result(margin):
    return margins.WriteMargin(margin, margin > 0, 0.0)


def test_smaller_direction_counts_in_both_orders():
    first = wm.figures(result(0.31), result(0.27), 0.004, 0.097)
    second = wm.figures(result(0.27), result(0.31), 0.004, 0.097)
    assert first["wm_mv"] == pytest.approx(270)
    assert second["wm_mv"] == pytest.approx(270)
    assert (first["wm_q0_mv"], first["wm_q1_mv"]) == pytest.approx((310, 270))
    assert (second["wm_q0_mv"], second["wm_q1_mv"]) == pytest.approx((270, 310))


def test_failed_write_counts_against_a_passing_one():
    figures = wm.figures(result(0.30), result(-0.05), 0.004, 0.097)
    assert figures["wm_mv"] == pytest.approx(-50)
    assert figures["wm_written"] == 0


# held bitlines

def tables(held_low=1.08, driven_high=0.097):
    u = np.linspace(-0.76, 0.76, 50)
    high = np.full_like(u, 1.08)
    dip = high.copy()
    dip[20] = held_low
    driven = np.full_like(u, 0.05)
    driven[30] = driven_high
    zeros = np.zeros_like(u)
    return {
        "read": (u, zeros, zeros, high, high),
        "write_q0": (u, zeros, zeros, driven, dip),
        "write_q1": (u, zeros, zeros, high, driven),
    }


def test_sag_is_taken_on_the_held_line_only():
    worst, driven = wm.sag(tables(held_low=1.072, driven_high=0.097), vdd=1.08)
    assert worst == pytest.approx(0.008)
    assert driven == pytest.approx(0.097)


def test_sag_limit():
    assert wm.SAG_LIMIT_V == pytest.approx(0.010)


# bench circuit

SLICE_PORTS = ([f"WL{row}" for row in range(16)]
               + "BL BLB BL14 BLB14 DL DLB PCH_N SEL0 SEL1 WEN D SAE RST_N Q VDD VSS".split())


def source_of(lines, node):
    """Source node of the resistor that feeds NODE."""
    found = [line.split() for line in lines if line.startswith("R") and line.split()[2] == node]
    assert len(found) == 1, node
    return found[0][1]


def test_controls_select_cell_15_and_leg_15():
    lines = wm.slice_circuit(SLICE_PORTS + ["XCELL15_Q", "XCELL15_QB", "INA", "INB"], 1.08)
    assert source_of(lines, "wl15") == "high"
    assert all(source_of(lines, f"wl{row}") == "0" for row in range(15))
    assert [source_of(lines, node) for node in ("sel1", "sel0")] == ["high", "0"]
    assert [source_of(lines, node) for node in ("pch_n", "sae", "rst_n")] == ["high", "0", "high"]
    assert source_of(lines, "d") == "d_source" and source_of(lines, "wen") == "wen_source"
    assert [source_of(lines, node) for node in ("bl14", "blb14")] == ["high", "high"]

    instance = [line for line in lines if line.startswith("XSLICE")][0].split()
    assert instance[17:19] == ["bl", "blb"]
    assert instance[21:23] == ["dl", "dlb"]
    assert instance[30] == "dout"
    assert instance[-5:] == ["q", "qb", "ina", "inb", "arasnap_slice_open"]


def test_each_write_holds_the_other_line():
    biases = dict(wm.SWEEPS)
    # D = 0 pulls BL low and writes Q = 0, so BLB is held
    assert biases["write_q0"]["d"] == 0 and biases["write_q0"]["held"] == ("blb",)
    assert biases["write_q1"]["d"] == 1 and biases["write_q1"]["held"] == ("bl",)
    assert biases["read"]["wen"] == 0 and set(biases["read"]["held"]) == {"bl", "blb"}

    lines = wm.bias_lines(biases["write_q0"], 1.08)
    assert "alter rholdbl = 1e+12" in lines and "alter rholdblb = 75" in lines


def test_unexpected_slice_ports_fail():
    with pytest.raises(BenchError, match="ports"):
        wm.slice_circuit(SLICE_PORTS[:-3] + ["VDD", "VSS", "XCELL15_Q", "XCELL15_QB", "INA", "INB"], 1.08)
