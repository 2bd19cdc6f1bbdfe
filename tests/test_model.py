import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from arasnap import model
from arasnap.rnm import BenchError

CASES = Path(__file__).parent / "cases"


# integrator

def test_constant_current_discharges_linearly():
    # 20 uA out of 10 fF for 100 ps takes 200 mV
    v = model.develop([[10e-15]], lambda t, v: [-20e-6], 0.0, 100e-12, [1.2])
    assert v[0] == pytest.approx(1.0, abs=1e-4)


def test_linear_current_discharges_as_a_parabola():
    # I = -a t gives V0 - a t^2 / 2C: 1e5 A/s over 200 ps from 10 fF is 200 mV
    v = model.develop([[10e-15]], lambda t, v: [-1e5 * t], 0.0, 200e-12, [1.2])
    assert v[0] == pytest.approx(1.0, abs=1e-4)


def test_start_time_counts():
    v = model.develop([[10e-15]], lambda t, v: [-1e5 * t], 100e-12, 200e-12, [1.2])
    assert v[0] == pytest.approx(1.2 - 1e5 * (200e-12 ** 2 - 100e-12 ** 2) / 2 / 10e-15, abs=1e-4)


def test_two_nodes_through_a_resistor_share_the_charge():
    # 10 fF and 30 fF through 1 kOhm: the 40 fF settle at the charge-weighted mean
    c = np.diag([10e-15, 30e-15])

    def current(t, v):
        flow = (v[0] - v[1]) / 1e3
        return [-flow, flow]

    v = model.develop(c, current, 0.0, 1e-9, [1.0, 0.0])
    assert v == pytest.approx([0.25, 0.25], abs=1e-4)


def test_coupling_moves_the_quiet_node():
    # a 1 fF coupling to a held-off node: current into node 0 alone moves node 1 by C01/C11
    c = np.array([[11e-15, -1e-15], [-1e-15, 11e-15]])
    v = model.develop(c, lambda t, v: [-12e-6, 0.0], 0.0, 100e-12, [1.0, 1.0])
    inverse = np.linalg.inv(c)
    assert v == pytest.approx(1.0 + inverse @ [-12e-6 * 100e-12, 0.0], abs=1e-5)
    assert v[1] < 1.0


def test_capacitance_must_fit_the_nodes():
    with pytest.raises(ValueError):
        model.develop(np.eye(2) * 1e-15, lambda t, v: [0, 0], 0.0, 1e-9, [1.0, 1.0, 1.0])


def test_development_must_run_forward():
    with pytest.raises(ValueError):
        model.develop([[1e-15]], lambda t, v: [0], 1e-9, 1e-9, [1.0])


# read network

def wordline_table(on, off):
    """A current of OFF with the wordline at 0 V and ON from 1.2 V up, whatever the line voltage."""
    axis = np.array([0.0, 1.2, 1.5])
    return model.Table2D(axis, np.array([0.0, 1.5]), np.array([[off, off], [on, on], [on, on]]))


def leg_table():
    axis = np.linspace(0, 1.5, 4)
    return model.Table2D(axis, axis, np.subtract.outer(axis, axis) / 1e3)


def network(read_on, read_off, capacitance=None):
    if capacitance is None:
        capacitance = np.diag([10e-15] * len(model.NODES))
    return model.ReadNetwork(capacitance, wordline_table(read_on, read_off),
                             wordline_table(0.0, 0.0), leg_table(), 1.2)


def test_network_draws_the_read_current_from_the_low_sides():
    # cell 15 discharges BLB, column 14's cell BL14
    currents = network(10e-6, 0.0).currents(1.2, [1.2] * 6)
    assert currents == pytest.approx([0.0, -10e-6, 0.0, 0.0, -10e-6, 0.0])


def test_unselected_cells_leak_from_the_high_side_bitline():
    # 1 nA a cell from the low node's side: the 15 cells holding the opposing data sit on BL,
    # cell 15's own low side on BLB, column 14's cell on BL14 and its load on BLB14
    currents = network(10e-6, 1e-9).currents(0.0, [1.2] * 6)
    assert currents == pytest.approx([-15e-9, -1e-9, 0.0, 0.0, -1e-9, -15e-9], abs=1e-15)


