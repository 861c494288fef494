"""Decks and runs of the whole converter: the weight run, the comparator noise and trip-point runs, and
conversions with the sequencer in the loop through d_cosim."""

import os
import re
import subprocess
import sys
import threading

import measure
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BITS = range(9, 0, -1)
UNITS = range(4, 0, -1)
CONTROLS = ([f"ctlp{bit}" for bit in BITS] + [f"ctln{bit}" for bit in BITS]
            + [f"injp{unit}" for unit in UNITS] + [f"injn{unit}" for unit in UNITS])
SEQUENCER_OUTPUTS = ["sample", "cmp_clk"] + CONTROLS

# up bits start on vrefn, down bits and the injection units on vrefp
START = {**{f"ctl{side}{bit}": bit % 2 == 0 for side in "pn" for bit in BITS},
         **{f"inj{side}{unit}": True for side in "pn" for unit in UNITS}}

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"could not find a valid modelname|unable to open|undefined parameter|no such (vector|command)",
                    re.I | re.M)


class Run:
    """A command bench's run folder and corner, from the variables that signoff sets."""

    def __init__(self):
        names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VREF", "TEMP")
        missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise MeasureError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vref = float(os.environ["SIGNOFF_VREF"])
        if not os.path.isfile(os.path.join(os.environ.get("PDK_ROOT", ""), STANDARD_CELLS)):
            raise MeasureError("the kit's standard cells are not under PDK_ROOT")
        self.standard_cells = os.path.join(os.environ["PDK_ROOT"], STANDARD_CELLS)
        self.cpu_s = {}

    def path(self, name):
        return os.path.join(self.folder, name)

    def deck(self, name, body, core="circuits/adc_core.sp", folder=None, header=None):
        """Write a deck with the corner's header (or another), the cells and adc_core, and return its path."""
        folder = folder or self.folder
        header = header or self.header
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{name}.sp")
        core = core if os.path.isabs(core) else os.path.join(ROOT, core)
        with open(path, "w") as deck:
            deck.write(f"* {name} at {self.corner}\n.include \"{header}\"\n.include \"{self.standard_cells}\"\n"
                       f".include \"{self.netlist}\"\n.include \"{core}\"\n{body}\n.end\n")
        return path

    def ngspice(self, deck, minutes=40):
        """Run a deck in its own folder; any simulator error, time-out or non-zero exit fails. The CPU
        time of each run is kept from the child's own resource usage."""
        log = os.path.splitext(deck)[0] + ".log"
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=os.path.dirname(deck), stdout=output,
                                       stderr=subprocess.STDOUT)
            timer = threading.Timer(minutes * 60, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s[os.path.relpath(deck, self.folder)] = usage.ru_utime + usage.ru_stime
        with open(log) as output:
            text = output.read()
        if process.returncode != 0:
            raise MeasureError(f"ngspice exit {process.returncode} on {deck}; see {log}")
        if found := _ERROR.search(text):
            raise MeasureError(f"ngspice error on {deck}: {found.group(0).strip()}; see {log}")
        return text


# sources and loads shared by the decks


def supplies(run):
    return (f"vdd vdd 0 {run.vdd}\n"
            f"vlogic vlogic 0 {run.vdd}\n"
            f"vrefp_source vrefp_source 0 {run.vref}\nrrefp vrefp_source vrefp 10\n"
            f"vrefn_source vrefn_source 0 0\nrrefn vrefn_source vrefn 10\n")


def inputs(run, differential_v):
    common = run.vref / 2
    if isinstance(differential_v, str):
        return (f"vinp_source vinp_source 0 {differential_v.format(sign='+', common=common)}\nrinp vinp_source vinp 50\n"
                f"vinn_source vinn_source 0 {differential_v.format(sign='-', common=common)}\nrinn vinn_source vinn 50\n")
    return (f"vinp_source vinp_source 0 {common + differential_v / 2:.9g}\nrinp vinp_source vinp 50\n"
            f"vinn_source vinn_source 0 {common - differential_v / 2:.9g}\nrinn vinn_source vinn 50\n")


def core_instance():
    ports = " ".join(["vinp vinn vrefp vrefn vdd 0 sample cmp_clk", *CONTROLS, "cmp_outp cmp_outn"])
    return f"xadc {ports} adc_core\n"


def decision_loads():
    # the sequencer's capture flops, standing in as kit buffers
    return ("xload_p load_p cmp_outp vlogic 0 sg13g2_inv_1\n"
            "xload_n load_n cmp_outn vlogic 0 sg13g2_inv_1\n")


def driven_controls(levels):
    """Logic inputs of adc_core from PWL sources through kit buffers on the logic supply."""
    lines = []
    for name, points in levels.items():
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"v{name}_logic {name}_logic 0 pwl({pwl})")
        lines.append(f"x{name}_buffer {name} {name}_logic vlogic 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def step_points(start_level, steps, vdd, edge=0.1e-9):
    """PWL points of a logic line that starts at a level and toggles at each given time."""
    level = vdd if start_level else 0.0
    points = [(0.0, level)]
    for at in steps:
        points.append((at, level))
        level = vdd - level
        points.append((at + edge, level))
    return points


# weight run

WEIGHT_SETTLE_S = 40e-9
WEIGHT_HOLD_S = 100e-9


def weight_groups():
    """Bottom-plate groups of one side, in the order they are stepped."""
    return [f"ctl{{side}}{bit}" for bit in BITS] + [f"inj{{side}}{unit}" for unit in UNITS]


def weight_run(run):
    """Step every bottom-plate group in turn, both sides together, with the input held on the top
    plates and every block attached; returns (FS of the p side, FS of the n side, steps)."""
    groups = weight_groups()
    times = [WEIGHT_HOLD_S + WEIGHT_SETTLE_S * (index + 1) for index in range(len(groups))]
    stop = times[-1] + WEIGHT_SETTLE_S
    levels = {"sample": step_points(True, [WEIGHT_HOLD_S], run.vdd), "cmp_clk": [(0.0, 0.0)]}
    for name in CONTROLS:
        step = next(times[index] for index, group in enumerate(groups) if group.format(side=name[3]) == name)
        levels[name] = step_points(START[name], [step], run.vdd)

    probes = "v(xadc.topp) v(xadc.topn)"
    body = (supplies(run) + inputs(run, 0.0) + driven_controls(levels) + core_instance() + decision_loads()
            + f".save {probes}\n.tran 0.1n {stop:.6g} 0 2n\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata weights.txt {probes}\n.endc\n")
    run.ngspice(run.deck("weights", body))

    time_s, waves = measure.read_columns(run.path("weights.txt"), ["v(xadc.topp)", "v(xadc.topn)"])
    before = [at - 1e-9 for at in times]
    after = [at + WEIGHT_SETTLE_S - 2e-9 for at in times]
    steps = {}
    for side in "pn":
        wave = waves[f"v(xadc.top{side})"]
        steps[side] = list(measure.sample(time_s, wave, after) - measure.sample(time_s, wave, before))
    return measure.full_scale(steps["p"]), measure.full_scale(steps["n"]), steps


# residue table from the comparator's noise at this corner

def bench_deck_body(name):
    """One of the project's block decks without its title line and .end, to run inside a command bench."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as source:
        lines = source.read().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def noise_sigma_mv(run):
    """Comparator sigma from the comparator_noise deck, run here at the same corner."""
    import noise_sigma

    text = run.ngspice(run.deck("comparator_noise", bench_deck_body("comparator_noise")))
    try:
        return noise_sigma.sigma_from_run(text, run.path(noise_sigma.SPECTRUM_FILE))
    except noise_sigma.NoiseRecordError as error:
        raise MeasureError(f"comparator noise run: {error}") from None


def residue_table(run, sigma_mv, lsb_mv, bound="half_count", name="residue_table"):
    """Build the table with the project's tool from a noise record written in the run folder."""
    record = run.path("noise.rec")
    with open(record, "w") as output:
        output.write(f"comparator noise at {run.corner}\nnoise_mv = {sigma_mv:.6g}\n")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "residue_table.py"), "--record", record,
                           "--lsb-mv", f"{lsb_mv:.6g}", "--bound", bound, "--svh", run.path(f"{name}.svh"), "--hex"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"residue table refused: {done.stderr.strip()}")
    return done.stdout.strip()


