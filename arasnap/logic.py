"""Logic bench: the self-checking testbench and the reset test of arasnap_ctrl in Icarus.

Both run on the RTL and on the synthesised gate netlist with the kit's Verilog cell models.
Prints failures and unknown_outputs, each summed over the two netlists.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from arasnap import cpu_time

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

MODELS = ["rtl/arasnap.sv", "benches/logic/arasnap_core_model.sv"]
NETLISTS = {
    "rtl": "rtl/arasnap_ctrl.sv",
    "gates": "build/arasnap_ctrl_synth.v",
}
BENCHES = {
    "bench": ("benches/logic/arasnap_ctrl_tb.sv", "failures"),
    "reset": ("benches/logic/arasnap_reset_tb.sv", "unknown_outputs"),
}
# a run of the testbench takes well under a second; this only stops a hung simulation
TIMEOUT_S = 600


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The one value printed as 'name = N' by a testbench."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    if not values[0].isdigit():
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def kit_cells(netlist_text, library_text):
    """The kit's models of every sg13g2 cell that the netlist instantiates."""
    used = sorted(set(re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist_text)))
    if not used:
        raise LogicError("the gate netlist instantiates no kit cell")
    modules = []
    for name in used:
        match = re.search(rf"(?ms)^module {name}\s*\(.*?^endmodule", library_text)
        if not match:
            raise LogicError(f"{name} is not in the kit's Verilog models")
        modules.append("`timescale 1ns/10ps\n`celldefine\n" + match.group(0) + "\n`endcelldefine\n")
    return used, "\n".join(modules)


def sources(netlist, work):
    """Files for one netlist. The kit's library is cut down to the cells in use, since
    Icarus stops on edge-sensitive ifnone paths in cells that we never instantiate."""
    files = [ROOT / NETLISTS[netlist]]
    if netlist == "gates":
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise LogicError("PDK_ROOT is not set")
        library = Path(pdk) / KIT_VERILOG
        _, cells = kit_cells(files[0].read_text(), (library / "sg13g2_stdcell.v").read_text())
        cut = work / "kit_cells.v"
        cut.write_text(cells)
        files += [cut, library / "sg13g2_udp.v"]
    return files


def run(netlist, bench, work):
    testbench, name = BENCHES[bench]
    binary = work / f"{netlist}_{bench}.vvp"
    timescale = work / "timescale.v"
    timescale.write_text("`timescale 1ns / 1ps\n")
    files = [timescale] + sources(netlist, work) + [ROOT / f for f in MODELS] + [ROOT / testbench]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary)] + [str(f) for f in files],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    log = compile_run.stdout + compile_run.stderr
    if compile_run.returncode != 0:
        raise LogicError(f"{netlist} {bench}: iverilog failed\n{log}")

    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                         timeout=TIMEOUT_S, cwd=work)
    log += sim.stdout + sim.stderr
    (work / f"{netlist}_{bench}.log").write_text(log)
    if sim.returncode != 0 or "$finish called" not in log:
        raise LogicError(f"{netlist} {bench}: vvp failed or did not finish\n{sim.stdout}{sim.stderr}")
    return figure(sim.stdout, name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)

    totals = {name: 0 for _, name in BENCHES.values()}
    try:
        for netlist in NETLISTS:
            for bench, (_, name) in BENCHES.items():
                value = run(netlist, bench, work)
                print(f"{netlist} {bench}: {value} {name.replace('_', ' ')}")
                totals[name] += value
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu_time.report(cpu_time.process_seconds())
    sys.exit(status)
