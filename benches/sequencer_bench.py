"""sequencer_bench: the sequencer in Icarus with the real-number analog part, checked against adc_model."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, *path) for path in (("rtl", "sequencer.sv"), ("model", "adc_model.sv"),
                                                   ("model", "adc_analog.sv"), ("benches", "sequencer_bench.sv"))]
PARAMETERS = os.path.join(ROOT, "tests", "cases", "sequencer_bench", "typical.params")
CONVERSIONS = 32
# N = 1 and 6, injection off, and 12 which acts as 8, each with noise off and on
RUNS = [(n_delay, noise) for n_delay in (1, 6, 0, 12) for noise in (0, 1)]
RUN_TIMEOUT_S = 300

TABLE_ENTRIES = 19
PER_CONVERSION = ("publish", "unknown", "dout", "est", "ones", "injection", "tap")
PER_RUN = ("reset_publish", "tap_distinct", "both_signs")

_CHECK = re.compile(r"^check (\w+) checks=(\d+) failures=(\d+)$")
_SUMMARY = re.compile(r"^summary checks=(\d+) failures=(\d+)$")


def expected_checks(conversions):
    counts = {"table": TABLE_ENTRIES}
    counts.update({name: conversions for name in PER_CONVERSION})
    counts.update({name: 1 for name in PER_RUN})
    return counts


def read_summary(text, conversions):
    """Counts of one run, {check: (checks, failures)}. Every check must report exactly its expected
    count, and the summary line must add them up; an unreadable or repeated line fails."""
    counts, summary = {}, None
    for line in text.splitlines():
        if line.startswith("check"):
            match = _CHECK.match(line)
            if not match:
                raise MeasureError(f"unreadable check line {line!r}")
            if match[1] in counts:
                raise MeasureError(f"check {match[1]} reported twice")
            counts[match[1]] = (int(match[2]), int(match[3]))
        elif line.startswith("summary"):
            match = _SUMMARY.match(line)
            if not match or summary is not None:
                raise MeasureError(f"unreadable or repeated summary line {line!r}")
            summary = (int(match[1]), int(match[2]))
    if summary is None:
        raise MeasureError("the bench printed no summary")

    expected = expected_checks(conversions)
    if set(counts) != set(expected):
        missing, unknown = sorted(set(expected) - set(counts)), sorted(set(counts) - set(expected))
        raise MeasureError(f"checks missing {missing} or unknown {unknown}")
    for name, count in expected.items():
        checks, failures = counts[name]
        if checks != count:
            raise MeasureError(f"check {name} ran {checks} times, expected {count}")
        if failures > checks:
            raise MeasureError(f"check {name} has more failures than checks")
    if summary != (sum(checks for checks, _ in counts.values()), sum(failures for _, failures in counts.values())):
        raise MeasureError(f"summary {summary} does not add up the checks")
    return counts


def totals(runs):
    """Checks and failures of each check over every run."""
    added = {}
    for counts in runs:
        for name, (checks, failures) in counts.items():
            before = added.get(name, (0, 0))
            added[name] = (before[0] + checks, before[1] + failures)
    return added


def compile_bench(folder):
    output = os.path.join(folder, "sequencer_bench.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-s", "sequencer_bench",
                           "-o", output, *SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return output


def run(vvp, folder, n_delay, noise, conversions=CONVERSIONS):
    """One run of the bench; its output is kept in the folder."""
    try:
        done = subprocess.run(["vvp", "-n", vvp, f"+params={PARAMETERS}", f"+n_delay={n_delay}",
                               f"+noise={noise}", f"+conversions={conversions}"],
                              capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"run N = {n_delay}, noise {noise} timed out after {RUN_TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"run_n{n_delay}_noise{noise}.txt"), "w") as log:
        log.write(text)
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"run N = {n_delay}, noise {noise} failed: {text.strip()[-400:]}")
    return text, read_summary(text, conversions)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer_bench")
    os.makedirs(folder, exist_ok=True)
    try:
        vvp = compile_bench(folder)
        runs = []
        for n_delay, noise in RUNS:
            text, counts = run(vvp, folder, n_delay, noise)
            runs.append(counts)
            print(f"N {n_delay}, noise {'on' if noise else 'off'}: {sum(c for c, _ in counts.values())} checks, "
                  f"{sum(f for _, f in counts.values())} failures")
            for line in text.splitlines():
                if line.startswith(("FAIL ", "record: ")):
                    print(f"  {line}")
    except (MeasureError, OSError) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1

    added = totals(runs)
    print(f"{'check':<16}{'checks':>8}{'failures':>10}")
    for name, (checks, failures) in added.items():
        print(f"{name:<16}{checks:>8}{failures:>10}")
    print(f"checks = {sum(c for c, _ in added.values())}")
    print(f"failures = {sum(f for _, f in added.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
