#!/usr/bin/env python3
"""Comparator noise sigma from the first stage's .noise spectrum, averaged over its integration time."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

INTEGRATION = "integration_ns"
SPECTRUM_FILE = "noise_spectrum.txt"
SPECTRUM_COLUMNS = ["frequency", "onoise_spectrum", "inoise_spectrum"]

# points a period of the window's sinc^2 on the integration grid
POINTS_PER_PERIOD = 32
# the low-frequency gain must be flat to this share between the first two points
GAIN_FLATNESS = 0.01


class NoiseRecordError(ValueError):
    """The log or the spectrum does not hold usable values."""


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise NoiseRecordError(f"the {name} must be a positive number, not {value!r}")


def window_variance(frequency_hz, density, window_s):
    """Variance of the mean of a signal over a window of length T, from its one-sided density S(f).

    The mean over T passes |sinc(pi f T)|^2, so the variance is the integral of S(f) sinc^2(pi f T)
    from the first frequency up. S is interpolated log-log onto a grid fine enough for the sinc's
    ripple, and beyond the last frequency it is taken as flat, where sinc^2 averages 1/(2 (pi f T)^2).
    A white S gives S / (2 T)."""
    _positive("window", window_s)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.size < 2 or density.shape != frequency_hz.shape:
        raise NoiseRecordError("the spectrum needs at least two points of frequency and density")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
        raise NoiseRecordError("the spectrum holds a value that is not a number")
    if frequency_hz[0] <= 0 or np.any(np.diff(frequency_hz) <= 0):
        raise NoiseRecordError("the spectrum's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseRecordError("the spectrum's density must be positive")

    first, last = frequency_hz[0], frequency_hz[-1]
    step = 1 / (POINTS_PER_PERIOD * window_s)
    grid = np.union1d(np.geomspace(first, last, 4000), np.arange(first, last, step))
    grid_density = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(density)))
    response = np.sinc(grid * window_s) ** 2
    inside = float(np.trapezoid(grid_density * response, grid))
    tail = density[-1] / (2 * math.pi ** 2 * window_s ** 2 * last)
    return inside + tail


def referred_density(frequency_hz, output_density, input_density):
    """Output noise referred to the input by the stage's low-frequency gain.

    ngspice's input noise divides by the gain at each frequency, which would undo the filtering of
    the gate resistors. The comparator decides on a residue that is constant over the window, so we
    refer the whole spectrum by the gain at the lowest frequency, which must be flat there."""
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if output_density.shape != input_density.shape or output_density.size < 2:
        raise NoiseRecordError("output and input spectra differ in length or are too short")
    if np.any(~np.isfinite(input_density)) or np.any(input_density <= 0) or np.any(output_density <= 0):
        raise NoiseRecordError("the spectra must be positive numbers")
    gain = output_density / input_density
    if abs(gain[1] / gain[0] - 1) > GAIN_FLATNESS:
        raise NoiseRecordError(f"the gain is not flat at the lowest frequencies ({gain[0]:.4g}, {gain[1]:.4g})")
    return output_density / gain[0]


def sigma_mv(frequency_hz, output_density, input_density, window_s):
    """Input-referred sigma in mV from the .noise spectra (V^2/Hz) and the integration time (s)."""
    density = referred_density(output_density=output_density, input_density=input_density,
                               frequency_hz=frequency_hz)
    return math.sqrt(window_variance(frequency_hz, density, window_s)) * 1e3


def parse_log(text):
    """The integration time in s, printed exactly once as 'integration_ns = number'."""
    lines = re.findall(rf"(?m)^\s*{INTEGRATION}\s*=\s*(.*?)\s*$", text)
    if not lines:
        raise NoiseRecordError(f"{INTEGRATION} is missing from the log")
    if len(lines) > 1:
        raise NoiseRecordError(f"{INTEGRATION} is printed {len(lines)} times in the log")
    try:
        value = float(lines[0])
    except ValueError:
        raise NoiseRecordError(f"{INTEGRATION} = {lines[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseRecordError(f"{INTEGRATION} = {lines[0]} is not a positive number")
    return value * 1e-9


def read_spectrum(path):
    """Frequency, output and input density (squared) from the deck's wrdata file."""
    try:
        with open(path) as data:
            header = data.readline().split()
            rows = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseRecordError(f"cannot read spectrum {path}: {error}") from None
    if header != SPECTRUM_COLUMNS:
        raise NoiseRecordError(f"{path}: columns {header}, expected {' '.join(SPECTRUM_COLUMNS)}")
    if rows.shape[1] != len(header) or rows.shape[0] < 2:
        raise NoiseRecordError(f"{path}: garbled spectrum")
    return rows[:, 0], rows[:, 1] ** 2, rows[:, 2] ** 2


def sigma_from_run(log_text, spectrum_path):
    """Sigma in mV from a comparator_noise run: its log and the spectrum it wrote."""
    window = parse_log(log_text)
    return sigma_mv(*read_spectrum(spectrum_path), window)


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("noise_sigma: give a run folder, or run as a bench post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        log_text = (folder / "run.log").read_text(errors="replace")
        sigma = sigma_from_run(log_text, folder / SPECTRUM_FILE)
    except (OSError, NoiseRecordError) as error:
        print(f"noise_sigma: {folder}: {error}", file=sys.stderr)
        return 1
    print(f"noise_mv = {sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
