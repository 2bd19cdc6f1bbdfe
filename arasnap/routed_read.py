"""Macro reads of row 14 then row 15 with opposite data, with a chosen ctrl netlist.

Outside CI: python3 -m arasnap.routed_read [--ctrl NETLIST] [POINT ...], POINT as in
arasnap.wlen_tap. Prints Q7 after each read and the WLEN margin after the last predecoder output.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arasnap.spice import BenchError, kit_spiceinit, read_wrdata, run_ngspice
from arasnap.wlen_tap import edge_timing, parse_point

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/routed_read.sp"
MACRO = ROOT / "cells/arasnap.sp"
READS = [(45.0, "row 15 to 14", 1), (65.0, "row 14 to 15", 0), (85.0, "row 15 to 14", 1)]
RENAME = {"v(xmacro.xcore.wlen)": "v(wlen)", "v(clk)": "v(clk)"}


def macro_text(ctrl):
    text = MACRO.read_text().replace(".include ../build/arasnap_ctrl.sp", f".include {Path(ctrl).resolve()}")
    return re.sub(r"(?m)^\.include (arasnap\w*\.sp)", rf".include {ROOT}/cells/\1", text)


def run_point(ctrl, folder, point):
    process, vdd, temp = point
    name = f"{process}_{vdd:.2f}V_{temp}C".replace("-", "m")
    work = (Path(folder) / name).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    kit_spiceinit(work)
    (work / "macro.sp").write_text(macro_text(ctrl))
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(".include ../cells/arasnap.sp", f".include {work / 'macro.sp'}")
    header = [f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
              f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              f".param vdd={vdd}", f".temp {temp}"]
    run_ngspice(work, "routed_read", "\n".join([title] + header + [body]), ["routed_read.dat"])

    table = read_wrdata(work / "routed_read.dat")
    table = {re.sub(r"^v\(xmacro\.(xcore\.)?", "v(", key): value for key, value in table.items()}
    results = []
    for edge_ns, label, expected in READS:
        timing = edge_timing(table, edge_ns * 1e-9, vdd)
        sample = (edge_ns + 14.0) * 1e-9
        q7 = float(table["v(q7)"][abs(table["time"] - sample).argmin()])
        good = (q7 > 0.9 * vdd) if expected else (q7 < 0.1 * vdd)
        results.append((label, timing["wlen_ns"] - timing["predecode_ns"], q7, expected, good))
    return name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ctrl", default="build/arasnap_ctrl_routed.sp")
    parser.add_argument("--out", default="build/routed_read")
    parser.add_argument("points", nargs="*", type=parse_point)
    args = parser.parse_args(argv)
    points = args.points or [("ss", 1.08, -40), ("ss", 1.08, 85)]
    failed = False
    with ThreadPoolExecutor(max_workers=2) as pool:
        for job in [pool.submit(run_point, args.ctrl, args.out, p) for p in points]:
            try:
                name, results = job.result()
            except BenchError as error:
                print(error, file=sys.stderr)
                failed = True
                continue
            for label, margin, q7, expected, good in results:
                print(f"{name:16s} read {label}: WLEN margin {margin:.3f} ns, Q7 {q7:.3f} V "
                      f"(expected {expected}) {'right' if good else 'WRONG'}")
                failed |= not good
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
