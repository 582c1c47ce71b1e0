#!/usr/bin/env python3
"""Model bench: block simulations give the real-number model its parameters, the model
calibrates, and the transistor calibration runs beside it at the same corner."""

import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice_run import BenchError, bench_environment, read_figures, run  # noqa: E402
from noise_parts import NoiseError as RawError, read_raw  # noqa: E402
from noise_sequence import Generator, NoiseError, read_settings  # noqa: E402
from retrim import retrim_run  # noqa: E402

ROOT = os.getcwd()
VCM = 0.45
BITS = 8
FULL_SCALE = 2 ** BITS - 1
CLOCK_HZ = 5e6
RELEASE_S = 7.5 / CLOCK_HZ
COMPARATOR_STEP_V = 200e-6
COMPARATOR_SPAN_V = 4e-3
RUNNER = os.path.join(ROOT, "build", "model", "coifa_model_run")
MODEL_TIMEOUT_S = 60
RUNNER_FIGURES = ("code", "cycles", "done", "range_err")
RETRIM_OFFSET = 6

# noise statistics: the generator's settings and seeds, and the .noise sweep that gives the density
NOISE_SETTINGS = os.path.join(ROOT, "tests", "cases", "noise_seeds.txt")
NOISE_POINTS_PER_DECADE = 10
NOISE_RAW = "model_noise.raw"
SEED_LINE = re.compile(r"^seed (-?\d+) code (-?\d+) cycles (\d+) done ([01]) range_err ([01])$")

# The release is fitted only while the output stays between 0.35 V and vdd - 0.3 V. A dc sweep of the
# output stage alone at tt, ss_cold, ss_hot and ff_hot keeps its gain within 15% of the gain at 0.45 V
# there, and a saturated excursion would otherwise pass as a low release gain.
OUTPUT_FLOOR_V = 0.35
OUTPUT_HEADROOM_V = 0.3


# parameter extraction

def bit_weights(offsets, zero):
    """Input-referred offset change of each bit alone, from the offset with that bit on."""
    return [offset - zero for offset in offsets]


def lsb(weights):
    """End-point LSB of one DAC: its full-scale change over the code count."""
    return abs(sum(weights)) / FULL_SCALE


def carry_dnl(weights):
    """DNL in LSB at every binary carry 2^k - 1 to 2^k, k = 1 .. 7, from the bit weights."""
    unit = lsb(weights)
    if unit == 0:
        raise BenchError("a DAC with zero full scale")
    sign = 1 if sum(weights) > 0 else -1
    magnitudes = [sign * weight for weight in weights]
    return [(magnitudes[k] - sum(magnitudes[:k])) / unit - 1 for k in range(1, BITS)]


def null_code(zero, weights_p, weights_n):
    """The signed code whose superposed offset is least, the first guess of the release run."""
    best, best_offset = 0, abs(zero)
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        offset = abs(code_offset(code, zero, weights_p, weights_n))
        if offset < best_offset:
            best, best_offset = code, offset
    return best


def code_offset(code, zero, weights_p, weights_n):
    weights = weights_p if code >= 0 else weights_n
    magnitude = abs(code)
    return zero + sum(weights[k] for k in range(BITS) if magnitude >> k & 1)


def linear_range(vdd):
    """Lowest and highest excursion about vcm that the release fit accepts."""
    return OUTPUT_FLOOR_V - VCM, vdd - OUTPUT_HEADROOM_V - VCM


def release_fit(offsets, excursions, vdd):
    """Gain and offset of the release from two codes: excursion = (offset + r) * (1 + G)."""
    (offset_low, offset_high), (excursion_low, excursion_high) = offsets, excursions
    lowest, highest = linear_range(vdd)
    for excursion in excursions:
        if not lowest <= excursion <= highest:
            raise BenchError(f"release run: output {VCM + excursion:.3f} V is outside the linear range "
                             f"{VCM + lowest:.2f} V to {VCM + highest:.2f} V")
    if offset_high == offset_low:
        raise BenchError("release run: both codes gave one offset")
    gain = (excursion_high - excursion_low) / (offset_high - offset_low) - 1
    if gain <= 0:
        raise BenchError(f"release run: gain {gain:.3g} is not positive")
    return gain, excursion_low / (1 + gain) - offset_low


