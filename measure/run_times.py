# ==============================================================================
# run_times.py         time of each bench in one signoff run
# ==============================================================================
"""Usage: python3 -m measure.run_times FOLDER

FOLDER is signoff's folder of one configuration after a whole run, for
example build/signoff/renewsampler. Prints a Markdown table with, for each
bench of the spec check and each planted fault, the number of runs, the
longest run and the sum of its runs' times in minutes.

A deck X.sp ran from the time it was written to the last write of its log
X.log, one ngspice on one thread. The model bench writes three decks and
runs them side by side, so its minutes are the sum of the three. These are
wall times, so with more runs than cores they exceed the CPU time.
"""
import argparse
import os
import sys

from measure.record import MeasureError


def deck_seconds(folder):
    """Seconds of every deck in one run folder that has its log."""
    times = []
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".sp"):
            continue
        log = os.path.join(folder, name[:-3] + ".log")
        if os.path.isfile(log):
            times.append(os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, name)))
    return times


def bench_times(root):
    """{bench: (runs, longest run in s, sum of decks in s)} of the spec
    check (spec/BENCH/CORNER) and the faults (faults/FAULT/...)."""
    if not os.path.isdir(os.path.join(root, "spec")):
        raise MeasureError(f"{root}: no spec folder; run signoff run first")
    found = {}
    for part in ("spec", "faults"):
        base = os.path.join(root, part)
        if not os.path.isdir(base):
            continue
        for folder, _, _ in os.walk(base):
            seconds = deck_seconds(folder)
            if not seconds:
                continue
            relative = os.path.relpath(folder, base).split(os.sep)
            bench = relative[0] if part == "spec" else f"fault {relative[0]}"
            runs, longest, total = found.get(bench, (0, 0.0, 0.0))
            found[bench] = (runs + 1, max(longest, max(seconds)), total + sum(seconds))
    if not found:
        raise MeasureError(f"{root}: no deck with its log")
    return found


def table(found):
    lines = ["| Bench | Runs | Longest run (s) | Minutes of its runs |", "|---|---|---|---|"]
    for bench, (runs, longest, total) in sorted(found.items(), key=lambda item: -item[1][2]):
        lines.append(f"| {bench} | {runs} | {longest:.0f} | {total / 60:.1f} |")
    runs = sum(value[0] for value in found.values())
    longest = max(value[1] for value in found.values())
    total = sum(value[2] for value in found.values())
    lines.append(f"| all | {runs} | {longest:.0f} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of each bench in one signoff run")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        print(table(bench_times(args.folder)))
    except MeasureError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