def test_leg_carries_current_from_bitline_to_data_line():
    # BLB 0.1 V below DLB through 1 kOhm: 100 uA from DLB into BLB
    currents = network(0.0, 0.0).currents(0.0, [1.2, 1.1, 1.2, 1.2, 1.2, 1.2])
    assert currents == pytest.approx([0.0, 1e-4, 0.0, -1e-4, 0.0, 0.0], abs=1e-9)


def test_model_reads_the_low_side_as_a_positive_differential():
    capacitance = np.diag([10e-15, 10e-15, 20e-15, 20e-15, 10e-15, 10e-15])
    t = np.linspace(-1e-10, 3e-10, 41)
    edge = model.Edge(t, np.where(t < 0, 0.0, 1.2), 3e-10)
    lines = model.differential_at_sae(network(10e-6, 0.0, capacitance), edge, np.full(6, 1.2))
    # 10 uA for 300 ps into 30 fF through a 1 kOhm leg: DL above DLB, the charge all from BLB's side
    assert lines["dl"] - lines["dlb"] > 0
    assert lines["bl"] - lines["dl"] == pytest.approx(0.0, abs=1e-9)
    total = 10e-15 * (1.2 - lines["blb"]) + 20e-15 * (1.2 - lines["dlb"])
    assert total == pytest.approx(10e-6 * 3e-10, rel=2e-2)


def test_neighbour_column_pulls_the_high_data_line_through_coupling():
    # 1 fF from DL to BL14: BL14 falling takes DL down with it, so the differential shrinks
    plain = np.diag([10e-15, 10e-15, 20e-15, 20e-15, 10e-15, 10e-15])
    capacitance = plain.copy()
    capacitance[2, 4] = capacitance[4, 2] = -1e-15
    capacitance[2, 2] += 1e-15
    capacitance[4, 4] += 1e-15
    t = np.linspace(-1e-10, 3e-10, 41)
    edge = model.Edge(t, np.where(t < 0, 0.0, 1.2), 3e-10)
    alone = model.differential_at_sae(network(10e-6, 0.0, plain), edge, np.full(6, 1.2))
    coupled = model.differential_at_sae(network(10e-6, 0.0, capacitance), edge, np.full(6, 1.2))
    assert coupled["dl"] < alone["dl"] - 1e-3


def test_table_interpolates_and_clamps():
    table = model.Table2D(np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[0.0, 2.0], [1.0, 3.0]]))
    assert table(0.5, 1.0) == pytest.approx(1.5)
    assert table(5.0, -1.0) == pytest.approx(1.0)


def test_edge_times_from_the_crossings():
    t = np.linspace(0, 2e-9, 201)
    wordline = np.clip((t - 1e-9) / 0.2e-9, 0, 1) * 1.2
    sae = np.clip((t - 1.5e-9) / 0.1e-9, 0, 1) * 1.2
    edge = model.edge_from(t, wordline, sae, 1.2, 0.5e-9)
    # WL crosses 0.6 V at 1.1 ns, SAE at 1.55 ns
    assert edge.t_dev == pytest.approx(0.45e-9, abs=1e-12)
    assert edge(0.0) == pytest.approx(0.6, abs=1e-3)


def test_sae_before_the_wordline_fails():
    t = np.linspace(0, 2e-9, 201)
    wordline = np.clip((t - 1.5e-9) / 0.1e-9, 0, 1) * 1.2
    sae = np.clip((t - 1e-9) / 0.2e-9, 0, 1) * 1.2
    with pytest.raises(BenchError):
        model.edge_from(t, wordline, sae, 1.2, 0.5e-9)


def test_edge_that_never_crosses_fails():
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(BenchError):
        model.edge_from(t, np.full_like(t, 0.3), np.full_like(t, 1.2), 1.2, 0.5e-9)


# failure rate

def test_tail_is_the_gaussian_tail():
    assert model.tail(3.0, 1.0) == pytest.approx(1.349898e-3, rel=1e-5)
    assert model.tail(0.06, 0.01) == pytest.approx(9.865876e-10, rel=1e-5)


