#!/usr/bin/env python3
"""Offset against temperature with the trim code nearest the null at each temperature, for one sample.

The code of each temperature comes from dc sweeps at the codes around the 27 C code, and it stands
in for the code that a re-trim at that temperature would reach."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import drift  # noqa: E402
from ngspice_run import BenchError, bench_environment, run  # noqa: E402

# codes each side of the 27 C code; where the best code of a temperature lands on the edge, the
# codes beyond it are swept as well, up to ROUNDS sweeps in all
WINDOW = 8
ROUNDS = 4


class AtEdge(BenchError):
    def __init__(self, code, temp):
        super().__init__(f"code {code} at {temp} C is on the edge of the swept codes")
        self.code = code


def window(code, width=WINDOW, full_scale=drift.FULL_SCALE):
    return list(range(max(code - width, -full_scale), min(code + width, full_scale) + 1))


def source_lines(code, vdd):
    positive, negative = drift.bits(code)
    return [f"alter v{side}{bit} = {value * vdd:g}"
            for side, values in (("p", positive), ("n", negative)) for bit, value in enumerate(values)]


def sweep_name(code):
    return f"sweep_{'p' if code >= 0 else 'n'}{abs(code)}.dat"


def sweeps_control(codes, vdd):
    """One temperature sweep for each code, the trim bits set by alter so that the draws stay put."""
    sweep = drift.SWEEP
    lines = []
    for code in codes:
        lines += source_lines(code, vdd)
        lines += [f"dc temp {sweep[0]} {sweep[-1]} {sweep[1] - sweep[0]}",
                  "let offset = v(out) - v(inp)",
                  f"wrdata {sweep_name(code)} offset"]
    return lines


def nearest(offsets, codes):
    """For each temperature, the code whose offset is least, the lower code on a tie, and that offset.

    offsets[code][temp] falls with the code at every temperature, or the sweeps are not one DAC's."""
    chosen = {}
    for temp in drift.SWEEP:
        column = [offsets[code][temp] for code in codes]
        if any(later >= earlier for earlier, later in zip(column, column[1:])):
            raise BenchError(f"offsets at {temp} C do not fall with the code")
        index = min(range(len(codes)), key=lambda position: (abs(column[position]), position))
        at_edge = index in (0, len(codes) - 1) and abs(codes[index]) != drift.FULL_SCALE
        if at_edge:
            raise AtEdge(codes[index], temp)
        chosen[temp] = (codes[index], column[index])
    return chosen


def sweeps(code, codes, vdd, header, netlist, root, directory, name):
    """{code: {temp: offset}} of one run that sweeps the temperature at each of the codes."""
    text = drift.deck(code, sweeps_control(codes, vdd), header, netlist, root)
    run(text, name, directory, timeout=1800)
    offsets = {}
    for swept in codes:
        path = os.path.join(directory, sweep_name(swept))
        try:
            with open(path) as handle:
                offsets[swept] = drift.read_sweep(handle.read(), path)
        except OSError as error:
            raise BenchError(str(error)) from error
    return offsets


def main():
    root = os.getcwd()
    try:
        header, netlist, directory, vdd = bench_environment("VDD")
        code, searched = drift.trim_search(header, netlist, root, directory)
        codes = window(code)
        offsets = {}
        for round_ in range(1, ROUNDS + 1):
            swept = [candidate for candidate in codes if candidate not in offsets]
            offsets.update(sweeps(code, swept, vdd, header, netlist, root, directory, f"sweeps_{round_}"))
            try:
                chosen = nearest(offsets, codes)
                break
            except AtEdge as edge:
                if round_ == ROUNDS:
                    raise
                codes = sorted(set(codes) | set(window(edge.code)))
    except BenchError as error:
        print(f"retrim_drift: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(directory, "retrim_sweep.dat"), "w") as handle:
        for temp in drift.SWEEP:
            best, offset = chosen[temp]
            handle.write(f"{temp} {best} {offset:.9e} {offsets[code][temp]:.9e}\n")

    fixed = max((offsets[code][temp] for temp in drift.SWEEP), key=abs)
    retrimmed = max((chosen[temp][1] for temp in drift.SWEEP), key=abs)
    shift = max(abs(chosen[temp][0] - code) for temp in drift.SWEEP)
    print(f"code = {code}")
    print(f"offset_27_uv = {searched[code] * 1e6:.3f}")
    print(f"code_cold = {chosen[drift.SWEEP[0]][0]}")
    print(f"code_hot = {chosen[drift.SWEEP[-1]][0]}")
    print(f"code_shift = {shift}")
    print(f"worst_fixed_uv = {fixed * 1e6:.3f}")
    print(f"worst_retrim_uv = {retrimmed * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
