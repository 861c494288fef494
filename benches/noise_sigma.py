#!/usr/bin/env python3
"""Comparator noise sigma from the first stage's .noise density and its integration time."""

import math
import os
import re
import sys
from pathlib import Path

DENSITY = "noise_density_v2hz"
INTEGRATION = "integration_ns"


class NoiseRecordError(ValueError):
    """The log does not hold exactly one usable value of each figure."""


def sigma_mv(density_v2hz, integration_s):
    """Input-referred sigma in mV.

    The first stage integrates white noise of one-sided density S (V^2/Hz) for a time T, and the
    integral's variance is S / (2 T): a boxcar of length T has a noise bandwidth of 1 / (2 T).
    """
    for name, value in (("density", density_v2hz), ("integration time", integration_s)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseRecordError(f"the {name} must be a positive number, not {value!r}")
    return math.sqrt(density_v2hz / (2 * integration_s)) * 1e3


def parse_log(text):
    """Read the density (V^2/Hz) and the integration time (s) from an ngspice log.

    Each figure must be printed exactly once as 'name = number'.
    """
    found = {}
    for name in (DENSITY, INTEGRATION):
        lines = re.findall(rf"(?m)^\s*{name}\s*=\s*(.*?)\s*$", text)
        if not lines:
            raise NoiseRecordError(f"{name} is missing from the log")
        if len(lines) > 1:
            raise NoiseRecordError(f"{name} is printed {len(lines)} times in the log")
        try:
            value = float(lines[0])
        except ValueError:
            raise NoiseRecordError(f"{name} = {lines[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise NoiseRecordError(f"{name} = {lines[0]} is not a positive number")
        found[name] = value
    return found[DENSITY], found[INTEGRATION] * 1e-9


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("noise_sigma: give a log file, or run as a bench post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        density, integration = parse_log(log.read_text(errors="replace"))
        sigma = sigma_mv(density, integration)
    except (OSError, NoiseRecordError) as error:
        print(f"noise_sigma: {log}: {error}", file=sys.stderr)
        return 1
    print(f"noise_mv = {sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
