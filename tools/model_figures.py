#!/usr/bin/env python3
"""Datasheet figures of the real-number model at tt, from the parameter files of one model bench run."""

import argparse
import csv
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_runner  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

SAMPLE_RATE_HZ = 2e6
BAND_HZ = 79e3
CENTRE_HZ = SAMPLE_RATE_HZ / 6
LOW_TONE_HZ = 20e3
SAMPLES = 16384
LONG_SAMPLES = 65536
WARM_UP = 64
AMPLITUDE_DBFS = -1.0
LEVELS_DBFS = (-60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -10, -6, -3, -2, -1, 0)
SPECTRUM_BLOCK = 64
RAMP_POINTS_PER_LSB = 128
RAMP_MARGIN_LSB = 16
SUPPLY_V = 1.2
SEEDS = range(1, 11)
TABLES = ("corner", "typical")
FIRINGS = measure.FIRINGS
HALF_SCALE = measure.HALF_SCALE
CODES = 2 * HALF_SCALE

BENCH_FIGURES = ("sndr_db", "sndr_gain_db", "sfdr_db", "worst_seed", "sigma_mv", "sigma_ktc_uv", "lsb_mv",
                 "trip_spread_mv")


# parameter files and the bench's run folder

def bench_folder(out):
    """The model bench's run folder at tt under a signoff --out folder."""
    folder = os.path.join(out, "spec", "model", "tt")
    if not os.path.isdir(os.path.join(folder, "model")):
        raise MeasureError(f"no model bench run in {folder}")
    return folder


def read_seed_table(path):
    """SNDR of every seed from the bench's model_seeds.txt: {seed: {"corner", "typical", "off"}}."""
    columns = ["seed", "sndr_corner_db", "sndr_typical_db", "sndr_off_db", "sfdr_corner_db", "sfdr_typical_db"]
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError:
        raise MeasureError(f"cannot read the seed table {path}") from None
    if not lines or lines[0] != columns:
        raise MeasureError(f"{path}: expected the columns {' '.join(columns)}")
    seeds = {}
    for words in lines[1:]:
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {' '.join(words)!r}") from None
        if len(numbers) != len(columns) or int(numbers[0]) in seeds or not all(map(math.isfinite, numbers)):
            raise MeasureError(f"{path}: garbled or repeated line {' '.join(words)!r}")
        seeds[int(numbers[0])] = {"corner": numbers[1], "typical": numbers[2], "off": numbers[3]}
    if sorted(seeds) != list(SEEDS):
        raise MeasureError(f"{path}: seeds {sorted(seeds)}, expected {SEEDS.start} to {SEEDS.stop - 1}")
    return seeds


def worst_seed(seeds):
    """Seed and table of the lowest SNDR with injection, as the bench picks them."""
    return min(((seed, table) for seed in seeds for table in TABLES), key=lambda pair: seeds[pair[0]][pair[1]])