def retrim_start(code):
    """The code a re-trim starts from: RETRIM_OFFSET codes toward zero, and up from zero itself."""
    if abs(code) > FULL_SCALE:
        raise BenchError(f"code {code} is outside -{FULL_SCALE}..{FULL_SCALE}")
    return code - RETRIM_OFFSET if code > 0 else code + RETRIM_OFFSET


def ugf_from_release(gain, dc_gain, seconds):
    """Unity-gain frequency for which A (1 - exp(-2 pi f t / A)) equals the release gain."""
    if not 0 < gain < dc_gain:
        raise BenchError(f"release gain {gain:.4g} outside 0 .. {dc_gain:.4g}")
    return -dc_gain * math.log(1 - gain / dc_gain) / (2 * math.pi * seconds)


def comparator_threshold(levels, decisions):
    """Switching level of a monotone staircase: midway between the last and first of each decision."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise BenchError("comparator run: levels and decisions do not pair up")
    changes = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
    if len(changes) != 1:
        raise BenchError(f"comparator run: {len(changes)} changes of decision, expected one")
    i = changes[0]
    return (levels[i - 1] + levels[i]) / 2


# decks

def title_and_includes(title):
    return [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/spice/coifa.spice"]


def amplifier_deck(title):
    return title_and_includes(title) + [f".include {ROOT}/benches/amplifier.inc", "vsupply vdd 0 {vdd}"]


def trim_sources(prefix, bits):
    lines = []
    for side in ("p", "n"):
        for k in range(BITS):
            lines.append(f"v{side}{k} trim{side}{k}_drive 0 {{{prefix}{side}{k}*vdd}}")
            lines.append(f"r{side}{k} trim{side}{k}_drive trim{side}{k} 1k")
    return [f".param {' '.join(f'{prefix}{s}{k}={bits.get(s + str(k), 0)}' for s in 'pn' for k in range(BITS))}"] + lines


def weights_deck():
    """Operating points of the follower in calibration hold, code 0 and each bit alone."""
    lines = amplifier_deck("coifa model bench, trim bit weights in calibration hold") + [
        "vin in_src 0 0.45", "rin in_src inp 100", "rfb out inn 100",
        "vcal cal_drive 0 {vdd}", "rcal cal_drive cal 1k",
        "vhold hold_drive 0 {vdd}", "rhold hold_drive hold 1k",
        "rstrobe strobe 0 1k"] + trim_sources("bit", {})
    lines += [".control", "set num_threads=1", "save v(out) v(vcm)",
              "op", "let offset = v(out) - v(vcm)", 'echo "offset_zero = $&offset"']
    for side in "pn":
        for k in range(BITS):
            name = f"bit{side}{k}"
            lines += [f"alterparam {name}=1", "reset", "op", "let offset = v(out) - v(vcm)",
                      f'echo "offset_{side}{k} = $&offset"', f"alterparam {name}=0"]
    return lines + [".endc", ".end"]


def release_deck(code):
    """Calibration hold for one clock at a fixed code, then eight clocks of release."""
    magnitude = abs(code)
    side = "p" if code >= 0 else "n"
    bits = {f"{side}{k}": magnitude >> k & 1 for k in range(BITS)}
    hold_fall = 0.2e-6
    probe = hold_fall + RELEASE_S
    lines = amplifier_deck(f"coifa model bench, release at code {code}") + [
        "vin in_src 0 0.45", "rin in_src inp 100", "rfb out inn 100",
        "vcal cal_drive 0 {vdd}", "rcal cal_drive cal 1k",
        "vhold hold_source 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)",
        "xhold hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2",
        "rstrobe strobe 0 1k"] + trim_sources("bit", bits)
    lines += [".control", "set num_threads=1", "save v(out) v(vcm)",
              f"tran 1n {probe + 0.1e-6:.4g} 0 1n",
              "meas tran held find v(out) at=190n", "meas tran centre find v(vcm) at=190n",
              f"meas tran released find v(out) at={probe:.6g}", f"meas tran centre_late find v(vcm) at={probe:.6g}",
              "let offset = held - centre", "let excursion = released - centre_late",
              'echo "offset = $&offset"', 'echo "excursion = $&excursion"', ".endc", ".end"]
    return lines


def comparator_levels():
    count = int(round(2 * COMPARATOR_SPAN_V / COMPARATOR_STEP_V)) + 1
    rising = [-COMPARATOR_SPAN_V + i * COMPARATOR_STEP_V for i in range(count)]
    return rising, rising[::-1]


def comparator_deck():
    """StrongARM alone, a staircase of its input about vcm, one decision a strobe, up then down."""
    rising, falling = comparator_levels()
    levels = rising + falling
    period = 1 / CLOCK_HZ
    points = ["0", f"{VCM + levels[0]:.6f}"]
    # each level is set 10 ns after a strobe falls and held to 1 ns before the next level
    for i, level in enumerate(levels):
        start = 10e-9 + i * period
        points += [f"{start * 1e9:.1f}n", f"{VCM + level:.6f}", f"{(start + period - 1e-9) * 1e9:.1f}n", f"{VCM + level:.6f}"]
    lines = title_and_includes("coifa model bench, comparator threshold") + [
        "vsupply vdd 0 {vdd}",
        "vclock clock 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)",
        "xdriver clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2",
        "vout source 0 pwl(" + " ".join(points) + ")", "rout source inp 100", "cout inp 0 2p",
        "vcm centre 0 0.45", "rcm centre inn 100",
        "xdut inp inn strobe comp vdd 0 coifa_comparator", "ccomp comp 0 5f",
        ".control", "set num_threads=1", "save v(comp) v(vdd)",
        f"tran 0.1n {(200e-9 + len(levels) * period) * 1e9:.1f}n 0 0.5n"]
    for i in range(len(levels)):
        # each decision is read 95 ns after its strobe rises, before the strobe falls
        lines += [f"meas tran level{i} find v(comp) at={(100e-9 + (i + 1) * period + 95e-9) * 1e9:.1f}n",
                  f'echo "comp{i} = $&level{i}"']
    lines += ["let supply = v(vdd)[0]", 'echo "supply = $&supply"', ".endc", ".end"]
    return lines, levels


def adapted_deck(path, title):
    """A bench deck of the project with the header, the cells and the top in place of its includes."""
    lines = title_and_includes(title)
    with open(path) as deck:
        body = deck.read().splitlines()[1:]
    for line in body:
        if line.strip().lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if target.endswith("coifa.spice"):
                continue
            line = f".include {os.path.join(ROOT, 'benches', target)}"
        # ngspice prints every measure's name, and the runner voids a log with "error" on any line
        line = re.sub(r"\berror_flag\b", "range_flag", line)
        lines.append(line.replace("$ROOT", ROOT))
    return lines


def noise_deck(low_hz, high_hz):
    """The noise bench's follower with one sweep of the input-referred density over the noise band."""
    lines = adapted_deck(os.path.join(ROOT, "benches", "noise.sp"), "coifa model bench, input-referred noise")
    controls = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise BenchError(f"the noise bench has {len(controls)} control sections, expected one")
    # klu gives wrong noise, so the sparse solver is chosen here
    return lines[:controls[0]] + [
        ".control", "set num_threads=1", "option sparse",
        f"noise v(out) vin dec {NOISE_POINTS_PER_DECADE} {low_hz:g} {high_hz:g}",
        "setplot noise1", "set filetype=ascii", f"write {NOISE_RAW} inoise_spectrum", ".endc", ".end"]


