#!/usr/bin/env python3
"""Input-referred density at 1 kHz and 1 MHz and the folding sinks' share, from the noise bench's raw file."""
import math
import os
import re
import sys

FREQUENCIES = {"1k": 1e3, "1m": 1e6}
# the dec sweep lands on these frequencies up to rounding
FREQUENCY_TOLERANCE = 1e-6

# the whole core and its folding sinks, which are the core's devices gated by its port vbn
CORE_CELL = "coifa_core"
SINK_GATE = "vbn"
TOP_INSTANCE = "xdut"

# the device totals must add up to the output noise, or a part was missed or counted twice
POWER_TOLERANCE = 0.01


class NoiseError(Exception):
    pass


def read_raw(text):
    """Vectors of an ascii raw file of real values, as a dict of name to list."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise NoiseError("not an ascii raw file with variables and values")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NoiseError(f"unread variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"unread value line {line!r}")
    if len(numbers) != count * points:
        raise NoiseError(f"{len(numbers)} values, expected {count} variables at {points} points")
    return {name: numbers[index::count] for index, name in enumerate(names)}


def row_at(frequencies, target):
    rows = [index for index, value in enumerate(frequencies)
            if abs(value - target) <= FREQUENCY_TOLERANCE * target]
    if len(rows) != 1:
        raise NoiseError(f"{target:g} Hz is not a point of the sweep")
    return rows[0]


def netlist_cells(text):
    """Subcircuits of a netlist as name -> (ports, [(instance, nets, model)])."""
    joined = re.sub(r"\n\+", " ", text)
    cells, current = {}, None
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            nets = [field.lower() for field in fields[2:] if "=" not in field]
            current = cells.setdefault(fields[1].lower(), (nets, []))
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [field.lower() for field in fields[1:] if "=" not in field]
            current[1].append((keyword, nets[:-1], nets[-1]))
    return cells


def sink_vectors(cells, core_path):
    """Noise vector names of the transistors below the core that are gated by its sink-gate port."""
    ports = cells[CORE_CELL][0]
    if SINK_GATE not in ports:
        raise NoiseError(f"{CORE_CELL} has no port {SINK_GATE}")
    names = []

    def walk(cell, path, nets):
        for instance, pins, model in cells[cell][1]:
            mapped = [nets.get(pin, f"{path}.{pin}") for pin in pins]
            if model in cells:
                child_ports = cells[model][0]
                walk(model, f"{path}.{instance}", dict(zip(child_ports, mapped)))
            elif re.match(r"sky130_fd_pr__[np]fet", model) and len(mapped) == 4 and mapped[1] == SINK_GATE:
                names.append(f"onoise.m.{path}.{instance}.m{model}")

    walk(CORE_CELL, core_path, {port: port for port in ports})
    if not names:
        raise NoiseError(f"no transistor below {CORE_CELL} is gated by {SINK_GATE}")
    return names


def core_path(cells, top_cell):
    paths = [f"{TOP_INSTANCE}.{instance}" for instance, _, model in cells[top_cell][1] if model == CORE_CELL]
    if len(paths) != 1:
        raise NoiseError(f"{top_cell} holds {len(paths)} instances of {CORE_CELL}")
    return paths[0]


def is_device_total(name):
    """A transistor's or resistor's own total, not one of its generators. Resistors in a
    subcircuit are named onoise_r.PATH and the testbench's own ones onoise_rNAME."""
    if name.startswith("onoise.m."):
        return re.search(r"\.m[^.]+$", name) is not None and not re.search(
            r"\.(1overf|id|ig[bds]|rb\w*|r[sdg]|corl)$", name)
    if name.startswith("onoise_r"):
        return not name.endswith(("_thermal", "_1overf"))
    return False


def figures(vectors, sinks, core):
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"the raw file has no vector {name}")
    missing = [name for name in sinks if name not in vectors]
    if missing:
        raise NoiseError(f"no noise vector for {', '.join(missing)}")
    totals = [name for name in vectors if is_device_total(name)]
    resistors = [name for name in totals if name.startswith(f"onoise_r.{core}.")]
    result = {}
    for label, frequency in FREQUENCIES.items():
        row = row_at(vectors["frequency"], frequency)
        output = vectors["onoise_spectrum"][row] ** 2
        parts = sum(vectors[name][row] ** 2 for name in totals)
        if output <= 0 or abs(parts - output) > POWER_TOLERANCE * output:
            raise NoiseError(f"at {frequency:g} Hz the devices give {parts:.4g} V2/Hz, the output {output:.4g}")
        result[f"noise_{label}_nv"] = vectors["inoise_spectrum"][row] * 1e9
        result[f"sink_share_{label}_pct"] = 100 * sum(vectors[name][row] ** 2 for name in sinks) / output
        result[f"core_poly_share_{label}_pct"] = 100 * sum(vectors[name][row] ** 2 for name in resistors) / output
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "noise_parts.raw")) as handle:
        vectors = read_raw(handle.read())
    text = ""
    for name in ("run.sp", "cells.spice"):
        with open(os.path.join(folder, name)) as handle:
            text += handle.read() + "\n"
    cells = netlist_cells(text)
    if CORE_CELL not in cells or "coifa" not in cells:
        raise NoiseError(f"the run's netlists define no coifa or no {CORE_CELL}")
    core = core_path(cells, "coifa")
    for name, value in figures(vectors, sink_vectors(cells, core), core).items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} is {value}")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, OSError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        sys.exit(1)
