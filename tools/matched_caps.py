#!/usr/bin/env python3
"""Wiring capacitance of matched net pairs in an extracted netlist, each pair within a limit."""

import argparse
import re
import sys

PAIRS = [("firstp", "firstn"), ("latchp", "latchn")]
LIMIT_AF = 20.0

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CapsError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum])?f?", text.strip().lower())
    if not match:
        raise CapsError(f"cannot read the value '{text}'")
    return float(match[1]) * (SUFFIX[match[2]] if match[2] else 1.0)


def read_totals(path, subckt):
    """{net: total capacitance in F} over every capacitor of the subcircuit that touches the net."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise CapsError(f"cannot read {path}: {error}")

    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    totals = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise CapsError(f"unreadable capacitor line '{line}'")
            farads = value(words[3])
            if farads < 0:
                raise CapsError(f"negative capacitance in '{line}'")
            for net in {words[1].lower(), words[2].lower()}:
                totals[net] = totals.get(net, 0.0) + farads
    if not found:
        raise CapsError(f"{path} has no .subckt {subckt}")
    if not totals:
        raise CapsError(f".subckt {subckt} in {path} holds no capacitor")
    return totals


def compare(totals, pairs, limit_af):
    """[(first, second, total of first in fF, total of second in fF, difference in aF, within the limit)]."""
    results = []
    for first, second in pairs:
        for net in (first, second):
            if net not in totals:
                raise CapsError(f"the netlist has no capacitance on {net}")
        difference = (totals[first] - totals[second]) * 1e18
        results.append((first, second, totals[first] * 1e15, totals[second] * 1e15, difference,
                        abs(difference) < limit_af))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--subckt", default="comparator")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"),
                        help="nets to compare (default: firstp firstn and latchp latchn)")
    parser.add_argument("--limit-af", type=float, default=LIMIT_AF)
    args = parser.parse_args(argv)

    try:
        totals = read_totals(args.netlist, args.subckt.lower())
        results = compare(totals, [tuple(n.lower() for n in pair) for pair in args.pair or PAIRS], args.limit_af)
    except CapsError as error:
        print(f"matched_caps: {error}", file=sys.stderr)
        return 1

    status = 0
    for first, second, one, other, difference, ok in results:
        print(f"{first}_fF = {one:.4f}")
        print(f"{second}_fF = {other:.4f}")
        print(f"{first}_{second}_difference_aF = {difference:.1f}")
        if not ok:
            print(f"matched_caps: {first} and {second} differ by {abs(difference):.1f} aF, "
                  f"not under {args.limit_af:g} aF", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
