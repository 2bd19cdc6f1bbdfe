# Generates the datasheet's plots in doc/ from the runs that `make plots` leaves under build/plots
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arasnap import margins  # noqa: E402
from arasnap.rnm import BenchError, read_table, rotated  # noqa: E402
from arasnap.wm import write_margins  # noqa: E402

SQRT2 = math.sqrt(2.0)
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100

# run folders that signoff sim writes: corner, then any --at point, then the sample
RUN_NAME = re.compile(
    r"^(?P<corner>(?P<process>tt|ss|ff|sf|fs)_(?P<vdd>\d+p\d+)V_(?P<temp>m?\d+)C)"
    r"(?:_temp_(?P<at_temp>-?\d+(?:\.\d+)?))?(?:_vdd_(?P<at_vdd>\d+(?:\.\d+)?))?"
    r"(?:_sample_(?P<sample>\d+))?$")

FAILURE_COLUMNS = ["corner", "vdd", "temp", "fail_per_bit", "dv_model_mv"]

WAVE_VECTORS = ["v(clk)", "v(xcore.wl15)", "v(xcore.sae)", "v(xcore.bl15)", "v(xcore.blb15)",
                "v(xcore.xslice.dl)", "v(xcore.xslice.dlb)"]


class RecordError(ValueError):
    pass


@dataclass
class Run:
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    sample: int | None
    figures: dict = field(default_factory=dict)

    @property
    def label(self):
        text = f"{self.process}, {self.vdd:.2f} V, {self.temp:g} C"
        return text if self.sample is None else f"{text}, sample {self.sample}"


# run records

def run_point(name):
    """Corner, process, supply, temperature and sample of a run folder's name."""
    match = RUN_NAME.match(name)
    if not match:
        raise RecordError(f"run folder {name!r} is not CORNER[_temp_T][_vdd_V][_sample_N]")
    vdd = float(match["at_vdd"]) if match["at_vdd"] else float(match["vdd"].replace("p", "."))
    if match["at_temp"]:
        temp = float(match["at_temp"])
    else:
        temp = float(match["temp"].replace("m", "-"))
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], match["process"], vdd, temp, sample