def density_table(text):
    """Frequencies and input-referred densities in V2/Hz from the ascii raw file of the sweep."""
    try:
        vectors = read_raw(text)
    except RawError as error:
        raise BenchError(f"noise run: {error}") from None
    for name in ("frequency", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"noise run: no vector {name}")
    return vectors["frequency"], [value ** 2 for value in vectors["inoise_spectrum"]]


def seed_results(text, seeds):
    """Code, cycles, done and range_err of each seed, from the runner's one line a seed, in the seeds' order."""
    results = {}
    for line in text.splitlines():
        match = SEED_LINE.match(line.strip())
        if not match:
            raise BenchError(f"noise runs: unread line {line.strip()!r}")
        seed, code, cycles, done, range_err = (int(value) for value in match.groups())
        if seed in results:
            raise BenchError(f"noise runs: seed {seed} printed twice")
        results[seed] = (code, cycles, done, range_err)
    missing = [seed for seed in seeds if seed not in results]
    if missing or len(results) != len(seeds):
        raise BenchError(f"noise runs: {len(results)} seeds printed for {len(seeds)}, missing {missing[:5]}")
    return [results[seed] for seed in seeds]


def code_distances(codes, reference):
    """Largest distance of the codes from the reference, and how many lie 0, 1 and 2 or more codes off."""
    if not codes:
        raise BenchError("no codes to compare")
    distances = [abs(code - reference) for code in codes]
    return max(distances), [distances.count(0), distances.count(1), sum(1 for d in distances if d >= 2)]