def test_failure_rate_adds_independent_tails():
    rate = model.failure_rate([(3.0, 1.0), (0.06, 0.01)])
    assert rate == pytest.approx(1.349898e-3 + 9.865876e-10 - 1.349898e-3 * 9.865876e-10, rel=1e-6)


def test_failure_rate_keeps_rates_far_below_one_ulp():
    assert model.failure_rate([(10.0, 1.0), (10.0, 1.0)]) == pytest.approx(2 * 7.619853e-24, rel=1e-5)


def test_sigma_is_root_sum_of_squares():
    assert model.sigma_from([1.0, -1.0], [3e-3, 4e-3]) == pytest.approx(5e-3)


@pytest.mark.parametrize("terms", [[], [(0.1, 0.0)], [(0.1, -1e-3)]])
def test_failure_rate_refuses_bad_terms(terms):
    with pytest.raises(ValueError):
        model.failure_rate(terms)


def test_vth_sigma_follows_the_area():
    device = model.parse_device("XPG BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u")
    coefficients = {"n": 3.9e-9, "p": 2.2e-9}
    assert model.vth_sigma(device, coefficients) == pytest.approx(3.9e-3 / np.sqrt(0.2 * 0.13), rel=1e-9)


# block results

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_file_reads_its_columns(tmp_path):
    path = write(tmp_path / "a.dat", " v-sweep v(a) i(vb)\n" + "\n".join(
        f"{x} {x} {-x * 1e-6}" for x in np.linspace(0, 1, 5)) + "\n")
    columns = model.read_columns(path, ["v(a)", "i(vb)"])
    assert columns["i(vb)"][-1] == pytest.approx(-1e-6)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(a) i(vb)\n",
    " v-sweep v(a) i(vx)\n0 0 0\n1 1 1\n2 2 2\n3 3 3\n",
    " v-sweep v(a) i(vb)\n0 0 0\n1 1\n2 2 2\n3 3 3\n",
    " v-sweep v(a) i(vb)\n0 0 0\n1 nan 1\n2 2 2\n3 3 3\n",
    " v-sweep v(a) i(vb)\n0 0 0\n1 1 x\n2 2 2\n3 3 3\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = write(tmp_path / "a.dat", text)
    with pytest.raises(BenchError):
        model.read_columns(path, ["v(a)", "i(vb)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_columns(tmp_path / "none.dat", ["v(a)"])


def test_grid_rebuilds_a_nested_sweep():
    x, y = np.meshgrid(np.arange(4) * 0.1, np.arange(3) * 0.5)
    values = x * 10 + y
    table = model.grid(x.ravel(), y.ravel(), values.ravel(), "case")
    assert table(0.2, 1.0) == pytest.approx(3.0)


def test_grid_with_a_hole_fails():
    x, y = np.meshgrid(np.arange(4) * 0.1, np.arange(3) * 0.5)
    with pytest.raises(BenchError):
        model.grid(x.ravel()[:-1], y.ravel()[:-1], (x * y).ravel()[:-1], "case")


def test_read_figures_must_all_be_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "simulate", lambda folder, name, deck, outputs=(): "read_ok = 1\ndv_sae_mv = 180\n")
    env = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": 1.08}
    with pytest.raises(BenchError, match="dv_bl_mv"):
        model.transistor_read(env)


def test_failed_transistor_read_fails(tmp_path, monkeypatch):
    printed = "read_ok = 0\ndv_sae_mv = 180\ndv_bl_mv = 240\nwl_to_sae_ns = 0.3\n"
    monkeypatch.setattr(model, "simulate", lambda folder, name, deck, outputs=(): printed)
    env = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": 1.08}
    with pytest.raises(BenchError, match="read failed"):
        model.transistor_read(env)


def test_shift_sources_go_in_series_with_the_gates():
    text = ("* cell\n.subckt c BL BLB WL VDD VSS\n"
            "XPD Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n"
            "XPU Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u\n"
            "C1 Q VSS 1f\n.ends c\n")
    shifted, devices = model.with_shifts(text.split("\n", 1)[1], lambda device: True)
    assert [device.name for device in devices] == ["XPD", "XPU"]
    assert "XPD Q XPD_gate VSS VSS" in shifted and "VDVT_XPD XPD_gate QB 0" in shifted
    assert "C1 Q VSS 1f" in shifted
    assert model.shift_value(devices[0], 0.01) == -0.01
    assert model.shift_value(devices[1], 0.01) == 0.01


def test_extracted_wire_sums_every_capacitor_on_the_net():
    text = (".subckt arasnap_slice SAE WL15 VSS\n"
            "C1 SAE VSS 1.5f\nC2 WL15 SAE 0.5e-15\nC3 WL15 VSS 2f\n.ends\n")
    assert model.extracted_wire(text, "SAE") == pytest.approx(2e-15)
    assert model.extracted_wire(text, "WL15") == pytest.approx(2.5e-15)


def test_fingers_group_whichever_way_drain_and_source_are_named():
    lines = ["X1 xsa_dn dl xsa_tail VSS sg13_lv_nmos w=1u l=0.2u",
             "X2 xsa_tail dl xsa_dn VSS sg13_lv_nmos w=1u l=0.2u",
             "X3 xsa_dp dlb xsa_tail VSS sg13_lv_nmos w=1u l=0.2u",
             "X4 xsa_tail dl xsa_dn VDD sg13_lv_pmos w=1u l=0.2u"]
    groups = model.parallel_groups([model.parse_device(line) for line in lines])
    assert sorted(sorted(device.name for device in group) for group in groups) == [["X1", "X2"], ["X3"], ["X4"]]


# kit mismatch coefficients, read back against the kit's mismatch library

def test_kit_mismatch_matches_the_kit_file():
    # sg13g2_moslv_mismatch.lib: delvto_mm 0.0039 (NMOS) and 0.0022 (PMOS), in V um
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    coefficients = model.kit_mismatch(pdk_root)
    assert coefficients["n"] == pytest.approx(3.9e-9, rel=1e-6)
    assert coefficients["p"] == pytest.approx(2.2e-9, rel=1e-6)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="not readable"):
        model.kit_mismatch(tmp_path / "nokit")