def largest(values):
    """Key of the largest value."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=lambda key: values[key])


def bench_printout(folder):
    try:
        with open(os.path.join(folder, "command.log")) as log:
            text = log.read()
    except OSError:
        raise MeasureError(f"no command.log in {folder}") from None
    return measure.read_figures(text, BENCH_FIGURES)


_CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?$")


def cell_sources(folder):
    """{cell: "extracted" or "schematic"} from the cells file that signoff wrote for the bench."""
    try:
        with open(os.path.join(folder, "cells.spice")) as cells:
            lines = cells.read().splitlines()
    except OSError:
        raise MeasureError(f"no cells.spice in {folder}") from None
    sources = {}
    for line in lines[1:]:
        if match := _CELL.match(line):
            sources[match[1]] = "extracted" if match[2] else "schematic"
    if sorted(sources) != ["cdac", "comparator", "dac_drivers", "sampler"]:
        raise MeasureError(f"{folder}/cells.spice names the cells {sorted(sources)}")
    return sources


def same_converter(first, second):
    """Two parameter files of one seed must differ in their table and N only."""
    keep = ("step_p", "step_n", "common", "trip", "sigma", "sigma_ktc", "lsb", "seed")
    return all(getattr(first, name) == getattr(second, name) for name in keep)


def seed_parameters(folder, seed, name):
    parameters = model_runner.read_parameters(os.path.join(folder, "model", f"seed{seed}_{name}.params"))
    if parameters.seed != seed:
        raise MeasureError(f"seed{seed}_{name}.params holds seed {parameters.seed}")
    return parameters


# records and spectra

def coherent_cycles(samples, frequency_hz):
    """Odd whole number of cycles nearest a frequency, so that every sample has its own phase."""
    cycles = 2 * round((samples * frequency_hz / SAMPLE_RATE_HZ - 1) / 2) + 1
    if not 0 < cycles < samples // 2:
        raise MeasureError(f"{frequency_hz} Hz has no coherent tone in {samples} samples")
    return cycles


def tone(level_dbfs, full_scale_v, cycles, samples):
    """A coherent sine with its warm-up ahead, which continues the same phase."""
    record = model_runner.sine(full_scale_v * 10 ** (level_dbfs / 20), cycles, samples)
    return record[-WARM_UP:] + record


def centre_band(samples):
    return spectrum.band_bins(samples, CENTRE_HZ, BAND_HZ, SAMPLE_RATE_HZ)


def low_band(samples):
    return spectrum.low_band_bins(samples, BAND_HZ, SAMPLE_RATE_HZ)


def nyquist_band(samples):
    return 1, samples // 2 - 1


def spectrum_dbfs(codes):
    """Amplitude of every bin against a full-scale sine, DC removed, no window."""
    codes = np.asarray(codes, dtype=float)
    magnitude = np.abs(np.fft.rfft(codes - codes.mean())) / (codes.size / 2) / HALF_SCALE
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def level_sweep(convert, levels_dbfs, full_scale_v, cycles, samples, band, mapper=map):
    """SNDR in a band at each input level. convert takes the level and a list of inputs (the warm-up
    first) and returns a code for every input."""
    def point(level):
        inputs = tone(level, full_scale_v, cycles, samples)
        codes = convert(level, inputs)
        if len(codes) != len(inputs):
            raise MeasureError(f"{len(codes)} codes for {len(inputs)} inputs")
        return spectrum.sndr_db(codes[WARM_UP:], cycles, band)
    return list(mapper(point, levels_dbfs))


# linearity

def ramp(full_scale_v, lsb_v):
    """A slow linear ramp beyond both ends of the range, RAMP_POINTS_PER_LSB inputs a nominal LSB."""
    reach = full_scale_v + RAMP_MARGIN_LSB * lsb_v
    points = 2 * (HALF_SCALE + RAMP_MARGIN_LSB) * RAMP_POINTS_PER_LSB + 1
    return list(np.linspace(-reach, reach, points))


def ramp_histogram(codes):
    """Hits of every code along a rising ramp. The ramp must start in code 0 and end in the top code."""
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError("ramp codes missing or out of range")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not over the whole range")
    return np.bincount(codes, minlength=CODES)


def falling_steps(codes):
    """Places where the code falls along a rising ramp; a monotonic converter has none."""
    return int(np.sum(np.diff(np.asarray(codes)) < 0))


def linearity(histogram):
    """DNL of codes 1 to 1022 and end-point INL at the transitions into codes 1 to 1023, in LSB, from
    a ramp histogram. The end codes hold the overrange and are left out."""
    histogram = np.asarray(histogram, dtype=float)
    if histogram.shape != (CODES,) or np.any(histogram < 0) or histogram[0] == 0 or histogram[-1] == 0:
        raise MeasureError("the histogram must hold every code with both end codes hit")
    inner = histogram[1:-1]
    width = inner.mean()
    if width == 0:
        raise MeasureError("no inner code was hit")
    dnl = inner / width - 1
    edges = np.concatenate(([0.0], np.cumsum(inner)))
    inl = edges / width - np.arange(edges.size)
    return {"dnl": dnl, "inl": inl, "missing": int(np.sum(inner == 0)),
            "dnl_max": float(np.max(np.abs(dnl))), "inl_max": float(np.max(np.abs(inl)))}


# comparator counts

def phi(values):
    return 0.5 * (1 + np.vectorize(math.erf)(np.asarray(values, dtype=float) / math.sqrt(2)))


def count_expectation(residues_lsb, sigma_lsb, firings=FIRINGS):
    """Expected number of conversions with each count of ones: every firing is one with probability
    Phi(r / sigma), so each conversion adds its binomial."""
    residues = np.asarray(residues_lsb, dtype=float)
    if residues.size == 0 or not np.all(np.isfinite(residues)):
        raise MeasureError("no residues")
    if not (math.isfinite(sigma_lsb) and sigma_lsb > 0):
        raise MeasureError(f"sigma {sigma_lsb} LSB: the counts need a noisy comparator")
    one = phi(residues / sigma_lsb)[:, None]
    counts = np.arange(firings + 1)
    ways = np.array([math.comb(firings, count) for count in counts], dtype=float)
    return (ways * one ** counts * (1 - one) ** (firings - counts)).sum(axis=0)


def count_histogram(ones, firings=FIRINGS):
    ones = np.asarray(ones)
    if ones.size == 0 or ones.min() < 0 or ones.max() > firings:
        raise MeasureError("counts of ones missing or out of range")
    return np.bincount(ones, minlength=firings + 1)


def chi_square(observed, expected, least=5.0):
    """Chi-square per degree of freedom over the counts expected at least `least` times."""
    observed, expected = np.asarray(observed, dtype=float), np.asarray(expected, dtype=float)
    kept = expected >= least
    if kept.sum() < 2:
        raise MeasureError("too few populated counts for a chi-square")
    return float(np.sum((observed[kept] - expected[kept]) ** 2 / expected[kept]) / (kept.sum() - 1))


# power

def power_w(current_ua, supply_v=SUPPLY_V):
    if not (math.isfinite(current_ua) and current_ua > 0):
        raise MeasureError(f"supply current {current_ua} uA")
    return current_ua * 1e-6 * supply_v


def schreier_fom_db(sndr_db, bandwidth_hz, power):
    """Schreier's figure of merit, SNDR + 10 log10(BW / P)."""
    if not (bandwidth_hz > 0 and power > 0 and math.isfinite(sndr_db)):
        raise MeasureError("the figure of merit needs a band, a power and an SNDR")
    return sndr_db + 10 * math.log10(bandwidth_hz / power)


