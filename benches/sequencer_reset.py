#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus: unknown outputs after every reset, and release errors."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RESETS = 4
# two samples a clock cycle over about 920 cycles
LEAST_SAMPLES = 1800
MINUTES = 2

_SUMMARY = re.compile(r"summary resets=(\d+) samples=(\d+) unknown_outputs=(\d+) release_errors=(\d+)")
_DETAIL = re.compile(r"(unknown|release) \d+\.\d{3} \S.*")


class BenchError(RuntimeError):
    pass


def figures(output):
    """unknown_outputs and release_errors from the testbench's output. The summary must come once,
    last, after all four resets and enough samples; any line that is neither a summary nor a
    detail of a failed sample fails."""
    summary = None
    for line in output.splitlines():
        if summary is not None:
            raise BenchError(f"output after the summary: {line!r}")
        match = _SUMMARY.fullmatch(line)
        if match:
            summary = [int(value) for value in match.groups()]
        elif not _DETAIL.fullmatch(line):
            raise BenchError(f"unreadable line from the testbench: {line!r}")
    if summary is None:
        raise BenchError("the testbench printed no summary")
    resets, samples, unknown_outputs, release_errors = summary
    if resets != RESETS:
        raise BenchError(f"the testbench asserted reset {resets} times, not {RESETS}")
    if samples < LEAST_SAMPLES:
        raise BenchError(f"only {samples} output samples, at least {LEAST_SAMPLES} expected")
    return {"unknown_outputs": unknown_outputs, "release_errors": release_errors}


def run(folder):
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "sequencer_reset.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "rtl"), "-s", "sequencer_reset", "-o", program,
         os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "benches", "sequencer_reset.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")

    try:
        simulated = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True,
                                   timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish within {MINUTES} minutes") from None
    with open(os.path.join(folder, "sequencer_reset.txt"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise BenchError(f"vvp exited {simulated.returncode}: {simulated.stderr.strip()}")
    details = [line for line in simulated.stdout.splitlines() if _DETAIL.fullmatch(line)]
    for line in details:
        print(line, file=sys.stderr)
    return figures(simulated.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer_reset")
    try:
        results = run(folder)
    except (BenchError, OSError) as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
