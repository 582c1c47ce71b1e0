#!/usr/bin/env python3
"""Bench-only copy of the top, coifa_noise, in which the switches' gp and the core's gp are two ports."""
import re
import sys

NAME = "coifa"
COPY = "coifa_noise"
SWITCHED = "gp_switches"


class TopError(Exception):
    pass


def noise_top(text):
    """The top's subcircuit renamed, the switches' gp output renamed, and both gp nets made ports."""
    lines = text.splitlines()
    headers = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{NAME}\s", line, re.IGNORECASE)]
    ends = [i for i, line in enumerate(lines) if re.match(rf"\.ends\s+{NAME}\s*$", line, re.IGNORECASE)]
    if len(headers) != 1 or len(ends) != 1:
        raise TopError(f"expected one .subckt {NAME} and one .ends {NAME}")
    start, stop = headers[0], ends[0]

    # the header's last continuation line takes the two ports
    last = start
    while last + 1 < stop and lines[last + 1].startswith("+"):
        last += 1
    ports = " ".join(line.lstrip("+") for line in lines[start:last + 1]).split()[2:]
    if "gp" in ports or SWITCHED in ports:
        raise TopError(f"{NAME} already has a port gp or {SWITCHED}")

    switches = [i for i in range(last + 1, stop) if re.match(r"xswitches\s", lines[i], re.IGNORECASE)]
    if len(switches) != 1:
        raise TopError(f"expected one xswitches in {NAME}, found {len(switches)}")
    fields = lines[switches[0]].split()
    if fields.count("gp") != 1:
        raise TopError("the switches' instance does not name gp exactly once")

    result = list(lines)
    result[start] = re.sub(rf"^(\.subckt\s+){NAME}\b", rf"\g<1>{COPY}", lines[start], flags=re.IGNORECASE)
    result[last] = result[last] + f" gp {SWITCHED}"
    result[switches[0]] = " ".join(SWITCHED if field == "gp" else field for field in fields)
    result[stop] = f".ends {COPY}"
    body = result[start:stop + 1]
    return "\n".join(["* made by benches/noise_top.py from the top, for the noise cross-check alone"] + body) + "\n"


def main(source, target):
    with open(source) as handle:
        text = noise_top(handle.read())
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise TopError("usage: noise_top.py TOP COPY")
        main(*sys.argv[1:])
    except (TopError, OSError) as error:
        print(f"noise_top: {error}", file=sys.stderr)
        sys.exit(1)
