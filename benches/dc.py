"""dc bench: weight run, then four DC inputs from reset through the converter with the sequencer."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# differential inputs in LSB, at odd eighths so that no residue lands on a threshold
INPUTS = {
    "zero_plus": 0.375,
    "msb_minus": -255.875,
    "msb_plus": 256.125,
    "full_plus": 460.625,
}
CONVERSIONS = 3
N_DELAY = 1
PROBES = ["v(xadc.topp)", "v(xadc.topn)"]


def convert(run, sequencer, name, input_lsb, lsb_v):
    folder = run.path(name)
    body = converter.conversion_body(run, sequencer, converter.inputs(run, input_lsb * lsb_v), N_DELAY,
                                     CONVERSIONS, PROBES)
    run.ngspice(run.deck("conversions", body, folder=folder))
    conversions, _ = converter.read_conversions(run, folder)
    if len(conversions) < CONVERSIONS:
        raise MeasureError(f"{name}: {len(conversions)} conversions logged, expected {CONVERSIONS}")
    conversions = conversions[:CONVERSIONS]

    time_s, waves = measure.read_columns(os.path.join(folder, "wave.txt"), PROBES)
    start = measure.first_edge(conversions)
    rows = []
    for index, conversion in enumerate(conversions):
        at = measure.cycle_time(start, index, 12.4) * 1e-9
        residue = float((measure.sample(time_s, waves["v(xadc.topp)"], at)
                         - measure.sample(time_s, waves["v(xadc.topn)"], at))[0]) / lsb_v
        rows.append({"input": name, "conversion": index, **conversion, "residue_lsb": residue,
                     "error_lsb": measure.dc_error(conversion["dout"], input_lsb),
                     "count_error": measure.count_error(conversion["ones"], residue)})
    return rows


def figures(run):
    full_scale_p, full_scale_n, lsb_v, sigma_mv, sequencer = converter.prepare(run)

    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        jobs = [pool.submit(convert, run, sequencer, name, value, lsb_v) for name, value in INPUTS.items()]
        rows = [row for job in jobs for row in job.result()]

    with open(run.path("dc_conversions.txt"), "w") as table_file:
        table_file.write("input conversion dout ones est residue_lsb error_lsb count_error\n")
        for row in rows:
            table_file.write(f"{row['input']} {row['conversion']} {row['dout']} {row['ones']} {row['est']} "
                             f"{row['residue_lsb']:+.4f} {row['error_lsb']:+.4f} {int(row['count_error'])}\n")

    return {
        "max_error_lsb": measure.worst([row["error_lsb"] for row in rows]),
        "count_errors": sum(row["count_error"] for row in rows),
        "full_scale_mv": (full_scale_p + full_scale_n) / 2 * 1e3,
        "gain_error_pct": ((full_scale_p + full_scale_n) / 2 / run.vref - 1) * 100,
        "sigma_mv": sigma_mv,
        "cpu_s": sum(run.cpu_s.values()),
        "conversion_cpu_s": max(seconds for deck, seconds in run.cpu_s.items() if deck.endswith("conversions.sp"))
                            / CONVERSIONS,
    }


if __name__ == "__main__":
    converter.main("dc", figures)