# runs

def simulate(name, lines, names, timeout):
    _, values = run("\n".join(lines) + "\n", name, os.environ["SIGNOFF_DIR"], figures=names, timeout=timeout)
    return [values[figure] for figure in names]


def run_model(parameters, name="model", arguments=()):
    """The runner on a parameter file of its own; its output and errors go to NAME.log."""
    values = read_figures(runner_output(parameters, name, arguments), RUNNER_FIGURES, name)
    return [values[figure] for figure in RUNNER_FIGURES]


def runner_output(parameters, name, arguments):
    directory = os.environ["SIGNOFF_DIR"]
    path = os.path.join(directory, f"{name}.params")
    with open(path, "w") as handle:
        for parameter, value in parameters.items():
            handle.write(f"{parameter} {value:.9g}\n")
    if not os.access(RUNNER, os.X_OK):
        raise BenchError(f"no model runner at {RUNNER} (make -C model)")
    try:
        result = subprocess.run([RUNNER, f"+params={path}", *arguments], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, cwd=directory, timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end after {MODEL_TIMEOUT_S} s") from None
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: runner exit status {result.returncode}, see {name}.log")
    return result.stdout


def noise_settings():
    try:
        return read_settings(NOISE_SETTINGS)
    except (NoiseError, OSError) as error:
        raise BenchError(f"noise settings: {error}") from None


def noise_generator(settings):
    """A generator with the input-referred density of a .noise run at the corner."""
    directory = os.environ["SIGNOFF_DIR"]
    nyquist = 1 / (2 * settings["step_s"])
    run("\n".join(noise_deck(settings["low_hz"], 2 * nyquist)) + "\n", "noise", directory, timeout=300)
    with open(os.path.join(directory, NOISE_RAW)) as handle:
        frequencies, densities = density_table(handle.read())
    try:
        return Generator(frequencies, densities, settings)
    except NoiseError as error:
        raise BenchError(f"noise sequences: {error}") from None


def noise_model_runs(parameters, name, step, sequences):
    """One model calibration for each (seed, sequence), in their order."""
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}_sequences.txt")
    with open(path, "w") as handle:
        handle.write(f"step_s {step:.9g}\n")
        for seed, values in sequences:
            handle.write(f"seed {seed} " + " ".join(f"{value:.6e}" for value in values) + "\n")
    return seed_results(runner_output(parameters, name, (f"+noise={path}",)), [seed for seed, _ in sequences])