# model runs

class Model:
    """The model compiled once in a work folder, run on parameter sets under names of their own."""

    def __init__(self, folder):
        self.folder = folder
        self.vvp = model_runner.compile_model(folder)

    def rows(self, parameters, inputs, name):
        return model_runner.run(self.vvp, parameters, inputs, self.folder, name)

    def codes(self, parameters, inputs, name):
        return [row["dout"] for row in self.rows(parameters, inputs, name)]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header)
        writer.writerows(rows)


def read_csv(path, header):
    """Columns of a CSV written here, as floats; another header or a garbled line fails."""
    try:
        with open(path, newline="") as source:
            lines = list(csv.reader(source))
    except OSError:
        raise MeasureError(f"cannot read {path}") from None
    if not lines or lines[0] != list(header) or len(lines) < 2:
        raise MeasureError(f"{path}: expected the columns {', '.join(header)} and data")
    try:
        data = np.array([[float(item) for item in line] for line in lines[1:]], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: unreadable value") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: garbled line")
    return {name: data[:, index] for index, name in enumerate(header)}


def bench_inputs(folder):
    """The bench's figures, its worst seed and the parameter files used here: the worst seed's and
    seed 1's with injection, and every seed's without."""
    bench = bench_printout(folder)
    seeds = read_seed_table(os.path.join(folder, "model_seeds.txt"))
    worst, worst_table = worst_seed(seeds)
    if worst != int(bench["worst_seed"]):
        raise MeasureError(f"the seed table's worst seed is {worst}, the bench printed {bench['worst_seed']:g}")
    on = {seed: seed_parameters(folder, seed, worst_table if seed == worst else "corner")
          for seed in dict.fromkeys([worst, 1])}
    off = {seed: seed_parameters(folder, seed, "off") for seed in SEEDS}
    for seed, parameters in on.items():
        if parameters.n_delay != 6 or off[seed].n_delay != 0 or not same_converter(parameters, off[seed]):
            raise MeasureError(f"the parameter files of seed {seed} do not describe one converter at N = 6 and 0")
        if not parameters.noise:
            raise MeasureError(f"the bench ran seed {seed} with its noise off")
    if any(parameters.lsb != on[worst].lsb for parameters in off.values()):
        raise MeasureError("the seeds' parameter files give different LSBs")
    return {"bench": bench, "seeds": seeds, "worst_seed": worst, "worst_table": worst_table,
            "cells": cell_sources(folder)}, on, off