class Prepared:
    """What every conversion bench needs from its corner: FS of each side and the LSB in V, the
    comparator's sigma in mV, this run's packed residue table and the sequencer compiled with it."""

    def __init__(self, full_scale_p, full_scale_n, steps, sigma_mv, table, sequencer):
        self.full_scale_p, self.full_scale_n, self.steps = full_scale_p, full_scale_n, steps
        self.lsb_v = measure.lsb(full_scale_p, full_scale_n)
        self.sigma_mv, self.table, self.sequencer = sigma_mv, table, sequencer


def prepare(run):
    """Weight run, comparator noise and residue table at this corner, and the sequencer compiled with
    that table."""
    full_scale_p, full_scale_n, steps = weight_run(run)
    sigma_mv = noise_sigma_mv(run)
    table = residue_table(run, sigma_mv, measure.lsb(full_scale_p, full_scale_n) * 1e3)
    return Prepared(full_scale_p, full_scale_n, steps, sigma_mv, table, compile_sequencer(run, table))


# comparator trip point

TRIP_FIRINGS = 15


def trip_point_body(run, common_v):
    """The comparator on DAC-sized top plates and its adc_core output load, with the differential
    input found by bisection at which the decision turns, one firing a step."""
    return (f"vsupply vdd 0 {run.vdd}\n"
            f"vclock clock_source 0 pulse({run.vdd} 0 1n 50p 50p 8.283n 16.667n)\n"
            "xclock clk clock_source vdd 0 sg13g2_inv_1\n"
            f"vinp sourcep 0 dc {common_v:.6g}\nvinn sourcen 0 dc {common_v:.6g}\n"
            "rsourcep sourcep inp 50\nrsourcen sourcen inn 50\n"
            "xtopp inp 0 cap_cmim w=54u l=54u\nxtopn inn 0 cap_cmim w=54u l=54u\n"
            "xdut inp inn clk outp outn vdd 0 comparator\n"
            "cwoutp outp 0 15f\ncwoutn outn 0 15f\n"
            "xloadp loadp outp vdd 0 sg13g2_inv_1\nxloadn loadn outn vdd 0 sg13g2_inv_1\n"
            ".control\nsave v(outp) v(outn)\n"
            f"let common = {common_v:.9g}\nlet half = {run.vdd / 2:.6g}\n"
            # An off-centre bracket keeps every firing off exactly zero input.
            "let low = -0.0999\nlet high = 0.1001\nlet moved_low = 0\nlet moved_high = 0\n"
            "let broken = 0\nlet count = 0\nlet middle = 0\nlet levelp = 0\nlet leveln = 0\nlet decision = 0\n"
            f"while count < {TRIP_FIRINGS}\n"
            "  let middle = (low + high)/2\n  let levelp = common + middle/2\n  let leveln = common - middle/2\n"
            "  alter vinp dc = $&levelp\n  alter vinn dc = $&leveln\n  tran 50p 9.3n\n"
            "  let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]\n"
            # a firing within 1 mV of the trip point may still be balanced when read; it counts by its sign
            "  if abs(decision) < half\n    if high - low > 0.002\n      let broken = 1\n    end\n  end\n"
            "  if decision > 0\n    let high = middle\n    let moved_high = 1\n"
            "  else\n    let low = middle\n    let moved_low = 1\n  end\n"
            "  destroy all\n  let count = count + 1\nend\n"
            "if moved_low = 0\n  let broken = 1\nend\nif moved_high = 0\n  let broken = 1\nend\n"
            "if broken = 0\n  let trip = (low + high)/2*1e3\n  echo \"trip_mv = $&trip\"\n"
            "else\n  echo \"trip point not found: a firing left the outputs undecided, or it lies outside 100 mV\"\nend\n"
            ".endc\n")


