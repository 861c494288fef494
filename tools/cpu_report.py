#!/usr/bin/env python3
"""Time of every bench run of a sign-off, for the CI log.

Each deck run is one single-threaded ngspice process, so its wall time, from the deck written before
the run to its log's last write, bounds its CPU time from above. A command bench that runs several
ngspice processes at once reports their CPU time itself, as 'cpu_s = value'."""

import os
import sys
from collections import defaultdict

RUNS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder):
    """Wall seconds of the run in a folder, or None if the folder holds no run."""
    names = set(os.listdir(folder))
    for start, end in RUNS:
        if start in names and end in names:
            return os.path.getmtime(os.path.join(folder, end)) - os.path.getmtime(os.path.join(folder, start))
    return None


def command_cpu_seconds(folder):
    """CPU seconds that a command bench reports of its own ngspice runs ('cpu_s = value'), or None."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return None
    with open(path) as log:
        values = [line.split("=", 1)[1].strip() for line in log if line.startswith("cpu_s =")]
    if len(values) != 1:
        return None
    try:
        return float(values[0])
    except ValueError:
        return None


def bench_times(spec_folder):
    """{bench: [(run folder, seconds)]} for every run under a sign-off's spec folder."""
    if not os.path.isdir(spec_folder):
        raise FileNotFoundError(f"no spec folder at {spec_folder}")
    times = defaultdict(list)
    for folder, _, _ in os.walk(spec_folder):
        seconds = run_seconds(folder)
        if seconds is not None:
            relative = os.path.relpath(folder, spec_folder)
            times[relative.split(os.sep)[0]].append((relative, seconds))
    if not times:
        raise FileNotFoundError(f"no bench run under {spec_folder}")
    return times


def main(argv):
    if len(argv) != 1:
        print("usage: cpu_report.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec_folder = os.path.join(argv[0], "spec")
    try:
        times = bench_times(spec_folder)
    except FileNotFoundError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    print("bench time (wall seconds of each run; for a deck, one ngspice thread, this bounds its CPU time)")
    for bench in sorted(times):
        runs = times[bench]
        longest = max(runs, key=lambda run: run[1])
        print(f"  {bench:20s} {len(runs):4d} runs  total {sum(s for _, s in runs):8.1f} s  "
              f"longest {longest[1]:7.1f} s ({longest[0]})")
        for relative, _ in runs:
            folder = os.path.join(spec_folder, relative)
            if not os.path.isfile(os.path.join(folder, "command.log")):
                continue
            cpu = command_cpu_seconds(folder)
            if cpu is None:
                print(f"  {'':20s} {relative}: no single readable 'cpu_s = value' line, CPU time not known")
            else:
                print(f"  {'':20s} {relative}: {cpu:.1f} s of ngspice CPU, as the bench reports it")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
