"""Minutes of each bench in a sign-off run, from the times of the files its runs leave."""

import argparse
import sys
from pathlib import Path


def run_folders(root):
    """Folders of single runs: each holds a deck's run.log or a command's command.log.

    A planted fault's own log (faults/NAME/run.log) covers its patch and build, not a bench run.
    """
    found = set()
    for log in list(root.rglob("run.log")) + list(root.rglob("command.log")):
        if "spec" in log.parent.relative_to(root).parts:
            found.add(log.parent)
    return sorted(found)


def span(folder):
    """Seconds from the first file written in FOLDER to the last, subfolders included."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no files")
    return max(times) - min(times)


def bench_of(folder, root):
    """Bench name: the folder under spec/, or the fault's name for a run inside a fault copy."""
    parts = folder.relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{folder} is not under a spec folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    bench = parts[index + 1]
    if "faults" in parts[:index]:
        return f"fault {parts[parts.index('faults') + 1]}: {bench}"
    return bench


def minutes(root):
    """Run count and minutes a bench, summed over its runs."""
    totals = {}
    for folder in run_folders(root):
        name = bench_of(folder, root)
        count, seconds = totals.get(name, (0, 0.0))
        totals[name] = (count + 1, seconds + span(folder))
    if not totals:
        raise ValueError(f"no runs under {root}")
    return {name: (count, seconds / 60) for name, (count, seconds) in totals.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of a finished run")
    args = parser.parse_args(argv)
    for root in args.folders:
        try:
            table = minutes(root)
        except (OSError, ValueError) as error:
            print(f"{root}: {error}", file=sys.stderr)
            return 1
        print(f"{root}")
        for name, (count, total) in sorted(table.items(), key=lambda item: -item[1][1]):
            print(f"  {name:40s} {count:4d} runs {total:8.1f} min")
        print(f"  {'total':40s} {sum(c for c, _ in table.values()):4d} runs "
              f"{sum(t for _, t in table.values()):8.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
