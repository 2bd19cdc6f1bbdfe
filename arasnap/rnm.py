"""Hold and read noise margins of the bitcell, Seevinck's rotated-coordinate bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from arasnap import margins
from arasnap.loopcut import CELL, OPEN_SUFFIX, open_loop

STEP_V = 0.002

FAILURE = re.compile(r"(?mi)^\s*(error\b.*|.*interrupted due to error.*|.*timestep too small.*|"
                     r".*singular matrix.*|.*no convergence.*|.*unable to find definition.*|"
                     r".*no such (command|vector|variable).*|undefined parameter.*)$")


class BenchError(RuntimeError):
    pass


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


def sweeps_deck(header, open_cell, vdd, sweeps):
    """One deck, one cell instance, one DC sweep of U per bias state.

    Both inverters of the opened cell see U at once. Inverter A drives Q from
    INA = Q + sqrt(2) U, inverter B drives QB from INB = QB - sqrt(2) U, which puts
    the inputs where the rotated coordinates need them. The cell is parsed once, so
    every sweep sees the same mismatch draw.
    """
    corner = vdd / np.sqrt(2.0)
    step = 2 * corner / np.ceil(2 * corner / STEP_V)
    first = sweeps[0][1]
    lines = [
        "* arasnap margin bench, Seevinck rotated coordinates",
        f".include {header}",
        f".include {open_cell}",
        "",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VWL wl 0 {first['wl']}",
        f"VBL bl 0 {first['bl']}",
        f"VBLB blb 0 {first['blb']}",
        "VU u 0 0",
        f"XCELL bl blb wl vdd vss q qb ina inb {CELL}{OPEN_SUFFIX}",
        "",
        "* rotation, bench equipment",
        "EINA ina q u 0 1.4142135623730951",
        "EINB qb inb u 0 1.4142135623730951",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, bias in sweeps:
        lines += [
            f"alter vwl dc = {bias['wl']}",
            f"alter vbl dc = {bias['bl']}",
            f"alter vblb dc = {bias['blb']}",
            f"dc vu {-corner:.9f} {corner + step / 4:.9f} {step:.9f}",
            f"wrdata {name}.dat v(q) v(qb)",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"no sweep in {path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 10:
        raise BenchError(f"sweep {path} has shape {table.shape}")
    u, q, qb = table.T
    v_a = u + np.sqrt(2.0) * q
    v_b = np.sqrt(2.0) * qb - u
    return u, v_a, v_b


def run_sweeps(env, name, sweeps):
    """Write the deck, run ngspice, and return {sweep name: (u, vA, vB)}."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)

    open_cell = folder / f"{CELL}{OPEN_SUFFIX}.sp"
    open_cell.write_text(open_loop(Path(env["netlist"]).read_text()))
    deck = folder / f"{name}.sp"
    deck.write_text(sweeps_deck(env["header"], open_cell.name, env["vdd"], sweeps))
    for sweep_name, _ in sweeps:
        (folder / f"{sweep_name}.dat").unlink(missing_ok=True)

    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {log}")
    failure = FAILURE.search(result.stdout)
    if failure:
        raise BenchError(f"ngspice reported '{failure[0].strip()}'; see {log}")
    return {sweep_name: read_sweep(folder / f"{sweep_name}.dat") for sweep_name, _ in sweeps}


def main():
    try:
        env = environment()
        vdd = env["vdd"]
        curves = run_sweeps(env, "rnm", [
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
    sys.exit(main())
