"""Block results of one model run at one corner, written for the model's known-answer test.

Run with the SIGNOFF_* variables of a model run (header, netlist, folder, supply). The
transistor read and the offset run need the extracted slice, so they are left out and
the test types their figures in. Tables are kept on every third point of their grids, and
numbers to 7 digits.
"""

import json
import os
import sys

import numpy as np

from arasnap import model
from arasnap.rnm import environment

EVERY = 3


def thinned(table):
    rows = list(range(0, table.x.size, EVERY)) + ([table.x.size - 1] if (table.x.size - 1) % EVERY else [])
    columns = list(range(0, table.y.size, EVERY)) + ([table.y.size - 1] if (table.y.size - 1) % EVERY else [])
    return {"x": table.x[rows].tolist(), "y": table.y[columns].tolist(),
            "values": table.values[np.ix_(rows, columns)].tolist()}


def rounded(value):
    """Numbers to 7 significant digits, inside lists and dictionaries."""
    if isinstance(value, dict):
        return {name: rounded(item) for name, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{value:.7g}")
    return value


def main(output, note):
    env = environment()
    coefficients = model.kit_mismatch(os.environ["PDK_ROOT"])
    i_read, i_high, shifted, cell_sigmas = model.cell_currents(env, coefficients)
    i_leg = model.leg_current(env)
    capacitance, channel = model.capacitance_matrix(env)
    levels = model.precharge_level(env)
    edge = model.wordline_edge(env)
    lobes, lobe_sigmas = model.read_margin_sensitivity(env, coefficients)
    write, write_sigmas = model.write_margin_sensitivity(env, coefficients)
    blocks = {
        "run": note,
        "vdd": env["vdd"],
        "i_read": thinned(i_read),
        "i_high": thinned(i_high),
        "shifted_read": {name: thinned(table) for name, table in shifted.items()},
        "cell_sigmas": cell_sigmas,
        "i_leg": thinned(i_leg),
        "capacitance": capacitance.tolist(),
        "channel": channel,
        "levels": levels.tolist(),
        "edge": {"time": edge.time.tolist(), "wordline": edge.wordline.tolist(), "t_dev": edge.t_dev},
        "lobes": lobes.tolist(),
        "lobe_sigmas": lobe_sigmas.tolist(),
        "write": write.tolist(),
        "write_sigmas": write_sigmas.tolist(),
    }
    with open(output, "w") as handle:
        json.dump(rounded(blocks), handle, separators=(",", ":"))

    # figures on the full grids, for the test's known answers
    read = {"dv_sae_mv": 480.0, "dv_bl_mv": 720.0, "wl_to_sae_ns": 0.2}
    full = model.Blocks(env["vdd"], i_read, i_high, shifted, cell_sigmas, i_leg, capacitance, channel, levels, edge,
                        read, lobes, lobe_sigmas, write, write_sigmas, 6.56e-3, 16)
    for name, value in model.budget(full).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
