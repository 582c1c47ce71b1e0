#!/usr/bin/env python3
"""Re-trim of the stored 27 C code at a corner's temperature, on the transistors with the cosimulated controller."""
import os
import sys

import drift
from ngspice_run import BenchError, bench_environment, read_figures, run

COLD = -40
HOT = 105
CLOCK = 200e-9
RELEASE = 1.1e-6

# load is held for five clocks inside the power-up wait, which ends at 13.8 us
LOAD_RISE = 2.1e-6
LOAD_FALL = 3.1e-6

# the stored code's offset is read after the trim reference line has settled and before the launch,
# which comes on the third clock edge after the retrim edge; the edge falls between two clock edges
LOADED_WINDOW = (14.5e-6, 16.5e-6)
RETRIM_RISE = 16.1e-6
RETRIM_FALL = 17.1e-6

# a re-trim within the rows' 100 clocks is read from the short run, a slower one from a run long
# enough for the 27-step limit (3 clocks of synchroniser, a settling clock and 27 steps of 9)
SETTLED = 1e-6
WINDOW = 2e-6
SHORT_CLOCKS = 100
LONG_CLOCKS = 3 + 1 + 27 * 9 + 2
SHORT_STOP = RETRIM_RISE + SHORT_CLOCKS * CLOCK + SETTLED + WINDOW + 0.2e-6
LONG_STOP = RETRIM_RISE + LONG_CLOCKS * CLOCK + SETTLED + WINDOW + 0.2e-6
TIMEOUT_S = 900

# the stored code's offset in the transient must be the op's at the same temperature; a gap means
# that the mismatch draws differ between the two decks or that the reference line has not settled
LOADED_TOLERANCE = 5e-6

FIGURES = ("retrim_cycles", "code", "range_err", "offset_loaded_uv", "retrim_offset_uv")
CHECKS = ("temperature", "code_loaded", "done_loaded", "retrim_started", "retrim_finished")


class Unfinished(BenchError):
    pass


def code_in_levels(code):
    """code_in8 down to code_in0 of a signed code, as 0 or 1: the sign, then the magnitude from its msb."""
    if not isinstance(code, int) or isinstance(code, bool) or abs(code) > drift.FULL_SCALE:
        raise BenchError(f"code {code!r} is outside -{drift.FULL_SCALE}..{drift.FULL_SCALE}")
    return [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in range(7, -1, -1)]


def microseconds(seconds):
    return f"{seconds * 1e6:.4f}u"