def mode_runs(model, pool, on, off, full_scale_v, work, worst):
    """Long records at -1 dBFS: N = 6 with and without injection, and the low band at N = 1 and 0."""
    centre_cycles = coherent_cycles(LONG_SAMPLES, CENTRE_HZ)
    low_cycles = coherent_cycles(SAMPLES, LOW_TONE_HZ)
    runs = {}
    for seed in on:
        runs[(seed, "on")] = (on[seed], tone(AMPLITUDE_DBFS, full_scale_v, centre_cycles, LONG_SAMPLES))
        runs[(seed, "off")] = (off[seed], tone(AMPLITUDE_DBFS, full_scale_v, centre_cycles, LONG_SAMPLES))
        runs[(seed, "low_on")] = (on[seed].but(n_delay=1), tone(AMPLITUDE_DBFS, full_scale_v, low_cycles, SAMPLES))
        runs[(seed, "low_off")] = (off[seed], tone(AMPLITUDE_DBFS, full_scale_v, low_cycles, SAMPLES))
    done = dict(zip(runs, pool.map(lambda key: model.rows(*runs[key], f"seed{key[0]}_{key[1]}")[WARM_UP:], runs)))

    def codes(seed, kind):
        return [row["dout"] for row in done[(seed, kind)]]

    centre, low = centre_band(LONG_SAMPLES), low_band(SAMPLES)
    modes = {seed: {"n6_on": spectrum.sndr_db(codes(seed, "on"), centre_cycles, centre),
                    "n6_off": spectrum.sndr_db(codes(seed, "off"), centre_cycles, centre),
                    "n6_sfdr": spectrum.sfdr_db(codes(seed, "on"), centre_cycles, centre),
                    "n0_nyquist": spectrum.sndr_db(codes(seed, "off"), centre_cycles, nyquist_band(LONG_SAMPLES)),
                    "n1_low": spectrum.sndr_db(codes(seed, "low_on"), low_cycles, low),
                    "n0_low": spectrum.sndr_db(codes(seed, "low_off"), low_cycles, low)}
             for seed in on}

    frequencies = np.fft.rfftfreq(LONG_SAMPLES, 1 / SAMPLE_RATE_HZ)
    write_csv(os.path.join(work, "spectrum_n6.csv"), ["frequency_hz", "with_injection_dbfs", "without_injection_dbfs"],
              zip(frequencies, spectrum_dbfs(codes(worst, "on")), spectrum_dbfs(codes(worst, "off"))))

    # comparator counts of the worst seed's record with injection
    rows = done[(worst, "on")]
    observed = count_histogram([row["ones"] for row in rows])
    expected = count_expectation([row["residue_lsb"] for row in rows], on[worst].sigma / on[worst].lsb)
    write_csv(os.path.join(work, "ones_histogram.csv"), ["ones", "observed", "expected"],
              zip(range(FIRINGS + 1), observed, expected))
    return {"modes": modes, "centre_cycles": centre_cycles, "low_cycles": low_cycles, "low_band": low,
            "counts": {"observed": observed, "expected": expected, "chi_square": chi_square(observed, expected),
                       "conversions": len(rows)}}


def sweep_runs(model, pool, on, off, full_scale_v, work, worst):
    """SNDR against level at N = 6 and 0 on the worst seed, with the conversions that hit an end code."""
    cycles = coherent_cycles(SAMPLES, CENTRE_HZ)
    sweeps, ends = {}, {}
    for kind, parameters in (("on", on[worst]), ("off", off[worst])):
        def convert(level, inputs, parameters=parameters, kind=kind):
            codes = model.codes(parameters, inputs, f"level_{kind}_{level:+g}")
            ends[(kind, level)] = sum(code in (0, CODES - 1) for code in codes[WARM_UP:])
            return codes
        sweeps[kind] = level_sweep(convert, LEVELS_DBFS, full_scale_v, cycles, SAMPLES, centre_band(SAMPLES),
                                   mapper=pool.map)
    write_csv(os.path.join(work, "level_sweep.csv"), ["level_dbfs", "with_injection_db", "without_injection_db"],
              zip(LEVELS_DBFS, sweeps["on"], sweeps["off"]))
    return {"sweep": sweeps, "sweep_ends": ends, "sweep_cycles": cycles}


def linearity_runs(model, pool, off, full_scale_v, work):
    """Ramp runs of every seed with noise off and N = 0: as the seed's comparator leaves the converter,
    and with its trip point held at the start value, so that the DAC alone shows."""
    lsb_v = full_scale_v / HALF_SCALE
    inputs = ramp(full_scale_v, lsb_v)
    variants = {"converter": lambda parameters: parameters,
                "dac": lambda parameters: parameters.but(trip=(parameters.trip[0],) * 3)}

    def run(job):
        seed, variant = job
        codes = model.codes(variants[variant](off[seed].but(noise=False)), inputs, f"ramp_{variant}_seed{seed}")
        return {**linearity(ramp_histogram(codes)), "falling": falling_steps(codes)}
    jobs = [(seed, variant) for seed in SEEDS for variant in variants]
    lines = dict(zip(jobs, pool.map(run, jobs)))

    worst_inl = {variant: largest({seed: lines[(seed, variant)]["inl_max"] for seed in SEEDS}) for variant in variants}
    worst_dnl = {variant: largest({seed: lines[(seed, variant)]["dnl_max"] for seed in SEEDS}) for variant in variants}
    write_csv(os.path.join(work, "linearity_seeds.csv"),
              ["seed", "variant", "dnl_max_lsb", "inl_max_lsb", "missing_codes", "falling_steps"],
              ([seed, variant, lines[(seed, variant)]["dnl_max"], lines[(seed, variant)]["inl_max"],
                lines[(seed, variant)]["missing"], lines[(seed, variant)]["falling"]] for seed, variant in jobs))
    seed = worst_inl["converter"]
    write_csv(os.path.join(work, "linearity_worst.csv"), ["code", "dnl_lsb", "inl_lsb", "dnl_dac_lsb", "inl_dac_lsb"],
              ([code, *[lines[(seed, variant)][kind][code - 1] for variant in variants for kind in ("dnl", "inl")]]
               for code in range(1, CODES - 1)))
    return {"linearity": lines, "worst_inl_seed": worst_inl, "worst_dnl_seed": worst_dnl, "ramp_points": len(inputs),
            "trips": {seed: off[seed].trip for seed in SEEDS}}


