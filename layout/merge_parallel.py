#!/usr/bin/env python3
"""Merge parallel transistors of an extracted netlist into one device each, keeping every capacitor."""
import argparse
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
OTHER = re.compile(r"^X\S+(\s+\S+)+\s+sky130_fd_pr__(res|cap)_\S+(\s+\w+=\S+)+$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
CAPACITOR = re.compile(r"^C\S+\s+\S+\s+\S+\s+\S+$")
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Return the netlist lines with each set of parallel transistors as one device with m = mult = count.

    Resistors and capacitors of the kit pass unchanged."""
    groups = OrderedDict()
    header, capacitors, footer = [], [], []
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("X") and OTHER.match(text):
            groups.setdefault(("other", line_number), []).append(text)
        elif text.startswith("X"):
            match = DEVICE.match(text)
            if not match:
                raise ValueError(f"line {line_number}: unread device: {text}")
            name, drain, gate, source, body, model, rest = match.groups()
            parameters = dict(PARAMETER.findall(rest))
            if "m" in parameters or "mult" in parameters or "w" not in parameters or "l" not in parameters:
                raise ValueError(f"line {line_number}: expected w and l and no multiplier: {text}")

            # source and drain are interchangeable, so the key sorts them
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, body, number(parameters["w"]), number(parameters["l"]))
            groups.setdefault(key, []).append((name, drain, gate, source, body, model, parameters))
        elif text.startswith("C"):
            if not CAPACITOR.match(text):
                raise ValueError(f"line {line_number}: unread capacitor: {text}")
            capacitors.append(text)
        elif text.startswith((".subckt", "*")) and not capacitors and not groups:
            header.append(text)
        elif text.startswith(".ends"):
            footer.append(text)
        else:
            raise ValueError(f"line {line_number}: unexpected line: {text}")
    if not header or not footer:
        raise ValueError("no .subckt or .ends")

    devices = []
    for key, members in groups.items():
        if key[0] == "other":
            devices.append(members[0])
            continue
        name, drain, gate, source, body, model, parameters = members[0]
        count = len(members)

        # per-device junctions in the netlist's own units, the mean over the group, since m multiplies them again
        totals = dict.fromkeys(JUNCTION, 0.0)
        for member in members:
            flipped = member[1] != drain
            for junction in JUNCTION:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if flipped else junction
                totals[junction] += number(member[6].get(side, "0"))
        junctions = " ".join(f"{junction}={totals[junction] / count:.6g}" for junction in JUNCTION)
        size = f"w={parameters['w']} l={parameters['l']}"
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        devices.append(f"{name} {drain} {gate} {source} {body} {model} {junctions} {size}{multiplier}")
    return header + devices + capacitors + footer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    with open(arguments.extracted) as handle:
        lines = handle.read().splitlines()
    try:
        merged = merge(lines)
    except ValueError as error:
        sys.exit(f"{arguments.extracted}: {error}")
    before = sum(1 for line in lines if line.startswith("X"))
    after = sum(1 for line in merged if line.startswith("X"))
    merged.insert(1, f"* parallel transistors merged by layout/merge_parallel.py: {before} devices into {after}")
    with open(arguments.merged, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{arguments.merged}: {before} devices, {after} after merging")


if __name__ == "__main__":
    main()
