"""Write margin of cell 15 of the slice, written through its mux leg and write driver."""

import sys
from pathlib import Path

import numpy as np

from arasnap import cpu_time, margins
from arasnap.loopcut import OPEN_SUFFIX, SLICE, LoopCutError, find_subckt, open_cell
from arasnap.rnm import BenchError, environment, rotated, run_sweeps, sweeps_deck

CELL_INSTANCE = "XCELL15"
WORDLINE = "WL15"

# Controls see 100 ohm, held bitlines 75 ohm. The sweep draws up to 108 uA of the cell's own
# current from a held line (ff, 1.32 V, -40 C), 8.1 mV here, while the write driver pulls at
# least 158 uA through the leg (ss, 1.08 V, -40 C), 11.9 mV, so a driver on the wrong line
# passes the 10 mV limit at every corner and the cell alone does not. A line is released by
# altering its hold to 1 Tohm, since alter can't take an element out.
SOURCE_OHM = 100
HOLD_OHM = 75
RELEASED_OHM = 1e12
SAG_LIMIT_V = 0.010

SLICE_PORTS = {f"WL{row}" for row in range(16)} | {
    "BL", "BLB", "BL14", "BLB14", "DL", "DLB", "PCH_N", "SEL0", "SEL1",
    "WEN", "D", "SAE", "RST_N", "Q", "VDD", "VSS"}

# the slice's own Q is the sense amplifier's output, kept apart from the cell's storage node
PORT_NODES = {"Q": "dout", "DL": "dl", "DLB": "dlb", "VSS": "0"}

# D = 0 turns on the pull-down stack of DL, which reaches BL through the leg, so Q is written 0
SWEEPS = [
    ("read", {"wen": 0, "d": 0, "held": ("bl", "blb")}),
    ("write_q0", {"wen": 1, "d": 0, "held": ("blb",)}),
    ("write_q1", {"wen": 1, "d": 1, "held": ("bl",)}),
]


def write_margins(curves, vdd):
    """Margins of writing Q to 0 and Q to 1, the old lobes split at the read metastable point."""
    read = margins.noise_margins(*curves["read"])
    if not read.bistable:
        raise ValueError("read butterfly holds one state only, so the write lobes can't be placed")
    to_zero = margins.write_margin(*curves["write_q0"], old_state=1, vdd=vdd, metastable_u=read.metastable_u)
    to_one = margins.write_margin(*curves["write_q1"], old_state=0, vdd=vdd, metastable_u=read.metastable_u)
    return to_zero, to_one


def slice_circuit(ports, vdd):
    """Bench lines around the opened slice: supplies, controls through their source resistance, held bitlines."""
    own, added = ports[:-4], ports[-4:]
    names = [port.upper() for port in own]
    if set(names) != SLICE_PORTS or len(names) != len(SLICE_PORTS):
        raise BenchError(f"{SLICE} has ports {' '.join(own)}, not the expected set")
    if [port.upper() for port in added[2:]] != ["INA", "INB"]:
        raise BenchError(f"opened {SLICE} ends in {' '.join(added)}, not the storage nets and INA INB")
    nodes = [PORT_NODES.get(name, name.lower()) for name in names]

    high = {WORDLINE, "SEL1", "PCH_N", "RST_N"}
    lines = [
        f"VDD vdd 0 {vdd}",
        f"VHIGH high 0 {vdd}",
        "VWEN wen_source 0 0",
        "VD d_source 0 0",
        f"VHOLD hold 0 {vdd}",
        "",
        "* controls",
    ]
    for name in names:
        if name.startswith("WL") or name in {"SEL0", "SEL1", "PCH_N", "SAE", "RST_N"}:
            source = "high" if name in high else "0"
            lines.append(f"R{name} {source} {name.lower()} {SOURCE_OHM}")
    lines += [
        f"RWEN wen_source wen {SOURCE_OHM}",
        f"RD d_source d {SOURCE_OHM}",
        "",
        "* column 15 held at VDD where the driver does not pull, column 14 idles precharged",
        f"RHOLDBL hold bl {HOLD_OHM}",
        f"RHOLDBLB hold blb {HOLD_OHM}",
        f"RBL14 high bl14 {SOURCE_OHM}",
        f"RBLB14 high blb14 {SOURCE_OHM}",
        "",
        "* flip-flop input and wire",
        "CQ dout 0 12f",
        "",
        "XSLICE " + " ".join(nodes) + " q qb ina inb " + f"{SLICE}{OPEN_SUFFIX}",
    ]
    return lines


