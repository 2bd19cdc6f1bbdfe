"""Types out the synthetic sweep files wm_*.dat from piecewise-linear inverters.

Both inverters of the read case switch at 0.5 V between 0 and 1 V. In write_q0 the
inverter driving Q switches at 0.4 V and reaches only 0.2 V, so Q is written 0 with a
margin of 0.30 V. In write_q1 the inverter driving QB reaches only 0.35 V, a margin of 0.15 V.
Run from the project's root as PYTHONPATH=. python3 tests/cases/wm_sweeps.py.
"""

from pathlib import Path

import numpy as np

from arasnap.margins import SQRT2, butterfly_uv

VDD = 1.0
STEP_V = 0.002


def inverter(threshold, high=VDD, gain=1e4):
    return lambda x: float(np.clip(high / 2 - gain * (x - threshold), 0.0, high))


def sweep(inverter_a, inverter_b):
    corner = VDD / SQRT2
    u = np.linspace(-corner, corner, int(np.ceil(2 * corner / STEP_V)) + 1)
    v_a, v_b = butterfly_uv(u, inverter_a, inverter_b)
    return u, (v_a - u) / SQRT2, (v_b + u) / SQRT2


def write(path, u, q, qb):
    rows = [" v-sweep           v(q)              v(qb)            "]
    rows += [f"{a: .10e} {b: .10e} {c: .10e} " for a, b, c in zip(u, q, qb)]
    Path(path).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    here = Path(__file__).parent
    write(here / "wm_read.dat", *sweep(inverter(0.5), inverter(0.5)))
    write(here / "wm_write_q0.dat", *sweep(inverter(0.4, high=0.2), inverter(0.5)))
    write(here / "wm_write_q1.dat", *sweep(inverter(0.5), inverter(0.4, high=0.35)))
