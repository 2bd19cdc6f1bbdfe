"""Write margin of the bitcell in both directions, Seevinck's rotated-coordinate bench."""

import sys

from arasnap import margins
from arasnap.rnm import BenchError, environment, run_sweeps


def write_margins(curves, vdd):
    """Margins of writing Q to 0 and Q to 1, the old lobes split at the read metastable point."""
    read = margins.noise_margins(*curves["read"])
    if not read.bistable:
        raise ValueError("read butterfly holds one state only, so the write lobes can't be placed")
    to_zero = margins.write_margin(*curves["write_q0"], old_state=1, vdd=vdd, metastable_u=read.metastable_u)
    to_one = margins.write_margin(*curves["write_q1"], old_state=0, vdd=vdd, metastable_u=read.metastable_u)
    return to_zero, to_one


def main():
    # bitlines driven to the rails at the cell; the write path's drop is not in this bench yet
    try:
        env = environment()
        vdd = env["vdd"]
        curves = run_sweeps(env, "wm", [
            ("read", {"wl": vdd, "bl": vdd, "blb": vdd}),
            ("write_q0", {"wl": vdd, "bl": 0, "blb": vdd}),
            ("write_q1", {"wl": vdd, "bl": vdd, "blb": 0}),
        ])
        to_zero, to_one = write_margins(curves, vdd)
    except (BenchError, ValueError, OSError) as error:
        print(f"wm: {error}", file=sys.stderr)
        return 1

    print(f"wm_mv = {min(to_zero.margin, to_one.margin) * 1e3:.2f}")
    print(f"wm_q0_mv = {to_zero.margin * 1e3:.2f}")
    print(f"wm_q1_mv = {to_one.margin * 1e3:.2f}")
    print(f"wm_written = {int(to_zero.written and to_one.written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
