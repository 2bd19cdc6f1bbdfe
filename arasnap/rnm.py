"""Hold and read noise margins of the bitcell, Seevinck's rotated-coordinate bench."""

import os
import sys
from pathlib import Path

import numpy as np

from arasnap import cpu_time, margins
from arasnap.loopcut import CELL, OPEN_SUFFIX, open_loop
from arasnap.spice import BenchError, read_wrdata, run_ngspice

STEP_V = 0.002


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run through signoff") from None


ROTATION = [
    "* rotation, bench equipment",
    "VU u 0 0",
    f"EINA ina q u 0 {float(np.sqrt(2.0))!r}",
    f"EINB qb inb u 0 {float(np.sqrt(2.0))!r}",
]

# the cell's own swing must reach this over a sweep, or the sweep is taken as idle
SWING_V = 0.1
# a storage node may step against its expected direction by this much, as solver noise
BACKSTEP_V = 2e-3


def sweeps_deck(header, netlists, circuit, sweeps, vdd, probes=()):
    """One deck, one opened cell, one DC sweep of U per bias state.

    CIRCUIT places the opened cell with its storage nodes on q and qb and its inverter
    inputs on ina and inb. Inverter A drives Q from INA = Q + sqrt(2) U, inverter B
    drives QB from INB = QB - sqrt(2) U, which puts the inputs where the rotated
    coordinates need them. Each sweep is (name, control lines that set its bias). The
    circuit is parsed once, so every sweep sees the same mismatch draw.
    """
    corner = vdd / np.sqrt(2.0)
    step = 2 * corner / np.ceil(2 * corner / STEP_V)
    vectors = " ".join(f"v({node})" for node in ("q", "qb", *probes))
    lines = ["* arasnap margin bench, Seevinck rotated coordinates"]
    if header:
        lines.append(f".include {header}")
    lines += [f".include {netlist}" for netlist in netlists]
    lines += ["", *circuit, "", *ROTATION, "",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, bias in sweeps:
        lines += [*bias,
                  f"dc vu {-corner:.9f} {corner + step / 4:.9f} {step:.9f}",
                  f"wrdata {name}.dat {vectors}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, probes=()):
    """Columns U, Q, QB and PROBES of a wrdata file, checked against its header."""
    names = ["v(q)", "v(qb)", *(f"v({node})" for node in probes)]
    try:
        columns = read_wrdata(path, names, min_rows=10)
    except BenchError as error:
        raise BenchError(f"no sweep in {path}: {error}") from None
    return np.array(list(columns.values()))


def rotated(u, q, qb, where="sweep"):
    """U, vA and vB of a sweep, after checking that Q falls and QB rises with U.

    Each inverter's output falls with its input, so as U rises Q can only fall and QB
    only rise. A sweep against that has its storage nodes exchanged, which the margin
    code would read as a lost state with lobes of about plus and minus 2 V.
    """
    if u[-1] < u[0]:
        u, q, qb = u[::-1], q[::-1], qb[::-1]
    fall_q = q[0] - q[-1]
    rise_qb = qb[-1] - qb[0]
    if np.max(np.diff(q)) > BACKSTEP_V or np.min(np.diff(qb)) < -BACKSTEP_V:
        raise BenchError(f"{where}: Q rises or QB falls with U, so Q and QB are exchanged or the loop is not cut")
    if fall_q + rise_qb < SWING_V:
        raise BenchError(f"{where}: Q and QB move {(fall_q + rise_qb) * 1e3:.1f} mV over the sweep, the cell is not driven")
    return u, u + np.sqrt(2.0) * q, np.sqrt(2.0) * qb - u


def read_sweep(path):
    u, q, qb = read_table(path)
    return rotated(u, q, qb, str(path))


def run_sweeps(folder, name, deck, sweep_names, probes=()):
    """Run DECK with ngspice in FOLDER and return {sweep name: columns U, Q, QB, probes}."""
    run_ngspice(folder, name, deck)
    return {sweep_name: read_table(Path(folder) / f"{sweep_name}.dat", probes) for sweep_name in sweep_names}


def cell_sweeps(env, name, sweeps):
    """Sweeps of the bitcell alone, bitlines and wordline from ideal sources: {name: (u, vA, vB)}."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    open_cell = folder / f"{CELL}{OPEN_SUFFIX}.sp"
    open_cell.write_text(open_loop(Path(env["netlist"]).read_text()))

    first = sweeps[0][1]
    circuit = [
        f"VDD vdd 0 {env['vdd']}",
        "VSS vss 0 0",
        f"VWL wl 0 {first['wl']}",
        f"VBL bl 0 {first['bl']}",
        f"VBLB blb 0 {first['blb']}",
        f"XCELL bl blb wl vdd vss q qb ina inb {CELL}{OPEN_SUFFIX}",
    ]
    controls = [(sweep, [f"alter v{node} dc = {bias[node]}" for node in ("wl", "bl", "blb")])
                for sweep, bias in sweeps]
    deck = sweeps_deck(env["header"], [open_cell.name], circuit, controls, env["vdd"])
    tables = run_sweeps(folder, name, deck, [sweep for sweep, _ in sweeps])
    return {sweep: rotated(*table, where=f"{sweep} sweep") for sweep, table in tables.items()}


def main():
    try:
        env = environment()
        vdd = env["vdd"]
        curves = cell_sweeps(env, "rnm", [
            ("hold", {"wl": 0, "bl": vdd, "blb": vdd}),
            ("read", {"wl": vdd, "bl": vdd, "blb": vdd}),
        ])
        hold = margins.noise_margins(*curves["hold"])
        read = margins.noise_margins(*curves["read"])
    except (BenchError, ValueError, OSError) as error:
        print(f"rnm: {error}", file=sys.stderr)
        return 1

    print(f"hold_mv = {hold.margin * 1e3:.2f}")
    print(f"hold_lobe1_mv = {hold.lobe1 * 1e3:.2f}")
    print(f"hold_lobe2_mv = {hold.lobe2 * 1e3:.2f}")
    print(f"rnm_mv = {read.margin * 1e3:.2f}")
    print(f"rnm_lobe1_mv = {read.lobe1 * 1e3:.2f}")
    print(f"rnm_lobe2_mv = {read.lobe2 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu_time.report(cpu_time.process_seconds())
    sys.exit(status)
