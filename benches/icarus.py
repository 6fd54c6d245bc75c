"""Icarus compile and run steps shared by the logic's command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
NOTE_PREFIXES = ("note: ", "check: ")


class BenchError(Exception):
    pass


def work_dir(name):
    path = Path(os.environ.get("SIGNOFF_DIR") or Path("build") / "logic" / name)
    path.mkdir(parents=True, exist_ok=True)
    return path


def compile_bench(sources, top, output, log):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    command = [os.environ.get("IVERILOG", "iverilog"), "-g2012", "-Wall", "-Wno-timescale",
               "-s", top, "-o", str(output)] + [str(source) for source in sources]
    result = _run(command, log)
    if result.returncode != 0 or not Path(output).is_file():
        raise BenchError(f"iverilog exited with {result.returncode}, see {log}")


def simulate(compiled, plusargs, log):
    command = [os.environ.get("VVP", "vvp"), "-n", str(compiled)] + list(plusargs)
    result = _run(command, log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    return result.stdout


def read_figures(text, expected):
    """Figures of one run, which must have finished and printed every expected figure once.

    vvp exits 0 after $error, so every line of its output must be a figure, a note or the
    $finish line, and anything else (an ERROR or FATAL block included) voids the run.
    """
    figures = {}
    finished = False
    for line in text.splitlines():
        if not line.strip() or line.startswith(NOTE_PREFIXES):
            continue
        if FINISH.match(line):
            finished = True
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"unexpected line in the simulation's output: {line.strip()}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite: {value}")
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        figures[name] = number
    if not finished:
        raise BenchError("the simulation did not reach $finish")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return figures


def _run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out") from None
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result
