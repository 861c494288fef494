"""Parameter files, inputs and runs of the real-number model (model/adc_model.sv) in Icarus."""

import math
import os
import re
import subprocess

import numpy as np

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "adc_model.sv"), os.path.join(ROOT, "model", "model_run.sv")]
GROUPS = 13
TABLE_ENTRIES = 19


class Parameters:
    """Everything the model takes from the block runs of one corner. Voltages in V."""

    def __init__(self, step_p, step_n, common, trip, sigma, sigma_ktc, lsb, table, n_delay, noise=True, seed=1):
        self.step_p, self.step_n = list(step_p), list(step_n)
        self.common, self.trip = tuple(common), tuple(trip)
        self.sigma, self.sigma_ktc, self.lsb = sigma, sigma_ktc, lsb
        self.table, self.n_delay, self.noise, self.seed = list(table), n_delay, noise, seed
        if len(self.step_p) != GROUPS or len(self.step_n) != GROUPS:
            raise MeasureError(f"expected {GROUPS} group steps a side")
        if len(self.common) != 3 or len(self.trip) != 3:
            raise MeasureError("expected the start, highest and final common modes and trip points")
        if len(self.table) != TABLE_ENTRIES:
            raise MeasureError(f"expected a table of {TABLE_ENTRIES} entries")

    def text(self):
        def values(items, form="{:.9g}"):
            return " ".join(form.format(item) for item in items)
        return (f"step_p {values(self.step_p)}\nstep_n {values(self.step_n)}\n"
                f"common {values(self.common)}\ntrip {values(self.trip)}\n"
                f"sigma {self.sigma:.9g}\nsigma_ktc {self.sigma_ktc:.9g}\nlsb {self.lsb:.9g}\n"
                f"table {values(self.table, '{:d}')}\nn_delay {self.n_delay:d}\n"
                f"noise {int(bool(self.noise))}\nseed {self.seed:d}\n")

    def but(self, **changes):
        """A copy with some parameters changed."""
        copy = Parameters(**{**self.__dict__})
        for name, value in changes.items():
            if not hasattr(copy, name):
                raise AttributeError(name)
            setattr(copy, name, value)
        return copy


_PARAMETER_COUNTS = {"step_p": GROUPS, "step_n": GROUPS, "common": 3, "trip": 3,
                     "sigma": 1, "sigma_ktc": 1, "lsb": 1, "table": TABLE_ENTRIES, "n_delay": 1,
                     "noise": 1, "seed": 1}
_INTEGERS = ("table", "n_delay", "noise", "seed")


def read_parameters(path):
    """A model parameter file as text() writes it: one name a line with all its values, or a
    comment line. A name missing, repeated or unknown, a wrong count or an unreadable value fails."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise MeasureError(f"cannot read parameter file {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name, items = words[0], words[1:]
        if name not in _PARAMETER_COUNTS:
            raise MeasureError(f"{path}: unknown parameter {name}")
        if name in values:
            raise MeasureError(f"{path}: {name} given twice")
        if len(items) != _PARAMETER_COUNTS[name]:
            raise MeasureError(f"{path}: {name} has {len(items)} values, expected {_PARAMETER_COUNTS[name]}")
        try:
            numbers = [float(item) for item in items]
        except ValueError:
            raise MeasureError(f"{path}: unreadable value of {name}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in _INTEGERS and any(number != int(number) for number in numbers):
            raise MeasureError(f"{path}: {name} must be whole numbers")
        values[name] = numbers
    missing = [name for name in _PARAMETER_COUNTS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not values["lsb"][0] > 0 or values["sigma"][0] < 0 or values["sigma_ktc"][0] < 0:
        raise MeasureError(f"{path}: lsb, sigma or sigma_ktc out of range")
    return Parameters(values["step_p"], values["step_n"], values["common"], values["trip"], values["sigma"][0],
                      values["sigma_ktc"][0], values["lsb"][0], [int(entry) for entry in values["table"]],
                      int(values["n_delay"][0]), noise=bool(values["noise"][0]), seed=int(values["seed"][0]))


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, "model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", output, *SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed on the model: {done.stderr.strip()}")
    return output


_LINE = re.compile(r"^(\d+) (\d+) (-?\d+) (-?\d+) (\S+)$")
_END = re.compile(r"^end (\d+)$")


def read_output(text, expected):
    """Conversions written by model_run; the closing count must match, and any other line fails."""
    lines = text.splitlines()
    if not lines or not (end := _END.match(lines[-1])) or int(end[1]) != expected:
        raise MeasureError(f"model output does not close with 'end {expected}'")
    rows = []
    for line in lines[:-1]:
        match = _LINE.match(line)
        if not match:
            raise MeasureError(f"unreadable model output line {line!r}")
        rows.append({"dout": int(match[1]), "ones": int(match[2]), "est": int(match[3]),
                     "injected": int(match[4]), "residue_lsb": float(match[5])})
    if len(rows) != expected:
        raise MeasureError(f"model wrote {len(rows)} conversions, expected {expected}")
    return rows


def run(vvp, parameters, inputs, folder, name):
    """Run the model on a list of inputs (differential V, or "reset"), and return its conversions."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.params")
    with open(path, "w") as output:
        output.write(parameters.text())
    return run_file(vvp, path, inputs, folder, name)


def run_file(vvp, params_path, inputs, folder, name):
    """The same from a parameter file already written."""
    paths = {kind: os.path.join(folder, f"{name}.{kind}") for kind in ("inputs", "out")}
    with open(paths["inputs"], "w") as output:
        output.write("\n".join(item if item == "reset" else f"{item:.9g}" for item in inputs) + "\n")
    done = subprocess.run(["vvp", "-n", vvp, f"+params={params_path}", f"+inputs={paths['inputs']}",
                           f"+out={paths['out']}"], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    with open(paths["out"]) as output:
        return read_output(output.read(), sum(item != "reset" for item in inputs))


def sine(amplitude_v, cycles, samples):
    """A coherent sine of a whole number of cycles over the record, differential V."""
    return list(amplitude_v * np.sin(2 * np.pi * cycles * np.arange(samples) / samples))


def mismatched_steps(steps, counts, unit_sigma, generator):
    """Group steps with each unit capacitor drawn on its own: counts[g] units in group g, each with a
    relative sigma unit_sigma[g], so the group moves by unit_sigma / sqrt(count). The array's total
    moves with them, and every step is taken as a share of that total."""
    steps = np.asarray(steps, dtype=float)
    if len(counts) != len(steps) or len(unit_sigma) != len(steps) or min(counts) < 1:
        raise MeasureError("counts and sigmas must list every group, each with a unit or more")
    change = np.array([sigma / np.sqrt(count) * generator.standard_normal()
                       for count, sigma in zip(counts, unit_sigma)])
    share = np.abs(steps) / np.abs(steps).sum()
    return list(steps * (1 + change) / (1 + np.sum(share * change)))