def test_kit_file_without_the_coefficient_fails(tmp_path):
    library = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    library.parent.mkdir(parents=True)
    library.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(BenchError, match="pmos_delvto_mm"):
        model.kit_mismatch(tmp_path)


# capacitance run, from source currents of a known matrix

def ramp_currents(time, capacitance, windows, channels):
    """Source currents of the capacitance run for a Maxwell matrix and a channel a side."""
    slope = -model.RAMP_V / (model.RAMP_NS * 1e-9)
    t = time * 1e9
    rates = np.zeros((time.size, len(model.NODES)))
    for node, start in enumerate(windows[:len(model.NODES)]):
        rates[(t >= start) & (t < start + model.RAMP_NS), node] = slope
    sides = [(0, 2), (1, 3)]
    extra = np.zeros_like(rates)
    for (bitline, dataline), start, channel in zip(sides, windows[len(model.NODES):], channels):
        falling = (t >= start) & (t < start + model.RAMP_NS)
        rates[falling, bitline] = rates[falling, dataline] = slope
        extra[falling, bitline] = extra[falling, dataline] = channel / 2 * slope
    # the charge into a node is minus the integral of its source current
    return -(rates @ capacitance.T + extra)


def test_capacitance_matrix_and_leg_channel_known_answer():
    coupling = {(0, 2): 0.4, (1, 3): 0.4, (2, 4): 0.9, (3, 5): 0.2, (0, 1): 0.3}
    capacitance = np.diag([16.4, 16.3, 25.3, 25.1, 16.2, 16.5]) * 1e-15
    for (i, j), value in coupling.items():
        capacitance[i, j] = capacitance[j, i] = -value * 1e-15
    _, windows = model.line_sources(1.2)
    time = np.arange(0, windows[-1] + model.WINDOW_NS, 0.002) * 1e-9
    matrix, channel = model.capacitance_from(time, ramp_currents(time, capacitance, windows, [0.8e-15, 0.6e-15]),
                                             windows)
    expected = capacitance.copy()
    expected[0, 0] += 0.4e-15
    expected[2, 2] += 0.4e-15
    expected[1, 1] += 0.3e-15
    expected[3, 3] += 0.3e-15
    assert channel["bl"] == pytest.approx(0.8e-15, rel=2e-3)
    assert channel["blb"] == pytest.approx(0.6e-15, rel=2e-3)
    assert matrix == pytest.approx(expected, abs=2e-18)


