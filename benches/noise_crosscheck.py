#!/usr/bin/env python3
"""Transistor calibrations with seeds of the model's noise in series with gp, against the model's codes."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from ngspice_run import BenchError, bench_environment, read_figures, run  # noqa: E402

ROOT = model.ROOT
DECK = os.path.join(ROOT, "benches", "noise_crosscheck.sp")
TOP = os.path.join(ROOT, "build", "noise", "coifa_noise.spice")
SEEDS = os.path.join(ROOT, "tests", "cases", "noise_crosscheck_seeds.txt")
WORKERS = 2
TIMEOUT_S = 1200

# the noise runs from half a point before the clock edge that raises cal to 250 cycles and half a
# point after it, as the deck reads it; each change of level is a 1 ns ramp centred on its point
CLOCK_S = 1 / model.CLOCK_HZ
CYCLE_BOUND = 250
RAMP_S = 1e-9
FIGURES = ("cycles", "cal_edge_us", "noise_end_us", "code", "range_err", "done", "offset_uv", "noise_left_uv")
# the deck's cal edge and noise end must land on the bench's own to within this, and the source must
# be back at zero in the read window
TIME_TOLERANCE_S = 1e-12
NOISE_LEFT_UV = 1e-3


def read_seeds(path):
    seeds = None
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if fields[0] != "seeds" or seeds is not None:
                raise BenchError(f"{path}: unread line {line.strip()!r}")
            try:
                seeds = [int(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"{path}: unread seed in {line.strip()!r}") from None
    if not seeds or len(set(seeds)) != len(seeds):
        raise BenchError(f"{path}: expected distinct seeds")
    return seeds


def noise_points(step):
    """Points from half a point before the cal edge to 250 cycles and half a point after it."""
    return round((CYCLE_BOUND * CLOCK_S + step) / step)


def pwl_points(values, origin, step):
    """Time and level pairs of a noise held over each point from origin, zero before and after."""
    pairs = [(origin - RAMP_S / 2, 0.0)]
    for k, value in enumerate(values):
        pairs += [(origin + k * step + RAMP_S / 2, value), (origin + (k + 1) * step - RAMP_S / 2, value)]
    pairs.append((origin + len(values) * step + RAMP_S / 2, 0.0))
    return pairs


def write_pwl(path, pairs):
    with open(path, "w") as handle:
        handle.write("".join(f"{time:.12e} {value:.6e}\n" for time, value in pairs))


def source_line(pairs):
    """The deck's noise source carrying the waveform, eight pairs a line."""
    chunks = [" ".join(f"{time:.12e} {value:.6e}" for time, value in pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return "vnoise gp gp_switches pwl(\n" + "\n".join(f"+ {chunk}" for chunk in chunks) + "\n+ )"


def deck(pairs=None):
    lines = model.adapted_deck(DECK, "coifa noise cross-check, calibration with noise in series with gp")
    sources = [i for i, line in enumerate(lines) if line.split()[:1] == ["vnoise"]]
    if len(sources) != 1:
        raise BenchError(f"the cross-check deck has {len(sources)} vnoise lines, expected one")
    if pairs is not None:
        lines[sources[0]] = source_line(pairs)
    return "\n".join(lines) + "\n"


def transistor_run(name, pairs, directory):
    _, values = run(deck(pairs), name, directory, figures=FIGURES, timeout=TIMEOUT_S)
    return values


def model_side(vdd, seeds):
    """Block parameters, the density at the corner, and the model's codes without noise and for each seed."""
    parameters, _ = model.block_parameters(vdd)
    code, cycles, done, _ = model.run_model(parameters)
    if done != 1:
        raise BenchError("the model never froze its code")
    settings, _ = model.noise_settings()
    generator = model.noise_generator(settings)
    step = settings["step_s"]
    count = noise_points(step)
    if count > settings["points"]:
        raise BenchError(f"the settings hold {settings['points']} points, the cross-check needs {count}")
    # the model sees the transistors' noise, which ends with the waveform
    sequences = [(seed, generator.sequence(seed)[:count] + [0.0] * (settings["points"] - count)) for seed in seeds]
    results = model.noise_model_runs(parameters, "model_crosscheck", step, sequences)
    return (int(code), int(cycles)), generator, count, sequences, results


def main():
    _, _, directory, vdd = bench_environment("VDD")
    if not os.path.exists(TOP):
        raise BenchError(f"no bench-only top at {TOP} (make noise-crosscheck builds it)")
    seeds = read_seeds(SEEDS)

    with ThreadPoolExecutor(WORKERS) as pool:
        noiseless_future = pool.submit(transistor_run, "noiseless", None, directory)
        model_future = pool.submit(model_side, vdd, seeds)
        noiseless = noiseless_future.result()
        (model_code, model_cycles), generator, count, sequences, results = model_future.result()
        step = generator.step

        # the noise's origin is the noiseless run's cal edge, which no noise can move
        edge = noiseless["cal_edge_us"] * 1e-6
        origin = edge - step / 2
        runs = {}
        for seed, values in sequences:
            pairs = pwl_points(values[:count], origin, step)
            write_pwl(os.path.join(directory, f"noise_seed_{seed}.pwl"), pairs)
            runs[seed] = pool.submit(transistor_run, f"seed_{seed}", pairs, directory)
        transistors = {seed: future.result() for seed, future in runs.items()}

    for name, values in [("noiseless", noiseless)] + [(f"seed_{seed}", transistors[seed]) for seed in seeds]:
        if abs(values["cal_edge_us"] * 1e-6 - edge) > TIME_TOLERANCE_S:
            raise BenchError(f"{name}: cal rose at {values['cal_edge_us']} us, "
                             f"the noise was placed for {edge * 1e6} us")
        if abs(values["noise_end_us"] * 1e-6 - (origin + count * step)) > TIME_TOLERANCE_S:
            raise BenchError(f"{name}: the deck reads after {values['noise_end_us']} us, the noise ends elsewhere")
        if values["done"] != 1:
            raise BenchError(f"{name}: no done before the read window")
        if values["noise_left_uv"] > NOISE_LEFT_UV:
            raise BenchError(f"{name}: {values['noise_left_uv']} uV of noise left in the read window")

    print(f"noiseless_model_code = {model_code}")
    print(f"noiseless_model_cycles = {model_cycles}")
    print(f"noiseless_transistor_code = {noiseless['code']:.0f}")
    print(f"noiseless_transistor_cycles = {noiseless['cycles']:.0f}")
    print(f"noiseless_transistor_offset_uv = {noiseless['offset_uv']:.3f}")
    print(f"cal_edge_us = {edge * 1e6:.4f}")
    print(f"noise_end_us = {(origin + count * step) * 1e6:.4f}")
    for label, frequency in (("1k", 1e3), ("1m", 1e6)):
        print(f"noise_{label}_nv = {math.sqrt(generator.density(frequency)) * 1e9:.3f}")
    matched = 0
    for (seed, _), (code, cycles, done, range_err) in zip(sequences, results):
        transistor = transistors[seed]
        matched += int(code == int(transistor["code"]))
        print(f"seed_{seed}_model_code = {code}")
        print(f"seed_{seed}_model_cycles = {cycles}")
        print(f"seed_{seed}_transistor_code = {transistor['code']:.0f}")
        print(f"seed_{seed}_transistor_cycles = {transistor['cycles']:.0f}")
        print(f"seed_{seed}_transistor_range_err = {transistor['range_err']:.0f}")
        print(f"seed_{seed}_transistor_offset_uv = {transistor['offset_uv']:.3f}")
        print(f"seed_{seed}_code_difference = {abs(code - int(transistor['code']))}")
    print(f"seeds_matched = {matched}")
    print(f"seeds = {len(seeds)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"noise cross-check: {error}", file=sys.stderr)
        sys.exit(1)
