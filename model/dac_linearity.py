#!/usr/bin/env python3
"""INL and DNL of both trim DACs at every code, from the bit weights of a model parameter file."""
import argparse
import math
import sys

BITS = 8
CODES = 1 << BITS
NAMES = (
    ["vdd", "clock_hz", "offset_v"]
    + [f"weight_p{k}" for k in range(BITS)]
    + [f"weight_n{k}" for k in range(BITS)]
    + ["dc_gain", "ugf_hz", "comp_offset_v", "release_offset_v"]
)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("table", help="CSV of every code")
    parser.add_argument("summary", help="text summary")
    parser.add_argument("--command", default="", help="the command that made the record, for its first line")
    arguments = parser.parse_args(argv)

    try:
        values = read_parameters(arguments.params)
        results = {dac: linearity([values[f"weight_{dac}{k}"] for k in range(BITS)]) for dac in ("p", "n")}
    except (OSError, ValueError) as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1

    heading = f"# made by {arguments.command or 'model/dac_linearity.py'} from {arguments.params}\n"
    with open(arguments.table, "w") as table:
        table.write(heading)
        table.write("code,trimp_uv,trimp_inl_lsb,trimp_dnl_lsb,trimn_uv,trimn_inl_lsb,trimn_dnl_lsb\n")
        for code in range(CODES):
            row = [str(code)]
            for dac in ("p", "n"):
                outputs, _, inl, dnl = results[dac]
                row += [fixed(outputs[code] * 1e6, 3), fixed(inl[code], 4), fixed(dnl[code], 4)]
            table.write(",".join(row) + "\n")

    with open(arguments.summary, "w") as summary:
        summary.write(heading)
        summary.write("dac,lsb_uv,full_scale_uv,worst_inl_code,worst_inl_lsb,worst_dnl_code,worst_dnl_lsb\n")
        for dac in ("p", "n"):
            outputs, lsb, inl, dnl = results[dac]
            inl_code, inl_value = worst(inl)
            dnl_code, dnl_value = worst(dnl)
            fields = [f"trim{dac}", fixed(lsb * 1e6, 4), fixed(outputs[-1] * 1e6, 3), str(inl_code),
                      fixed(inl_value, 4), str(dnl_code), fixed(dnl_value, 4)]
            summary.write(",".join(fields) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
