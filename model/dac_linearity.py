#!/usr/bin/env python3
"""INL and DNL of both trim DACs at every code, from the bit weights of a model parameter file
or of the weights bench's mismatch samples."""
import argparse
import math
import os
import re
import sys

BITS = 8
CODES = 1 << BITS
NAMES = (
    ["vdd", "clock_hz", "offset_v"]
    + [f"weight_p{k}" for k in range(BITS)]
    + [f"weight_n{k}" for k in range(BITS)]
    + ["dc_gain", "ugf_hz", "comp_offset_v", "release_offset_v"]
)
WEIGHT_LINE = re.compile(r"^(weight_[pn][0-7])_uv = (\S+)\s*$")


def read_parameters(path):
    """Same rules as the runner: every name once, nothing unknown, one finite number each."""
    values = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            where = f"{path}:{number}"
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{where}: expected a name and one value")
            name, text = fields
            if name not in NAMES:
                raise ValueError(f"{where}: unknown name {name}")
            if name in values:
                raise ValueError(f"{where}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{where}: cannot read the value of {name}: {text}") from None
            if not math.isfinite(value):
                raise ValueError(f"{where}: cannot read the value of {name}: {text}")
            values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {' '.join(missing)}")
    return values


def linearity(weights):
    """Output, INL and DNL at each code, against the line through code 0 and full scale.

    The LSB carries the sign of the weights, so both DACs read alike in LSB."""
    outputs = [sum(weights[k] for k in range(BITS) if code >> k & 1) for code in range(CODES)]
    lsb = outputs[-1] / (CODES - 1)
    if lsb == 0.0:
        raise ValueError("the full scale is zero")
    inl = [(outputs[code] - code * lsb) / lsb for code in range(CODES)]
    dnl = [0.0] + [(outputs[code] - outputs[code - 1]) / lsb - 1.0 for code in range(1, CODES)]
    return outputs, lsb, inl, dnl


def fixed(value, places):
    """Rounded text without a negative zero."""
    return f"{round(value, places) + 0.0:.{places}f}"


def worst(values):
    """Code and value of the largest magnitude, the lower code on a tie.

    Magnitudes are compared to 1e-9 LSB, so that rounding noise picks no code."""
    code = max(range(len(values)), key=lambda index: (round(abs(values[index]), 9), -index))
    return code, values[code]


def read_weights_log(path):
    """Bit weights in volts from the weights bench's log, every weight_<dac><bit>_uv line exactly once."""
    names = [f"weight_{dac}{k}" for dac in ("p", "n") for k in range(BITS)]
    found = {}
    with open(path) as file:
        for line in file:
            match = WEIGHT_LINE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise ValueError(f"{path}: {len(printed)} lines of {name}_uv, expected one")
        try:
            value = float(printed[0])
        except ValueError:
            raise ValueError(f"{path}: cannot read the value of {name}_uv: {printed[0]}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: cannot read the value of {name}_uv: {printed[0]}")
        values[name] = value * 1e-6
    return values


def both_dacs(values):
    return {dac: linearity([values[f"weight_{dac}{k}"] for k in range(BITS)]) for dac in ("p", "n")}


def write_table(path, heading, results):
    with open(path, "w") as table:
        table.write(heading)
        table.write("code,trimp_uv,trimp_inl_lsb,trimp_dnl_lsb,trimn_uv,trimn_inl_lsb,trimn_dnl_lsb\n")
        for code in range(CODES):
            row = [str(code)]
            for dac in ("p", "n"):
                outputs, _, inl, dnl = results[dac]
                row += [fixed(outputs[code] * 1e6, 3), fixed(inl[code], 4), fixed(dnl[code], 4)]
            table.write(",".join(row) + "\n")


def summary_fields(dac, result):
    outputs, lsb, inl, dnl = result
    inl_code, inl_value = worst(inl)
    dnl_code, dnl_value = worst(dnl)
    return [f"trim{dac}", fixed(lsb * 1e6, 4), fixed(outputs[-1] * 1e6, 3), str(inl_code),
            fixed(inl_value, 4), str(dnl_code), fixed(dnl_value, 4)]


def params_record(arguments):
    try:
        results = both_dacs(read_parameters(arguments.params))
    except (OSError, ValueError) as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1

    heading = f"# made by {arguments.command or 'model/dac_linearity.py'} from {arguments.params}\n"
    write_table(arguments.table, heading, results)
    with open(arguments.summary, "w") as summary:
        summary.write(heading)
        summary.write("dac,lsb_uv,full_scale_uv,worst_inl_code,worst_inl_lsb,worst_dnl_code,worst_dnl_lsb\n")
        for dac in ("p", "n"):
            summary.write(",".join(summary_fields(dac, results[dac])) + "\n")
    return 0


def sample_log(runs, sample):
    return os.path.join(runs, "spec", "weights", f"tt_sample_{sample}", "command.log")


def samples_record(arguments):
    """A table for each mismatch sample of a weights run at tt, their summary, and the worst of all."""
    if arguments.count < 1:
        print("dac_linearity: the sample count must be positive", file=sys.stderr)
        return 1
    try:
        results = {sample: both_dacs(read_weights_log(sample_log(arguments.runs, sample)))
                   for sample in range(1, arguments.count + 1)}
    except (OSError, ValueError) as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1

    made_by = arguments.command or "model/dac_linearity.py"
    os.makedirs(arguments.folder, exist_ok=True)
    for sample, result in results.items():
        heading = f"# made by {made_by} from mismatch sample {sample} of {arguments.runs}\n"
        write_table(os.path.join(arguments.folder, f"dac_linearity_sample_{sample:02d}.csv"), heading, result)

    with open(os.path.join(arguments.folder, "dac_linearity_samples.csv"), "w") as summary:
        summary.write(f"# made by {made_by} from {arguments.count} mismatch samples of {arguments.runs}\n")
        summary.write("sample,dac,lsb_uv,full_scale_uv,worst_inl_code,worst_inl_lsb,worst_dnl_code,worst_dnl_lsb\n")
        for sample, result in results.items():
            for dac in ("p", "n"):
                summary.write(",".join([str(sample)] + summary_fields(dac, result[dac])) + "\n")

    # a binary DAC steps at code c by the carry into the lowest set bit of c, so the worst DNL
    # over every code is the worst at the carries
    for index, kind in ((2, "inl"), (3, "dnl")):
        value, sample, dac, code = max(
            ((abs(result[dac][index][code]), sample, dac, code)
             for sample, result in results.items() for dac in ("p", "n") for code in range(CODES)),
            key=lambda entry: (round(entry[0], 9), -entry[1]))
        signed = results[sample][dac][index][code]
        print(f"worst_{kind}_lsb = {fixed(signed, 4)} (sample {sample}, trim{dac}, code {code})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="source", required=True)
    params = commands.add_parser("params", help="one parameter file")
    params.add_argument("params")
    params.add_argument("table", help="CSV of every code")
    params.add_argument("summary", help="CSV of the worst codes")
    samples = commands.add_parser("samples", help="the mismatch samples of a weights run")
    samples.add_argument("runs", help="the --out folder of signoff sim ... weights --samples N")
    samples.add_argument("count", type=int)
    samples.add_argument("folder", help="folder for a CSV of each sample and their summary")
    for command in (params, samples):
        command.add_argument("--command", default="", help="the command that made the record, for its first line")
    arguments = parser.parse_args(argv)
    return params_record(arguments) if arguments.source == "params" else samples_record(arguments)


if __name__ == "__main__":
    sys.exit(main())
