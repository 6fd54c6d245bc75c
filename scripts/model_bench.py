#!/usr/bin/env python3
"""The model bench: block runs at one corner, giebra_model in Icarus, and the transistor channel beside it."""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|fail|not available|too small|abort|can't|cannot|unknown|no such", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)

# The OTA's second pole is read from its gain and phase at the loop's working frequencies,
# and Cin at the top of the channel's band, where it sets the corner.
POLE_FIT_HZ = 1e6
CIN_HZ = 250e3
NOISE_FIT_HZ = (1, 10, 100, 1e3, 10e3, 100e3)
SOURCE_OHM = 200.0
MODEL_STEP_NS = 10
CODES = 128
NGSPICE_SECONDS = 600
ICARUS_SECONDS = 600


class BenchError(Exception):
    pass


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise BenchError(f"{what} is not finite ({value})")
    return number


def read_figures(text, wanted, what):
    """{name: value} for each wanted name printed as 'name = number', every one finite."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = finite(match.group(2), f"{what}: {match.group(1)}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return found


def read_columns(path, columns, what):
    """Rows of a wrdata file, each with `columns` finite numbers."""
    if not path.is_file():
        raise BenchError(f"{what}: {path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BenchError(f"{what}: {path.name}:{number}: expected {columns} columns")
        rows.append([finite(word, f"{what}: {path.name}:{number}") for word in words])
    if not rows:
        raise BenchError(f"{what}: {path.name} is empty")
    return rows


# Decks

def subckts(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def instance_models(lines):
    """Subcircuit names that X lines use, with continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    used = set()
    for line in joined:
        if line[:1].lower() == "x":
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            if len(words) > 1:
                used.add(words[-1].lower())
    return used


def expand(path, listed, cell_files):
    """The deck's lines with its .inc files inlined. Cell files whose subcircuits signoff
    supplies are dropped, and the others are collected for later."""
    lines = []
    for line in path.read_text().split("\n"):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            lines.append(line)
        elif target.suffix == ".inc":
            lines.extend(expand(target, listed, cell_files))
        else:
            names = subckts(target.read_text())
            if not names <= listed:
                cell_files[target] = names
    return lines


def without_supply_params(line):
    """A .param line less vdd and vddd, which the corner's header sets."""
    if not re.match(r"^\s*\.param\s", line, re.IGNORECASE):
        return line
    kept = [word for word in line.split()[1:] if not re.match(r"^vddd?=", word, re.IGNORECASE)]
    return ".param " + " ".join(kept) if kept else "* " + line


def prepare(source, header, netlist):
    """The committed deck at `source`, rewritten to run on the corner's header and netlist."""
    listed = subckts(pathlib.Path(netlist).read_text())
    cell_files = {}
    lines = expand(source, listed, cell_files)
    title, body = lines[0], [without_supply_params(line) for line in lines[1:]]

    # a cell file is kept only if something in the deck, or in a kept file, uses it
    needed, used = [], instance_models(body)
    changed = True
    while changed:
        changed = False
        for target, names in cell_files.items():
            if target not in needed and names & used:
                needed.append(target)
                used |= instance_models(target.read_text().split("\n"))
                changed = True
    includes = [f".include {header}", f".include {netlist}"] + [f".include {target}" for target in needed]
    return "\n".join([title] + includes + body) + "\n"


