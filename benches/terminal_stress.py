#!/usr/bin/env python3
"""Largest voltage between any two terminals of any MOS device of one cell, from a transient's raw file."""

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

RATED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
FIGURE = "sampler_terminal_v"


class StressError(ValueError):
    pass


# raw file

def read_raw(path):
    """Vectors of a binary ngspice raw file of one real-valued plot, by lower-case name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise StressError(f"{path}: expected {count} real variables, found {len(names)} ({fields.get('Flags')})")
    payload = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(payload) != 8 * count * points:
        raise StressError(f"{path}: {len(payload)} bytes of values for {count} variables and {points} points")
    values = np.frombuffer(payload, dtype="<f8")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: values are not finite")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) < 0):
        raise StressError(f"{path}: the first vector is not a rising time")
    return {name: table[:, column] for column, name in enumerate(names)}


# netlists

def _lines(text):
    """SPICE lines in lower case, with continuations joined and comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def _instance(line):
    """Name, nodes and subcircuit of an x line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise StressError(f"unreadable instance: {line!r}")
    return words[0], words[1:-1], words[-1]


def devices(netlist, cell):
    """Ports of a cell and its MOS devices as (name, model, {terminal: node}). A MOS of a model other than
    the rated ones fails, since its rating is not the one this figure is judged against, and so does an
    instance of another cell of the netlist, whose devices this flat search would miss."""
    ports, found, inside = None, [], False
    lines = _lines(netlist)
    defined = {line.split()[1] for line in lines if line.startswith(".subckt ") and len(line.split()) > 1}
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise StressError(f"cell {cell} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            name, nodes, model = _instance(line)
            if model in RATED_MODELS:
                if len(nodes) != 4:
                    raise StressError(f"{name}: {len(nodes)} nodes on a MOS device")
                found.append((name, model, dict(zip(TERMINALS, nodes))))
            elif re.match(r"sg13_(lv|hv)_", model):
                raise StressError(f"{name}: no rating here for model {model}")
            elif model in defined:
                raise StressError(f"{name}: the devices inside cell {model} are not reached")
        elif inside and words[0][0] in "mn":
            raise StressError(f"{words[0]}: a bare MOS device, not the kit's subcircuit")
    if ports is None:
        raise StressError(f"cell {cell} is not in the netlist")
    if not found:
        raise StressError(f"cell {cell} has no MOS device")
    return ports, found


def placement(deck, cell):
    """Instance name and the nets on its ports, for the one instance of a cell in a deck."""
    placed = [_instance(line) for line in _lines(deck) if line.startswith("x")]
    placed = [(name, nodes) for name, nodes, model in placed if model == cell]
    if len(placed) != 1:
        raise StressError(f"expected one instance of {cell} in the deck, found {len(placed)}")
    return placed[0]


# figure

def node_wave(vectors, node, instance, ports, nets, length):
    """Waveform of a cell node, through the port it sits on or as an inner node of the instance."""
    if node in ports:
        net = nets[ports.index(node)]
        if net in ("0", "gnd"):
            return np.zeros(length)
        name = f"v({net})"
    else:
        name = f"v({instance}.{node})"
    if name not in vectors:
        raise StressError(f"{name} is not in the raw file")
    return vectors[name]


def worst_pair(vectors, ports, found, instance, nets):
    """Largest |v(a) - v(b)| over time, terminal pairs and devices, with its device, pair and time."""
    if len(nets) != len(ports):
        raise StressError(f"instance {instance} has {len(nets)} nets for {len(ports)} ports")
    time = vectors["time"]
    worst = None
    for name, _model, terminals in found:
        waves = {terminal: node_wave(vectors, node, instance, ports, nets, time.size) for terminal, node in terminals.items()}
        for first, second in itertools.combinations(TERMINALS, 2):
            difference = np.abs(waves[first] - waves[second])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst[0]:
                worst = (float(difference[index]), name, f"{first}{second}", float(time[index]))
    return worst


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("terminal_stress: give the run folder, or run as a bench post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        ports, found = devices((folder / "cells.spice").read_text(), "sampler")
        instance, nets = placement((folder / "run.sp").read_text(), "sampler")
        vectors = read_raw(folder / "stress.raw")
        value, device, pair, time = worst_pair(vectors, ports, found, instance, nets)
    except (OSError, StressError) as error:
        print(f"terminal_stress: {folder}: {error}", file=sys.stderr)
        return 1
    print(f"largest terminal voltage on {device}, {pair[0]} to {pair[1]}, at {time * 1e9:.3f} ns "
          f"({len(found)} devices checked)")
    print(f"{FIGURE} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
