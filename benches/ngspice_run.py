"""ngspice runs of the command benches, with one rule for what voids a run."""
import ctypes
import math
import os
import re
import signal
import subprocess
import threading

TIMEOUT_S = 900
PR_SET_PDEATHSIG = 1

# ngspice exits with 0 after most errors, so every line of its log is searched as well
FAILURES = re.compile(
    r"error|abort|fatal|timestep too small|singular|no convergence|stepping failed"
    r"|not available|no such vector|unknown|cannot|can't",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def bench_environment(*numbers):
    """The header, netlist and folder that signoff sets for a command bench's run, then the named numbers."""
    try:
        paths = [os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR")]
        values = [float(os.environ[f"SIGNOFF_{name}"]) for name in numbers]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    except ValueError as error:
        raise BenchError(f"a number from signoff: {error}") from None
    return (*paths, *values)


def check_log(text, name):
    for line in text.splitlines():
        if FAILURES.search(line):
            raise BenchError(f"{name}: {line.strip()}")


def read_figures(text, names, name):
    """Each named figure from its one "name = number" line of the log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for figure in names:
        printed = found.get(figure, [])
        if len(printed) != 1:
            raise BenchError(f"{name}: {len(printed)} lines of {figure}, expected one")
        try:
            value = float(printed[0])
        except ValueError:
            raise BenchError(f"{name}: {figure} = {printed[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {figure} = {printed[0]}")
        values[figure] = value
    return values


def end_with_parent():
    # the run has a session of its own, out of reach of a signal to the bench's group, so it is
    # killed when the bench dies, however the bench was ended
    libc = ctypes.CDLL(None, use_errno=True)
    libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)


def end(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def terminated(number, frame):
    raise SystemExit(128 + number)


def run(text, name, directory, figures=(), timeout=TIMEOUT_S, command=("ngspice", "-b")):
    """Write NAME.sp into the folder, run it there, keep NAME.log, and return the log and the figures."""
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)

    # a session of its own, so a time-out ends every process of the run
    try:
        process = subprocess.Popen(
            [*command, path], cwd=directory, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, start_new_session=True, preexec_fn=end_with_parent,
        )
    except OSError as error:
        raise BenchError(f"{name}: {error}") from error

    main_thread = threading.current_thread() is threading.main_thread()
    if main_thread:
        previous = signal.signal(signal.SIGTERM, terminated)
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        end(process)
        log, _ = process.communicate()
        log += f"\nrun stopped after {timeout} s\n"
        status = None
    except BaseException:
        end(process)
        process.wait()
        raise
    else:
        status = process.returncode
    finally:
        if main_thread:
            signal.signal(signal.SIGTERM, previous)

    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(log)
    if status is None:
        raise BenchError(f"{name}: no end after {timeout} s")
    if status != 0:
        raise BenchError(f"{name}: ngspice exit status {status}")
    check_log(log, name)
    return log, read_figures(log, tuple(figures), name)