def ngspice(name, source, context, extra=None):
    """Runs one deck in its own folder; any error or stop in the log fails the bench."""
    folder = context["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (extra or {}).items():
        (folder / file_name).write_text(text)
    deck = folder / "run.sp"
    deck.write_text(prepare(ROOT / source, context["header"], context["netlist"]))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {NGSPICE_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    trouble = [line for line in log.split("\n") if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice exit {done.returncode}: {' | '.join(trouble[:3])}")
    return log, folder


# Block runs

def rc_network(context):
    log, _ = ngspice("rc", "benches/model_rc.sp", context)
    figures = read_figures(log, ["r1_ohm", "r2_ohm", "cf_f"], "rc_network")
    return {"r1_ohm": figures["r1_ohm"], "r2_ohm": figures["r2_ohm"], "cf_f": figures["cf_f"]}


def well_lines():
    """The input wells' ddnwpsub lines of giebra_core, moved onto the open-loop deck's inputs."""
    text = (ROOT / "cells" / "giebra_analog.spice").read_text()
    core = re.search(r"^\.subckt\s+giebra_core\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not core:
        raise BenchError("cells/giebra_analog.spice has no giebra_core")
    wells = []
    for line in core.group(1).split("\n"):
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3].lower() == "ddnwpsub" and words[1].upper() in ("SUMP", "SUMN"):
            node = "inp" if words[1].upper() == "SUMP" else "inn"
            wells.append(" ".join([words[0], node, "0" if words[2].upper() == "VSS" else words[2]] + words[3:]))
    if not any(" inp " in line for line in wells) or not any(" inn " in line for line in wells):
        raise BenchError("giebra_core has no ddnwpsub on SUMP and SUMN")
    return "* the input wells of giebra_core\n" + "\n".join(wells) + "\n"


def interpolate(rows, column, frequency):
    """A column at `frequency`, linear in log frequency between the nearest rows."""
    for below, above in zip(rows, rows[1:]):
        if below[0] <= frequency <= above[0]:
            share = math.log(frequency / below[0]) / math.log(above[0] / below[0])
            return below[column] + share * (above[column] - below[column])
    raise BenchError(f"no point at {frequency:g} Hz")


def two_poles(gain_dc, gain, phase_deg, frequency):
    """First and second pole (Hz) of A0 / ((1 + s/p1)(1 + s/p2)) through one complex point."""
    lag = -math.radians(phase_deg)
    if not 0 < lag < math.pi or not 0 < gain < gain_dc:
        raise BenchError(f"OTA gain {gain:g} at {phase_deg:g} degrees cannot be fitted with two poles")

    def excess(second):
        first = frequency / math.tan(lag - math.atan(frequency / second))
        return gain_dc / math.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2)) - gain, first

    # the second pole lies above the first, and leaves the first pole less than 90 degrees
    low = frequency / math.tan(lag / 2)
    high = frequency / math.tan(lag - math.pi / 2) if lag > math.pi / 2 else 1e6 * frequency
    low, high = low * (1 + 1e-9), high * (1 - 1e-9)
    if not low < high or excess(low)[0] * excess(high)[0] > 0:
        raise BenchError(f"OTA gain {gain:g} at {phase_deg:g} degrees has no second pole above the first")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(low)[0] * excess(middle)[0] <= 0:
            high = middle
        else:
            low = middle
    second = math.sqrt(low * high)
    return excess(second)[1], second


def fit_noise(rows):
    """White density and 1 Hz flicker density (V/rtHz) through the fit frequencies, least squares on the ratio."""
    points = []
    for frequency in NOISE_FIT_HZ:
        row = min(rows, key=lambda row: abs(math.log(row[0] / frequency)))
        if abs(row[0] / frequency - 1) > 1e-6:
            raise BenchError(f"OTA noise has no point at {frequency:g} Hz")
        points.append((row[0], row[1] ** 2))
    # (white + flicker/f)/density = 1 at each point
    a11 = sum(1 / density ** 2 for _, density in points)
    a12 = sum(1 / (frequency * density ** 2) for frequency, density in points)
    a22 = sum(1 / (frequency * density) ** 2 for frequency, density in points)
    b1 = sum(1 / density for _, density in points)
    b2 = sum(1 / (frequency * density) for frequency, density in points)
    determinant = a11 * a22 - a12 * a12
    white = (b1 * a22 - b2 * a12) / determinant
    flicker = (a11 * b2 - a12 * b1) / determinant
    if white <= 0 or flicker <= 0:
        raise BenchError("OTA noise: the fit gave a negative white or flicker part")
    misfit = max(abs((white + flicker / frequency) / density - 1) for frequency, density in points)
    return math.sqrt(white), math.sqrt(flicker), misfit


def ota(context, passives):
    network = f".param r1_ohm={passives['r1_ohm']:.10g} r2_ohm={passives['r2_ohm']:.10g}\n"
    log, folder = ngspice("ota", "benches/model_ota.sp", context, {"wells.inc": well_lines(), "network.inc": network})
    figures = read_figures(log, ["out_cm_v"], "OTA open loop")

    # frequency, |A|, frequency, phase, frequency, Cin, frequency, G
    rows = read_columns(folder / "ota_response.txt", 8, "OTA open loop")
    rows = [[row[0], row[1], row[3], row[5]] for row in rows if row[0] == row[2] == row[4] == row[6]]
    if len(rows) < 100:
        raise BenchError("OTA open loop: the response is short or its columns disagree")
    gain_dc, phase_low = rows[0][1], rows[0][2]
    if rows[0][0] > 20 or abs(phase_low) > 1:
        raise BenchError(f"OTA open loop: {rows[0][0]:g} Hz is not below its first pole ({phase_low:g} degrees)")
    gain = interpolate(rows, 1, POLE_FIT_HZ)
    phase = interpolate(rows, 2, POLE_FIT_HZ)
    first, second = two_poles(gain_dc, gain, phase, POLE_FIT_HZ)
    cin = interpolate(rows, 3, CIN_HZ)
    if cin <= 0:
        raise BenchError(f"OTA open loop: input capacitance {cin:g} F")

    noise = read_columns(folder / "ota_noise.txt", 2, "OTA noise")
    white, flicker, misfit = fit_noise(noise)
    return {
        "a0": gain_dc,
        "wu_hz": gain_dc * first,
        "p2_hz": second,
        "cin_f": cin,
        "vocm_v": figures["out_cm_v"],
        "ota_white_nv": white * 1e9,
        "ota_flicker_nv_1hz": flicker * 1e9,
    }, misfit


def dac(context):
    log, folder = ngspice("dac", "benches/dac.sp", context)
    read_figures(log, ["i_unit_na", "half_lsb"], "dac")
    return dac_levels(folder / "dac_current.txt")


def dac_levels(path):
    """The dac deck's current at each of the 128 codes, from its wrdata file."""
    rows = read_columns(path, 2, "dac")
    # each code is read 0.9 us into its microsecond, on the deck's 0.1 us grid
    levels = []
    for code in range(CODES):
        index = 10 * code + 9
        if index >= len(rows) or abs(rows[index][0] - (code + 0.9) * 1e-6) > 1e-9:
            raise BenchError(f"dac: no reading of code {code} at {code + 0.9:g} us")
        levels.append(rows[index][1])
    if not levels[64] > levels[63]:
        raise BenchError("dac: the current does not rise from code 63 to 64")
    return levels


def dac_step(context):
    log, _ = ngspice("dac_step", "benches/dac_step.sp", context)
    figures = read_figures(log, ["dac_step_mv", "half_ratio"], "dac_step")
    return figures["dac_step_mv"], figures["half_ratio"]


def comparator(context):
    log, _ = ngspice("comparator", "benches/comparator_offset.sp", context)
    return read_figures(log, ["offset_mv"], "comparator_offset")["offset_mv"]


def channel(context):
    log, _ = ngspice("ac", "benches/ac.sp", context)
    figures = read_figures(log, ["gain_db", "f3db_khz"], "channel ac")
    log, _ = ngspice("noise", "benches/noise.sp", context)
    figures.update(read_figures(log, ["vn_in_uvrms"], "channel noise"))
    return figures


# Model

def parameter_text(parameters, trim_mv):
    lines = [f"# giebra_model parameters, {os.environ.get('SIGNOFF_CORNER', '')}, written by scripts/model_bench.py"]
    lines += [f"{name} {value:.10g}" for name, value in parameters.items()]
    lines += [f"trim_mv_{code:03d} {value:.10g}" for code, value in enumerate(trim_mv)]
    return "\n".join(lines) + "\n"


def run_model(folder, parameters, trim_mv):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.txt").write_text(parameter_text(parameters, trim_mv))
    sources = [str(ROOT / "model" / "giebra_model.sv"), str(ROOT / "model" / "model_response_tb.sv")]
    steps = [
        ["iverilog", "-g2012", "-o", "model.vvp", *sources],
        ["vvp", "-n", "model.vvp", "+model_params=model_params.txt"],
    ]
    log = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=ICARUS_SECONDS)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran over {ICARUS_SECONDS} s") from None
        log += done.stdout + done.stderr
        (folder / "model.log").write_text(log)
        trouble = [line for line in (done.stdout + done.stderr).split("\n") if re.search(r"error|fatal|warning|sorry", line, re.IGNORECASE)]
        if done.returncode != 0 or trouble:
            raise BenchError(f"{command[0]} exit {done.returncode}: {' | '.join(trouble[:3])}")
    figures = read_figures(log, ["gain_db", "f3db_khz"], "model response")
    noise = re.findall(r"^giebra_model: vn_in_uvrms (\S+)\s*$", log, re.MULTILINE)
    if len(noise) != 1:
        raise BenchError("the model printed no input noise")
    figures["vn_in_uvrms"] = finite(noise[0], "model noise")
    return figures