def read_trip_mv(text):
    """The trip point printed by the trip deck, in mV; anything but one number fails."""
    value = measure.read_figures(text, ["trip_mv"])["trip_mv"]
    if not abs(value) < 100:
        raise MeasureError(f"trip point {value} mV lies outside the 100 mV bracket")
    return value


def trip_point_v(run, common_v, name="comparator_trip"):
    """Differential input at which the comparator turns, at one common mode, on this run's netlist."""
    return read_trip_mv(run.ngspice(run.deck(name, trip_point_body(run, common_v)))) * 1e-3


def common_modes(vref):
    """Top-plate common mode at the start, at its highest (after bit 9) and during the firings."""
    return vref / 2, vref / 2 + vref / 4, vref / 2 + vref / 6


def main(name, body):
    """Entry point of a command bench: its figures on stdout, any failure on stderr with exit 1."""
    try:
        print(measure.figure_lines(body(Run())))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def compile_sequencer(run, table):
    """The sequencer with this run's table, for d_cosim."""
    output = run.path("sequencer.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"),
                           f"-Psequencer_cosim.RESIDUE_TABLE={table}", "-o", output,
                           os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "rtl", "sequencer_cosim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return output


# conversions with the sequencer

RESET_RELEASE_S = 30e-9
CLOCK_DELAY_S = 5e-9