def bias_lines(bias, vdd):
    lines = [f"alter vwen dc = {bias['wen'] * vdd}", f"alter vd dc = {bias['d'] * vdd}"]
    for line in ("bl", "blb"):
        ohm = HOLD_OHM if line in bias["held"] else RELEASED_OHM
        lines.append(f"alter rhold{line} = {ohm:g}")
    return lines


def sag(tables, vdd):
    """Largest drop below VDD of a held bitline over every sweep, and the highest level of a driven one."""
    worst_sag, driven = 0.0, 0.0
    for name, bias in SWEEPS:
        _, _, _, bl, blb = tables[name]
        levels = {"bl": bl, "blb": blb}
        for line, values in levels.items():
            if line in bias["held"]:
                worst_sag = max(worst_sag, vdd - float(np.min(values)))
            else:
                driven = max(driven, float(np.max(values)))
    return worst_sag, driven


def slice_sweeps(env):
    """Read and write sweeps of the opened cell 15: (curves {name: (u, vA, vB)}, sag, driven level)."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    netlist = Path(env["netlist"]).read_text()
    try:
        opened = open_cell(netlist, SLICE, CELL_INSTANCE)
    except LoopCutError as error:
        raise BenchError(f"cell {CELL_INSTANCE} of {SLICE} can't be opened: {error}") from None
    opened_file = folder / f"{SLICE}{OPEN_SUFFIX}.sp"
    opened_file.write_text(opened)

    circuit = slice_circuit(find_subckt(opened, f"{SLICE}{OPEN_SUFFIX}").ports, vdd)
    sweeps = [(name, bias_lines(bias, vdd)) for name, bias in SWEEPS]
    deck = sweeps_deck(env["header"], [env["netlist"], opened_file.name], circuit, sweeps, vdd,
                       probes=("bl", "blb"))
    tables = run_sweeps(folder, "wm", deck, [name for name, _ in SWEEPS], probes=("bl", "blb"))

    curves = {name: rotated(*table[:3], where=f"{name} sweep") for name, table in tables.items()}
    return curves, *sag(tables, vdd)


def figures(to_zero, to_one, worst_sag, driven):
    return {
        "wm_mv": min(to_zero.margin, to_one.margin) * 1e3,
        "wm_q0_mv": to_zero.margin * 1e3,
        "wm_q1_mv": to_one.margin * 1e3,
        "wm_written": int(to_zero.written and to_one.written),
        "wm_sag_mv": worst_sag * 1e3,
        "wm_driven_mv": driven * 1e3,
    }


def main():
    try:
        env = environment()
        curves, worst_sag, driven = slice_sweeps(env)
        to_zero, to_one = write_margins(curves, env["vdd"])
    except (BenchError, ValueError, OSError) as error:
        print(f"wm: {error}", file=sys.stderr)
        return 1

    for name, value in figures(to_zero, to_one, worst_sag, driven).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")

    # the held line stands for a precharged bitline only while it stays at VDD
    if worst_sag > SAG_LIMIT_V:
        print(f"wm: a held bitline sags {worst_sag * 1e3:.1f} mV below VDD, more than "
              f"{SAG_LIMIT_V * 1e3:.0f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main()
    cpu_time.report(cpu_time.process_seconds())
    sys.exit(status)
