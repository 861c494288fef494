"""dc bench: weight run, then four DC inputs from reset through the converter with the sequencer."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter  # noqa: E402
import measure  # noqa: E402
import model_runner  # noqa: E402
from measure import MeasureError  # noqa: E402

# Differential inputs in LSB, at odd eighths so that no residue lands on a threshold. Two land in
# odd codes at 3/8 of their bin and two in even codes at 5/8, so the firings must count all ones on
# the first pair and none on the second. With any end entry of the table an injection moves an odd
# code's input by -1 to +2 quarters and an even one's by -2 to +1, which keeps every input in its bin.
# The odd pair is negative and the even pair positive: the residue error on the top plates has the
# input's opposite sign (0.12 LSB at slow near full scale), so this way it widens the margin to the
# threshold instead of eating it.
INPUTS = {
    "zero_minus": -0.625,
    "msb_minus": -254.625,
    "msb_plus": 256.625,
    "full_plus": 460.625,
}
CONVERSIONS = 3
# the model follows the transistors until a count decides an injection differently
AGREEMENT_CONVERSIONS = 2
N_DELAY = 1
PROBES = ["v(xadc.topp)", "v(xadc.topn)"]


def convert(run, sequencer, name, input_lsb, lsb_v, trip_lsb):
    folder = run.path(name)
    body = converter.conversion_body(run, sequencer, converter.inputs(run, input_lsb * lsb_v), N_DELAY,
                                     CONVERSIONS, PROBES)
    run.ngspice(run.deck("conversions", body, folder=folder))
    conversions, injections = converter.read_conversions(run, folder)
    if len(conversions) < CONVERSIONS:
        raise MeasureError(f"{name}: {len(conversions)} conversions logged, expected {CONVERSIONS}")
    conversions = conversions[:CONVERSIONS]

    time_s, waves = measure.read_columns(os.path.join(folder, "wave.txt"), PROBES)
    start = measure.first_edge(conversions)
    codes = measure.injections_by_conversion(injections, start)
    rows = []
    for index, conversion in enumerate(conversions):
        if index not in codes:
            raise MeasureError(f"{name}: no injection logged in conversion {index}")
        at = measure.cycle_time(start, index, 12.4) * 1e-9
        residue = float((measure.sample(time_s, waves["v(xadc.topp)"], at)
                         - measure.sample(time_s, waves["v(xadc.topn)"], at))[0]) / lsb_v
        ideal = measure.ideal_residue(conversion["dout"], input_lsb + codes[index] / 4)
        rows.append({"input": name, "conversion": index, **conversion, "injected": codes[index],
                     "residue_lsb": residue, "residue_error_lsb": residue - ideal,
                     "error_lsb": measure.dc_error(conversion["dout"], input_lsb),
                     "count_error": measure.count_error(conversion["ones"], residue, trip_lsb)})
    return rows


def model_codes(run, prepared, trips_v, lsb_v):
    """The model with noise off on the same inputs, from this run's weights, trip points and table."""
    parameters = model_runner.Parameters(prepared.steps["p"], prepared.steps["n"], converter.common_modes(run.vref),
                                         trips_v, prepared.sigma_mv * 1e-3, 0.0, lsb_v,
                                         measure.table_entries(prepared.table), N_DELAY, noise=False)
    inputs = []
    for value in INPUTS.values():
        inputs += ["reset"] + [value * lsb_v] * CONVERSIONS
    rows = model_runner.run(model_runner.compile_model(run.folder), parameters, inputs, run.path("model"), "dc")
    return {name: [row["dout"] for row in rows[index * CONVERSIONS:(index + 1) * CONVERSIONS]]
            for index, name in enumerate(INPUTS)}


def committed_table_differences(run_table):
    """Entries of the committed typical table that differ from the table this run built."""
    with open(os.path.join(converter.ROOT, "rtl", "residue_table.svh")) as header:
        committed = measure.committed_table(header.read())
    return measure.table_differences(committed, measure.table_entries(run_table))


def figures(run):
    prepared = converter.prepare(run)
    lsb_v = prepared.lsb_v
    with ThreadPoolExecutor(max_workers=3) as pool:
        trips_v = list(pool.map(lambda pair: converter.trip_point_v(run, pair[1], f"comparator_trip_{pair[0]}"),
                                zip(("start", "highest", "final"), converter.common_modes(run.vref))))
    trip_v = trips_v[2]
    model = model_codes(run, prepared, trips_v, lsb_v)

    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        jobs = [pool.submit(convert, run, prepared.sequencer, name, value, lsb_v, trip_v / lsb_v)
                for name, value in INPUTS.items()]
        rows = [row for job in jobs for row in job.result()]

    with open(run.path("dc_conversions.txt"), "w") as table_file:
        table_file.write("input conversion dout model_dout ones est injected residue_lsb residue_error_lsb error_lsb "
                         "count_error\n")
        for row in rows:
            table_file.write(f"{row['input']} {row['conversion']} {row['dout']} {model[row['input']][row['conversion']]} "
                             f"{row['ones']} {row['est']} "
                             f"{row['injected']} {row['residue_lsb']:+.4f} {row['residue_error_lsb']:+.4f} "
                             f"{row['error_lsb']:+.4f} {int(row['count_error'])}\n")

    return {
        "max_error_lsb": measure.worst([row["error_lsb"] for row in rows]),
        "count_errors": sum(row["count_error"] for row in rows),
        "model_diff_lsb": max(abs(row["dout"] - model[row["input"]][row["conversion"]]) for row in rows
                              if row["conversion"] < AGREEMENT_CONVERSIONS),
        "odd_codes": sum(row["dout"] % 2 for row in rows),
        "nonzero_injections": sum(row["injected"] != 0 for row in rows),
        "ideal_dac_residue_error_lsb": measure.worst([row["residue_error_lsb"] for row in rows]),
        "trip_mv": trip_v * 1e3,
        "trip_shift_highest_mv": (trips_v[1] - trips_v[0]) * 1e3,
        "table_differences": committed_table_differences(prepared.table),
        "full_scale_mv": (prepared.full_scale_p + prepared.full_scale_n) / 2 * 1e3,
        "gain_error_pct": ((prepared.full_scale_p + prepared.full_scale_n) / 2 / run.vref - 1) * 100,
        "sigma_mv": prepared.sigma_mv,
        "cpu_s": sum(run.cpu_s.values()),
        "conversion_cpu_s": max(seconds for deck, seconds in run.cpu_s.items() if deck.endswith("conversions.sp"))
                            / CONVERSIONS,
    }


if __name__ == "__main__":
    converter.main("dc", figures)