def retrim_deck(code, temperature, header, netlist, root, stop=SHORT_STOP, data="retrim.dat"):
    """retrim_deck(code, temperature, header, netlist, root, stop=SHORT_STOP, data="retrim.dat") -> deck text.

    The follower at 0.45 V with the cosimulated controller, start low, the signed code loaded in the
    wait and retrim pulsed after it, at the temperature in C. The deck writes offset, code and cal
    against time into the file data.
    """
    levels = code_in_levels(code)
    code_nodes = [f"code_in{bit}" for bit in range(8, -1, -1)]
    code_out = [f"code{bit}" for bit in range(8, -1, -1)]

    window_from, window_to = (microseconds(edge) for edge in LOADED_WINDOW)
    magnitude = " + ".join(f"{1 << bit}*v(code{bit})" for bit in range(8))
    lines = [
        f"coifa re-trim of stored code {code} at {temperature:g} C",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/coifa.spice",
        f".include {root}/benches/amplifier.inc",
        f".temp {temperature:g}",
        "",
        "vsupply vdd 0 pwl(0 0 1u {vdd})",
        "vin in_src 0 0.45",
        "rin in_src inp 100",
        "rfb out inn 100",
        "",
        "* 5 mhz clock, reset released after the supply ramp, start low, gamma0 = 5, no timer",
        "vclk clk 0 pulse(0 {vdd} 0 1n 1n 99n 200n)",
        f"vrst rst_n 0 pwl(0 0 {microseconds(RELEASE)} 0 {microseconds(RELEASE + 1e-9)} {{vdd}})",
        "vstart start 0 0",
        "vgamma2 gamma2 0 {vdd}",
        "vgamma1 gamma1 0 0",
        "vgamma0 gamma0 0 {vdd}",
        "vperiod3 period3 0 0",
        "vperiod2 period2 0 0",
        "vperiod1 period1 0 0",
        "vperiod0 period0 0 0",
        "",
        "* stored code, loaded in the wait; retrim after it",
        f"vload load 0 pwl(0 0 {microseconds(LOAD_RISE)} 0 {microseconds(LOAD_RISE + 1e-9)} {{vdd}}"
        f" {microseconds(LOAD_FALL)} {{vdd}} {microseconds(LOAD_FALL + 1e-9)} 0)",
        f"vretrim retrim 0 pwl(0 0 {microseconds(RETRIM_RISE)} 0 {microseconds(RETRIM_RISE + 1e-9)} {{vdd}}"
        f" {microseconds(RETRIM_FALL)} {{vdd}} {microseconds(RETRIM_FALL + 1e-9)} 0)",
    ]
    lines += [f"v{node} {node} 0 {{{level}*vdd}}" for node, level in zip(code_nodes, levels)]

    lines += [
        "",
        f".include {root}/benches/controller.inc",
        f'.model ctrl d_cosim simulation="{root}/build/rtl/coifa_ctrl_cosim.so" delay=100p',
    ]

    saved = ["v(out)", "v(inp)", "v(vdd)", "v(retrim)", "v(cal)", "v(done)", "v(range_err)"]
    saved += [f"v({node})" for node in code_out]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 1n {microseconds(stop)} 0 5n",
        "let temperature = @rin[temp]",
        'echo "temperature = $&temperature"',
        "let offset = v(out) - v(inp)",
        "",
        "* stored code before the re-trim",
        f"meas tran supply avg v(vdd) from={window_from} to={window_to}",
        f"let magnitude = {magnitude}",
        "let codev = magnitude * (1 - 2*v(code8)/supply) / supply",
        f"meas tran before avg codev from={window_from} to={window_to}",
        f"meas tran done_low min v(done) from={window_from} to={window_to}",
        f"meas tran loaded avg offset from={window_from} to={window_to}",
        "let code_loaded = floor(before + 0.5)",
        "let done_loaded = floor(done_low / supply + 0.5)",
        "let offset_loaded_uv = loaded * 1e6",
        'echo "code_loaded = $&code_loaded"',
        'echo "done_loaded = $&done_loaded"',
        'echo "offset_loaded_uv = $&offset_loaded_uv"',
        "",
        "* a re-trim that has not ended in time for its window is read from a longer run",
        "meas tran t_retrim when v(retrim)=0.8 rise=1",
        f"meas tran cal_high max v(cal) from=$&t_retrim to={microseconds(stop)}",
        f"meas tran done_end find v(done) at={microseconds(stop)}",
        "let retrim_started = cal_high gt supply/2",
        "let retrim_finished = 0",
        "if retrim_started",
        "  if done_end gt supply/2",
        "    meas tran t_done when v(done)=0.8 rise=1 from=$&t_retrim",
        f"    let retrim_finished = t_done + {microseconds(SETTLED + WINDOW)} le {microseconds(stop)}",
        "  end",
        "end",
        'echo "retrim_started = $&retrim_started"',
        'echo "retrim_finished = $&retrim_finished"',
        "",
        "* new code and its offset, from 1 us after done",
        "if retrim_finished",
        "  let retrim_cycles = floor((t_done - t_retrim) / 200n + 0.5)",
        f"  let t_from = t_done + {microseconds(SETTLED)}",
        f"  let t_to = t_done + {microseconds(SETTLED + WINDOW)}",
        "  meas tran after avg codev from=$&t_from to=$&t_to",
        "  meas tran flag max v(range_err) from=$&t_from to=$&t_to",
        "  meas tran post avg offset from=$&t_from to=$&t_to",
        "  let code = floor(after + 0.5)",
        "  let range_err = floor(flag / supply + 0.5)",
        "  let retrim_offset_uv = post * 1e6",
        '  echo "retrim_cycles = $&retrim_cycles"',
        '  echo "code = $&code"',
        '  echo "range_err = $&range_err"',
        '  echo "retrim_offset_uv = $&retrim_offset_uv"',
        "end",
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} offset codev v(cal) v(done)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)



def read_retrim(log, name, code=None, temperature=None):
    """read_retrim(log, name, code=None, temperature=None) -> {figure: value} for FIGURES.

    Checks the run's temperature and the loaded code where given. Raises Unfinished when done rose
    too late for the run's stop, and BenchError on any other fault.
    """
    checks = read_figures(log, CHECKS, name)
    if temperature is not None and abs(checks["temperature"] - temperature) > 1e-6:
        raise BenchError(f"{name}: ran at {checks['temperature']:g} C, expected {temperature:g} C")
    if code is not None and checks["code_loaded"] != code:
        raise BenchError(f"{name}: code {checks['code_loaded']:g} after the load, expected {code}")
    if checks["done_loaded"] != 1:
        raise BenchError(f"{name}: done low with the stored code loaded")
    if checks["retrim_started"] != 1:
        raise BenchError(f"{name}: the re-trim never started")
    if checks["retrim_finished"] != 1:
        raise Unfinished(f"{name}: done rose too late for the run's stop")
    figures = read_figures(log, FIGURES, name)
    for integer in ("retrim_cycles", "code", "range_err"):
        if figures[integer] != int(figures[integer]):
            raise BenchError(f"{name}: {integer} = {figures[integer]} is not an integer")
        figures[integer] = int(figures[integer])
    return figures