def noise_runs(parameters):
    """The density at the corner, then one model calibration for each seed of the settings."""
    settings, seeds = noise_settings()
    generator = noise_generator(settings)
    results = noise_model_runs(parameters, "model_noise", settings["step_s"],
                               [(seed, generator.sequence(seed)) for seed in seeds])
    return generator, results


def measure_bits():
    """Offset at code 0 and the weight of each bit of both DACs, from the operating points of the weights deck."""
    names = ["offset_zero"] + [f"offset_{side}{k}" for side in "pn" for k in range(BITS)]
    offsets = dict(zip(names, simulate("weights", weights_deck(), names, 300)))
    zero = offsets["offset_zero"]
    return [zero] + [bit_weights([offsets[f"offset_{side}{k}"] for k in range(BITS)], zero) for side in "pn"]


def print_bits(zero, weights_p, weights_n):
    print(f"offset_zero_uv = {zero * 1e6:.3f}")
    for side, weights in (("p", weights_p), ("n", weights_n)):
        for k in range(BITS):
            print(f"weight_{side}{k}_uv = {weights[k] * 1e6:.4f}")
    for side, weights in (("p", weights_p), ("n", weights_n)):
        print(f"lsb_{side}_uv = {lsb(weights) * 1e6:.3f}")


def block_parameters(vdd):
    """The model's parameters from the block simulations at the corner, and the figures behind them."""
    # trim bits
    zero, weights_p, weights_n = measure_bits()
    if not (sum(weights_p) < 0 < sum(weights_n)):
        raise BenchError("a trimp code must pull the offset down and a trimn code up")

    # open-loop gain of the follower
    loop_deck = adapted_deck(os.path.join(ROOT, "benches", "loop.sp"), "coifa model bench, follower loop gain")
    dc_gain = 10 ** (simulate("loop", loop_deck, ["gain_db"], 300)[0] / 20)

    # release about the null, one code each side of it
    guess = null_code(zero, weights_p, weights_n)
    low, high = max(guess - 4, -FULL_SCALE), min(guess + 4, FULL_SCALE)
    runs = [simulate(f"release_{name}", release_deck(code), ["offset", "excursion"], 300)
            for name, code in (("low", low), ("high", high))]
    gain, release_offset = release_fit([run[0] for run in runs], [run[1] for run in runs], vdd)
    ugf = ugf_from_release(gain, dc_gain, RELEASE_S)

    # comparator
    lines, levels = comparator_deck()
    comp_names = [f"comp{i}" for i in range(len(levels))]
    values = simulate("comparator", lines, comp_names + ["supply"], 300)
    supply = values[-1]
    decisions = [level > supply / 2 for level in values[:-1]]
    half = len(levels) // 2
    comp_offset = (comparator_threshold(levels[:half], decisions[:half])
                   + comparator_threshold(levels[half:], decisions[half:])) / 2

    parameters = {"vdd": vdd, "clock_hz": CLOCK_HZ, "offset_v": zero}
    parameters.update({f"weight_p{k}": weights_p[k] for k in range(BITS)})
    parameters.update({f"weight_n{k}": weights_n[k] for k in range(BITS)})
    parameters.update({"dc_gain": dc_gain, "ugf_hz": ugf, "comp_offset_v": comp_offset,
                       "release_offset_v": release_offset})
    return parameters, {"zero": zero, "weights_p": weights_p, "weights_n": weights_n, "gain": gain}


