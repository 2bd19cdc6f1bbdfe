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