def figure(text, name):
    """The value printed once as 'NAME = number' in a bench's log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise RecordError(f"no '{name} = ...' line")
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise RecordError(f"'{name}' is printed as {found[0]!r}, not a number") from None
    if len(values) > 1:
        raise RecordError(f"'{name}' is printed with {len(values)} different values")
    value = values.pop()
    if not math.isfinite(value):
        raise RecordError(f"'{name}' is {value}")
    return value


def collect(out, bench, names):
    """Every run of BENCH under a signoff sim --out folder, with the figures NAMES from its log."""
    folder = Path(out) / "spec" / bench
    runs = []
    for run_folder in sorted(path for path in folder.glob("*") if path.is_dir()):
        logs = [run_folder / log for log in ("run.log", "command.log") if (run_folder / log).exists()]
        if len(logs) != 1:
            raise RecordError(f"{run_folder} holds {len(logs)} logs, expected run.log or command.log")
        corner, process, vdd, temp, sample = run_point(run_folder.name)
        text = logs[0].read_text(errors="replace")
        try:
            values = {name: figure(text, name) for name in names}
        except RecordError as error:
            raise RecordError(f"{logs[0]}: {error}") from None
        runs.append(Run(run_folder, corner, process, vdd, temp, sample, values))
    if not runs:
        raise RecordError(f"no runs of bench {bench} under {folder}")
    return runs


def load_failure_records(path):
    """Rows of the model's failure-rate table, columns FAILURE_COLUMNS."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in FAILURE_COLUMNS):
            raise RecordError(f"{path}: columns {reader.fieldnames}, expected {FAILURE_COLUMNS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = {name: float(row[name]) for name in FAILURE_COLUMNS[1:]}
            except (TypeError, ValueError):
                raise RecordError(f"{path}, line {number}: a figure is not a number") from None
            if not all(math.isfinite(value) for value in values.values()) or not 0 <= values["fail_per_bit"] <= 1:
                raise RecordError(f"{path}, line {number}: figures out of range")
            rows.append({"corner": row["corner"], **values})
    if not rows:
        raise RecordError(f"{path}: no records")
    return rows


# butterfly geometry

def plane(u, v):
    """x = V(QB), y = V(Q) of a point given in rotated coordinates."""
    return (u + v) / SQRT2, (v - u) / SQRT2


def square(u, v_a, v_b, at_u):
    """Lower-left corner and side of the square whose diagonal joins the curves at AT_U."""
    index = int(np.argmin(np.abs(np.asarray(u) - at_u)))
    x_a, y_a = plane(u[index], v_a[index])
    x_b, y_b = plane(u[index], v_b[index])
    return (min(x_a, x_b), min(y_a, y_b)), abs(v_a[index] - v_b[index]) / SQRT2


def sweep(path, probes=()):
    table = read_table(path, probes)
    return rotated(*table[:3], where=str(path))


# ngspice rerun of the read deck for its waveforms

def waveforms(run):
    """Rerun the deck that signoff wrote for RUN with its saved vectors written out; columns by name.

    The read bench prints figures only, so its deck is run once more in its own folder with a
    wrdata line after the transient. The rerun must print the same differential at SAE as the
    signoff run, or the waveforms are not that run's.
    """
    deck = (run.folder / "run.sp").read_text()
    lines = deck.splitlines()
    if lines.count("run") != 1:
        raise RecordError(f"{run.folder / 'run.sp'} has no single 'run' line to follow")
    at = lines.index("run") + 1
    lines[at:at] = ["set wr_singlescale", "set wr_vecnames", "wrdata waves.dat " + " ".join(WAVE_VECTORS)]
    (run.folder / "waves.sp").write_text("\n".join(lines) + "\n")
    (run.folder / "waves.dat").unlink(missing_ok=True)

    # the OSDI models and options are loaded by the .spiceinit that signoff leaves beside the runs
    settings = run.folder.resolve().parents[2] / "spice"
    if not (settings / ".spiceinit").exists():
        raise RecordError(f"no .spiceinit in {settings}")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(settings))
    result = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=run.folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run.folder / "waves.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"ngspice exited {result.returncode} on {run.folder / 'waves.sp'}")
    rerun = figure(result.stdout, "dv_sae_mv")
    if abs(rerun - run.figures["dv_sae_mv"]) > 0.05:
        raise RecordError(f"rerun gives {rerun:.2f} mV at SAE against {run.figures['dv_sae_mv']:.2f} mV")

    path = run.folder / "waves.dat"
    header = path.read_text().split("\n", 1)[0].split()
    if [name.lower() for name in header[1:]] != WAVE_VECTORS:
        raise RecordError(f"{path} holds {header}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: table[:, column] for column, name in enumerate(["time", *WAVE_VECTORS])}


# drawing

def new_figure(columns=1, rows=1, width=WIDTH_IN, height=HEIGHT_IN, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8,
                            "legend.fontsize": 7, "lines.linewidth": 1.0})
    return pyplot.subplots(rows, columns, figsize=(width, height), dpi=DPI, **options)


def save(figure_object, name):
    path = ROOT / "doc" / name
    figure_object.tight_layout()
    figure_object.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as pyplot
    pyplot.close(figure_object)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")


