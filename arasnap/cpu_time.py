"""CPU time of a bench run, printed on one line that the run-minutes reader looks for.

A deck calls this file from its .control block (`shell python3 $ROOT/arasnap/cpu_time.py`),
since ngspice's own rusage figures are wall-clock times in an OpenMP build. Command benches
print their own figure with report().
"""

import os
import resource
import sys

MARKER = "CPU time of this run:"
SEARCH_DEPTH = 4


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    # the command name is in parentheses and may hold spaces
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def simulator_seconds():
    """User and system seconds of the nearest ngspice above this process."""
    pid = os.getppid()
    for _ in range(SEARCH_DEPTH):
        name, fields = stat_fields(pid)
        if name.startswith("ngspice"):
            # fields from the state on: utime and stime are the 12th and 13th
            ticks = int(fields[11]) + int(fields[12])
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise LookupError(f"no ngspice process within {SEARCH_DEPTH} parents")


def process_seconds():
    """User and system seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(seconds, stream=None):
    # no "name = value" form, which the sign-off would read as a figure
    print(f"{MARKER} {seconds:.2f} s", file=stream or sys.stdout)


def main():
    try:
        seconds = simulator_seconds()
    except (OSError, LookupError, ValueError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    report(seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
