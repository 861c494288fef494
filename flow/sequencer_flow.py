#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow: slack at slow and fast after routing, and the
detailed router's violations."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
MINUTES = 20

STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

_WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
_NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")
_VIOLATION = re.compile(r"violation type: \S.*")
_VIOLATION_DETAIL = re.compile(r"\s+(srcs: .*|bbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+)")


class FlowError(RuntimeError):
    pass


# reports

def worst_slack(text, kind, what):
    """The one worst slack of an OpenSTA report_worst_slack -max or -min (kind), in ns."""
    found = [line for line in text.splitlines() if line.strip()]
    if len(found) != 1:
        raise FlowError(f"the {what} report holds {len(found)} lines, not one worst slack")
    match = _WORST_SLACK.fullmatch(found[0].strip())
    if not match or match[1] != kind or not _NUMBER.fullmatch(match[2]):
        raise FlowError(f"no worst {kind} slack in the {what} report: {found[0].strip()!r}")
    return float(match[2])


def corner_slack(setup_text, hold_text, corner):
    """The worse of setup and hold slack at one corner."""
    return min(worst_slack(setup_text, "max", f"{corner} setup"), worst_slack(hold_text, "min", f"{corner} hold"))


def violations(text):
    """Violations in the detailed router's DRC report: one 'violation type' line each, followed by
    its sources and box. An empty report is a clean route; any other line fails."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if _VIOLATION.fullmatch(line):
            count += 1
        elif not (count and _VIOLATION_DETAIL.fullmatch(line)):
            raise FlowError(f"unreadable line in the router's DRC report: {line!r}")
    return count


def read(path):
    try:
        with open(path) as text:
            return text.read()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


# runs

def run(command, log, env=None, cwd=None):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                  timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not finish within {MINUTES} minutes, see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited {done.returncode}, see {log}")


def assemble_sdc(folder):
    """Our constraints behind the generated comparator delays, as one file: the flow copies the SDC
    into its results, where a sourced file would not be found."""
    path = os.path.join(folder, "sequencer.sdc")
    with open(path, "w") as sdc:
        sdc.write("# flow/comparator_delays.sdc and flow/constraint.sdc, joined by flow/sequencer_flow.py\n")
        for name in ("comparator_delays.sdc", "constraint.sdc"):
            sdc.write(read(os.path.join(FLOW, name)) + "\n")
    return path


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.path.isdir(os.environ.get(name, "")):
            print(f"sequencer_flow: {name} is not set to a folder", file=sys.stderr)
            return 1
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    folder = os.path.join(base, "flow")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    results = os.path.join(folder, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(folder, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(folder, "logs", PLATFORM, DESIGN, "base")

    start = time.time()
    try:
        sdc = assemble_sdc(folder)
        run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={folder}",
             f"SDC_FILE={sdc}", f"{logs}/6_report.log"], os.path.join(folder, "flow.log"))

        figures = {}
        for corner, liberty in LIBERTY.items():
            corner_reports = os.path.join(folder, "timing", corner)
            os.makedirs(corner_reports, exist_ok=True)
            env = {**os.environ,
                   "TIMING_LIBERTY": os.path.join(os.environ["PDK_ROOT"], STDCELL_LIB, liberty),
                   "TIMING_ODB": os.path.join(results, "6_final.odb"),
                   "TIMING_SPEF": os.path.join(results, "6_final.spef"),
                   "TIMING_SDC": sdc,
                   "TIMING_REPORTS": corner_reports}
            run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")],
                os.path.join(corner_reports, "openroad.log"), env=env)
            figures[f"slack_{corner}_ns"] = corner_slack(read(os.path.join(corner_reports, "setup.rpt")),
                                                         read(os.path.join(corner_reports, "hold.rpt")), corner)
        figures["violations"] = violations(read(os.path.join(reports, "5_route_drc.rpt")))
    except (FlowError, OSError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sequencer_flow: {time.time() - start:.0f} s wall, in {folder}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
