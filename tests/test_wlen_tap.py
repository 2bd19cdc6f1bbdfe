"""WLEN margin measurement on piecewise-linear signals with known crossings."""

import numpy as np
import pytest

from arasnap import spice, wlen_tap

VDD = 1.0


def ramp(t, start_ns, rising):
    """0 to VDD (or back) over 0.1 ns from start_ns."""
    x = np.clip((t - start_ns * 1e-9) / 0.1e-9, 0, 1)
    return VDD * (x if rising else 1 - x)


def table(clock_ns, address_ns, predecode_ns, wlen_ns):
    t = np.linspace(0, 100e-9, 100001)
    data = {"time": t, "v(clk)": ramp(t, clock_ns - 0.05, True), "v(wlen)": ramp(t, wlen_ns - 0.05, True)}
    for k in range(4):
        data[f"v(ra{k})"] = ramp(t, address_ns[k] - 0.05, True)
    for i, name in enumerate(wlen_tap.PREDECODERS):
        data[name] = ramp(t, predecode_ns[i] - 0.05, i % 2 == 0)
    return data


def test_edge_timing_known_answer():
    delays = [25.30, 25.25, 25.20, 25.10]
    predecode = [25.40, 25.45, 25.50, 25.62, 25.41, 25.42, 25.43, 25.44]
    timing = wlen_tap.edge_timing(table(25.0, delays, predecode, 26.0), 25e-9, VDD)
    assert timing["address_ns"] == pytest.approx(0.30, abs=2e-3)
    assert timing["predecode_ns"] == pytest.approx(0.62, abs=2e-3)
    assert timing["wlen_ns"] == pytest.approx(1.00, abs=2e-3)


def test_edge_timing_latest_in_either_order():
    early = [25.62, 25.45, 25.50, 25.40, 25.41, 25.42, 25.43, 25.44]
    late = list(reversed(early))
    for order in (early, late):
        timing = wlen_tap.edge_timing(table(25.0, [25.2] * 4, order, 26.0), 25e-9, VDD)
        assert timing["predecode_ns"] == pytest.approx(0.62, abs=2e-3)


def test_wlen_that_never_rises_fails():
    data = table(25.0, [25.2] * 4, [25.4] * 8, 26.0)
    data["v(wlen)"] = np.zeros_like(data["time"])
    with pytest.raises(wlen_tap.TapError):
        wlen_tap.edge_timing(data, 25e-9, VDD)


def test_falling_clock_is_not_the_edge():
    data = table(25.0, [25.2] * 4, [25.4] * 8, 26.0)
    data["v(clk)"] = VDD - data["v(clk)"]
    with pytest.raises(wlen_tap.TapError):
        wlen_tap.edge_timing(data, 25e-9, VDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 abc\n2e-9 1\n")
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(path)
    path.write_text("time v(clk)\n")
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(path)
