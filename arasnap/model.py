"""Read error budget of cell (15, 15): the bitline and data-line differentials at SAE and the failure rate a bit."""

import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.stats import norm

from arasnap import cpu_time, margins, wm
from arasnap.loopcut import (CELL, OPEN_SUFFIX, SLICE, LoopCutError, find_subckt, open_cell,
                             open_loop, parse_device, tokens)
from arasnap.rnm import environment, rotated, run_sweeps, sweeps_deck
from arasnap.spice import BenchError, crossings, read_wrdata
from arasnap.spice import run_ngspice as simulate

ROOT = Path(__file__).resolve().parent.parent
READ_DECK = ROOT / "benches" / "read.sp"
MACRO = ROOT / "cells" / "arasnap.sp"
COLUMN = ROOT / "cells" / "arasnap_column.sp"

ROWS = 16
UNSELECTED = ROWS - 1
SENSE_AMPLIFIERS = 8
CELL_ROW = 15

# node order of the read network; column 14 shares the data lines through its leg, which is off
NODES = ("bl", "blb", "dl", "dlb", "bl14", "blb14")

# grid of the DC sweeps
STEP_V = 0.01
ABOVE_VDD_V = 0.1
BELOW_VDD_V = 0.6

# capacitance ramps, each node in turn and then each side with its leg on
RAMP_V = 0.2
RAMP_NS = 0.5
WINDOW_NS = 2.0
LEG_ON_NS = 13.0

# threshold shift for the linear sensitivities
SHIFT_V = 0.01


@dataclass
class Table2D:
    """A quantity on a regular grid of two voltages, interpolated linearly."""
    x: np.ndarray
    y: np.ndarray
    values: np.ndarray

    def __call__(self, x, y):
        x = float(np.clip(x, self.x[0], self.x[-1]))
        y = float(np.clip(y, self.y[0], self.y[-1]))
        i = int(np.clip(np.searchsorted(self.x, x) - 1, 0, self.x.size - 2))
        j = int(np.clip(np.searchsorted(self.y, y) - 1, 0, self.y.size - 2))
        fx = (x - self.x[i]) / (self.x[i + 1] - self.x[i])
        fy = (y - self.y[j]) / (self.y[j + 1] - self.y[j])
        v = self.values
        return ((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])


@dataclass
class Edge:
    """Far-end wordline of row 15 against time, t = 0 where it crosses VDD/2, and SAE's crossing."""
    time: np.ndarray
    wordline: np.ndarray
    t_dev: float

    def __call__(self, t):
        return float(np.interp(t, self.time, self.wordline))


@dataclass
class ReadNetwork:
    """Bitline and data line on each side of the pair, the legs between them, and the cells' currents.

    capacitance is the Maxwell matrix over NODES. i_read(V_WL, V) is the current that a cell
    draws from the line on its low side, i_high the same on its high side. Cell 15 holds
    Q = 1, so BLB is its low side. The unselected cells of column 15 hold the opposing data,
    so their low sides sit on BL, with the wordline low. Column 14's row-15 cell reads too,
    holding Q = 0 over a load of cells with Q = 1. i_leg(V_BL, V_DL) flows from bitline to
    data line through the selected leg; column 14's leg is off and couples only.
    """
    capacitance: np.ndarray
    i_read: Table2D
    i_high: Table2D
    i_leg: Table2D
    vdd: float
    unselected: int = UNSELECTED

    def currents(self, v_wl, v):
        """Current into each node of NODES at wordline V_WL and node voltages V."""
        v_bl, v_blb, v_dl, v_dlb, v_bl14, v_blb14 = v
        n = self.unselected
        leg = self.i_leg(v_bl, v_dl)
        leg_b = self.i_leg(v_blb, v_dlb)
        return np.array([
            -self.i_high(v_wl, v_bl) - n * self.i_read(0.0, v_bl) - leg,
            -self.i_read(v_wl, v_blb) - n * self.i_high(0.0, v_blb) - leg_b,
            leg,
            leg_b,
            -self.i_read(v_wl, v_bl14) - n * self.i_high(0.0, v_bl14),
            -self.i_high(v_wl, v_blb14) - n * self.i_read(0.0, v_blb14),
        ])


def develop(capacitance, current, t_start, t_stop, v_start):
    """Node voltages at T_STOP from C dV/dt = I(t, V), started at V_START.

    CAPACITANCE is the Maxwell matrix, CURRENT(t, v) the current into each node.
    """
    capacitance = np.atleast_2d(np.asarray(capacitance, dtype=float))
    v_start = np.atleast_1d(np.asarray(v_start, dtype=float))
    if capacitance.shape != (v_start.size, v_start.size):
        raise ValueError(f"capacitance {capacitance.shape} does not fit {v_start.size} nodes")
    if not t_stop > t_start:
        raise ValueError(f"development ends at {t_stop} before it starts at {t_start}")
    inverse = np.linalg.inv(capacitance)
    span = t_stop - t_start

    def slope(t, v):
        return inverse @ np.atleast_1d(current(t, v))

    result = solve_ivp(slope, (t_start, t_stop), v_start, method="RK45",
                       rtol=1e-7, atol=1e-9, max_step=span / 200)
    if not result.success:
        raise ValueError(f"integration failed: {result.message}")
    return result.y[:, -1]


def differential_at_sae(network, edge, levels, start_fraction=0.01):
    """Line voltages at SAE, starting from the precharge LEVELS once the wordline leaves ground."""
    rising = np.flatnonzero(edge.wordline >= start_fraction * network.vdd)
    if rising.size == 0:
        raise ValueError("the wordline never rises")
    t_start = edge.time[rising[0]]
    v = develop(network.capacitance, lambda t, v: network.currents(edge(t), v),
                t_start, edge.t_dev, levels)
    return dict(zip(NODES, v))


# failure rate

def tail(margin, sigma):
    """Probability that a Gaussian quantity of mean MARGIN and deviation SIGMA is at or below zero."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma}")
    return float(norm.sf(margin / sigma))


def failure_rate(terms):
    """Probability that a bit fails any of TERMS, each (margin, sigma), taken as independent."""
    if not terms:
        raise ValueError("no margins to combine")
    # summed in logs, so rates far below the double's resolution next to 1 survive
    return float(-np.expm1(sum(np.log1p(-tail(margin, sigma)) for margin, sigma in terms)))


def sigma_from(sensitivities, sigmas):
    """Linearised deviation: root sum of squares of each sensitivity times its device's sigma."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if sensitivities.shape != sigmas.shape or sensitivities.size == 0:
        raise ValueError("sensitivities and sigmas do not pair up")
    return float(np.sqrt(np.sum((sensitivities * sigmas) ** 2)))


