"""loop bench: the converter with a seeded noise source at the comparator input, N = 6, a sine near fs/6."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

WARM_UP = 1
# 7 conversions: 710 s of CPU at tt alone on a core, inside the 15 minutes allowed on one thread,
# and 1095 s with every core busy
CONVERSIONS = 6
N_DELAY = 6
SAMPLE_RATE_HZ = 2e6
SIGNAL_HZ = 331e3
AMPLITUDE_DBFS = -1.0
PROBES = ["v(xadc.topp)", "v(xadc.topn)", "i(vdd)", "i(vrefp_source)"]

_COMPARATOR = re.compile(r"^(x\w*\s+)topp(\s+topn\s+cmp_clk\s+cmp_outp\s+cmp_outn\s+vdd\s+vss\s+comparator\s*)$",
                         re.M)


def noisy_core(core_text, sigma_v, period_s, delay_s):
    """adc_core with a seeded Gaussian source in series with the comparator's positive input. It
    steps once a clock period, just after the rising edge, so each firing sees a fresh draw. The
    source stands for the comparator's own noise and lives only in this bench's copy."""
    found = _COMPARATOR.findall(core_text)
    if len(found) != 1:
        raise MeasureError(f"expected one comparator instance on topp and topn in adc_core, found {len(found)}")
    source = (f"vcomparator_noise topp_noisy topp dc 0 trrandom(2 {period_s:.6g} {delay_s:.6g} {sigma_v:.6g} 0)\n")
    return _COMPARATOR.sub(lambda match: f"{source}{match[1]}topp_noisy{match[2]}", core_text)


def figures(run):
    prepared = converter.prepare(run)
    lsb_v, sigma_mv = prepared.lsb_v, prepared.sigma_mv
    full_scale_v = (prepared.full_scale_p + prepared.full_scale_n) / 2

    period = measure.CLOCK_PERIOD_NS * 1e-9
    with open(os.path.join(converter.ROOT, "circuits", "adc_core.sp")) as source:
        core = noisy_core(source.read(), sigma_mv * 1e-3, period, converter.CLOCK_DELAY_S + 1e-9)
    core_path = run.path("adc_core_noisy.sp")
    with open(core_path, "w") as output:
        output.write(core)

    amplitude = 10 ** (AMPLITUDE_DBFS / 20) * full_scale_v / 2
    sine = f"sin({{common}} {{sign}}{amplitude:.6g} {SIGNAL_HZ:.6g})"
    body = converter.conversion_body(run, prepared.sequencer, converter.inputs(run, sine), N_DELAY,
                                     WARM_UP + CONVERSIONS, PROBES)
    run.ngspice(run.deck("loop", body, core=core_path), minutes=55)

    conversions, injections = converter.read_conversions(run, run.folder)
    if len(conversions) < WARM_UP + CONVERSIONS:
        raise MeasureError(f"{len(conversions)} conversions logged, expected {WARM_UP + CONVERSIONS}")
    conversions = conversions[:WARM_UP + CONVERSIONS]
    time_s, waves = measure.read_columns(run.path("wave.txt"), PROBES)
    start = measure.first_edge(conversions)
    codes = measure.injections_by_conversion(injections, start)
    if any(index not in codes for index in range(WARM_UP + CONVERSIONS)):
        raise MeasureError(f"injections logged for conversions {sorted(codes)}, expected 0 to {WARM_UP + CONVERSIONS - 1}")

    def differential(at_ns):
        at = at_ns * 1e-9
        return float((measure.sample(time_s, waves["v(xadc.topp)"], at)
                      - measure.sample(time_s, waves["v(xadc.topn)"], at))[0]) / lsb_v

    estimate_errors, injection_errors = [], []
    with open(run.path("loop_conversions.txt"), "w") as table_file:
        table_file.write("conversion dout ones est residue_lsb estimate_error_lsb injected_code injected_lsb\n")
        for index in range(WARM_UP, WARM_UP + CONVERSIONS):
            conversion, code = conversions[index], codes[index]
            residue = differential(measure.cycle_time(start, index, 12.4))
            estimate_error = conversion["est"] / 4 - measure.centre_error(conversion["dout"], residue)
            injected = differential(measure.cycle_time(start, index, 2.45)) - differential(
                measure.cycle_time(start, index, 1.9))
            estimate_errors.append(estimate_error)
            injection_errors.append(injected - code / 4)
            table_file.write(f"{index} {conversion['dout']} {conversion['ones']} {conversion['est']} {residue:+.4f} "
                             f"{estimate_error:+.4f} {code} {injected:+.4f}\n")

    window = (measure.cycle_time(start, WARM_UP, 0) * 1e-9, measure.cycle_time(start, WARM_UP + CONVERSIONS, 0) * 1e-9)
    supply = -(waves["i(vdd)"] + waves["i(vrefp_source)"])
    return {
        "estimate_error_lsb": measure.rms(estimate_errors),
        "injection_error_lsb": measure.worst(injection_errors),
        "injection_mismatches": measure.injection_mismatches(conversions, injections, N_DELAY),
        "nonzero_injections": sum(code != 0 for code in codes.values()),
        "supply_ua": measure.mean_current(time_s, supply, *window) * 1e6,
        "sigma_mv": sigma_mv,
        "lsb_mv": lsb_v * 1e3,
        "cpu_s": sum(run.cpu_s.values()),
    }


if __name__ == "__main__":
    converter.main("loop", figures)