def main():
    header, netlist, directory, vdd, temperature = bench_environment("VDD", "TEMP")
    parameters, blocks = block_parameters(vdd)
    zero, weights_p, weights_n, gain = (blocks[name] for name in ("zero", "weights_p", "weights_n", "gain"))
    lsb_p, lsb_n = lsb(weights_p), lsb(weights_n)
    dnl = carry_dnl(weights_p) + carry_dnl(weights_n)
    dc_gain, ugf = parameters["dc_gain"], parameters["ugf_hz"]
    release_offset, comp_offset = parameters["release_offset_v"], parameters["comp_offset_v"]
    model_code, model_cycles, model_done, _ = run_model(parameters)

    # the same calibration under the amplifier's own noise, one run a seed
    started = time.monotonic()
    generator, noisy = noise_runs(parameters)
    noise_seconds = time.monotonic() - started
    noise_error, noise_counts = code_distances([result[0] for result in noisy], model_code)
    unfinished = sum(1 for result in noisy if result[2] != 1 or result[3] != 0)

    # transistors
    calibration = adapted_deck(os.path.join(ROOT, "benches", "calibration.sp"),
                               "coifa model bench, transistor calibration")
    code, cycles, offset = simulate("calibration", calibration, ["code", "cycles", "offset_uv"], 900)

    # re-trim of both from the transistors' code moved toward zero
    loaded = retrim_start(int(code))
    retrim_model_code, retrim_model_cycles, retrim_model_done, _ = run_model(
        parameters, "model_retrim", (f"+load={loaded}", "+retrim"))
    retrim = retrim_run(loaded, temperature, header, netlist, ROOT, directory)

    print_bits(zero, weights_p, weights_n)
    print(f"lsb_uv = {(lsb_p + lsb_n) / 2 * 1e6:.3f}")
    print(f"dnl_carry_lsb = {max(abs(value) for value in dnl):.4f}")
    print(f"dc_gain_db = {20 * math.log10(dc_gain):.2f}")
    print(f"release_gain = {gain:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.2f}")
    print(f"release_offset_uv = {release_offset * 1e6:.3f}")
    print(f"comp_offset_mv = {comp_offset * 1e3:.3f}")
    print(f"model_code = {model_code:.0f}")
    print(f"model_cycles = {model_cycles:.0f}")
    print(f"model_done = {model_done:.0f}")
    print(f"transistor_code = {code:.0f}")
    print(f"transistor_cycles = {cycles:.0f}")
    print(f"transistor_offset_uv = {offset:.3f}")
    print(f"code_error = {abs(model_code - code):.0f}")
    print(f"retrim_loaded_code = {loaded}")
    print(f"retrim_model_code = {retrim_model_code:.0f}")
    print(f"retrim_model_cycles = {retrim_model_cycles:.0f}")
    print(f"retrim_transistor_code = {retrim['code']}")
    print(f"retrim_transistor_cycles = {retrim['retrim_cycles']}")
    print(f"retrim_code_error = {abs(retrim_model_code - retrim['code']):.0f}")
    print(f"cal_noise_white_nv = {math.sqrt(generator.white) * 1e9:.3f}")
    for label, frequency in (("1k", 1e3), ("1m", 1e6)):
        print(f"cal_noise_{label}_nv = {math.sqrt(generator.density(frequency)) * 1e9:.3f}")
    print(f"cal_noise_rms_uv = {math.sqrt(generator.variance()) * 1e6:.3f}")
    print(f"cal_noise_seeds = {len(noisy)}")
    print(f"cal_noise_code_error = {noise_error:.0f}")
    for label, count in zip(("0", "1", "2_or_more"), noise_counts):
        print(f"cal_noise_seeds_{label} = {count}")
    print(f"cal_noise_cycles_max = {max(result[1] for result in noisy)}")
    print(f"cal_noise_unfinished = {unfinished}")
    print(f"cal_noise_seconds = {noise_seconds:.1f}")
    if model_done != 1 or retrim_model_done != 1:
        raise BenchError("the model never froze its code")
    if unfinished:
        raise BenchError(f"{unfinished} noise runs ended without done or with range_err")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
