#!/usr/bin/env python3
"""Tables of doc/crossings.md from the printed output of the crossing runs of make crossings."""

import argparse
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- begin: written by make crossings (tools/crossings.py) -->"
END = "<!-- end: written by make crossings -->"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^(\w+)=({_NUMBER})(?:\.\.({_NUMBER}))?$")
_BENCH = re.compile(r"^(\w+) (\S+): (.+)$")
_ROW = re.compile(r"^row (\w+), ([^:]+): (.+)$")
_JUDGED = re.compile(r"^(\S+)(?: (.+?))? \(([^)]+)\) at (\S+)$")
_VIEW = re.compile(r"^Not a sign-off\. (.+); runs in \S+$")


class RunError(ValueError):
    pass


def read_config(path, root=".", seen=()):
    """The corners that a configuration defines itself, and the spec rows by name from it and the
    files it includes. Included paths are relative to the project's root, as in signoff."""
    if path in seen:
        raise RunError(f"{path} includes itself")
    try:
        with open(os.path.join(root, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read configuration {path}: {error}") from None

    rows = {}
    if "include" in config:
        rows = read_config(config["include"], root, seen + (path,))[1]
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return config.get("corner", []), rows


def _figures(text, where):
    figures = {}
    for item in text.split(", "):
        match = _FIGURE.match(item)
        if not match or not all(math.isfinite(float(value)) for value in match.groups()[1:] if value):
            raise RunError(f"{where}: cannot read figure {item!r}")
        if match[1] in figures:
            raise RunError(f"{where}: figure {match[1]} printed twice")
        figures[match[1]] = (match[2], match[3] or match[2])
    return figures


def parse_run(path, corner):
    """One corner's printed run: commit, start, command, exit status, view, and for each bench its
    figures or its failure, and for each row its status, value, unit and limit."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read run {path}: {error.strerror}") from None

    if len(lines) < 5:
        raise RunError(f"{path}: too short for a run")
    head = {}
    for key, line in zip(("commit", "started", "command"), lines[:3]):
        if not line.startswith(key + " "):
            raise RunError(f"{path}: line {key!r} missing at the top")
        head[key] = line[len(key) + 1:].strip()
    last = re.fullmatch(r"exit status (\d+)", lines[-1])
    if not last:
        raise RunError(f"{path}: no exit status at the end, so the run did not finish")

    words = head["command"].split()
    if words[:2] != ["signoff", "sim"] or "--corner" not in words:
        raise RunError(f"{path}: not a signoff sim command: {head['command']}")
    if words[words.index("--corner") + 1] != corner:
        raise RunError(f"{path}: the command runs another corner than {corner}")
    options = [index for index, word in enumerate(words) if word.startswith("-")]
    benches = words[3:options[0]]
    if not benches:
        raise RunError(f"{path}: the command names no bench")

    run = {"path": path, "exit": int(last[1]), "benches": {}, "failures": {}, "rows": {}, "views": []}
    run.update(head)
    for number, line in enumerate(lines[3:-1], start=4):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if view := _VIEW.match(line):
            run["views"].append(view[1])
            continue
        if row := _ROW.match(line):
            name, status, detail = row.groups()
            entry = {"status": status, "detail": detail}
            if status.startswith(("met", "missed")):
                judged = _JUDGED.match(detail)
                if not judged or judged[4] != corner:
                    raise RunError(f"{where}: cannot read row {name}: {detail!r}")
                entry.update(value=judged[1], unit=judged[2] or "", limit=judged[3])
            elif status != "not measured":
                raise RunError(f"{where}: unknown status {status!r} of row {name}")
            if name in run["rows"]:
                raise RunError(f"{where}: row {name} printed twice")
            run["rows"][name] = entry
            continue
        bench = _BENCH.match(line)
        if bench and bench[1] in benches and bench[2] == corner:
            if bench[1] in run["benches"] or bench[1] in run["failures"]:
                raise RunError(f"{where}: bench {bench[1]} printed twice")
            if re.match(r"^\w+=", bench[3]):
                run["benches"][bench[1]] = _figures(bench[3], where)
            else:
                run["failures"][bench[1]] = bench[3]
            continue
        raise RunError(f"{where}: cannot read {line!r}")

    missing = [bench for bench in benches if bench not in run["benches"] and bench not in run["failures"]]
    if missing:
        raise RunError(f"{path}: no result of {', '.join(missing)}")
    if not run["views"]:
        raise RunError(f"{path}: no closing line, so the view is not known")
    unmet = run["failures"] or any(row["status"] != "met" and not row["status"].startswith("met ")
                                   for row in run["rows"].values())
    if run["exit"] not in (0, 1) or bool(run["exit"]) != bool(unmet):
        raise RunError(f"{path}: exit status {run['exit']} does not fit the rows and benches printed")
    run["bench_names"] = benches
    return run


def limit_text(row):
    """A row's bounds in the words that signoff prints them with."""
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    if not bounds:
        raise RunError(f"row {row['name']} has no bound")
    return ", ".join(bounds)


def _plain(value):
    return f"{float(value):.5g}"


def _cell(row):
    if row is None:
        return "not run"
    if "value" not in row:
        return f"**{row['status']}**"
    text = f"{_plain(row['value'])} {row['unit']}".strip()
    verdict = "met" if row["status"].startswith("met") else "missed"
    return f"{text}, {verdict}" if verdict == "met" else f"**{text}, {verdict}**"


def render(config_path, runs_folder, root="."):
    """The generated part of doc/crossings.md, markers included."""
    crossings, rows = read_config(config_path, root)
    if not crossings:
        raise RunError(f"{config_path} defines no corner of its own")
    runs = [parse_run(os.path.join(runs_folder, corner["name"] + ".txt"), corner["name"]) for corner in crossings]
    benches = runs[0]["bench_names"]
    if any(run["bench_names"] != benches for run in runs):
        raise RunError("the corners ran different benches")

    judged = [name for name, row in rows.items() if row["figure"].split(".")[0] in benches]
    single = [name for name in judged if "samples" not in rows[name]]
    for run in runs:
        absent = [name for name in single if name not in run["rows"]]
        if absent:
            raise RunError(f"{run['path']}: rows {', '.join(absent)} not printed")

    heading = " | ".join(corner["name"] for corner in crossings)
    rule = "|---" * (len(crossings) + 1) + "|"
    out = [BEGIN, ""]

    out += ["### Runs", "", "| Crossing | MOS | Resistors and capacitors | vdd and vref | Temperature | Started | Exit status |",
            "|---|---|---|---|---|---|---|"]
    for corner, run in zip(crossings, runs):
        out.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', '')} and {corner.get('cap', '')} | "
                   f"{corner['vdd']} V and {corner['params']['vref']} V | {corner['temp']} C | {run['started']} | {run['exit']} |")
    out += ["", "Commits: " + ", ".join(sorted({run["commit"] for run in runs})) + ".", "",
            "Views: " + "; ".join(sorted({view for run in runs for view in run["views"]})) + ".", "",
            "Commands:", "", "```"] + [run["command"] for run in runs] + ["```", ""]

    out += ["### Rows", "", f"| Row | Figure | Limit | {heading} |", "|---|---" + rule]
    for name in single:
        limit = limit_text(rows[name])
        for run in runs:
            printed = run["rows"][name].get("limit", limit)
            if printed != limit:
                raise RunError(f"{run['path']}: row {name} was judged against {printed!r}, the configuration has {limit!r}")
        cells = " | ".join(_cell(run["rows"][name]) for run in runs)
        out.append(f"| {name} | {rows[name]['figure']} | {limit} | {cells} |")
    left = [name for name in judged if name not in single]
    if left:
        out += ["", "Rows over mismatch samples, left out by --samples 0: " + ", ".join(left) + "."]
    out.append("")

    out += ["### Figures", ""]
    for bench in benches:
        figures = []
        for run in runs:
            figures += [name for name in run["benches"].get(bench, {}) if name not in figures]
        out += [f"#### {bench}", "", f"| Figure | {heading} |", rule]
        for figure in figures:
            cells = []
            for run in runs:
                if bench in run["failures"]:
                    cells.append("failed")
                    continue
                low, high = run["benches"][bench].get(figure, (None, None))
                if low is None:
                    cells.append("not printed")
                else:
                    cells.append(_plain(low) if low == high else f"{_plain(low)} to {_plain(high)}")
            out.append(f"| {figure} | " + " | ".join(cells) + " |")
        if not figures:
            out.append("| (none) | " + " | ".join("failed" for _ in runs) + " |")
        failed = [(run, run["failures"][bench]) for run in runs if bench in run["failures"]]
        for run, message in failed:
            out += ["", f"At {os.path.basename(run['path'])[:-4]} the run failed: {message}"]
        out.append("")

    out.append(END)
    return "\n".join(out) + "\n"


def replace_generated(document, generated):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise RunError("the document needs exactly one pair of generated-part markers, in order")
    start = document.index(BEGIN)
    stop = document.index(END) + len(END)
    return document[:start] + generated.rstrip("\n") + document[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--root", default=".", help="the project's root, against which includes are read")
    arguments = parser.parse_args(argv)
    try:
        generated = render(arguments.config, arguments.runs, arguments.root)
        with open(arguments.doc) as handle:
            document = replace_generated(handle.read(), generated)
    except (RunError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    with open(arguments.doc, "w") as handle:
        handle.write(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
