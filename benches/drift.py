#!/usr/bin/env python3
"""Offset drift of the follower after a trim search at 27 C, for one corner and sample of signoff."""
import math
import os
import re
import sys

from ngspice_run import BenchError, bench_environment, run

FULL_SCALE = 255
TRIM_TEMP = 27
SWEEP = tuple(range(-40, 106, 5))

# a repeated op at the held code must give the search's value, or the draws have moved
REPEAT_TOLERANCE = 1e-7

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def bits(code):
    if not isinstance(code, int) or abs(code) > FULL_SCALE:
        raise BenchError(f"code {code!r} is outside -{FULL_SCALE}..{FULL_SCALE}")
    magnitude = [(abs(code) >> bit) & 1 for bit in range(8)]
    idle = [0] * 8
    return (magnitude, idle) if code >= 0 else (idle, magnitude)


def search(measure, full_scale=FULL_SCALE):
    """Bisection on the signed code for the sign change of a falling offset, then the nearer side."""
    # the ends stand one code past full scale and are never simulated
    low, high = -full_scale - 1, full_scale + 1
    offsets = {}
    while high - low > 1:
        middle = (low + high) // 2
        offset = measure(middle)
        if not isinstance(offset, float) or not math.isfinite(offset):
            raise BenchError(f"code {middle}: offset {offset!r} is not a number")
        offsets[middle] = offset
        if offset >= 0:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if code in offsets]
    best = min(candidates, key=lambda code: abs(offsets[code]))
    return best, offsets


def drift(offset_trim, offsets, trim_temp=TRIM_TEMP, sweep=SWEEP):
    """Largest |offset(T) - offset(trim_temp)| / |T - trim_temp| over the sweep, in V per kelvin."""
    if sorted(offsets) != sorted(sweep):
        raise BenchError(f"sweep holds {sorted(offsets)}, expected {list(sweep)}")
    worst = None
    for temp in sweep:
        if temp == trim_temp:
            continue
        value = offsets[temp]
        if not math.isfinite(value):
            raise BenchError(f"offset at {temp} C is {value}")
        slope = abs(value - offset_trim) / abs(temp - trim_temp)
        if worst is None or slope > worst[0]:
            worst = (slope, temp)
    if worst is None:
        raise BenchError("the sweep holds no temperature besides the trim temperature")
    return worst


def read_sweep(text, name, sweep=SWEEP):
    offsets = {}
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != len(sweep):
        raise BenchError(f"{name}: {len(rows)} rows, expected {len(sweep)}")
    for row, temp in zip(rows, sweep):
        if len(row) != 2 or not all(re.fullmatch(NUMBER, field) for field in row):
            raise BenchError(f"{name}: unreadable row {' '.join(row)!r}")
        swept, value = float(row[0]), float(row[1])
        if abs(swept - temp) > 1e-6 or not math.isfinite(value):
            raise BenchError(f"{name}: row {' '.join(row)!r} for {temp} C")
        offsets[temp] = value
    return offsets


def deck(code, control, header, netlist, root):
    positive, negative = bits(code)
    lines = [
        f"coifa offset drift, follower at 0.45 V, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/coifa.spice",
        f".include {root}/benches/amplifier.inc",
        "",
        "vsupply vdd 0 {vdd}",
        "vin in_src 0 0.45",
        "rin in_src inp 100",
        "rfb out inn 100",
        "",
        "* calibration switches open, comparator idle",
        "rcal cal 0 1k",
        "rhold hold 0 1k",
        "rstrobe strobe 0 1k",
        "",
        "* trim bits of the held code",
    ]
    for side, values in (("p", positive), ("n", negative)):
        for bit, value in enumerate(values):
            lines.append(f"v{side}{bit} trim{side}{bit} 0 {{{value}*vdd}}")
    lines += ["", ".control", "set num_threads=1", "save v(out) v(inp)"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


TRIM_CONTROL = [
    f"dc temp {TRIM_TEMP} {TRIM_TEMP} 1",
    "let offset = v(out) - v(inp)",
    "print offset",
]



def sweep_control(data):
    return TRIM_CONTROL + [
        f"dc temp {SWEEP[0]} {SWEEP[-1]} {SWEEP[1] - SWEEP[0]}",
        "let offset = v(out) - v(inp)",
        f"wrdata {data} offset",
    ]


def trim_term(offset_trim, offsets, zero_trim, zeros, trim_temp=TRIM_TEMP, sweep=SWEEP):
    """Worst slope of the held code's own weight, the offset at the code less the offset at code 0."""
    if sorted(zeros) != sorted(offsets):
        raise BenchError("the sweeps at the held code and at code 0 cover other temperatures")
    weights = {temp: offsets[temp] - zeros[temp] for temp in offsets}
    return drift(offset_trim - zero_trim, weights, trim_temp, sweep)


def swept(code, header, netlist, root, directory, name):
    """Offset at 27 C and over the sweep, at a held code."""
    _, figures = run(deck(code, sweep_control(f"{name}.dat"), header, netlist, root), name, directory,
                     figures=("offset",))
    path = os.path.join(directory, f"{name}.dat")
    try:
        with open(path) as handle:
            return figures["offset"], read_sweep(handle.read(), path)
    except OSError as error:
        raise BenchError(str(error)) from error


def trim_search(header, netlist, root, directory):
    """The signed code nearest the null at 27 C, and every searched code's offset."""

    def measure(code):
        name = f"trim_{'p' if code >= 0 else 'n'}{abs(code)}"
        _, figures = run(deck(code, TRIM_CONTROL, header, netlist, root), name, directory, figures=("offset",))
        return figures["offset"]

    return search(measure)


def main():
    root = os.getcwd()
    try:
        header, netlist, directory = bench_environment()
        code, searched = trim_search(header, netlist, root, directory)
        offset_trim, offsets = swept(code, header, netlist, root, directory, "sweep")
        if abs(offset_trim - searched[code]) > REPEAT_TOLERANCE:
            raise BenchError(
                f"held code {code} gives {offset_trim:.6e} V at {TRIM_TEMP} C, the search {searched[code]:.6e} V"
            )
        slope, worst_temp = drift(offset_trim, offsets)

        # the amplifier's own drift at code 0, and the drift of the held code's weight
        zero_trim, zeros = (offset_trim, offsets) if code == 0 else swept(0, header, netlist, root, directory, "sweep_zero")
        untrimmed, _ = drift(zero_trim, zeros)
        weight = 0.0 if code == 0 else trim_term(offset_trim, offsets, zero_trim, zeros)[0]
    except BenchError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(directory, "search.dat"), "w") as handle:
        for searched_code in sorted(searched):
            handle.write(f"{searched_code} {searched[searched_code]:.9e}\n")
    print(f"code = {code}")
    print(f"offset_pre_uv = {searched[0] * 1e6:.3f}")
    print(f"offset_27_uv = {offset_trim * 1e6:.3f}")
    print(f"offset_cold_uv = {offsets[SWEEP[0]] * 1e6:.3f}")
    print(f"offset_hot_uv = {offsets[SWEEP[-1]] * 1e6:.3f}")
    print(f"worst_temp = {worst_temp}")
    print(f"uv_per_c = {slope * 1e6:.4f}")
    print(f"untrimmed_uv_per_c = {untrimmed * 1e6:.4f}")
    print(f"trim_uv_per_c = {weight * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