def conversion_body(run, sequencer, input_source, n_delay, conversions, probes):
    """adc_core with the sequencer through d_cosim, the bench clock through a kit inverter, from reset."""
    period = measure.CLOCK_PERIOD_NS * 1e-9
    stop = RESET_RELEASE_S + (conversions * measure.CYCLES + 6) * period
    high, low = 0.7 * run.vdd, 0.3 * run.vdd
    digital_in = ["clk", "rst_n", "cmp_outp", "cmp_outn", "nd3", "nd2", "nd1", "nd0"]
    nd = [(n_delay >> bit) & 1 for bit in (3, 2, 1, 0)]
    return (supplies(run) + input_source
            + f"vclock clock_in 0 pulse({run.vdd} 0 {CLOCK_DELAY_S:.6g} 0.1n 0.1n {period / 2 - 0.1e-9:.6g} {period:.6g})\n"
            + "xclock clk clock_in vlogic 0 sg13g2_inv_1\n"
            + f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE_S:.6g} 0 {RESET_RELEASE_S + 0.1e-9:.6g} {run.vdd})\n"
            + "".join(f"vnd{3 - index} nd{3 - index} 0 {level * run.vdd}\n" for index, level in enumerate(nd))
            # Clock, reset and pins cross at one threshold: a band would send 0-x-1 into Icarus, which
            # counts as two rising edges. Decisions keep the band, so an undecided output reads as x.
            + f"ato_logic [{' '.join(digital_in[:2] + digital_in[4:])}] "
              f"[{' '.join('d_' + name for name in digital_in[:2] + digital_in[4:])}] to_logic\n"
            + f".model to_logic adc_bridge in_low={run.vdd / 2:.4g} in_high={run.vdd / 2:.4g} rise_delay=0.1n fall_delay=0.1n\n"
            + "ato_decision [cmp_outp cmp_outn] [d_cmp_outp d_cmp_outn] to_decision\n"
            + f".model to_decision adc_bridge in_low={low:.4g} in_high={high:.4g} rise_delay=0.1n fall_delay=0.1n\n"
            # The logic's output stage is a kit inverter, so the bridges carry the complements.
            + f"asequencer [{' '.join('d_' + name for name in digital_in)}] "
              f"[{' '.join('~q_' + name for name in SEQUENCER_OUTPUTS)}] sequencer\n"
            + f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{sequencer}\"]\n"
            + f"ato_analog [{' '.join('q_' + name for name in SEQUENCER_OUTPUTS)}] "
              f"[{' '.join(name + '_logic' for name in SEQUENCER_OUTPUTS)}] to_analog\n"
            + f".model to_analog dac_bridge out_low=0 out_high={run.vdd} out_undef={run.vdd / 2} t_rise=0.1n t_fall=0.1n\n"
            + "".join(f"x{name}_driver {name} {name}_logic vlogic 0 sg13g2_inv_1\n" for name in SEQUENCER_OUTPUTS)
            + core_instance() + decision_loads()
            # The run starts from rest (uic) inside the sequencer's reset: with the extracted comparator
            # the operating point of the floating boot and well nodes did not converge.
            + f".save {' '.join(probes)}\n.tran 0.1n {stop:.6g} 0 2n uic\n"
            + f".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt {' '.join(probes)}\n.endc\n")


def read_conversions(run, folder):
    """Log of one conversion run; an unknown decision fails the run."""
    try:
        with open(os.path.join(folder, "sequencer.log")) as log:
            conversions, injections, unknown = measure.read_log(log.read())
    except OSError:
        raise MeasureError(f"no sequencer log in {folder}") from None
    if unknown:
        raise MeasureError(f"decision sampled as unknown at {unknown[0]:.3f} ns (and {len(unknown) - 1} more)")
    return conversions, injections
