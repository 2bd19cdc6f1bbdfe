"""CPU minutes of each bench in a sign-off run, from the figure that every run writes to its log."""

import argparse
import re
import sys
from pathlib import Path

from arasnap.cpu_time import MARKER

LOGS = ("run.log", "command.log")
FIGURE = re.compile(rf"^{re.escape(MARKER)}\s+(\S+)\s+s\s*$")


class RunMinutesError(ValueError):
    pass


def run_logs(root):
    """Logs of single runs: a deck's run.log or a command's command.log under a spec folder.

    A planted fault's own log (faults/NAME/run.log) covers its patch and build, not a bench run.
    """
    found = set()
    for name in LOGS:
        for log in root.rglob(name):
            if "spec" in log.parent.relative_to(root).parts:
                found.add(log)
    return sorted(found)


def cpu_seconds(log):
    """The one CPU figure in LOG, in seconds."""
    values = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if not line.startswith(MARKER):
            continue
        match = FIGURE.match(line)
        if not match:
            raise RunMinutesError(f"{log}:{number}: unreadable CPU figure: {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise RunMinutesError(f"{log}:{number}: unreadable CPU figure: {line!r}") from None
        if not 0 <= value < float("inf"):
            raise RunMinutesError(f"{log}:{number}: CPU figure out of range: {line!r}")
        values.append(value)
    if not values:
        raise RunMinutesError(f"{log}: no CPU figure")
    if len(values) > 1:
        raise RunMinutesError(f"{log}: {len(values)} CPU figures, expected one")
    return values[0]


def bench_of(folder, root):
    """Bench name: the folder under spec/, or the fault's name for a run inside a fault copy."""
    parts = folder.relative_to(root).parts
    if "spec" not in parts:
        raise RunMinutesError(f"{folder} is not under a spec folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    bench = parts[index + 1]
    if "faults" in parts[:index]:
        return f"fault {parts[parts.index('faults') + 1]}: {bench}"
    return bench


def minutes(root):
    """Run count and CPU minutes a bench, summed over its runs.

    Every run must hold its figure, so one missing figure fails the whole table; the error
    lists every run without one.
    """
    totals = {}
    problems = []
    for log in run_logs(root):
        try:
            seconds = cpu_seconds(log)
        except (OSError, RunMinutesError) as error:
            problems.append(str(error))
            continue
        name = bench_of(log.parent, root)
        count, total = totals.get(name, (0, 0.0))
        totals[name] = (count + 1, total + seconds)
    if problems:
        raise RunMinutesError("\n".join(problems))
    if not totals:
        raise RunMinutesError(f"no runs under {root}")
    return {name: (count, seconds / 60) for name, (count, seconds) in totals.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of a finished run")
    args = parser.parse_args(argv)
    for root in args.folders:
        try:
            table = minutes(root)
        except (OSError, RunMinutesError) as error:
            print(f"{root}: {error}", file=sys.stderr)
            return 1
        print(f"{root}")
        for name, (count, total) in sorted(table.items(), key=lambda item: -item[1][1]):
            print(f"  {name:40s} {count:4d} runs {total:8.1f} CPU min")
        print(f"  {'total':40s} {sum(c for c, _ in table.values()):4d} runs "
              f"{sum(t for _, t in table.values()):8.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
