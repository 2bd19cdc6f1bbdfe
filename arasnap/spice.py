"""ngspice runs, wrdata files and crossings, shared by the bench scripts."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"(?mi)^\s*(error\b.*|.*interrupted due to error.*|.*timestep too small.*|"
                     r".*singular matrix.*|.*no convergence.*|.*unable to find definition.*|"
                     r".*no such (command|vector|variable).*|undefined parameter.*)$")


class BenchError(RuntimeError):
    pass


def kit_spiceinit(folder):
    """A .spiceinit that loads the kit's PSP models, for runs made outside signoff."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
    (Path(folder) / ".spiceinit").write_text(f"osdi '{osdi}'\nset num_threads=1\n")


def run_ngspice(folder, name, deck, outputs=()):
    """Run DECK with ngspice in FOLDER; return its output, after checking it and each file in OUTPUTS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder,
                                env=dict(os.environ, OMP_NUM_THREADS="1"),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {log}")
    failure = FAILURE.search(result.stdout)
    if failure:
        raise BenchError(f"{name}: ngspice reported '{failure[0].strip()}'; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}; see {log}")
    return result.stdout


def read_wrdata(path, names=None, min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by header name.

    NAMES, when given, are the columns expected after the scale, in order and in any case.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"no file {path}: {error.strerror}") from None
    if names is not None and [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise BenchError(f"{path}: columns {' '.join(header)}, expected the scale and {' '.join(names)}")
    if not header or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: rows that do not fit the {len(header)} columns of its header")
    try:
        table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise BenchError(f"{path}: unreadable row ({error})") from None
    if table.shape[0] < min_rows:
        raise BenchError(f"{path}: {table.shape[0]} rows, at least {min_rows} needed")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite values")
    return {name: table[:, index] for index, name in enumerate(header)}


def crossings(time, signal, level, start=None, stop=None):
    """Every crossing of LEVEL between START and STOP (default the whole trace), as (time, rising).

    The window's ends are interpolated onto the trace, so a crossing in a step that
    straddles an end is still found.
    """
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    above = v > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        found.append((t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), bool(above[i + 1])))
    return found