def draw_curves(axes, u, v_a, v_b, vdd, style="-", label=True, below=0.02):
    x_a, y_a = plane(u, v_a)
    x_b, y_b = plane(u, v_b)
    axes.plot(x_a, y_a, style, color="tab:blue", label="inverter A, Q from QB" if label else None)
    axes.plot(x_b, y_b, style, color="tab:red", label="inverter B, QB from Q" if label else None)
    axes.set_xlim(-below * vdd, 1.02 * vdd)
    axes.set_ylim(-below * vdd, 1.02 * vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("V(QB) (V)")
    axes.set_ylabel("V(Q) (V)")


def draw_square(axes, u, v_a, v_b, at_u, color="black"):
    from matplotlib.patches import Rectangle
    corner, side = square(u, v_a, v_b, at_u)
    axes.add_patch(Rectangle(corner, side, side, fill=False, edgecolor=color, linewidth=1.2))
    if side > 0.2:
        axes.text(corner[0] + side / 2, corner[1] + side / 2, f"{side * 1e3:.0f} mV",
                  ha="center", va="center", fontsize=7)
    else:
        axes.text(corner[0] + side + 0.02, corner[1] + side / 2, f"{side * 1e3:.0f} mV",
                  ha="left", va="center", fontsize=7)


def plot_margins(rnm_out):
    runs = collect(rnm_out, "rnm", ["rnm_mv", "hold_mv"])
    worst = min(runs, key=lambda run: run.figures["rnm_mv"])
    curves = {name: sweep(worst.folder / f"{name}.dat") for name in ("hold", "read")}

    figure_object, panels = new_figure(2, width=6.0, height=3.2)
    for axes, name, printed in zip(panels, ("hold", "read"), ("hold_mv", "rnm_mv")):
        u, v_a, v_b = curves[name]
        butterfly = margins.noise_margins(u, v_a, v_b)
        if abs(butterfly.margin * 1e3 - worst.figures[printed]) > 0.01:
            raise RecordError(f"{worst.folder}: {name} margin {butterfly.margin * 1e3:.2f} mV "
                              f"against {worst.figures[printed]:.2f} mV printed")
        draw_curves(axes, u, v_a, v_b, worst.vdd, label=name == "hold")
        draw_square(axes, u, v_a, v_b, butterfly.lobe1_u)
        draw_square(axes, u, v_a, v_b, butterfly.lobe2_u)
        axes.set_title(f"{name}, {worst.label}")
    panels[0].legend(loc="upper right")
    save(figure_object, "butterfly_hold_read.png")
    return worst, len(runs)


def plot_write(wm_out):
    runs = collect(wm_out, "wm", ["wm_q0_mv", "wm_q1_mv"])
    if len(runs) != 1:
        raise RecordError(f"{len(runs)} wm runs under {wm_out}, expected one")
    run = runs[0]
    curves = {name: sweep(run.folder / f"{name}.dat", ("bl", "blb"))
              for name in ("read", "write_q0", "write_q1")}
    to_zero, to_one = write_margins(curves, run.vdd)
    for name, result in (("wm_q0_mv", to_zero), ("wm_q1_mv", to_one)):
        if abs(result.margin * 1e3 - run.figures[name]) > 0.01:
            raise RecordError(f"{run.folder}: {name} {result.margin * 1e3:.2f} mV "
                              f"against {run.figures[name]:.2f} mV printed")

    figure_object, panels = new_figure(2, width=6.0, height=3.2)
    for axes, name, result, title in zip(panels, ("write_q0", "write_q1"), (to_zero, to_one),
                                         ("write Q to 0", "write Q to 1")):
        # the narrowest gap of a written cell lies where the open-loop sweep drives an
        # inverter's input beyond the rails, so the plane is shown past them
        draw_curves(axes, *curves["read"], run.vdd, style=":", label=False, below=0.3)
        draw_curves(axes, *curves[name], run.vdd, label=name == "write_q0", below=0.3)
        for level in (0.0, run.vdd):
            axes.axhline(level, color="0.8", linewidth=0.5, zorder=0)
            axes.axvline(level, color="0.8", linewidth=0.5, zorder=0)
        if name == "write_q0":
            axes.plot([], [], ":", color="grey", label="read, same cell")
        if result.written:
            draw_square(axes, *curves[name], result.at_u)
        axes.set_title(f"{title}, {run.label}")
    panels[0].legend(loc="lower right")
    save(figure_object, "butterfly_write.png")
    return run


def plot_read(read_out):
    runs = collect(read_out, "read", ["dv_sae_mv", "read_access_ns", "read_ok"])
    failed = [run.label for run in runs if run.figures["read_ok"] != 1]
    if failed:
        raise RecordError(f"read bench returned wrong data at {', '.join(failed)}")
    low = [run for run in runs if run.vdd == 1.08]
    if not low:
        raise RecordError(f"no read run at 1.08 V under {read_out}")
    weakest = min(low, key=lambda run: run.figures["dv_sae_mv"])
    waves = waveforms(weakest)

    time = waves["time"] * 1e9
    vdd = weakest.vdd
    start = time[np.argmax((time > 24.0) & (waves["v(clk)"] > vdd / 2))]
    sae = time[np.argmax((time > start) & (waves["v(xcore.sae)"] > vdd / 2))]
    shown = (time >= start - 0.2) & (time <= sae + 0.4)

    figure_object, (top, bottom) = new_figure(1, 2, sharex=True,
                                              gridspec_kw={"height_ratios": [1, 2]})
    for name, label, color in (("v(clk)", "CLK", "grey"), ("v(xcore.wl15)", "WL15", "tab:green"),
                               ("v(xcore.sae)", "SAE", "tab:purple")):
        top.plot(time[shown], waves[name][shown], color=color, label=label)
    top.set_ylabel("V")
    top.legend(loc="upper left", ncol=3)
    bitline = (waves["v(xcore.bl15)"] - waves["v(xcore.blb15)"]) * 1e3
    dataline = (waves["v(xcore.xslice.dl)"] - waves["v(xcore.xslice.dlb)"]) * 1e3
    bottom.plot(time[shown], bitline[shown], color="tab:blue", label="BL - BLB, column 15")
    bottom.plot(time[shown], dataline[shown], color="tab:red", label="DL - DLB, sense amplifier input")
    bottom.axvline(sae, color="tab:purple", linestyle="--", linewidth=0.8)
    bottom.axhspan(120, 400, color="0.9", zorder=0)
    bottom.annotate(f"{weakest.figures['dv_sae_mv']:.1f} mV at SAE", (sae, weakest.figures["dv_sae_mv"]),
                    xytext=(-110, 10), textcoords="offset points", fontsize=7,
                    arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("differential (mV)")
    bottom.set_ylim(-20, 450)
    bottom.legend(loc="upper left")
    top.set_title(f"read of cell (15, 15), {weakest.label}")
    save(figure_object, "read_differential.png")
    return weakest, runs


def plot_access(runs):
    order = ["ss", "sf", "tt", "fs", "ff"]
    figure_object, axes = new_figure(width=6.0, height=3.4)
    for temp, marker, color in ((-40, "v", "tab:blue"), (85, "^", "tab:red")):
        for supply in (1.08, 1.32):
            points = [run for run in runs if run.temp == temp and run.vdd == supply]
            if not points:
                continue
            x = [order.index(run.process) + (0.25 if supply == 1.32 else 0.0) for run in points]
            y = [run.figures["read_access_ns"] for run in points]
            face = color if supply == 1.08 else "none"
            axes.scatter(x, y, marker=marker, facecolors=face, edgecolors=color,
                         label=f"{supply:.2f} V, {temp} C")
    axes.axhline(5.0, color="black", linestyle="--", linewidth=0.8)
    axes.text(-0.3, 4.85, "limit 5 ns", va="top", fontsize=7)
    axes.set_xticks(range(len(order)), order)
    axes.set_xlim(-0.5, len(order) - 0.3)
    axes.set_ylim(0, 5.5)
    axes.set_xlabel("process corner")
    axes.set_ylabel("clock to Q (ns)")
    axes.set_title("read access of the read bench, extracted slice")
    axes.legend(loc="lower left", ncol=2)
    save(figure_object, "read_access.png")


def plot_offset(offset_out):
    runs = collect(offset_out, "offset", ["offset_mv"])
    values = np.array([run.figures["offset_mv"] for run in runs])
    samples = sorted(run.sample for run in runs if run.sample is not None)
    if len(samples) != len(runs):
        raise RecordError(f"offset runs under {offset_out} are not all mismatch samples")
    corners = {run.label.rsplit(", sample", 1)[0] for run in runs}
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))

    figure_object, axes = new_figure(width=6.0, height=3.4)
    edges = np.arange(np.floor(values.min() / 2) * 2 - 2, np.ceil(values.max() / 2) * 2 + 4, 2.0)
    axes.hist(values, bins=edges, color="tab:blue", edgecolor="white")
    grid = np.linspace(edges[0], edges[-1], 200)
    axes.plot(grid, len(values) * 2.0 * np.exp(-0.5 * ((grid - mean) / sigma) ** 2)
              / (sigma * math.sqrt(2 * math.pi)), color="black", linewidth=0.8)
    axes.set_xlabel("BL minus BLB at which Q changes (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"sense amplifier offset, {len(values)} samples, {', '.join(sorted(corners))}")
    axes.text(0.98, 0.95, f"mean {mean:.2f} mV\nsigma {sigma:.2f} mV (limit 12 mV)",
              transform=axes.transAxes, ha="right", va="top", fontsize=7)
    save(figure_object, "offset.png")
    return mean, sigma, len(values)


def plot_failure_rate(path):
    rows = load_failure_records(path)
    figure_object, axes = new_figure(width=6.0, height=3.4)
    processes = sorted({row["corner"].split("_")[0] for row in rows})
    colours = dict(zip(processes, ["C0", "C1", "C2", "C3", "C4", "C5"]))
    styles = {-40.0: ":", 27.0: "-", 85.0: "--"}
    for corner in sorted({(row["corner"], row["temp"]) for row in rows}):
        points = sorted((row["vdd"], row["fail_per_bit"]) for row in rows
                        if (row["corner"], row["temp"]) == corner)
        supply, rate = zip(*points)
        process = corner[0].split("_")[0]
        axes.semilogy(supply, np.maximum(rate, 1e-100), marker="o", markersize=3,
                      color=colours[process], linestyle=styles.get(corner[1], "-."),
                      label=f"{process}, {corner[1]:g} C")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("failure rate a bit")
    axes.set_title("failure rate a bit from the error-budget model (Gaussian tails)")
    axes.legend(loc="upper right", ncol=3, fontsize=6)
    save(figure_object, "failure_rate.png")


def nominal(runs, out):
    """The one run without mismatch among RUNS."""
    found = [run for run in runs if run.sample is None]
    if len(found) != 1:
        raise RecordError(f"{len(found)} nominal runs of {runs[0].folder.parent.name} under {out}, expected one")
    return found[0]


def spread(runs, name):
    values = [run.figures[name] for run in runs if run.sample is not None]
    return (min(values), max(values), len(values)) if values else None


def typical(out):
    """Figures of the benches run at tt, 1.2 V, 27 C, printed beside the plots."""
    reads = collect(out, "read", ["dv_sae_mv", "read_access_ns", "read_ok", "t_clk", "t_wl", "t_sae"])
    cells = collect(out, "rnm", ["rnm_mv", "hold_mv"])
    writes = collect(out, "wm", ["wm_mv"])
    leakage = nominal(collect(out, "leakage", ["leak_na_per_bit", "states_ok"]), out)
    read, write = nominal(reads, out), nominal(writes, out)
    failed = [run.label for run in reads if run.figures["read_ok"] != 1]
    if failed or leakage.figures["states_ok"] != 1:
        raise RecordError(f"a typical run under {out} failed its own check: {', '.join(failed) or 'leakage'}")
    margin = np.array([run.figures["rnm_mv"] for run in cells if run.sample is not None])
    hold = np.array([run.figures["hold_mv"] for run in cells if run.sample is not None])
    if margin.size < 2:
        raise RecordError(f"{margin.size} read-margin samples under {out}")
    figures = read.figures
    return {
        "where": read.label,
        "dv_sae_mv": figures["dv_sae_mv"],
        "dv_sae_mv over samples": spread(reads, "dv_sae_mv"),
        "read_access_ns": figures["read_access_ns"],
        "read_access_ns over samples": spread(reads, "read_access_ns"),
        "clock_to_wordline_ns": (figures["t_wl"] - figures["t_clk"]) * 1e9,
        "clock_to_sae_ns": (figures["t_sae"] - figures["t_clk"]) * 1e9,
        f"rnm_mv, mean minus 3 sigma of {margin.size}": float(margin.mean() - 3 * margin.std(ddof=1)),
        "hold_mv, least sample": float(hold.min()),
        "wm_mv": write.figures["wm_mv"],
        "wm_mv over samples": spread(writes, "wm_mv"),
        "leak_na_per_bit": leakage.figures["leak_na_per_bit"],
    }


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's plots")
    parser.add_argument("runs", type=Path, help="folder of the signoff sim runs (build/plots)")
    parser.add_argument("--failure-records", type=Path,
                        help="model's table, columns " + ", ".join(FAILURE_COLUMNS))
    arguments = parser.parse_args()

    try:
        for name, value in typical(arguments.runs / "typical").items():
            if isinstance(value, tuple):
                value = f"{value[0]:.4g} to {value[1]:.4g} ({value[2]} samples)"
            elif isinstance(value, float):
                value = f"{value:.4g}"
            print(f"typical {name}: {value}")
        worst, samples = plot_margins(arguments.runs / "rnm")
        print(f"hold and read butterflies: {worst.label} of {samples}, read margin "
              f"{worst.figures['rnm_mv']:.2f} mV, hold {worst.figures['hold_mv']:.2f} mV")
        write = plot_write(arguments.runs / "wm")
        print(f"write butterflies: {write.label}, Q to 0 {write.figures['wm_q0_mv']:.2f} mV, "
              f"Q to 1 {write.figures['wm_q1_mv']:.2f} mV")
        weakest, reads = plot_read(arguments.runs / "read")
        print(f"read waveforms: {weakest.label}, {weakest.figures['dv_sae_mv']:.1f} mV at SAE")
        plot_access(reads)
        for run in sorted(reads, key=lambda run: (run.vdd, run.process, run.temp)):
            print(f"read access {run.label}: {run.figures['read_access_ns']:.2f} ns, "
                  f"{run.figures['dv_sae_mv']:.1f} mV at SAE, read_ok {run.figures['read_ok']:g}")
        mean, sigma, count = plot_offset(arguments.runs / "offset")
        print(f"offset: {count} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV")
        if arguments.failure_records is None or not arguments.failure_records.exists():
            print("failure_rate.png not drawn: no failure-rate records from the model", file=sys.stderr)
            return 1
        plot_failure_rate(arguments.failure_records)
    except (RecordError, BenchError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
