"""Figures of the whole-converter benches, from the sequencer's log and the saved waveforms."""

import math
import re

import numpy as np

FIRINGS = 18
HALF_SCALE = 512
CLOCK_PERIOD_NS = 1000 / 60
CYCLES = 30


class MeasureError(ValueError):
    pass


# weight run

def full_scale(steps_v):
    """Differential full scale FS from the top-plate step of every bottom-plate group of one side
    (bits 9 to 1 and the four injection units). The steps add up to vref Ca / (Ca + Ctop)."""
    steps = np.abs(np.asarray(steps_v, dtype=float))
    if steps.shape != (13,) or not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise MeasureError(f"expected 13 non-zero group steps, got {steps_v}")
    return float(steps.sum())


def lsb(full_scale_p, full_scale_n):
    """LSB of the converter, FS / 512, from the full scale of both sides."""
    return (full_scale_p + full_scale_n) / 2 / HALF_SCALE


# sequencer log

_CONVERSION = re.compile(r"conversion (\S+) dout=(\d+) est=(-?\d+) ones=(\d+)$")
_INJECT = re.compile(r"inject (\S+) injp=([01]{4}) injn=([01]{4})$")
_UNKNOWN = re.compile(r"unknown (\S+) outp=(\S) outn=(\S)$")


def read_log(text):
    """Conversions, injection codes and unknown decisions from the sequencer's log. Any other line fails."""
    conversions, injections, unknown = [], [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := _CONVERSION.match(line):
            time, dout, estimate, ones = float(match[1]), int(match[2]), int(match[3]), int(match[4])
            if not (0 <= dout < 2 * HALF_SCALE and -4 <= estimate <= 4 and 0 <= ones <= FIRINGS):
                raise MeasureError(f"value out of range in sequencer log: {line!r}")
            conversions.append({"time_ns": time, "dout": dout, "est": estimate, "ones": ones})
        elif match := _INJECT.match(line):
            injections.append({"time_ns": float(match[1]), "code": injection_code(match[2], match[3])})
        elif match := _UNKNOWN.match(line):
            unknown.append(float(match[1]))
        else:
            raise MeasureError(f"unreadable line in sequencer log: {line!r}")
    return conversions, injections, unknown


def injection_code(injp, injn):
    """Signed quarter-LSB code from the injection unit states (written unit 4 first); a unit at 0 sits on vrefn."""
    low_p, low_n = injp.count("0"), injn.count("0")
    if low_p and low_n:
        raise MeasureError(f"both sides inject: injp={injp} injn={injn}")
    return low_n - low_p


# timing

def cycle_time(first_edge_ns, conversion, cycle):
    """Time of a point of the timing table: cycle (may be fractional) of a conversion counted from the
    edge that starts cycle 0 of the first one."""
    return first_edge_ns + (conversion * CYCLES + cycle) * CLOCK_PERIOD_NS


def first_edge(conversions, tolerance_ns=1.0):
    """Start of cycle 0 of the first conversion, from the log times (each conversion is logged at the
    edge that ends cycle 1 of the next one). The log must keep the 30-cycle rhythm."""
    if not conversions:
        raise MeasureError("the sequencer logged no conversion")
    times = np.array([conversion["time_ns"] for conversion in conversions])
    starts = times - (np.arange(len(times)) + 1) * CYCLES * CLOCK_PERIOD_NS - 2 * CLOCK_PERIOD_NS
    if np.ptp(starts) > tolerance_ns:
        raise MeasureError(f"conversions are not 30 cycles apart: {times}")
    return float(starts[0])


INJECT_CYCLE = 3


def injections_by_conversion(injections, first_edge_ns, tolerance_ns=1.0):
    """Injection code of each conversion, counted from the first, keyed by its index. Each code is
    logged at the edge that ends cycle 2 of its own conversion; a line off that rhythm, or a second
    line for one conversion, fails."""
    codes = {}
    for injection in injections:
        place = (injection["time_ns"] - first_edge_ns) / CLOCK_PERIOD_NS - INJECT_CYCLE
        index = round(place / CYCLES)
        if index < 0 or abs(place - index * CYCLES) * CLOCK_PERIOD_NS > tolerance_ns:
            raise MeasureError(f"injection logged at {injection['time_ns']:.3f} ns, off the conversion rhythm")
        if index in codes:
            raise MeasureError(f"two injections logged in conversion {index}")
        codes[index] = injection["code"]
    return codes


def injection_mismatches(conversions, injections, n_delay):
    """Conversions whose injection code differs from the estimate of the conversion N earlier, sign
    included; before N conversions have ended the delay line holds zeros. A conversion that has no
    logged injection, or whose source estimate was never logged, fails."""
    if not 1 <= n_delay <= 8:
        raise MeasureError(f"N = {n_delay} is outside 1 to 8")
    codes = injections_by_conversion(injections, first_edge(conversions))
    if not codes or sorted(codes) != list(range(len(codes))):
        raise MeasureError(f"injections logged for conversions {sorted(codes)}, expected 0 onwards without a gap")
    mismatches = 0
    for index, code in codes.items():
        source = index - n_delay
        if source >= len(conversions):
            raise MeasureError(f"conversion {index} injects the estimate of conversion {source}, which was not logged")
        expected = conversions[source]["est"] if source >= 0 else 0
        mismatches += code != expected
    return mismatches


def sample(time_s, values, at_s):
    """Values of a waveform at given times, by linear interpolation; a time outside the record fails."""
    time_s = np.asarray(time_s, dtype=float)
    at_s = np.atleast_1d(np.asarray(at_s, dtype=float))
    if time_s.size < 2 or np.any(np.diff(time_s) < 0):
        raise MeasureError("waveform time is missing or not rising")
    if np.any(at_s < time_s[0]) or np.any(at_s > time_s[-1]):
        raise MeasureError(f"sample time outside the waveform ({time_s[0]:g} to {time_s[-1]:g} s)")
    return np.interp(at_s, time_s, np.asarray(values, dtype=float))


# figures

def centre_error(dout, residue_lsb):
    """Residue measured from the centre of the final code bin: the last decision moved the top plates
    half an LSB to one side of that centre."""
    return residue_lsb - (0.5 if dout & 1 else -0.5)


def dc_error(dout, input_lsb):
    """Code against an ideal quantiser, in LSB: the bin centre of dout less the differential input
    (in LSB about zero)."""
    return dout - HALF_SCALE + 0.5 - input_lsb


def count_error(ones, residue_lsb, trip_lsb):
    """A noiseless comparator gives 18 ones on a residue above its trip point and none below it."""
    if residue_lsb == trip_lsb:
        raise MeasureError("residue exactly on the trip point")
    return ones != (FIRINGS if residue_lsb > trip_lsb else 0)


def ideal_residue(dout, input_lsb):
    """Top-plate differential that an ideal DAC leaves after the ten trials, in LSB: the input (with
    any injected step) less the last trial's threshold, which lies at the odd code boundary below an
    odd code and above an even one."""
    if not 0 <= dout < 2 * HALF_SCALE:
        raise MeasureError(f"code {dout} out of range")
    threshold = (dout | 1) - HALF_SCALE
    return input_lsb - threshold


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.sqrt(np.mean(values ** 2)))