def figures(folder, work, jobs):
    """Every model run, its CSV data in the work folder, and the figures for the results file."""
    # vvp runs in the model's folder, so every path it gets must be absolute
    folder, work = os.path.abspath(folder), os.path.abspath(work)
    results, on, off = bench_inputs(folder)
    worst = results["worst_seed"]
    full_scale_v = on[worst].lsb * HALF_SCALE
    results.update(lsb_mv=on[worst].lsb * 1e3, sigma_mv=on[worst].sigma * 1e3)
    os.makedirs(work, exist_ok=True)
    model = Model(os.path.join(work, "model"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results.update(mode_runs(model, pool, on, off, full_scale_v, work, worst))
        results.update(sweep_runs(model, pool, on, off, full_scale_v, work, worst))
        results.update(linearity_runs(model, pool, off, full_scale_v, work))
    return results


# plots

def plots(work, output, pyplot):
    os.makedirs(output, exist_ok=True)
    written = []

    data = read_csv(os.path.join(work, "spectrum_n6.csv"), ["frequency_hz", "with_injection_dbfs",
                                                            "without_injection_dbfs"])
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    kilohertz = data["frequency_hz"] / 1e3
    for name, colour, label in (("without_injection_dbfs", "tab:grey", "without injection (N = 0)"),
                                ("with_injection_dbfs", "tab:blue", "with injection, N = 6")):
        axis.plot(kilohertz, data[name], linewidth=0.3, color=colour, alpha=0.25)
        centres, mean = block_mean_db(kilohertz, data[name], SPECTRUM_BLOCK)
        axis.plot(centres, mean, linewidth=1.2, color=colour, label=f"{label}, mean of {SPECTRUM_BLOCK} bins")
    axis.axvspan((CENTRE_HZ - BAND_HZ / 2) / 1e3, (CENTRE_HZ + BAND_HZ / 2) / 1e3, color="tab:green", alpha=0.15,
                 label="79 kHz band")
    axis.set_xlim(0, SAMPLE_RATE_HZ / 2e3)
    axis.set_ylim(-150, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.legend(loc="lower right", fontsize=7)
    axis.grid(alpha=0.3)
    written.append(save(pyplot, figure, os.path.join(output, "model_spectrum_n6.png")))

    data = read_csv(os.path.join(work, "level_sweep.csv"), ["level_dbfs", "with_injection_db", "without_injection_db"])
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(data["level_dbfs"], data["with_injection_db"], marker="o", markersize=3, label="with injection, N = 6")
    axis.plot(data["level_dbfs"], data["without_injection_db"], marker="s", markersize=3, color="tab:grey",
              label="without injection (N = 0)")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in the band (dB)")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    written.append(save(pyplot, figure, os.path.join(output, "model_sndr_level.png")))

    data = read_csv(os.path.join(work, "ones_histogram.csv"), ["ones", "observed", "expected"])
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.bar(data["ones"], data["observed"], color="tab:blue", alpha=0.6, label="model")
    axis.plot(data["ones"], data["expected"], "k_", markersize=14, markeredgewidth=1.5,
              label="Gaussian model, binomial with Phi(r / sigma)")
    axis.set_xticks(range(0, FIRINGS + 1, 2))
    axis.set_xlabel("ones in 18 firings")
    axis.set_ylabel("conversions")
    axis.legend(loc="upper center", fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    written.append(save(pyplot, figure, os.path.join(output, "model_ones_histogram.png")))
    return written


def block_mean_db(frequencies, levels_db, block):
    """Mean power over blocks of bins, leaving out the tone (the largest bin), for a readable floor."""
    levels_db = np.asarray(levels_db, dtype=float)
    power = 10 ** (levels_db / 10)
    power[np.argmax(levels_db)] = np.nan
    count = (power.size - 1) // block
    blocks = power[1:1 + count * block].reshape(count, block)
    centres = np.asarray(frequencies, dtype=float)[1:1 + count * block].reshape(count, block).mean(axis=1)
    return centres, 10 * np.log10(np.nanmean(blocks, axis=1))


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


# results file

def git_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError("cannot read the commit")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "benches", "model", "tools", "circuits", "signoff",
                            "rtl"], cwd=ROOT).returncode != 0
    return done.stdout.strip() + (" with local changes" if dirty else "")


def sources_sentence(cells):
    """Which blocks the bench simulated extracted and which from their schematics."""
    def listed(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    extracted = sorted(cell for cell, source in cells.items() if source == "extracted")
    schematic = sorted(cell for cell, source in cells.items() if source == "schematic")
    sentences = []
    if extracted:
        sentences.append(f"The {listed(extracted)} {'was' if len(extracted) == 1 else 'were'} simulated extracted "
                         "from the drawn layout.")
    if schematic:
        sentences.append(f"The {listed(schematic)} {'was' if len(schematic) == 1 else 'were'} simulated from "
                         "the schematic.")
    return " ".join(sentences)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def document(results, command, commit, supply_ua, supply_source, bench_lines, wall_s, cpu_s):
    bench = results["bench"]
    worst = results["worst_seed"]
    modes = results["modes"]
    others = sorted(seed for seed in modes if seed != worst)
    power = power_w(supply_ua)
    def gain_at(level):
        index = LEVELS_DBFS.index(level)
        return results["sweep"]["on"][index] - results["sweep"]["off"][index]
    low_gains = [gain_at(level) for level in LEVELS_DBFS if level <= -10]
    peak_level, peak = max(zip(LEVELS_DBFS, results["sweep"]["on"]), key=lambda pair: pair[1])
    low_first, low_last = results["low_band"]
    lines = results["linearity"]
    worst_inl, worst_dnl = results["worst_inl_seed"]["converter"], results["worst_dnl_seed"]["converter"]
    dac_inl, dac_dnl = results["worst_inl_seed"]["dac"], results["worst_dnl_seed"]["dac"]
    counts = results["counts"]

    text = [
        "# Model figures at tt",
        "",
        f"Generated by `make model-figures` at commit {commit}; do not edit by hand. The command was "
        f"`{command}`, which first ran `signoff sim signoff/adc.toml model --corner tt --samples 0 -j 1` "
        f"and then the model on the parameter files that run wrote. It took {wall_s / 60:.1f} minutes of wall "
        f"time and {cpu_s / 60:.1f} minutes of CPU.",
        "",
        "Every figure here comes from the real-number model (model/adc_model.sv in Icarus), not from "
        "transistors. Its parameters come from the block runs of that one model bench run at tt (1.2 V, 27 C): "
        f"the weight run of adc_core, the comparator's .noise and its trip points over ten mismatch seeds. "
        f"{sources_sentence(results['cells'])} Each seed also draws its own DAC unit mismatch from the kit's cap_cmim "
        f"coefficient. The comparator noise is {results['sigma_mv']:.3f} mV rms and the LSB "
        f"{results['lsb_mv']:.4f} mV.",
        "",
        "## The bench's own figures",
        "",
        f"The model bench printed these rows (8192 samples at -1 dBFS, N = 6, worst of ten seeds). Its worst "
        f"seed is seed {worst} with the {results['worst_table']} table, and the figures below use that seed's "
        "parameter files unless a row says otherwise.",
        "",
        "```",
        *bench_lines,
        "```",
        "",
        "## SNDR and operating modes",
        "",
        f"Each record below is a coherent sine at -1 dBFS with {WARM_UP} conversions of warm-up ahead of it. "
        f"The band-pass records hold {LONG_SAMPLES} conversions of a tone of {results['centre_cycles']} cycles "
        f"({results['centre_cycles'] / LONG_SAMPLES * SAMPLE_RATE_HZ / 1e3:.2f} kHz), judged in the 79 kHz band "
        f"centred at fs/6. The low-pass mode (N = 1) is judged from bin 1 to 79 kHz ({SAMPLES} conversions, "
        f"bins {low_first} to {low_last}, the DC bin left out with the record's mean) on a tone of "
        f"{results['low_cycles']} cycles ({results['low_cycles'] / SAMPLES * SAMPLE_RATE_HZ / 1e3:.2f} kHz), "
        "whose second and third harmonics fall inside the band. The plain SAR mode (N = 0) is the band-pass "
        "record without injection, judged in the same band and over the whole Nyquist band (bin 1 to fs/2).",
        "",
        table(["Figure", *[f"seed {seed}" for seed in [worst, *others]]], [
            ["SNDR, N = 6, fs/6 band", *[f"{modes[seed]['n6_on']:.2f} dB" for seed in [worst, *others]]],
            ["SNDR, N = 0, fs/6 band", *[f"{modes[seed]['n6_off']:.2f} dB" for seed in [worst, *others]]],
            ["injection gain, fs/6 band", *[f"{modes[seed]['n6_on'] - modes[seed]['n6_off']:.2f} dB"
                                            for seed in [worst, *others]]],
            ["SFDR, N = 6, fs/6 band", *[f"{modes[seed]['n6_sfdr']:.2f} dB" for seed in [worst, *others]]],
            ["SNDR, N = 0, Nyquist band", *[f"{modes[seed]['n0_nyquist']:.2f} dB" for seed in [worst, *others]]],
            ["SNDR, N = 1, DC to 79 kHz", *[f"{modes[seed]['n1_low']:.2f} dB" for seed in [worst, *others]]],
            ["SNDR, N = 0, DC to 79 kHz", *[f"{modes[seed]['n0_low']:.2f} dB" for seed in [worst, *others]]],
        ]),
        "",
        "![Output spectrum at N = 6](plots/model_spectrum_n6.png)",
        "",
        f"The spectrum of seed {worst}'s band-pass records, each bin against a full-scale sine, without a "
        "window. The injection notches the noise around fs/6.",
        "",
        "## SNDR against input level",
        "",
        f"Seed {worst}, N = 6 and N = 0, {SAMPLES} conversions a level, a tone of {results['sweep_cycles']} cycles "
        f"({results['sweep_cycles'] / SAMPLES * SAMPLE_RATE_HZ / 1e3:.2f} kHz), the 79 kHz band at fs/6.",
        "",
        table(["Level (dBFS)", "SNDR with injection (dB)", "SNDR without (dB)", "Gain (dB)",
               "Conversions in code 0 or 1023, with / without"],
              [[f"{level:g}", f"{on:.2f}", f"{off:.2f}", f"{on - off:.2f}",
                f"{results['sweep_ends'][('on', level)]} / {results['sweep_ends'][('off', level)]}"]
               for level, on, off in zip(LEVELS_DBFS, results["sweep"]["on"], results["sweep"]["off"])]),
        "",
        f"From {LEVELS_DBFS[0]} to -10 dBFS the injection gains {min(low_gains):.2f} to {max(low_gains):.2f} dB, "
        f"and {gain_at(AMPLITUDE_DBFS):.2f} dB at {AMPLITUDE_DBFS:g} dBFS. "
        + ("Where conversions reach code 0 or 1023, the input overloads the converter."
           if any(results["sweep_ends"].values()) else "No level reaches code 0 or 1023."),
        "",
        f"The peak SNDR is {peak:.2f} dB at {peak_level:g} dBFS. The dynamic range, read as the SNDR at "
        f"{LEVELS_DBFS[0]} dBFS plus {-LEVELS_DBFS[0]} dB, is {results['sweep']['on'][0] - LEVELS_DBFS[0]:.1f} dB "
        f"with injection and {results['sweep']['off'][0] - LEVELS_DBFS[0]:.1f} dB without.",
        "",
        "![SNDR against level](plots/model_sndr_level.png)",
        "",
        "## Linearity",
        "",
        "INL and DNL come from a ramp histogram with the model's noise off (comparator and kT/C draws "
        f"zeroed) and N = 0, so only the DAC's unit mismatch and the trip points' shift over the common mode "
        f"remain. The ramp runs {RAMP_MARGIN_LSB} LSB beyond both ends of the range in {results['ramp_points']} "
        f"steps, {RAMP_POINTS_PER_LSB} a nominal LSB, so each code width is read to 1/{RAMP_POINTS_PER_LSB} LSB. "
        "DNL is each width of codes 1 to 1022 against their mean, less 1. INL is end-point, at the transitions "
        "into codes 1 to 1023. Every seed uses its own bench parameter file with injection off, and so its "
        "own trip points, which the model moves with the common mode from trial to trial.",
        "",
        table(["Seed", "Trip shift, highest less start (mV)", "DNL (LSB)", "INL (LSB)", "DNL, trip held (LSB)",
               "INL, trip held (LSB)", "Missing codes"],
              [[seed, f"{(results['trips'][seed][1] - results['trips'][seed][0]) * 1e3:+.2f}",
                *[f"{lines[(seed, variant)][kind]:.3f}" for variant in ("converter", "dac")
                  for kind in ("dnl_max", "inl_max")],
                lines[(seed, "converter")]["missing"]] for seed in SEEDS]),
        "",
        f"The worst INL is {lines[(worst_inl, 'converter')]['inl_max']:.3f} LSB (seed {worst_inl}) and the worst "
        f"DNL {lines[(worst_dnl, 'converter')]['dnl_max']:.3f} LSB (seed {worst_dnl}). With each seed's trip "
        f"point held at its start value, the DAC's unit mismatch alone gives at most "
        f"{lines[(dac_inl, 'dac')]['inl_max']:.3f} LSB of INL (seed {dac_inl}) and "
        f"{lines[(dac_dnl, 'dac')]['dnl_max']:.3f} LSB of DNL (seed {dac_dnl}). "
        + ("No seed misses a code" if not any(lines[job]["missing"] for job in lines) else "Some seeds miss codes")
        + (", and the code never falls along the ramp." if not any(lines[job]["falling"] for job in lines) else
           ", and the code falls along the ramp in some runs, so their widths are not a monotonic transfer's."),
        "",
        "## Power and figure of merit",
        "",
        f"The supply plus reference current is {supply_ua:g} uA with the logic excluded, so "
        f"P = {supply_ua:g} uA x {SUPPLY_V} V = {power * 1e6:.2f} uW. The current is an input to this run, "
        f"not a figure of it: {supply_source}. The figure of merit is Schreier's, "
        "FoM = SNDR + 10 log10(BW / P), with BW = 79 kHz.",
        "",
        table(["SNDR used", "SNDR (dB)", "FoM (dB)"], [
            [f"bench row, seed {worst}, 8192 samples, -1 dBFS", f"{bench['sndr_db']:.2f}",
             f"{schreier_fom_db(bench['sndr_db'], BAND_HZ, power):.1f}"],
            [f"seed {worst}, {LONG_SAMPLES} samples, -1 dBFS", f"{modes[worst]['n6_on']:.2f}",
             f"{schreier_fom_db(modes[worst]['n6_on'], BAND_HZ, power):.1f}"],
            [f"peak of the level sweep, seed {worst}, {peak_level:g} dBFS", f"{peak:.2f}",
             f"{schreier_fom_db(peak, BAND_HZ, power):.1f}"],
        ]),
        "",
        "## Comparator counts",
        "",
        f"The count of ones in the 18 firings over seed {worst}'s band-pass record with injection "
        f"({counts['conversions']} conversions), against what the Gaussian model of the comparator predicts "
        "from the residues that the same run logged: each firing is a one with probability Phi(r / sigma), "
        f"so each conversion adds a binomial. Over the counts expected at least five times, chi-square per "
        f"degree of freedom is {counts['chi_square']:.2f}.",
        "",
        table(["Ones", "Model", "Gaussian prediction"],
              [[ones, int(counts["observed"][ones]), f"{counts['expected'][ones]:.1f}"]
               for ones in range(FIRINGS + 1)]),
        "",
        "![Count histogram against the Gaussian model](plots/model_ones_histogram.png)",
        "",
        "The data behind every table and plot is written as CSV under build/model-figures/, and the plots "
        "are drawn from it by the same tool.",
        "",
    ]
    return "\n".join(text)


# command line

def run_bench(out, log_path):
    """The model bench once at tt. signoff exits 1 when a row is missed, which is a result to record, so
    the run counts as made when the bench wrote its figures and no other status came back."""
    command = ["signoff", "sim", "signoff/adc.toml", "model", "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise MeasureError(f"{' '.join(command)} exited {done.returncode}; see {log_path}")
    return done.stdout


def row_lines(printout):
    lines = [line for line in printout.splitlines() if line.startswith("row ")]
    if not lines:
        raise MeasureError("the model bench printed no row")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model-figures", help="folder of the bench run, model runs and CSV")
    parser.add_argument("--doc", default="doc/model_figures.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--supply-ua", type=float, help="supply plus reference current at tt")
    parser.add_argument("--supply-source", help="the run that measured the current")
    parser.add_argument("--jobs", type=int, default=3, help="model runs at a time")
    parser.add_argument("--plots-only", action="store_true", help="redraw the plots from the CSV of the last run")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = os.path.join(ROOT, arguments.out)
    if arguments.plots_only:
        plots(out, os.path.join(ROOT, arguments.plots), pyplot)
        return 0

    if arguments.supply_ua is None or not arguments.supply_source:
        parser.error("--supply-ua and --supply-source name the current for the figure of merit")
    started = time.monotonic()
    power_w(arguments.supply_ua)
    os.makedirs(out, exist_ok=True)
    printout = run_bench(os.path.join(arguments.out, "run"), os.path.join(out, "bench.txt"))
    results = figures(bench_folder(os.path.join(out, "run")), out, arguments.jobs)
    plots(out, os.path.join(ROOT, arguments.plots), pyplot)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    command = "python3 tools/model_figures.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    text = document(results, command, git_commit(), arguments.supply_ua, arguments.supply_source,
                    row_lines(printout), time.monotonic() - started, cpu_s)
    with open(os.path.join(ROOT, arguments.doc), "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"model_figures: {error}")
