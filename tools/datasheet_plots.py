#!/usr/bin/env python3
"""Datasheet plots from the typical runs of the dc and loop benches."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402


def read_table(path):
    with open(path) as table:
        names = table.readline().split()
        rows = [line.split() for line in table if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise measure.MeasureError(f"{path}: garbled table")
    return [dict(zip(names, row)) for row in rows]


def conversion_plot(pyplot, dc_folder, output):
    """Top-plate differential through the first conversion of the zero_minus input."""
    folder = os.path.join(dc_folder, "zero_minus")
    time_s, waves = measure.read_columns(os.path.join(folder, "wave.txt"), ["v(xadc.topp)", "v(xadc.topn)"])
    with open(os.path.join(folder, "sequencer.log")) as log:
        conversions, _, _ = measure.read_log(log.read())
    start = measure.first_edge(conversions) * 1e-9
    period = measure.CLOCK_PERIOD_NS * 1e-9
    inside = (time_s >= start) & (time_s <= start + measure.CYCLES * period)
    cycles = (time_s[inside] - start) / period
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycles, (waves["v(xadc.topp)"][inside] - waves["v(xadc.topn)"][inside]) * 1e3, linewidth=0.8)
    axis.set_xlabel("clock cycle of the conversion")
    axis.set_ylabel("top plates, differential (mV)")
    axis.set_yscale("symlog", linthresh=5)
    axis.axvspan(0, 1.5, alpha=0.15, label="track")
    axis.axvspan(12.5, 30, alpha=0.08, color="tab:green", label="18 residue firings")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def estimate_plot(pyplot, loop_folder, output):
    """Estimate against the residue read on the top plates, loop bench."""
    rows = read_table(os.path.join(loop_folder, "loop_conversions.txt"))
    residue = np.array([measure.centre_error(int(row["dout"]), float(row["residue_lsb"])) for row in rows])
    estimate = np.array([int(row["est"]) / 4 for row in rows])
    figure, axis = pyplot.subplots(figsize=(4.2, 3.6), dpi=100)
    line = np.linspace(-2, 2, 401)
    axis.plot(line, np.clip(line, -1, 1), color="grey", linewidth=0.8, label="ideal, clipped at 1 LSB")
    axis.scatter(residue, estimate, s=14, label="conversions")
    axis.legend(fontsize=8)
    axis.set_xlabel("residue from the bin centre (LSB)")
    axis.set_ylabel("estimate (LSB)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/adc/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(arguments.out, exist_ok=True)
    conversion_plot(pyplot, os.path.join(arguments.spec, "dc", "tt"), os.path.join(arguments.out, "conversion_tt.png"))
    estimate_plot(pyplot, os.path.join(arguments.spec, "loop", "tt"), os.path.join(arguments.out, "estimate_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