# kit mismatch

def kit_mismatch(pdk_root):
    """Threshold mismatch coefficients (V m) of the kit's lv NMOS and PMOS, from its mismatch library."""
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"kit mismatch library not readable: {error}") from None
    coefficients = {}
    for polarity in ("n", "p"):
        found = re.search(rf"(?mi)^\s*\.param\s+sg13g2_lv_{polarity}mos_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise BenchError(f"{path} holds no sg13g2_lv_{polarity}mos_delvto_mm")
        # delvto sigma is the coefficient over sqrt(W L) in um2, so it is in V um here
        coefficients[polarity] = float(found[1]) * 1e-6
    return coefficients


SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(value, what, suffixes):
    """A SPICE number such as 0.2u or 2e-7, scaled by its suffix, which must be one of SUFFIXES."""
    found = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", value)
    unit = found[2].lower()[:1] if found else None
    if unit not in suffixes:
        raise BenchError(f"unreadable {what} {value}")
    return float(found[1]) * SUFFIXES[unit]


def size(value):
    """A SPICE length such as 0.2u or 2e-7, in metres."""
    return spice_number(value.strip("'{} "), "size", ("", "m", "u", "n", "p"))


def device_params(device):
    return dict(field.lower().split("=", 1) for field in tokens(device.rest) if "=" in field)


def vth_sigma(device, coefficients):
    """Threshold sigma of one device, A / sqrt(W L m)."""
    params = device_params(device)
    try:
        area = size(params["w"]) * size(params["l"]) * float(params.get("m", "1"))
    except KeyError:
        raise BenchError(f"device {device.name} gives no W or L") from None
    return coefficients[device.polarity] / np.sqrt(area)


def with_shifts(subckt_text, chosen):
    """Subcircuit text with a 0 V source in series with the gate of each device that CHOSEN accepts.

    Altering source VDVT_<device> to -s moves an NMOS threshold up by s, and to +s a PMOS
    threshold (in magnitude) up by s. Returns the text and the shifted devices.
    """
    lines = subckt_text.strip().splitlines()
    body, shifted = [], []
    for line in lines[1:-1]:
        device = parse_device(line)
        if device is None or not chosen(device):
            body.append(line)
            continue
        gate = f"{device.name}_gate"
        body += [device.line(gate), f"VDVT_{device.name} {gate} {device.gate} 0"]
        shifted.append(device)
    if not shifted:
        raise BenchError("no device was found to shift")
    return "\n".join([lines[0], *body, lines[-1]]) + "\n", shifted


def shift_value(device, shift):
    return -shift if device.polarity == "n" else shift


# netlist of the macro above the listed blocks

def macro_levels():
    """The column and core subcircuits of the macro, without the includes that would pull in schematics."""
    parts = []
    for path, name in ((COLUMN, "arasnap_column"), (MACRO, "arasnap_core")):
        try:
            subckt = find_subckt(path.read_text(), name)
        except (OSError, LoopCutError) as error:
            raise BenchError(f"{name} not read from {path}: {error}") from None
        parts += [" ".join([".subckt", subckt.name, *subckt.ports]), *subckt.body, f".ends {subckt.name}", ""]
    return "\n".join(parts)


def core_capacitors(net):
    """Capacitor lines of the core on NET: the estimated wire that the macro puts there."""
    body = find_subckt(MACRO.read_text(), "arasnap_core").body
    lines = []
    for line in body:
        fields = tokens(line)
        if fields[0][0].lower() == "c" and net.lower() in (fields[1].lower(), fields[2].lower()):
            lines.append(line)
    if not lines:
        raise BenchError(f"the core puts no wire estimate on {net}")
    return lines


def extracted_wire(netlist_text, net):
    """Sum of the slice's capacitors that touch NET (farads), coupling counted to ground."""
    total = 0.0
    for line in find_subckt(netlist_text, SLICE).body:
        fields = tokens(line)
        if fields[0][0].lower() != "c" or len(fields) < 4:
            continue
        if net.lower() in (fields[1].lower(), fields[2].lower()):
            total += capacitance_value(fields[3])
    return total


def capacitance_value(value):
    return spice_number(value, "capacitance", tuple(SUFFIXES))


def cell_node(netlist_text, row, node):
    """Name of a storage node of the slice's cell ROW below the slice instance, flat or hierarchical."""
    body = find_subckt(netlist_text, SLICE).body
    flat = f"xcell{row}_{node}"
    if any(flat in (field.lower() for field in tokens(line)) for line in body):
        return flat
    return f"xcell{row}.{node}"


# simulation

def read_columns(path, names, min_rows=4):
    """Columns NAMES of a wrdata file, checked against its header."""
    columns = list(read_wrdata(path, names, min_rows).values())[1:]
    return dict(zip(names, columns))


def grid(x, y, values, where):
    """A Table2D from the flat columns of a nested DC sweep."""
    xs = np.unique(np.round(x, 6))
    ys = np.unique(np.round(y, 6))
    if xs.size < 3 or ys.size < 3 or xs.size * ys.size != values.size:
        raise BenchError(f"{where}: {values.size} points do not fill a {xs.size} x {ys.size} grid")
    ix = np.searchsorted(xs, np.round(x, 6))
    iy = np.searchsorted(ys, np.round(y, 6))
    table = np.full((xs.size, ys.size), np.nan)
    table[ix, iy] = values
    if np.isnan(table).any():
        raise BenchError(f"{where}: the sweep leaves holes in its grid")
    return Table2D(xs, ys, table)


def sweep_range(low, high):
    count = int(np.ceil((high - low) / STEP_V - 1e-9))
    return low, low + count * STEP_V + STEP_V / 4


def includes(env, *extra):
    return [f".include {env['header']}", f".include {env['netlist']}", *(f".include {name}" for name in extra)]


# cell read current and leakage

def cell_currents(env, coefficients):
    """I_read and I_high of the bitcell over wordline and line voltage, and I_read with each device shifted.

    The cell holds Q = 1 and QB = 0, so BLB is its low side. Returns the two tables, the
    shifted I_read tables by device name, and each device's threshold sigma.
    """
    folder = env["folder"] / "cell"
    vdd = env["vdd"]
    cell = find_subckt(Path(env["netlist"]).read_text(), CELL)
    text = "\n".join([" ".join([".subckt", f"{CELL}_shift", *cell.ports]), *cell.body, f".ends {CELL}_shift"])
    shifted_text, devices = with_shifts(text, lambda device: True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell_shift.sp").write_text(shifted_text)

    wordline = sweep_range(0.0, vdd + ABOVE_VDD_V)
    low = sweep_range(vdd - BELOW_VDD_V, vdd + ABOVE_VDD_V)
    high = sweep_range(vdd - 0.2, vdd + ABOVE_VDD_V)
    line_step, wordline_step = STEP_V, 2 * STEP_V

    def sweep(file, source, span, storage):
        return [f"dc {source} {span[0]:.6f} {span[1]:.6f} {line_step} vwl {wordline[0]:.6f} "
                f"{wordline[1]:.6f} {wordline_step}",
                f"wrdata {file} v(wl) v({source[1:]}) i({source}) v({storage})"]

    controls = ["set wr_singlescale", "set wr_vecnames"]
    controls += sweep("low.dat", "vblb", low, "xcell.qb")
    controls += [f"alter vblb dc = {vdd}"]
    controls += sweep("high.dat", "vbl", high, "xcell.q")
    controls += [f"alter vbl dc = {vdd}"]
    for device in devices:
        controls += [f"alter v.xcell.vdvt_{device.name.lower()} dc = {shift_value(device, SHIFT_V)}"]
        controls += sweep(f"low_{device.name.lower()}.dat", "vblb", low, "xcell.qb")
        controls += [f"alter v.xcell.vdvt_{device.name.lower()} dc = 0", f"alter vblb dc = {vdd}"]
    deck = "\n".join([
        "* arasnap model: read current and leakage of the bitcell",
        *includes(env, "cell_shift.sp"),
        f"VDD vdd 0 {vdd}",
        "VWL wl 0 0",
        f"VBL bl 0 {vdd}",
        f"VBLB blb 0 {vdd}",
        f"XCELL bl blb wl vdd 0 {CELL}_shift",
        f".nodeset v(xcell.q)={vdd} v(xcell.qb)=0",
        ".control", *controls, "quit", ".endc", ".end", ""])
    files = ["low.dat", "high.dat", *(f"low_{device.name.lower()}.dat" for device in devices)]
    simulate(folder, "cell", deck, files)

    def table(file, line, storage, holds_high):
        columns = read_columns(folder / file, ["v(wl)", f"v({line})", f"i(v{line})", f"v({storage})"])
        state = columns[f"v({storage})"]
        if (holds_high and np.min(state) < vdd / 2) or (not holds_high and np.max(state) > vdd / 2):
            raise BenchError(f"cell sweep {file}: the cell lost its state")
        # current out of the line into the cell
        return grid(columns["v(wl)"], columns[f"v({line})"], -columns[f"i(v{line})"], file)

    i_read = table("low.dat", "blb", "xcell.qb", False)
    i_high = table("high.dat", "bl", "xcell.q", True)
    if not i_read(vdd, vdd) > 0:
        raise BenchError(f"the cell draws {i_read(vdd, vdd):.3g} A from its low line at VDD")
    shifted = {device.name: table(f"low_{device.name.lower()}.dat", "blb", "xcell.qb", False)
               for device in devices}
    sigmas = {device.name: vth_sigma(device, coefficients) for device in devices}
    return i_read, i_high, shifted, sigmas


# mux leg

def leg_current(env):
    """Current from bitline to data line through the selected leg, over both voltages."""
    folder = env["folder"] / "leg"
    vdd = env["vdd"]
    span = sweep_range(vdd - BELOW_VDD_V, vdd + ABOVE_VDD_V)
    deck = "\n".join([
        "* arasnap model: selected mux leg between bitline and data line",
        *includes(env),
        f"VDD vdd 0 {vdd}",
        f"VSEL sel 0 {vdd}",
        "VSELB selb 0 0",
        f"VBL bl 0 {vdd}",
        f"VDL dl 0 {vdd}",
        f"VBLB blb 0 {vdd}",
        f"VDLB dlb 0 {vdd}",
        "XLEG bl blb dl dlb sel selb vdd 0 arasnap_colmux",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vbl {span[0]:.6f} {span[1]:.6f} {STEP_V} vdl {span[0]:.6f} {span[1]:.6f} {STEP_V}",
        "wrdata leg.dat v(bl) v(dl) i(vbl)",
        "quit", ".endc", ".end", ""])
    simulate(folder, "leg", deck, ["leg.dat"])
    columns = read_columns(folder / "leg.dat", ["v(bl)", "v(dl)", "i(vbl)"])
    table = grid(columns["v(bl)"], columns["v(dl)"], -columns["i(vbl)"], "leg.dat")
    if not table(vdd, vdd - STEP_V) > 0:
        raise BenchError("the leg carries no current from bitline to data line")
    return table


def leg_resistance(i_leg, v):
    """Small-signal resistance of the leg with both ends near V."""
    return STEP_V / i_leg(v + STEP_V / 2, v - STEP_V / 2)


# capacitance of the extracted slice

def probe_slice(netlist_text):
    """The slice under the name arasnap_slice_probe, so the run's own copy never meets the sign-off's."""
    top = find_subckt(netlist_text, SLICE)
    header = " ".join([".subckt", f"{SLICE}_probe", *top.ports])
    return "\n".join([header, *top.body, f".ends {SLICE}_probe", ""]), top.ports


def slice_ports(ports, nodes):
    """Top-level nodes for the slice's ports, from NODES by upper-case port name."""
    names = [port.upper() for port in ports]
    missing = [name for name in names if name not in nodes]
    if missing:
        raise BenchError(f"{SLICE} has ports the bench does not know: {' '.join(missing)}")
    return [nodes[name] for name in names]


def storage_ic(netlist_text, instance, vdd):
    """Initial states of the column as in the read bench: rows 0 to 14 at Q = 0, row 15 at Q = 1."""
    lines = []
    for row in range(ROWS):
        q, qb = (vdd, 0) if row == CELL_ROW else (0, vdd)
        lines.append(f".ic v({instance}.{cell_node(netlist_text, row, 'q')})={q} "
                     f"v({instance}.{cell_node(netlist_text, row, 'qb')})={qb}")
    return lines


def line_sources(vdd):
    """A PWL source a node: each node falls in its own window with the legs off, then each side of
    column 15 falls with its leg on. Returns the sources and the window starts in ns."""
    single = [1.0 + WINDOW_NS * index for index in range(len(NODES))]
    leg_on = [LEG_ON_NS + 2.0, LEG_ON_NS + 2.0 + WINDOW_NS]
    windows = {node: [start] for node, start in zip(NODES, single)}
    windows["bl"].append(leg_on[0])
    windows["dl"].append(leg_on[0])
    windows["blb"].append(leg_on[1])
    windows["dlb"].append(leg_on[1])
    sources = []
    for node, starts in windows.items():
        points = [(0.0, vdd)]
        for start in starts:
            points += [(start, vdd), (start + RAMP_NS, vdd - RAMP_V), (start + 2 * RAMP_NS, vdd - RAMP_V),
                       (start + 3 * RAMP_NS, vdd)]
        sources.append(f"V{node.upper()} {node} 0 PWL(" + " ".join(f"{t:g}n {v:.6f}" for t, v in points) + ")")
    return sources, single + leg_on


def neighbour_column(vdd, precharge):
    """Column 14 as the macro has it on the slice's BL14 and BLB14: its column block, wire estimate and state."""
    lines = [f"XCOLUMN14 bl14 blb14 0 0 vdd 0 arasnap_column"]
    for net in ("BL14", "BLB14"):
        for capacitor in core_capacitors(net):
            fields = tokens(capacitor)
            lines.append(f"{fields[0]} {fields[1].lower()} 0 {fields[3]}")
    lines.append(f".ic v(xcolumn14.xcell15.q)=0 v(xcolumn14.xcell15.qb)={vdd}")
    return lines


def slice_run(env, name, **controls):
    """Folder, netlist text and port nodes of a run of the probed slice with column 14.

    CONTROLS override the slice's control ports, which otherwise sit as in a read with the
    legs off: wordlines low, precharge off, no write and no sense.
    """
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(env["netlist"]).read_text()
    probe, ports = probe_slice(netlist_text)
    (folder / "slice_probe.sp").write_text(probe)
    (folder / "macro_levels.sp").write_text(macro_levels())
    nodes = {f"WL{row}": "0" for row in range(ROWS)}
    nodes.update({"BL": "bl", "BLB": "blb", "BL14": "bl14", "BLB14": "blb14", "DL": "dl", "DLB": "dlb", "PCH_N": "vdd",
                  "SEL0": "0", "SEL1": "0", "WEN": "0", "D": "0",
                  "SAE": "0", "RST_N": "vdd", "Q": "dout", "VDD": "vdd", "VSS": "0"})
    nodes.update(controls)
    return folder, netlist_text, slice_ports(ports, nodes)


def capacitance_matrix(env):
    """Maxwell capacitance matrix over NODES of the extracted slice, biased as in a read, in farads.

    Each node in turn falls by RAMP_V with the others held, the legs off, which gives the
    matrix. Then each side falls with its bitline and data line together and its leg on;
    the charge beyond the matrix's is the leg's channel, shared between the two nodes.
    """
    vdd = env["vdd"]
    folder, netlist_text, slice_nodes = slice_run(env, "capacitance", SEL1="sel")

    on = f"PWL(0 0 {LEG_ON_NS}n 0 {LEG_ON_NS + 0.1}n {vdd})"
    off = f"PWL(0 {vdd} {LEG_ON_NS}n {vdd} {LEG_ON_NS + 0.1}n 0)"
    sources, windows = line_sources(vdd)
    stop = windows[-1] + WINDOW_NS
    deck = "\n".join([
        "* arasnap model: capacitance of bitlines and data lines in the extracted slice",
        *includes(env, "slice_probe.sp", "macro_levels.sp"),
        f"VDD vdd 0 {vdd}",
        f"VSEL sel 0 {on}",
        f"VSELB selb 0 {off}",
        *sources,
        "CQ dout 0 12f",
        "XSLICE " + " ".join(slice_nodes) + f" {SLICE}_probe",
        *storage_ic(netlist_text, "xslice", vdd),
        *neighbour_column(vdd, "vdd"),
        ".option method=gear",
        f".tran 5p {stop:g}n 0 10p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata charge.dat " + " ".join(f"i(v{node})" for node in NODES),
        "quit", ".endc", ".end", ""])
    simulate(folder, "capacitance", deck, ["charge.dat"])

    columns = read_wrdata(folder / "charge.dat", [f"i(v{node})" for node in NODES], min_rows=4)
    return capacitance_from(columns["time"], np.column_stack([columns[f"i(v{node})"] for node in NODES]),
                            windows)


def capacitance_from(time, currents, windows):
    """The Maxwell matrix and the legs' channel from the source currents of the capacitance run.

    CURRENTS has a column a node of NODES. WINDOWS are the ramp starts in ns, one a node
    with the legs off and then one a side with its leg on.
    """
    t = time * 1e9

    def charge(start):
        # charge delivered into each node while it falls, and a little after
        inside = (t >= start - 0.05) & (t <= start + 2 * RAMP_NS)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"too few time points in the window at {start} ns")
        return -np.trapezoid(currents[inside], t[inside] * 1e-9, axis=0)

    step = -RAMP_V
    matrix = np.column_stack([charge(start) / step for start in windows[:len(NODES)]])
    if np.any(np.diag(matrix) <= 0):
        raise BenchError(f"capacitance matrix has a diagonal that is not positive: {np.diag(matrix)}")
    matrix = (matrix + matrix.T) / 2

    channel = {}
    for side, start in zip((("bl", "dl"), ("blb", "dlb")), windows[len(NODES):]):
        index = [NODES.index(node) for node in side]
        measured = np.sum(charge(start)[index]) / step
        channel[side[0]] = measured - np.sum(matrix[np.ix_(index, index)])
        for i in index:
            matrix[i, i] += channel[side[0]] / 2
    return matrix, channel


PCH_RISE_NS = 0.35


def precharge_level(env):
    """Levels of the network's nodes once the precharge lets go, in a run of the extracted slice and column 14.

    The precharge gates couple the floating lines above VDD as PCH_N rises, over a rise
    time like the timing block's driver gives with the macro's load.
    """
    vdd = env["vdd"]
    folder, netlist_text, slice_nodes = slice_run(env, "precharge", PCH_N="pch_n", SEL1="vdd")
    deck = "\n".join([
        "* arasnap model: bitline and data-line levels after the precharge is released",
        *includes(env, "slice_probe.sp", "macro_levels.sp"),
        f"VDD vdd 0 {vdd}",
        f"VPCH pch_n 0 PWL(0 0 1n 0 {1 + PCH_RISE_NS:g}n {vdd})",
        "CQ dout 0 12f",
        "XSLICE " + " ".join(slice_nodes) + f" {SLICE}_probe",
        *storage_ic(netlist_text, "xslice", vdd),
        *neighbour_column(vdd, "pch_n"),
        ".option method=gear",
        ".option rshunt=1e12",
        ".tran 5p 3n 0 20p",
        ".control", "run",
        *(f"meas tran level_{node} find v({node}) at=2.9n" for node in NODES),
        *(f"echo \"level_{node} = $&level_{node}\"" for node in NODES),
        "quit", ".endc", ".end", ""])
    output = simulate(folder, "precharge", deck)
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    levels = []
    for node in NODES:
        level = figures.get(f"level_{node}")
        if level is None or not vdd - 0.05 < level < vdd + 0.2:
            raise BenchError(f"precharge run gives {node} at {level} V")
        levels.append(level)
    return np.array(levels)


# wordline edge and development time

STIMULUS = [
    "VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})",
    "VCLK clk_src 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)",
    "VWR wr_src 0 PWL(0 0 5.25n 0 5.35n {vdd} 25.25n {vdd} 25.35n 0)",
    "VRD rd_src 0 PWL(0 0 25.25n 0 25.35n {vdd})",
    "VADR adr_src 0 PWL(0 0 5.25n 0 5.35n {vdd})",
    "RRST rst_src rst_n 200",
    "RCLK clk_src clk 200",
    "RWR wr_src wr 200",
    "RRD rd_src rd 200",
    "RCA adr_src ca 200",
    "RRA0 adr_src ra0 200",
    "RRA1 adr_src ra1 200",
    "RRA2 adr_src ra2 200",
    "RRA3 adr_src ra3 200",
]
READ_EDGE_NS = 25.0
TIMING_STOP_NS = 28.0


def wordline_edge(env):
    """Row 15's wordline and SAE from timing, decoder and loads as the macro has them.

    The clock, read and address inputs are those of the read bench, a write cycle and then
    the read of row 15. WL15 carries the 16 cells of row 15 over precharged bitlines, the
    core's wire estimate and the slice's drawn wire. SAE carries eight column-pair units, each
    with its own wire. The other wordlines carry their row loads and wire.
    """
    folder = env["folder"] / "timing"
    vdd = env["vdd"]
    netlist_text = Path(env["netlist"]).read_text()
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        "* arasnap model: timing, row decoder and loaded wordline of row 15",
        *includes(env),
        f"VDD vdd 0 {vdd}",
        *(line.replace("{vdd}", f"{vdd}") for line in STIMULUS),
        "XTIMING clk rd wr ca pch_n wlen sae wen sel0 sel1 vdd 0 arasnap_timing",
        f"XROWDEC ra0 ra1 ra2 ra3 wlen {wordlines} vdd 0 arasnap_rowdec",
        "",
        "* row 15, bitlines precharged",
        f"VLINE line 0 {vdd}",
    ]
    lines += [f"XROW{column} line line wl15 vdd 0 {CELL}" for column in range(16)]
    lines += [f".ic v(xrow{column}.q)={vdd} v(xrow{column}.qb)=0" for column in range(16)]
    lines += ["", "* other rows"]
    lines += [f"XWLLOAD{row} wl{row} vdd 0 arasnap_wl_load" for row in range(ROWS - 1)]
    lines += ["", "* wire estimates of the core and drawn wire of the slice"]
    for row in range(ROWS):
        for capacitor in core_capacitors(f"WL{row}"):
            fields = tokens(capacitor)
            lines.append(f"{fields[0]} {fields[1].lower()} 0 {fields[3]}")
    lines.append(f"CWL15DRAWN wl15 0 {extracted_wire(netlist_text, 'WL15'):.6g}")
    lines += ["", "* eight column-pair units on SAE, each with its own wire, lines precharged"]
    lines += [f"XUNIT{bit} line line line line dl{bit} dlb{bit} pch_n sel0 sel1 0 0 sae rst_n q{bit} vdd 0 arasnap_unit"
              for bit in range(SENSE_AMPLIFIERS)]
    lines += [f"CQ{bit} q{bit} 0 11.6f" for bit in range(SENSE_AMPLIFIERS)]
    lines += [
        "",
        ".option method=gear",
        ".option rshunt=1e12",
        ".save v(wl15) v(sae) v(vdd)",
        f".tran 10p {TIMING_STOP_NS}n 0 20p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata edge.dat v(wl15) v(sae)",
        "quit", ".endc", ".end", ""]
    simulate(folder, "timing", "\n".join(lines), ["edge.dat"])

    columns = read_wrdata(folder / "edge.dat", ["v(wl15)", "v(sae)"], min_rows=4)
    return edge_from(columns["time"], columns["v(wl15)"], columns["v(sae)"], vdd, READ_EDGE_NS * 1e-9)


