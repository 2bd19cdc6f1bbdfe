"""WLEN tap against the last predecoder output, from benches/wlen_tap.sp at corners.

Outside CI: python3 -m arasnap.wlen_tap [--ctrl NETLIST] [--out FOLDER] [POINT ...]
with POINT as PROCESS,VDD,TEMP (for example ss,1.08,-40). Runs two points at a time.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arasnap.spice import BenchError, crossings, kit_spiceinit, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/wlen_tap.sp"
DEFAULT_CTRL = "build/arasnap_ctrl.sp"

# rising clock edges of the deck and the row each one selects
EDGES_NS = {25.0: "row 0 to 15", 45.0: "row 15 to 0", 65.0: "row 0 to 14", 85.0: "row 14 to 15"}
WINDOW_NS = 6.0

PREDECODERS = [f"v(xrowdec.p{bank}{k})" for bank in "ab" for k in range(4)]
ADDRESS = [f"v(ra{k})" for k in range(4)]

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
POINTS = [(process, vdd, temp) for process in CORNERS for vdd in (1.08, 1.32) for temp in (-40, 85)]

class TapError(BenchError):
    pass


def edge_timing(table, edge_s, vdd):
    """CLK, last address bit, last predecoder output and WLEN times around one edge."""
    t = table["time"]
    half = vdd / 2
    stop = edge_s + WINDOW_NS * 1e-9

    def inside(name, rising=None):
        return [time for time, up in crossings(t, table[name], half, edge_s - 2e-9, stop)
                if rising is None or up == rising]

    clock = inside("v(clk)", True)
    if len(clock) != 1:
        raise TapError(f"CLK crosses {len(clock)} times rising near {edge_s * 1e9:.0f} ns")
    t_clk = clock[0]

    wlen = [x for x in inside("v(wlen)", True) if x > t_clk]
    if not wlen:
        raise TapError(f"WLEN does not rise after the edge at {edge_s * 1e9:.0f} ns")

    def last(names):
        times = [x for name in names for x in inside(name) if x > t_clk]
        if not times:
            raise TapError(f"none of {', '.join(names)} moves after {edge_s * 1e9:.0f} ns")
        return max(times)

    return {
        "clk_ns": t_clk * 1e9,
        "address_ns": (last(ADDRESS) - t_clk) * 1e9,
        "predecode_ns": (last(PREDECODERS) - t_clk) * 1e9,
        "wlen_ns": (wlen[0] - t_clk) * 1e9,
    }


def margins(table, vdd):
    """Per edge of the deck: timings and the WLEN margin after the last predecoder output."""
    results = {}
    for edge_ns, label in EDGES_NS.items():
        timing = edge_timing(table, edge_ns * 1e-9, vdd)
        timing["margin_ns"] = timing["wlen_ns"] - timing["predecode_ns"]
        results[label] = timing
    return results


def deck_text(ctrl, process, vdd, temp):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    text = DECK.read_text()
    text = text.replace(f".include ../{DEFAULT_CTRL}", f".include {Path(ctrl).resolve()}")
    text = re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", text)
    title, body = text.split("\n", 1)
    header = [
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".param vdd={vdd}",
        f".temp {temp}",
    ]
    return "\n".join([title] + header + [body])


def run_point(ctrl, folder, point):
    process, vdd, temp = point
    name = f"{process}_{vdd:.2f}V_{temp}C".replace("-", "m")
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    kit_spiceinit(work)
    run_ngspice(work, "wlen_tap", deck_text(ctrl, process, vdd, temp), ["wlen_tap.dat"])
    return name, margins(read_wrdata(work / "wlen_tap.dat"), vdd)


def parse_point(text):
    process, vdd, temp = text.split(",")
    if process not in CORNERS:
        raise argparse.ArgumentTypeError(f"unknown process {process}")
    return process, float(vdd), int(temp)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ctrl", default=DEFAULT_CTRL, help="SPICE netlist of arasnap_ctrl")
    parser.add_argument("--out", default="build/wlen_tap")
    parser.add_argument("points", nargs="*", type=parse_point)
    args = parser.parse_args(argv)
    points = args.points or POINTS

    failed = False
    worst = None
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_point, args.ctrl, args.out, point) for point in points]
        for job in jobs:
            try:
                name, results = job.result()
            except BenchError as error:
                print(f"{error}", file=sys.stderr)
                failed = True
                continue
            for label, timing in results.items():
                print(f"{name:16s} {label:13s} address {timing['address_ns']:.3f} ns  "
                      f"predecode {timing['predecode_ns']:.3f} ns  WLEN {timing['wlen_ns']:.3f} ns  "
                      f"margin {timing['margin_ns']:.3f} ns")
                if worst is None or timing["margin_ns"] < worst[0]:
                    worst = (timing["margin_ns"], name, label)
    if worst:
        print(f"smallest margin {worst[0]:.3f} ns at {worst[1]}, {worst[2]}")
    return 1 if failed or worst is None else 0


if __name__ == "__main__":
    sys.exit(main())
