"""Flow bench: arasnap_ctrl through the kit's stock OpenROAD flow, then its routed timing at each corner."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from arasnap import cpu_time

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
WORK = ROOT / "build/flow"
DESIGN = "arasnap_ctrl"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2
# The whole flow takes under a minute here; this only stops a hung tool.
TIMEOUT_S = 1800

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# One corner a session, so that the SDC gives each corner its own output budget.
STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
set ::arasnap_corner {corner}
read_sdc {sdc}
read_spef {spef}
puts "budget [format %.4f $output_budget]"
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
"""


class FlowError(RuntimeError):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def route_violations(metrics_path, report_path):
    """Detailed-route violations from the route step's metrics and its DRC report."""
    if not metrics_path.exists() or not report_path.exists():
        raise FlowError(f"missing {metrics_path if not metrics_path.exists() else report_path}")
    metrics = json.loads(metrics_path.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{metrics_path} holds no detailedroute__route__drc_errors")
    reported = len(re.findall(r"(?m)^\s*violation type:", report_path.read_text()))
    return max(int(metrics["detailedroute__route__drc_errors"]), reported)


def slacks(text):
    """Output budget and worst setup and hold slack in ns from the STA script's output."""
    found = {}
    for name in ("budget", "setup", "hold"):
        values = re.findall(rf"(?m)^{name} (-?\d+(?:\.\d+)?)\s*$", text)
        if len(values) != 1:
            raise FlowError(f"expected one '{name}' slack line, found {len(values)}")
        found[name] = float(values[0])
    return found["budget"], found["setup"], found["hold"]


def run_flow(work, env):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME is not set or holds no Makefile")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"ARASNAP_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'make.log'}")


def run_sta(work, results, env, corner):
    libs = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    script = STA_SCRIPT.format(odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
                               liberty=libs / LIBERTY[corner], corner=corner)
    for needed in (results / "6_final.odb", results / "6_final.spef"):
        if not needed.exists():
            raise FlowError(f"missing {needed}")
    (work / f"sta_{corner}.tcl").write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(work / f"sta_{corner}.tcl")],
                            cwd=work, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\[ERROR", result.stdout + result.stderr):
        raise FlowError(f"the timing script failed at the {corner} corner, see {work / f'sta_{corner}.log'}")
    return slacks(result.stdout)


def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ)
    start_wall = time.monotonic()
    start_cpu = os.times()
    try:
        run_flow(WORK, env)
        paths = folders(WORK)
        violations = route_violations(paths["logs"] / "5_2_route.json",
                                      paths["reports"] / "5_route_drc.rpt")
        timing = {corner: run_sta(WORK, paths["results"], env, corner) for corner in LIBERTY}
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    end_cpu = os.times()
    cpu = (end_cpu.children_user - start_cpu.children_user
           + end_cpu.children_system - start_cpu.children_system)
    print(f"flow took {time.monotonic() - start_wall:.0f} s of wall time and {cpu:.0f} s of CPU")
    print(f"route_violations = {violations}")
    for corner, (budget, setup, hold) in timing.items():
        print(f"output_budget_{corner}_ns = {budget:.4f}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for _, setup, _ in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, _, hold in timing.values()):.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu_time.report(cpu_time.process_seconds())
    sys.exit(status)