def test_capacitance_run_with_a_dead_node_fails():
    _, windows = model.line_sources(1.2)
    time = np.arange(0, windows[-1] + model.WINDOW_NS, 0.002) * 1e-9
    currents = ramp_currents(time, np.diag([16e-15] * 6), windows, [0.0, 0.0])
    currents[:, 3] = 0.0
    with pytest.raises(BenchError, match="not positive"):
        model.capacitance_from(time, currents, windows)


# offset from the latch's linear growth

def offset_splits(per_volt):
    """OA minus OB growing as 10 exp(t / 1 ns) times the input, for a 1 mV step and 1 mV shifts."""
    t = np.linspace(0, 6e-9, 601)
    growth = 10 * np.exp(t / 1e-9)
    splits = {"nominal": np.column_stack([t, 0 * t]), "input": np.column_stack([t, growth * 1e-3])}
    for index, value in enumerate(per_volt):
        splits[f"device{index}"] = np.column_stack([t, growth * value * 1e-3])
    return splits


def test_offset_sigma_known_answer():
    # The step is read where the growth is 20, so a gain of 20 V/V. An NMOS of two fingers
    # (1 and 3 um by 0.5 um) moves the offset by 0.8 V/V, shared 1:3, and a PMOS of 2 um by
    # 0.5 um by -1.3 V/V: 0.8 x 0.25 x 5.515 mV, 0.8 x 0.75 x 3.184 mV and 1.3 x 2.2 mV.
    lines = ["XA1 oa dl tail VSS sg13_lv_nmos w=1u l=0.5u", "XA2 tail dl oa VSS sg13_lv_nmos w=3u l=0.5u",
             "XP ob oa top VDD sg13_lv_pmos w=2u l=0.5u"]
    groups = model.parallel_groups([model.parse_device(line) for line in lines])
    assert [len(group) for group in groups] == [2, 1]
    coefficients = {"n": 3.9e-9, "p": 2.2e-9}
    sigma = model.offset_from(offset_splits([0.8, -1.3]), groups, coefficients)
    expected = np.sqrt((0.8 * 0.25 * 3.9e-3 / np.sqrt(0.5)) ** 2 + (0.8 * 0.75 * 3.9e-3 / np.sqrt(1.5)) ** 2
                       + (1.3 * 2.2e-3) ** 2)
    assert expected == pytest.approx(3.612e-3, rel=1e-3)
    assert sigma == pytest.approx(expected, rel=1e-3)


def test_offset_step_that_never_grows_fails():
    splits = offset_splits([0.5])
    splits["input"][:, 1] = 1e-3
    device = model.parse_device("XA oa dl tail VSS sg13_lv_nmos w=1u l=0.5u")
    with pytest.raises(BenchError, match="never moves"):
        model.offset_from(splits, [[device]], {"n": 3.9e-9, "p": 2.2e-9})


# timing run deck

def test_wordline_edge_carries_the_drawn_wordline_wire(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt arasnap_slice WL15 SAE VSS\nC1 WL15 VSS 3.5f\nC2 WL15 SAE 1f\n"
                       "C3 SAE VSS 9f\n.ends arasnap_slice\n")
    decks = []

    def simulate(folder, name, deck, outputs=()):
        decks.append(deck)
        t = np.linspace(24e-9, 28e-9, 401)
        wordline = np.clip((t - 25.5e-9) / 0.2e-9, 0, 1) * 1.2
        sae = np.clip((t - 25.9e-9) / 0.1e-9, 0, 1) * 1.2
        rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, wordline, sae))
        (folder / "edge.dat").write_text(" time v(wl15) v(sae)\n" + rows + "\n")
        return ""

    monkeypatch.setattr(model, "simulate", simulate)
    (tmp_path / "timing").mkdir()
    env = {"header": "h.spice", "netlist": str(netlist), "folder": tmp_path, "vdd": 1.2}
    edge = model.wordline_edge(env)
    assert re.search(r"(?m)^CWL15DRAWN wl15 0 4\.5e-15$", decks[0]), decks[0]
    # WL15 crosses 0.6 V at 25.6 ns and SAE at 25.95 ns
    assert edge.t_dev == pytest.approx(0.35e-9, abs=1e-12)


