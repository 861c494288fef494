"""model bench: block runs at the corner, then the real-number model over ten unit-mismatch seeds."""

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter  # noqa: E402
import measure  # noqa: E402
import model_runner  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

SEEDS = range(1, 11)
N_DELAY = 6
SAMPLE_RATE_HZ = 2e6
BAND_HZ = 79e3
SAMPLES = 8192
# 1365 cycles in 8192 samples: 333.25 kHz, odd, so every sample falls on its own phase
CYCLES = 1365
WARM_UP = 64
AMPLITUDE_DBFS = -1.0
WORKERS = 4
BOLTZMANN = 1.380649e-23

CAP_MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
_CMIM_SIGMA = re.compile(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(mm_ok")
_UNIT = re.compile(r"^x\S+\s+top([pn])\s+(b[pn]i?\d)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", re.M)
_MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)\s*$", re.M)
_SEED = re.compile(r"\bseed=\d+")


# block runs

def unit_mismatch_sigma(pdk_root):
    """Relative sigma of a cap_cmim of 1 um2, from the kit's mismatch model."""
    path = os.path.join(pdk_root, CAP_MISMATCH_LIB)
    try:
        with open(path) as library:
            text = library.read()
    except OSError:
        raise MeasureError(f"cannot read the kit's capacitor mismatch model {path}") from None
    body = re.search(r"^\.subckt cap_cmim\b.*?^\.ends", text, re.M | re.S | re.I)
    found = _CMIM_SIGMA.findall(body.group(0)) if body else []
    if len(found) != 1:
        raise MeasureError(f"expected one cap_cmim mismatch coefficient in {path}, found {len(found)}")
    return float(found[0])


def dac_units(netlist_text):
    """Units of each bottom-plate group of the cdac cell, side by side: {side: [(count, w_um, l_um)] in
    the weight run's group order}. Every group must hold units of one size."""
    body = re.search(r"^\.subckt cdac\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no cdac subcircuit in the netlist")
    groups = {}
    for side, group, width, length in _UNIT.findall(body.group(0)):
        groups.setdefault((side, group[2:]), []).append((float(width), float(length)))
    order = [f"{bit}" for bit in converter.BITS] + [f"i{unit}" for unit in converter.UNITS]
    units = {}
    for side in "pn":
        units[side] = []
        for name in order:
            sizes = groups.get((side, name))
            if not sizes or len(set(sizes)) != 1:
                raise MeasureError(f"cdac group b{side}{name} has no units or units of mixed size")
            units[side].append((len(sizes), *sizes[0]))
    return units


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text, count = _MISMATCH_SECTIONS.subn(lambda match: f"{match[1]}{match[2]}_mismatch", header_text)
    if count != 5:
        raise MeasureError(f"expected five kit libraries with mismatch sections in the header, found {count}")
    text, count = _SEED.subn(f"seed={seed}", text)
    if count != 1:
        raise MeasureError("expected one seed option in the header")
    return text


def trip_points(run, seed):
    """Trip points at the start, highest and final common modes of one mismatch seed, from the
    comparator_offset deck, in V."""
    folder = run.path(f"offset_{seed}")
    os.makedirs(folder, exist_ok=True)
    with open(run.header) as source:
        header = mismatch_header(source.read(), seed)
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w") as output:
        output.write(header)
    deck = run.deck("offset", converter.bench_deck_body("comparator_offset"), folder=folder, header=header_path)
    text = run.ngspice(deck, minutes=10)
    values = measure.read_figures(text, ["offset_mv", "shift_highest_mv", "shift_final_mv"])
    start = values["offset_mv"] * 1e-3
    return start, start + values["shift_highest_mv"] * 1e-3, start + values["shift_final_mv"] * 1e-3


def top_plate_capacitance(run):
    """Capacitance of each top plate of the array, from an ac run of the cdac with its bottom plates
    grounded, in F."""
    ports = "topp topn " + " ".join(["0"] * 26) + " 0"
    body = (f"xarray {ports} cdac\niprobe 0 topp dc 0 ac 1\nrbias topn 0 1e12\n"
            ".ac lin 1 1meg 1meg\n.control\nrun\nlet capacitance = 1/(2*pi*1e6*mag(v(topp)))\n"
            "echo \"top_plate_f = $&capacitance\"\n.endc\n")
    text = run.ngspice(run.deck("array_capacitance", body))
    return measure.read_figures(text, ["top_plate_f"])["top_plate_f"]


# model runs

def table_for(run, sigma_mv, lsb_mv, bound):
    return measure.table_entries(converter.residue_table(run, sigma_mv, lsb_mv, bound=bound, name=f"table_{bound}"))


def estimate_error_rms(rows):
    """rms of the estimate against the residue from the bin centre, every conversion included."""
    return measure.rms([row["est"] / 4 - measure.centre_error(row["dout"], row["residue_lsb"]) for row in rows])


def band_figures(rows):
    codes = np.array([row["dout"] for row in rows[WARM_UP:]], dtype=float)
    band = spectrum.band_bins(SAMPLES, SAMPLE_RATE_HZ / 6, BAND_HZ, SAMPLE_RATE_HZ)
    return spectrum.sndr_db(codes, CYCLES, band), spectrum.sfdr_db(codes, CYCLES, band)


def figures(run):
    # block runs
    full_scale_p, full_scale_n, steps = converter.weight_run(run)
    lsb_v = measure.lsb(full_scale_p, full_scale_n)
    sigma_mv = converter.noise_sigma_mv(run)
    capacitance = top_plate_capacitance(run)
    sigma_ktc = math.sqrt(BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15) / capacitance)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        trips = list(pool.map(lambda seed: trip_points(run, seed), SEEDS))

    # tables: this corner's, with the end counts bounded by the better in-loop error, and the chip's
    with open(run.netlist) as source:
        units = dac_units(source.read())
    cmim_sigma = unit_mismatch_sigma(os.environ["PDK_ROOT"])
    with open(os.path.join(converter.ROOT, "rtl", "residue_table.svh")) as header:
        typical_table = measure.committed_table(header.read())
    nominal = model_runner.Parameters(steps["p"], steps["n"], converter.common_modes(run.vref), trips[0],
                                      sigma_mv * 1e-3, sigma_ktc, lsb_v, typical_table, N_DELAY, seed=1)
    vvp = model_runner.compile_model(run.folder)
    full_scale = (full_scale_p + full_scale_n) / 2
    record = model_runner.sine(10 ** (AMPLITUDE_DBFS / 20) * full_scale, CYCLES, SAMPLES)
    inputs = record[-WARM_UP:] + record
    folder = run.path("model")

    bound_errors = {}
    for bound in ("half_count", "mean_residue"):
        table = table_for(run, sigma_mv, lsb_v * 1e3, bound)
        rows = model_runner.run(vvp, nominal.but(table=table), inputs, folder, f"bound_{bound}")
        bound_errors[bound] = (estimate_error_rms(rows[WARM_UP:]), table)
    chosen = min(bound_errors, key=lambda bound: bound_errors[bound][0])
    tables = {"corner": bound_errors[chosen][1], "typical": typical_table}

    # ten seeds, each a comparator's trip points and a drawn array
    def seed_runs(seed):
        generator = np.random.default_rng(seed)
        drawn = {side: model_runner.mismatched_steps(steps[side], [count for count, _, _ in units[side]],
                                                     [cmim_sigma / math.sqrt(width * length)
                                                      for _, width, length in units[side]], generator)
                 for side in "pn"}
        parameters = nominal.but(step_p=drawn["p"], step_n=drawn["n"], trip=trips[seed - 1], seed=seed)
        results = {}
        for name, table in tables.items():
            rows = model_runner.run(vvp, parameters.but(table=table), inputs, folder, f"seed{seed}_{name}")
            results[name] = band_figures(rows)
        rows = model_runner.run(vvp, parameters.but(n_delay=0), inputs, folder, f"seed{seed}_off")
        results["off"] = band_figures(rows)
        return seed, results

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(seed_runs, SEEDS))

    with open(run.path("model_seeds.txt"), "w") as table_file:
        table_file.write("seed sndr_corner_db sndr_typical_db sndr_off_db sfdr_corner_db sfdr_typical_db\n")
        for seed, result in results.items():
            table_file.write(f"{seed} {result['corner'][0]:.2f} {result['typical'][0]:.2f} {result['off'][0]:.2f} "
                             f"{result['corner'][1]:.2f} {result['typical'][1]:.2f}\n")

    worst_seed, worst_table = min(((seed, name) for seed in results for name in tables),
                                  key=lambda pair: results[pair[0]][pair[1]][0])
    worst = results[worst_seed]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "sndr_db": worst[worst_table][0],
        "sndr_gain_db": worst[worst_table][0] - worst["off"][0],
        "sfdr_db": min(result[name][1] for result in results.values() for name in tables),
        "worst_seed": worst_seed,
        "worst_table_typical": int(worst_table == "typical"),
        "sndr_corner_table_db": min(result["corner"][0] for result in results.values()),
        "sndr_typical_table_db": min(result["typical"][0] for result in results.values()),
        "sndr_without_injection_db": min(result["off"][0] for result in results.values()),
        "bound_half_count_lsb": bound_errors["half_count"][0],
        "bound_mean_residue_lsb": bound_errors["mean_residue"][0],
        "sigma_mv": sigma_mv,
        "sigma_ktc_uv": sigma_ktc * 1e6,
        "lsb_mv": lsb_v * 1e3,
        "trip_spread_mv": float(np.std([trip[0] for trip in trips]) * 1e3),
        # every child, ngspice and Icarus alike
        "cpu_s": children.ru_utime + children.ru_stime,
    }


if __name__ == "__main__":
    converter.main("model", figures)