def corner_context():
    context = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    context["header"] = os.environ["SIGNOFF_HEADER"]
    context["netlist"] = os.environ["SIGNOFF_NETLIST"]
    context["folder"] = pathlib.Path(os.environ["SIGNOFF_DIR"])
    context["temp_c"] = finite(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    seed = os.environ.get("SIGNOFF_SEED", "")
    context["seed"] = int(seed) if seed.isdigit() and int(seed) > 0 else 1
    return context


def main():
    if len(sys.argv) != 3 or sys.argv[1] != "--comparator-noise-mv":
        raise BenchError("usage: model_bench.py --comparator-noise-mv SIGMA")
    comparator_noise_mv = finite(sys.argv[2], "--comparator-noise-mv")
    context = corner_context()

    passives = rc_network(context)
    amplifier, noise_misfit = ota(context, passives)
    levels = dac(context)
    step_mv, half_share = dac_step(context)
    comparator_offset_mv = comparator(context)

    # offset that each code adds, as the output's offset over 10, from the DAC's own transfer
    unit = levels[64] - levels[63]
    trim_mv = [-level / unit * step_mv for level in levels]

    parameters = {
        "rs_ohm": SOURCE_OHM,
        **passives,
        "cin_f": amplifier["cin_f"],
        "a0": amplifier["a0"],
        "wu_hz": amplifier["wu_hz"],
        "p2_hz": amplifier["p2_hz"],
        "temp_c": context["temp_c"],
        "vocm_v": amplifier["vocm_v"],
        "ota_white_nv": amplifier["ota_white_nv"],
        "ota_flicker_nv_1hz": amplifier["ota_flicker_nv_1hz"],
        "cmp_offset_mv": comparator_offset_mv,
        "cmp_noise_mv": comparator_noise_mv,
        "noise_on": 0,
        "noise_seed": context["seed"],
        "dac_step_mv": step_mv,
        "half_share": half_share,
        "step_ns": MODEL_STEP_NS,
    }
    model = run_model(context["folder"] / "model", parameters, trim_mv)
    transistors = channel(context)

    results = {
        "f3db_khz": model["f3db_khz"],
        "gain_db": model["gain_db"],
        "vn_in_uvrms": model["vn_in_uvrms"],
        "channel_f3db_khz": transistors["f3db_khz"],
        "channel_gain_db": transistors["gain_db"],
        "channel_vn_in_uvrms": transistors["vn_in_uvrms"],
        "f3db_error_pct": abs(model["f3db_khz"] / transistors["f3db_khz"] - 1) * 100,
        "gain_error_db": abs(model["gain_db"] - transistors["gain_db"]),
        "noise_error_pct": abs(model["vn_in_uvrms"] / transistors["vn_in_uvrms"] - 1) * 100,
        "ota_noise_misfit_pct": noise_misfit * 100,
    }
    for name, value in list(results.items()) + list(parameters.items()):
        print(f"{name} = {finite(value, name):.10g}")
    for code, value in enumerate(trim_mv):
        print(f"trim_mv_{code:03d} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"Error: {error}")
        sys.exit(1)