# known answers from the block results of one run

BLOCKS = CASES / "model_blocks_tt.json"
# the transistor read and the offset run need the extracted slice, so their figures are typed in
READ = {"dv_sae_mv": 480.0, "dv_bl_mv": 720.0, "wl_to_sae_ns": 0.2}
OFFSET_V = 6.56e-3


def table(stored):
    return model.Table2D(np.array(stored["x"]), np.array(stored["y"]), np.array(stored["values"]))


def stored_blocks():
    data = json.loads(BLOCKS.read_text())
    edge = data["edge"]
    return model.Blocks(
        data["vdd"], table(data["i_read"]), table(data["i_high"]),
        {name: table(stored) for name, stored in data["shifted_read"].items()}, data["cell_sigmas"],
        table(data["i_leg"]), np.array(data["capacitance"]), data["channel"], np.array(data["levels"]),
        model.Edge(np.array(edge["time"]), np.array(edge["wordline"]), edge["t_dev"]), dict(READ),
        np.array(data["lobes"]), np.array(data["lobe_sigmas"]), np.array(data["write"]),
        np.array(data["write_sigmas"]), OFFSET_V, 16)


@pytest.fixture(scope="module")
def figures():
    return model.budget(stored_blocks())


# The expected values are the figures of the same run on its full grids (0.02 V of wordline,
# 0.01 V of line), which the every-third-point tables move by under 0.1 %.
@pytest.mark.parametrize("name, expected, tolerance", [
    ("dv_model_mv", 489.569, 2e-3),
    ("dv_bl_model_mv", 685.322, 1e-3),
    ("dv_transistor_mv", 480.0, 1e-9),
    ("dv_bl_transistor_mv", 720.0, 1e-9),
    ("sigma_dv_mv", 15.5084, 1e-2),
    ("sigma_offset_mv", 6.56, 1e-9),
    ("t_dev_ps", 209.158, 1e-5),
    ("t_dev_transistor_ps", 200.0, 1e-9),
    ("i_read_ua", 60.0275, 1e-5),
    ("i_leak_na", 0.0548877, 1e-3),
    ("c_dl_ff", 10.016, 1e-4),
    ("c_leg_channel_ff", 1.01473, 1e-4),
    ("r_leg_ohm", 1607.85, 3e-3),
    ("v_precharge_bl_mv", 59.27, 1e-4),
    ("rnm_lobe2_mv", 240.116, 1e-5),
    ("sigma_wm_q0_mv", 13.0228, 1e-5),
    ("fail_per_bit", 3.51103e-67, 1e-3),
])
def test_budget_known_answer(figures, name, expected, tolerance):
    assert figures[name] == pytest.approx(expected, rel=tolerance)


def test_agreement_is_judged_on_the_bitlines(figures):
    # |685.3 - 720| / 720 = 4.82 % on the bitlines, |489.6 - 480| / 480 = 1.99 % on the data lines
    assert figures["dv_error_pct"] == pytest.approx(4.816, abs=0.02)
    assert figures["dv_dl_error_pct"] == pytest.approx(1.994, abs=0.1)


def test_sense_margin_counts_in_the_failure_rate():
    # with the read and write margins far out, the sense margin of 489.6 mV against
    # hypot(15.5, offset) mV sets the rate: 4 sigma of offset alone is 2.8e-5 a bit at 122.4 mV
    blocks = stored_blocks()
    blocks.lobes = blocks.write = np.array([1.0, 1.0])
    blocks.offset = np.sqrt((489.569e-3 / 4) ** 2 - 15.5084e-3 ** 2)
    assert model.budget(blocks)["fail_per_bit"] == pytest.approx(3.167e-5, rel=0.05)


def test_budget_refuses_a_read_without_a_differential():
    blocks = stored_blocks()
    blocks.read = dict(READ, dv_bl_mv=0.0)
    with pytest.raises(BenchError, match="bitlines"):
        model.budget(blocks)