def crossing(t, v, level, after):
    """First rising crossing of LEVEL after time AFTER, interpolated."""
    rising = [time for time, up in crossings(t, v, level, after) if up]
    if not rising:
        raise BenchError(f"no rising crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    return rising[0]


def edge_from(t, wordline, sae, vdd, after):
    """The wordline edge on a time axis from its VDD/2 crossing, up to SAE's VDD/2 crossing."""
    t_wl = crossing(t, wordline, vdd / 2, after)
    t_sae = crossing(t, sae, vdd / 2, after)
    if not t_sae > t_wl:
        raise BenchError(f"SAE crosses VDD/2 {(t_wl - t_sae) * 1e12:.0f} ps before the wordline")
    keep = (t >= after) & (t <= t_sae)
    return Edge(np.append(t[keep], t_sae) - t_wl, np.append(wordline[keep], np.interp(t_sae, t, wordline)),
                t_sae - t_wl)


# transistor read

READ_INCLUDE = re.compile(r"(?mi)^\s*\.include\s+\S*arasnap\.sp\s*$")
FIGURE = re.compile(r"(?m)^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def transistor_read(env):
    """The read bench's deck on the same blocks: its figures by name."""
    folder = env["folder"] / "read"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        deck = READ_DECK.read_text()
    except OSError as error:
        raise BenchError(f"read deck not readable: {error}") from None
    if len(READ_INCLUDE.findall(deck)) != 1:
        raise BenchError(f"{READ_DECK} does not include the macro exactly once")
    (folder / "macro_levels.sp").write_text(macro_levels())
    deck = READ_INCLUDE.sub(lambda _: "\n".join(includes(env, "macro_levels.sp")), deck)
    # the sign-off fills in $ROOT for its own runs of the deck, so this run must as well
    deck = deck.replace("$ROOT", str(ROOT))
    output = simulate(folder, "read", deck)
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    for name in ("read_ok", "dv_sae_mv", "dv_bl_mv", "wl_to_sae_ns"):
        if name not in figures or not np.isfinite(figures[name]):
            raise BenchError(f"the read deck printed no {name}; see {folder / 'read.log'}")
    if figures["read_ok"] != 1:
        raise BenchError(f"the transistor read failed (read_ok = {figures['read_ok']:g})")
    return figures


# margins and their linear sensitivities

def shifted_runs(devices, sweeps):
    """Each sweep as it is, then again for each device with its threshold moved by SHIFT_V.

    SWEEPS is [(name, control lines)]. Returns [(name, device or None, control lines)].
    """
    runs = [(name, None, lines) for name, lines in sweeps]
    for device in devices:
        runs += [(f"{name}_{device.name.lower()}", device, lines) for name, lines in sweeps]
    return runs


def deck_sweeps(runs, instance):
    """Control lines of each run: its device's shift set, and the one before it put back."""
    sweeps, previous = [], None
    for name, device, lines in runs:
        alters = []
        if previous is not None and previous is not device:
            alters.append(f"alter v.{instance}.vdvt_{previous.name.lower()} dc = 0")
        if device is not None and device is not previous:
            alters.append(f"alter v.{instance}.vdvt_{device.name.lower()} dc = {shift_value(device, SHIFT_V)}")
        sweeps.append((name, alters + lines))
        previous = device
    return sweeps


def read_margin_sensitivity(env, coefficients):
    """Both read lobes of the bitcell and their linearised sigmas over its six devices."""
    folder = env["folder"] / "rnm"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    opened, devices = with_shifts(open_loop(Path(env["netlist"]).read_text()), lambda device: True)
    (folder / f"{CELL}{OPEN_SUFFIX}.sp").write_text(opened)
    circuit = [
        f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"VWL wl 0 {vdd}", f"VBL bl 0 {vdd}", f"VBLB blb 0 {vdd}",
        f"XCELL bl blb wl vdd vss q qb ina inb {CELL}{OPEN_SUFFIX}",
    ]
    runs = shifted_runs(devices, [("read", [])])
    deck = sweeps_deck(env["header"], [env["netlist"], f"{CELL}{OPEN_SUFFIX}.sp"], circuit,
                       deck_sweeps(runs, "xcell"), vdd)
    tables = run_sweeps(folder, "rnm", deck, [name for name, _, _ in runs])
    lobes = {}
    for name, device, _ in runs:
        butterfly = margins.noise_margins(*rotated(*tables[name], where=f"{name} sweep"))
        lobes[device.name if device else None] = np.array([butterfly.lobe1, butterfly.lobe2])
    return linearised(lobes, devices, coefficients)


def write_margin_sensitivity(env, coefficients):
    """Write margins of cell 15 of the slice, both directions, and their linearised sigmas."""
    folder = env["folder"] / "wm"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    netlist = Path(env["netlist"]).read_text()
    storage = {cell_node(netlist, CELL_ROW, node).replace(".", "_") for node in ("q", "qb")}
    try:
        opened = open_cell(netlist, SLICE, wm.CELL_INSTANCE)
    except LoopCutError as error:
        raise BenchError(f"cell {wm.CELL_INSTANCE} of {SLICE} can't be opened: {error}") from None
    opened, devices = with_shifts(opened, lambda device: bool(
        storage & {device.drain.lower(), device.source.lower()}))
    (folder / f"{SLICE}{OPEN_SUFFIX}.sp").write_text(opened)
    circuit = wm.slice_circuit(find_subckt(opened, f"{SLICE}{OPEN_SUFFIX}").ports, vdd)
    runs = shifted_runs(devices, [(name, wm.bias_lines(bias, vdd)) for name, bias in wm.SWEEPS])
    deck = sweeps_deck(env["header"], [env["netlist"], f"{SLICE}{OPEN_SUFFIX}.sp"], circuit,
                       deck_sweeps(runs, "xslice"), vdd, probes=("bl", "blb"))
    tables = run_sweeps(folder, "wm", deck, [name for name, _, _ in runs], probes=("bl", "blb"))
    results = {}
    for key in [None, *devices]:
        suffix = f"_{key.name.lower()}" if key else ""
        curves = {name: rotated(*tables[f"{name}{suffix}"][:3], where=f"{name}{suffix} sweep")
                  for name, _ in wm.SWEEPS}
        to_zero, to_one = wm.write_margins(curves, vdd)
        if not (to_zero.written and to_one.written):
            raise BenchError(f"cell 15 is not written with {suffix or 'no shift'}")
        results[key.name if key else None] = np.array([to_zero.margin, to_one.margin])
    return linearised(results, devices, coefficients)


def linearised(values, devices, coefficients):
    """Nominal values and their sigmas from one-sided differences over each device's threshold."""
    nominal = values[None]
    sensitivities = np.array([(values[device.name] - nominal) / SHIFT_V for device in devices])
    sigmas = np.array([vth_sigma(device, coefficients) for device in devices])
    deviation = np.array([sigma_from(sensitivities[:, k], sigmas) for k in range(nominal.size)])
    return nominal, deviation


OFFSET_DECK = ROOT / "benches" / "offset.sp"
# the sense amplifier sits in the slice as XUNIT/XSA, flat in its extraction
AMPLIFIER = "xunit_xsa_"
AMPLIFIER_NETS = {AMPLIFIER + net for net in ("dn", "dp", "sa", "sb", "oa", "ob", "tail")}
OFFSET_STEP_V = 1e-3
OFFSET_SEARCH_V = 0.05
OFFSET_SEARCH_STEPS = 10
# The search reads only which way the latch fell, so its runs need no 5 ps ceiling.
OFFSET_SEARCH_MAX_STEP_PS = 100
OFFSET_STOP_NS = 6.0
# OA minus OB is read where the input step has moved it this far, inside the latch's linear growth;
# the latch is slowest at fs, 85 C, where it has moved only 37 mV at 4.4 ns
OFFSET_READ_V = 0.02
OFFSET_LINEAR_V = 0.2


def parallel_groups(devices):
    """Devices with the same polarity and terminals are fingers of one device."""
    groups = {}
    for device in devices:
        key = (device.polarity, device.gate.lower(), device.bulk.lower(),
               tuple(sorted((device.drain.lower(), device.source.lower()))))
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def width(device):
    return size(device_params(device)["w"])


def offset_sigma(env, coefficients):
    """Sense amplifier offset sigma, linearised in the threshold of each of its devices.

    The offset bench's stimulus drives the extracted slice. A bisection of the input first
    finds the latch's balance point, as the offset bench does. From there OA minus OB grows
    as a linear function of the input and of every threshold, so a 1 mV input step and a
    1 mV shift of each device (its fingers together), read at one time, give each device's
    offset per volt. Fingers share their device's sensitivity in proportion to their width
    and each carries its own sigma.
    """
    folder = env["folder"] / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(env["netlist"]).read_text()
    top = find_subckt(netlist, SLICE)
    text = "\n".join([" ".join([".subckt", f"{SLICE}_shift", *top.ports]), *top.body, f".ends {SLICE}_shift"])
    shifted, devices = with_shifts(text, lambda device: bool(
        AMPLIFIER_NETS & {device.drain.lower(), device.source.lower(), device.gate.lower()}))
    (folder / "slice_shift.sp").write_text(shifted)
    groups = parallel_groups(devices)

    try:
        deck = OFFSET_DECK.read_text()
    except OSError as error:
        raise BenchError(f"offset deck not readable: {error}") from None
    include = re.compile(r"(?mi)^\s*\.include\s+\S*arasnap_slice\.sp\s*$")
    instance = re.compile(rf"(?mi)\b{SLICE}\s*$")
    control = re.compile(r"(?msi)^\.control\b.*?^\.endc\s*$")
    if len(include.findall(deck)) != 1 or len(instance.findall(deck)) != 1 or len(control.findall(deck)) != 1:
        raise BenchError(f"{OFFSET_DECK} does not hold one slice include, one slice instance and one control block")
    deck = include.sub(lambda _: "\n".join(includes(env, "slice_shift.sp")), deck)
    deck = instance.sub(f"{SLICE}_shift", deck)

    def run(name):
        return [f"tran 5p {OFFSET_STOP_NS}n", f"let split = v(xslice.{AMPLIFIER}oa) - v(xslice.{AMPLIFIER}ob)",
                "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat split", "destroy all"]

    # Under mismatch a sample's own offset would drive the latch out of its linear growth
    # before the 1 mV step is read, so every run starts from the balance point. Values that
    # must outlive the runs are set while no analysis is current, as in the offset bench.
    lines = [".control", "option method=gear", f"save v(xslice.{AMPLIFIER}oa) v(xslice.{AMPLIFIER}ob)",
             f"let lo = {-OFFSET_SEARCH_V}", f"let hi = {OFFSET_SEARCH_V}", "let step = 0",
             f"while step < {OFFSET_SEARCH_STEPS}",
             "let mid = 0.5*(lo + hi)", "alterparam diff=$&mid", "reset",
             f"tran 5p {OFFSET_STOP_NS}n 0 {OFFSET_SEARCH_MAX_STEP_PS}p", "let npt = length(time)",
             f"if v(xslice.{AMPLIFIER}oa)[npt-1] > v(xslice.{AMPLIFIER}ob)[npt-1]", "let hi = mid", "else", "let lo = mid", "end",
             "destroy all", "let step = step + 1", "end",
             "let balance = 0.5*(lo + hi)", f"let stepped = balance + {OFFSET_STEP_V}",
             "alterparam diff=$&balance", "reset", *run("nominal")]
    for index, group in enumerate(groups):
        lines += [f"alter v.xslice.vdvt_{device.name.lower()} dc = {shift_value(device, OFFSET_STEP_V)}"
                  for device in group]
        lines += run(f"device{index}")
        lines += [f"alter v.xslice.vdvt_{device.name.lower()} dc = 0" for device in group]
    # alterparam needs a reset, which parses the deck again, so the input step runs last
    lines += ["alterparam diff=$&stepped", "reset", *run("input"), "quit", ".endc"]
    deck = control.sub(lambda _: "\n".join(lines), deck)
    names = ["nominal", "input", *(f"device{index}" for index in range(len(groups)))]
    simulate(folder, "offset", deck, [f"{name}.dat" for name in names])

    splits = {}
    for name in names:
        columns = read_wrdata(folder / f"{name}.dat", ["split"], min_rows=10)
        splits[name] = np.column_stack([columns["time"], columns["split"]])
    return offset_from(splits, groups, coefficients), len(groups)


def offset_from(splits, groups, coefficients):
    """Offset sigma from OA minus OB of the balanced run, the 1 mV input step and each group's 1 mV shift.

    SPLITS holds time and OA minus OB by run name (nominal, input, device0, ...), GROUPS the
    fingers of each shifted device in the same order.
    """
    t = splits["nominal"][:, 0]

    def at(name, time):
        return float(np.interp(time, splits[name][:, 0], splits[name][:, 1]))

    moved = np.abs(np.interp(t, splits["input"][:, 0], splits["input"][:, 1]) - splits["nominal"][:, 1])
    reached = np.flatnonzero(moved >= OFFSET_READ_V)
    if reached.size == 0:
        raise BenchError("a 1 mV input step never moves OA minus OB by the reading level")
    t_read = t[reached[0]]
    if abs(at("nominal", t_read)) > OFFSET_LINEAR_V or abs(at("input", t_read)) > OFFSET_LINEAR_V:
        raise BenchError(f"OA minus OB has left the linear range at {t_read * 1e9:.2f} ns")
    gain = (at("input", t_read) - at("nominal", t_read)) / OFFSET_STEP_V

    variance = 0.0
    for index, group in enumerate(groups):
        per_volt = (at(f"device{index}", t_read) - at("nominal", t_read)) / OFFSET_STEP_V / gain
        total = sum(width(device) for device in group)
        variance += sum((per_volt * width(device) / total * vth_sigma(device, coefficients)) ** 2
                        for device in group)
    return float(np.sqrt(variance))


# figures

@dataclass
class Blocks:
    """What the block runs of one corner give the budget."""
    vdd: float
    i_read: Table2D
    i_high: Table2D
    shifted_read: dict
    cell_sigmas: dict
    i_leg: Table2D
    capacitance: np.ndarray
    channel: dict
    levels: np.ndarray
    edge: Edge
    read: dict
    lobes: np.ndarray
    lobe_sigmas: np.ndarray
    write: np.ndarray
    write_sigmas: np.ndarray
    offset: float
    offset_devices: int


def run_blocks(env):
    coefficients = kit_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"))
    i_read, i_high, shifted_read, cell_sigmas = cell_currents(env, coefficients)
    i_leg = leg_current(env)
    capacitance, channel = capacitance_matrix(env)
    levels = precharge_level(env)
    edge = wordline_edge(env)
    read = transistor_read(env)
    lobes, lobe_sigmas = read_margin_sensitivity(env, coefficients)
    write, write_sigmas = write_margin_sensitivity(env, coefficients)
    offset, offset_devices = offset_sigma(env, coefficients)
    return Blocks(env["vdd"], i_read, i_high, shifted_read, cell_sigmas, i_leg, capacitance, channel, levels,
                  edge, read, lobes, lobe_sigmas, write, write_sigmas, offset, offset_devices)


def budget(blocks):
    """The model's figures from the block results of one corner."""
    vdd = blocks.vdd
    capacitance = blocks.capacitance
    network = ReadNetwork(capacitance, blocks.i_read, blocks.i_high, blocks.i_leg, vdd)
    lines = differential_at_sae(network, blocks.edge, blocks.levels)
    dv_model = lines["dl"] - lines["dlb"]
    dv_bl_model = lines["bl"] - lines["blb"]
    dv_transistor = blocks.read["dv_sae_mv"] * 1e-3
    dv_bl_transistor = blocks.read["dv_bl_mv"] * 1e-3
    if not (dv_transistor > 0 and dv_bl_transistor > 0):
        raise BenchError(f"the transistor read gives {dv_bl_transistor * 1e3:.1f} mV on the bitlines and "
                         f"{dv_transistor * 1e3:.1f} mV on the data lines at SAE")

    # Linearised in threshold mismatch alone: the differential in cell 15's six devices,
    # through its read current; the sense offset in the amplifier's devices; the read lobes
    # in the bitcell's and the write margins in cell 15's. The kit's mobility, width and
    # length draws and every other block's devices are left out.
    sensitivities, sigmas = [], []
    for name, table in blocks.shifted_read.items():
        moved = differential_at_sae(ReadNetwork(capacitance, table, blocks.i_high, blocks.i_leg, vdd),
                                    blocks.edge, blocks.levels)
        sensitivities.append((moved["dl"] - moved["dlb"] - dv_model) / SHIFT_V)
        sigmas.append(blocks.cell_sigmas[name])
    sigma_dv = sigma_from(sensitivities, sigmas)
    sigma_sense = float(np.hypot(sigma_dv, blocks.offset))
    fail = failure_rate([(dv_model, sigma_sense),
                         *zip(blocks.lobes, blocks.lobe_sigmas), *zip(blocks.write, blocks.write_sigmas)])

    # the agreement is judged on the bitlines; the data lines, which the amplifier sees, are printed beside
    return {
        "dv_model_mv": dv_model * 1e3,
        "dv_transistor_mv": dv_transistor * 1e3,
        "dv_dl_error_pct": 100 * abs(dv_model - dv_transistor) / dv_transistor,
        "dv_bl_model_mv": dv_bl_model * 1e3,
        "dv_bl_transistor_mv": dv_bl_transistor * 1e3,
        "dv_error_pct": 100 * abs(dv_bl_model - dv_bl_transistor) / dv_bl_transistor,
        "i_read_ua": blocks.i_read(vdd, vdd) * 1e6,
        "i_leak_na": UNSELECTED * blocks.i_read(0.0, vdd) * 1e9,
        "c_bl_ff": capacitance[0, 0] * 1e15,
        "c_blb_ff": capacitance[1, 1] * 1e15,
        "c_dl_ff": capacitance[2, 2] * 1e15,
        "c_dlb_ff": capacitance[3, 3] * 1e15,
        "c_dl_bl14_ff": -capacitance[2, 4] * 1e15,
        "c_leg_channel_ff": blocks.channel["bl"] * 1e15,
        "r_leg_ohm": leg_resistance(blocks.i_leg, vdd),
        "v_precharge_bl_mv": (blocks.levels[0] - vdd) * 1e3,
        "v_precharge_dl_mv": (blocks.levels[2] - vdd) * 1e3,
        "t_dev_ps": blocks.edge.t_dev * 1e12,
        "t_dev_transistor_ps": blocks.read["wl_to_sae_ns"] * 1e3,
        "sigma_dv_mv": sigma_dv * 1e3,
        "sigma_offset_mv": blocks.offset * 1e3,
        "offset_devices": blocks.offset_devices,
        "rnm_lobe1_mv": blocks.lobes[0] * 1e3,
        "rnm_lobe2_mv": blocks.lobes[1] * 1e3,
        "sigma_rnm_lobe1_mv": blocks.lobe_sigmas[0] * 1e3,
        "sigma_rnm_lobe2_mv": blocks.lobe_sigmas[1] * 1e3,
        "wm_q0_mv": blocks.write[0] * 1e3,
        "wm_q1_mv": blocks.write[1] * 1e3,
        "sigma_wm_q0_mv": blocks.write_sigmas[0] * 1e3,
        "sigma_wm_q1_mv": blocks.write_sigmas[1] * 1e3,
        "fail_per_bit": fail,
    }


def main():
    started = time.process_time()
    try:
        figures = budget(run_blocks(environment()))
    except (BenchError, ValueError, OSError, LoopCutError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["model_cpu_s"] = time.process_time() - started + children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    status = main()
    cpu_time.report(cpu_time.process_seconds())
    sys.exit(status)