def retrim_run(code, temperature, header, netlist, root, directory, name="retrim"):
    """retrim_run(code, temperature, header, netlist, root, directory, name="retrim") -> {figure: value}.

    Runs NAME.sp in the directory, and NAME_long.sp as well when the re-trim outlasts the short run.
    """
    try:
        deck = retrim_deck(code, temperature, header, netlist, root, data=name + ".dat")
        log, _ = run(deck, name, directory, timeout=TIMEOUT_S)
        return read_retrim(log, name, code, temperature)
    except Unfinished:
        pass
    long_name = name + "_long"
    deck = retrim_deck(code, temperature, header, netlist, root, stop=LONG_STOP, data=long_name + ".dat")
    log, _ = run(deck, long_name, directory, timeout=TIMEOUT_S)
    return read_retrim(log, long_name, code, temperature)


def op_offset(code, temperature, header, netlist, root, directory, name):
    """The follower's offset at an op with the code held on the trim bits, from the trim search's deck."""
    control = [f"dc temp {temperature:g} {temperature:g} 1", "let offset = v(out) - v(inp)", "print offset"]
    _, figures = run(drift.deck(code, control, header, netlist, root), name, directory, figures=("offset",))
    return figures["offset"]


def labelled(figure, label):
    if figure.endswith("_uv"):
        return f"{figure[:-3]}_{label}_uv"
    return f"{figure}_{label}"


def worse(cold, hot, code_27):
    """Per figure, the worse of two temperatures: larger |offset|, more cycles, range_err if either, the code that moved more."""
    picked = {}
    for figure in FIGURES:
        if figure not in cold or figure not in hot:
            raise BenchError(f"{figure} is missing at {'-40' if figure not in cold else '105'} C")
    for figure in ("offset_loaded_uv", "retrim_offset_uv"):
        picked[figure] = max(cold[figure], hot[figure], key=abs)
    picked["retrim_cycles"] = max(cold["retrim_cycles"], hot["retrim_cycles"])
    picked["range_err"] = max(cold["range_err"], hot["range_err"])
    picked["code"] = max(cold["code"], hot["code"], key=lambda code: abs(code - code_27))
    return picked


def number(figure, value):
    if figure.endswith("_uv"):
        return f"{value:.3f}"
    return f"{int(value)}"


def temperatures(corner_temp):
    """Transient temperatures by label; a corner at the trim temperature re-trims at both ends of the range."""
    if corner_temp == drift.TRIM_TEMP:
        return {"cold": COLD, "hot": HOT}
    return {"": corner_temp}


def figure_lines(code_27, results):
    """The printed figures: one temperature's as they are, or the worse of cold and hot and then both."""
    lines = [f"code_27 = {code_27}"]
    if set(results) == {""}:
        picked = results[""]
    elif set(results) == {"cold", "hot"}:
        picked = worse(results["cold"], results["hot"], code_27)
    else:
        raise BenchError(f"results at {sorted(results)}")
    lines += [f"{figure} = {number(figure, picked[figure])}" for figure in FIGURES]
    if "" not in results:
        for label in ("cold", "hot"):
            lines += [f"{labelled(figure, label)} = {number(figure, results[label][figure])}" for figure in FIGURES]
    return lines


def main():
    root = os.getcwd()
    try:
        header, netlist, directory, corner_temp = bench_environment("TEMP")
        code_27, _ = drift.trim_search(header, netlist, root, directory)
        results = {}
        for label, temperature in temperatures(corner_temp).items():
            name = f"retrim_{label}" if label else "retrim"
            figures = retrim_run(code_27, temperature, header, netlist, root, directory, name)
            offset_op = op_offset(code_27, temperature, header, netlist, root, directory, f"op_{label or 'corner'}")
            if abs(figures["offset_loaded_uv"] * 1e-6 - offset_op) > LOADED_TOLERANCE:
                raise BenchError(
                    f"{name}: stored code {code_27} gives {figures['offset_loaded_uv']:.3f} uV in the transient"
                    f" and {offset_op * 1e6:.3f} uV at the op, at {temperature:g} C"
                )
            results[label] = figures
        lines = figure_lines(code_27, results)
    except BenchError as error:
        print(f"retrim: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