def worst(values):
    """Largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"no worst of {values}")
    return float(np.max(np.abs(values)))


def mean_current(time_s, current_a, start_s, stop_s):
    """Mean of a current over a window, by the trapezoidal rule on the simulator's own time points."""
    if not stop_s > start_s:
        raise MeasureError(f"window {start_s} to {stop_s} s is empty or reversed")
    time_s = np.asarray(time_s, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if time_s[0] > start_s or time_s[-1] < stop_s:
        raise MeasureError("current window outside the waveform")
    inside = (time_s > start_s) & (time_s < stop_s)
    points = np.concatenate(([start_s], time_s[inside], [stop_s]))
    values = np.interp(points, time_s, current_a)
    charge = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
    return charge / (stop_s - start_s)


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as data:
            header = data.readline().split()
            rows = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform {path}: {error}") from None
    if header[0] != "time" or header[1:] != list(names):
        raise MeasureError(f"{path}: columns {header}, expected time {' '.join(names)}")
    if rows.shape[1] != len(header) or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: garbled data")
    return rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(names)}


# residue tables

_PACKED = re.compile(r"(\d+)'h([0-9a-fA-F_]+)")
_DEFINE = re.compile(r"^`define\s+RESIDUE_TABLE_TYPICAL\s+(\S+)\s*$", re.M)
TABLE_ENTRIES = FIRINGS + 1
ENTRY_BITS = 5


def table_entries(packed):
    """The 19 signed entries of a packed table such as 95'h0821..., entry k at bits [5k+4:5k]."""
    match = _PACKED.fullmatch(packed.strip())
    if not match or int(match[1]) != TABLE_ENTRIES * ENTRY_BITS:
        raise MeasureError(f"not a packed {TABLE_ENTRIES}-entry table: {packed!r}")
    value = int(match[2].replace("_", ""), 16)
    if value >> (TABLE_ENTRIES * ENTRY_BITS):
        raise MeasureError(f"packed table wider than {TABLE_ENTRIES * ENTRY_BITS} bits: {packed!r}")
    entries = []
    for count in range(TABLE_ENTRIES):
        field = (value >> (ENTRY_BITS * count)) & (2 ** ENTRY_BITS - 1)
        entries.append(field - 2 ** ENTRY_BITS if field >> (ENTRY_BITS - 1) else field)
    return entries


def committed_table(svh_text):
    """Entries of the typical table from the text of rtl/residue_table.svh."""
    found = _DEFINE.findall(svh_text)
    if len(found) != 1:
        raise MeasureError(f"expected one RESIDUE_TABLE_TYPICAL define, found {len(found)}")
    return table_entries(found[0])


def table_differences(table, other):
    """Count of entries in which two tables differ."""
    if len(table) != TABLE_ENTRIES or len(other) != TABLE_ENTRIES:
        raise MeasureError(f"tables of {len(table)} and {len(other)} entries, expected {TABLE_ENTRIES}")
    return sum(mine != theirs for mine, theirs in zip(table, other))


_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def read_figures(text, names):
    """Values of 'name = value' lines in a simulator's output; each name exactly once, as a number."""
    found = {}
    for name, value in _FIGURE.findall(text):
        if name in names:
            found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise MeasureError(f"expected one '{name} = value' line, found {len(found.get(name, []))}")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {found[name][0]!r}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    return values


def figure_lines(figures):
    """The 'name = value' lines that signoff judges."""
    lines = []
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} has no value")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)
