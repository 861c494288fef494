#!/usr/bin/env python3
"""Count-to-residue table of the sequencer, from a Gaussian comparator noise model."""

import argparse
import math
import os
import re
import sys
import tempfile
from statistics import NormalDist

FIRINGS = 18
ENTRY_BITS = 5
ENTRY_LIMIT = 2 ** (ENTRY_BITS - 1) - 1

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIELD = re.compile(r"^\s*noise_mv\s*=(.*)$")


class RecordError(ValueError):
    pass


def read_noise_mv(path):
    """The comparator's input-referred noise in mV from a run's noise record, which holds exactly one
    'noise_mv = value' line."""
    try:
        with open(path) as record:
            lines = record.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read noise record {path}: {error.strerror}") from None

    found = [match[1].strip() for match in map(_FIELD.match, lines) if match]
    if not found:
        raise RecordError(f"{path}: no 'noise_mv = value' line")
    if len(found) > 1:
        raise RecordError(f"{path}: {len(found)} noise_mv lines, expected one")
    if not re.fullmatch(_NUMBER, found[0]):
        raise RecordError(f"{path}: noise_mv is not a number: {found[0]!r}")
    noise_mv = float(found[0])
    if not 0 < noise_mv < 100:
        raise RecordError(f"{path}: noise_mv = {noise_mv} is outside 0 to 100 mV")
    return noise_mv


def _round_half_away(value):
    return math.copysign(math.floor(abs(value) + 0.5), value)


BOUNDS = ("half_count", "mean_residue")
# residues after the last trial lie within one LSB of its threshold
RESIDUE_RANGE_LSB = 1.0
RESIDUE_POINTS = 4001


def mean_residue_lsb(count, sigma_lsb):
    """Mean residue, in LSB, of the residues in +-1 LSB that give a count of ones, each residue
    equally likely beforehand and each firing a ones with probability Phi(r / sigma)."""
    normal = NormalDist()
    total = weighted = 0.0
    for index in range(RESIDUE_POINTS):
        residue = RESIDUE_RANGE_LSB * (2 * index / (RESIDUE_POINTS - 1) - 1)
        ones = normal.cdf(residue / sigma_lsb)
        likelihood = ones ** count * (1 - ones) ** (FIRINGS - count)
        total += likelihood
        weighted += likelihood * residue
    return weighted / total


def build_table(sigma_mv, lsb_mv, bound="half_count"):
    """Residue in quarter LSB for each count of ones, 0 to 18.

    A count k of n firings is the maximum-likelihood estimate r = sigma * Phi^-1(k / n). The end
    counts have no finite estimate. With the half_count bound they are taken half a count inside
    (k = 0.5 and n - 0.5); with mean_residue they are the mean of the residues within one LSB that
    give them, but never inside the next count's estimate. The model bench picks the bound with the
    smaller in-loop estimate error."""
    if not (sigma_mv > 0 and lsb_mv > 0 and math.isfinite(sigma_mv) and math.isfinite(lsb_mv)):
        raise ValueError(f"sigma {sigma_mv} mV and LSB {lsb_mv} mV must be positive")
    if bound not in BOUNDS:
        raise ValueError(f"unknown bound {bound!r}, expected one of {', '.join(BOUNDS)}")
    normal = NormalDist()
    table = []
    for count in range(FIRINGS + 1):
        share = min(max(count, 0.5), FIRINGS - 0.5) / FIRINGS
        quarters = 4 * sigma_mv / lsb_mv * normal.inv_cdf(share)
        if bound == "mean_residue" and count in (0, FIRINGS):
            # never inside the entry of the count next to it, which the range would force at large sigma
            inner = 4 * sigma_mv / lsb_mv * normal.inv_cdf((count + (1 if count == 0 else -1)) / FIRINGS)
            mean = 4 * mean_residue_lsb(count, sigma_mv / lsb_mv)
            quarters = min(mean, inner) if count == 0 else max(mean, inner)
        table.append(int(max(-ENTRY_LIMIT, min(ENTRY_LIMIT, _round_half_away(quarters)))))
    check_table(table)
    return table


def check_table(table):
    """A table must rise with the count of ones and be odd about the middle count."""
    if len(table) != FIRINGS + 1:
        raise ValueError(f"table has {len(table)} entries, expected {FIRINGS + 1}")
    if any(not -ENTRY_LIMIT <= entry <= ENTRY_LIMIT for entry in table):
        raise ValueError(f"table entry outside +-{ENTRY_LIMIT}: {table}")
    if any(later < earlier for earlier, later in zip(table, table[1:])):
        raise ValueError(f"table falls with the count of ones: {table}")
    if table[0] >= 0 or table[-1] <= 0:
        raise ValueError(f"no ones must map below zero and all ones above: {table}")
    if any(table[count] != -table[FIRINGS - count] for count in range(FIRINGS + 1)):
        raise ValueError(f"table is not odd about {FIRINGS // 2} ones: {table}")


def packed(table):
    """The table as the sequencer's RESIDUE_TABLE parameter, entry k at bits [5k+4:5k]."""
    value = 0
    for count, entry in enumerate(table):
        value |= (entry & (2 ** ENTRY_BITS - 1)) << (ENTRY_BITS * count)
    width = ENTRY_BITS * len(table)
    return f"{width}'h{value:0{(width + 3) // 4}x}"


def svh(table, sigma_mv, lsb_mv, bound):
    entries = ", ".join(f"{entry:+d}" for entry in table)
    return (f"// Generated by tools/residue_table.py from sigma = {sigma_mv:g} mV and LSB = {lsb_mv:g} mV, "
            f"end counts by {bound}; do not edit.\n"
            f"// quarter LSB for 0 to {FIRINGS} ones: {entries}\n"
            f"`ifndef RESIDUE_TABLE_TYPICAL\n"
            f"`define RESIDUE_TABLE_TYPICAL {packed(table)}\n"
            f"`endif\n")


def _write(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".residue_table.")
    with os.fdopen(handle, "w") as output:
        output.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", required=True, help="noise record with one 'noise_mv = value' line")
    parser.add_argument("--lsb-mv", required=True, type=float, help="LSB at the corner, in mV")
    parser.add_argument("--bound", choices=BOUNDS, default="half_count", help="how the end counts are bounded")
    parser.add_argument("--svh", help="write the table as a SystemVerilog header")
    parser.add_argument("--hex", action="store_true", help="print the packed parameter value")
    arguments = parser.parse_args(argv)

    try:
        sigma_mv = read_noise_mv(arguments.record)
        table = build_table(sigma_mv, arguments.lsb_mv, arguments.bound)
    except ValueError as error:
        print(f"residue_table: {error}", file=sys.stderr)
        return 1

    if arguments.svh:
        _write(arguments.svh, svh(table, sigma_mv, arguments.lsb_mv, arguments.bound))
    if arguments.hex:
        print(packed(table))
    else:
        print(" ".join(map(str, table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
