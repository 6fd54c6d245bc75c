#!/usr/bin/env python3
"""Long records on giebra_model: calibration yield, trim transfer and a noise record."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import random
import re
import statistics
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
RECORDS = ROOT / "doc" / "records"
WORK = ROOT / "build" / "records"

# The records run the model at 50 ns. Its RK4 stays stable up to about 100 ns at typical, and
# 50 ns moved no final code and no residual by more than 0.1 uV against 10 ns on 20 searches.
RECORD_STEP_NS = 50

DAC_SAMPLES = 10
CASES_PER_SAMPLE = 1000
SPREAD_SHARE = 0.8
WIDE_MV = 50.0

# row comparator_sigma: comparator_offset bench, 30 mismatch samples at typical, drawn comparator
COMPARATOR_SIGMA_MV = 1.01

NOISE_RECORDS = 3
NOISE_SAMPLE_NS = 250
NOISE_SAMPLES = 400000
NOISE_SEGMENT = 131072


RecordError = model_bench.BenchError
finite = model_bench.finite


# Runs

def run(command, log, cwd=ROOT, timeout=None):
    """Runs a command, keeps its output in log, and fails on a non-zero exit or an error line."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise RecordError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"{' '.join(command[:3])} ran over {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    trouble = [line for line in text.split("\n") if re.search(r"\b(error|fatal|sorry)\b", line, re.IGNORECASE)]
    if done.returncode != 0 or trouble:
        raise RecordError(f"{' '.join(command[:4])}: exit {done.returncode} {' | '.join(trouble[:3])} (see {log})")
    return text


def signoff_sim(bench, corner, out, jobs, samples=None):
    command = ["signoff", "sim", "signoff/giebra.toml", bench, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    if samples:
        command += ["--samples", str(samples)]
    out.parent.mkdir(parents=True, exist_ok=True)
    run(command, out.parent / f"{out.name}.log")


def compile_bench(bench, sources, folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], folder / f"{bench}.compile.log")
    return binary


# Parameters

def read_parameters(path):
    """The model's parameter file as {name: value} and the 128-code trim table."""
    if not path.is_file():
        raise RecordError(f"{path} was not written")
    parameters, trim = {}, {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{path.name}:{number}: expected a name and a value")
        value = finite(words[1], f"{path.name}:{number}")
        match = re.fullmatch(r"trim_mv_(\d{3})", words[0])
        if match:
            trim[int(match.group(1))] = value
        else:
            parameters[words[0]] = value
    if sorted(trim) != list(range(128)):
        raise RecordError(f"{path.name} lacks part of the trim table")
    return parameters, [trim[code] for code in range(128)]


def sample_trim(parameters, nominal_levels, levels):
    """A mismatch sample's trim table, scaled by the nominal DAC's mV per ampere at code 63 to 64."""
    scale = parameters["dac_step_mv"] / (nominal_levels[64] - nominal_levels[63])
    return [-level * scale for level in levels]


def write_parameters(path, parameters, trim, **changes):
    values = {**parameters, **changes}
    text = model_bench.parameter_text({name: values[name] for name in parameters}, trim)
    path.write_text(text)


def corner_model(corner, jobs, work):
    """Runs the model bench at a corner; its parameter file and the nominal DAC levels."""
    out = work / f"model_{corner}"
    signoff_sim("model", corner, out, jobs)
    folder = out / "spec" / "model" / corner
    parameters, trim = read_parameters(folder / "model" / "model_params.txt")
    levels = model_bench.dac_levels(folder / "dac" / "dac_current.txt")
    return parameters, trim, levels


def corner_dac_samples(corner, jobs, work):
    """The dac deck's levels on DAC_SAMPLES mismatch samples at a corner."""
    out = work / f"dac_{corner}"
    signoff_sim("dac", corner, out, jobs, samples=DAC_SAMPLES)
    folders = sorted((out / "spec" / "dac").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != DAC_SAMPLES:
        raise RecordError(f"dac at {corner}: {len(folders)} sample runs, not {DAC_SAMPLES}")
    return [(folder.name, model_bench.dac_levels(folder / "dac_current.txt")) for folder in folders]


# Measures

def spread_before(folder, corner):
    """Sigma of offset_before_mv over the transistor calibration samples of a corner."""
    values = []
    for log in sorted(folder.glob(f"{corner}_sample_*/run.log")):
        found = re.findall(r"^offset_before_mv\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{log}: no offset_before_mv")
        values.append(finite(found[0], str(log)))
    if len(values) < 10:
        raise RecordError(f"{folder}: {len(values)} calibration samples at {corner}, 10 or more are needed")
    return statistics.stdev(values), len(values)


def transfer_figures(levels_mv):
    """Step, DNL and INL of a trim transfer, in steps of its own mean (end-point line)."""
    if len(levels_mv) != 128:
        raise RecordError(f"a trim transfer has {len(levels_mv)} codes, not 128")
    # the trim offset falls as the code rises, so a step is the fall from one code to the next
    steps = [levels_mv[code] - levels_mv[code + 1] for code in range(127)]
    mean = (levels_mv[0] - levels_mv[127]) / 127
    if not mean > 0:
        raise RecordError("the trim transfer does not fall from code 0 to 127")
    dnl = [step / mean - 1 for step in steps]
    inl = [(levels_mv[0] - levels_mv[code]) / mean - code for code in range(128)]
    return {
        "step_mv": mean,
        "mid_step_mv": steps[63],
        "range_low_mv": levels_mv[127],
        "range_high_mv": levels_mv[0],
        "dnl_max": max(dnl, key=abs),
        "inl_max": max(inl, key=abs),
        "step_min": min(steps) / mean,
    }


def in_trim_range(offset_mv, trim_mv, gain):
    """Whether a source offset lies within the reach of a trim table given as output offset over 10."""
    balance = -offset_mv * gain / 10
    return min(trim_mv[0], trim_mv[127]) < balance < max(trim_mv[0], trim_mv[127])


def histogram(values, edges):
    """Counts in [edges[k], edges[k+1]), with the outliers below and above as two more bins."""
    counts = [0] * (len(edges) + 1)
    for value in values:
        index = sum(value >= edge for edge in edges)
        counts[index] += 1
    return counts


def density(samples, sample_s, segment):
    """One-sided power density of a record by Welch's method, Hann window, half overlap."""
    samples = numpy.asarray(samples, dtype=float)
    if len(samples) < 2 * segment:
        raise RecordError(f"a record of {len(samples)} samples is short for segments of {segment}")
    window = numpy.hanning(segment + 1)[:segment]
    total = numpy.zeros(segment // 2 + 1)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    for start in starts:
        chunk = samples[start:start + segment]
        spectrum = numpy.fft.rfft((chunk - chunk.mean()) * window)
        total += numpy.abs(spectrum) ** 2
    total *= sample_s / numpy.sum(window ** 2) / len(starts)
    total[1:-1] *= 2
    return list(numpy.fft.rfftfreq(segment, sample_s)), list(total)


# Records

def header(title, command):
    if "--reuse" in sys.argv:
        command = "python3 scripts/model_records.py " + " ".join(sys.argv[1:])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    state = f"{commit or 'unknown'}{' with uncommitted changes' if dirty else ''}"
    lines = [f"# {title}", "", f"Written by `{command}` (scripts/model_records.py) on commit {state}."]
    if "--reuse" in sys.argv:
        lines[-1] += (" The simulations were kept from an earlier run of the same record, whose parameter and case "
                      "files were checked to be the same, and only the figures were worked out again; the calibration "
                      "record's transistor samples were kept unchecked.")
    return lines + [""]


def transistor_spread(corner, jobs, work, reuse):
    """Runs the calibration bench's mismatch samples at a corner; the sigma of their offset before trim."""
    out = work / f"transistors_{corner}"
    folder = out / "spec" / "calibration"
    if not (reuse and folder.is_dir()):
        signoff_sim("calibration", corner, out, jobs)
    return spread_before(folder, corner)


def record_calibration(jobs, reuse=False):
    sources = [ROOT / "model" / "giebra_model.sv", ROOT / "rtl" / "sar_cal.sv", ROOT / "model" / "records" / "calibration_tb.sv"]
    binary = compile_bench("calibration", sources, WORK / "calibration")
    lines = header("Calibration on the model", "make model-calibration")
    lines += [
        f"Each corner runs {DAC_SAMPLES * CASES_PER_SAMPLE} calibrations of `sar_cal` around `giebra_model`, "
        f"{CASES_PER_SAMPLE} on each of {DAC_SAMPLES} mismatch samples of the `dac` deck's 128-code transfer. "
        f"The model's other parameters are those of the `model` bench at the corner, with its noise on "
        f"(the channel's noise and the comparator's decision noise) and a step of {RECORD_STEP_NS} ns. "
        f"{SPREAD_SHARE:.0%} of the source offsets are drawn from a normal spread with the sigma of "
        f"`offset_before_mv` over the calibration bench's transistor mismatch samples at the corner, "
        f"run first by this record with `signoff sim signoff/giebra.toml calibration --corner CORNER`, and the rest evenly over ±{WIDE_MV:g} mV, across the "
        f"trim range and beyond it. Each search also gets a comparator offset drawn with the "
        f"{COMPARATOR_SIGMA_MV} mV sigma of row comparator_sigma on the drawn comparator. The residual is read at the source "
        f"with the noise off, through the gain that a 4 mV step gives in the same run.",
        "",
    ]
    summary = ["| Corner | Spread before trim (sigma) | Spread cases | Within ±2 mV | Within ±1 mV | Residual sigma | Worst residual | Wide cases in range, within ±2 mV | Beyond range, code 0 or 127 |", "|---|---|---|---|---|---|---|---|---|"]
    details, failures, edges_missed = [], [], []
    edges = [x / 4 for x in range(-8, 9)]
    spreads = {corner: transistor_spread(corner, jobs, WORK / "calibration", reuse) for corner in CORNERS}
    for corner in CORNERS:
        sigma_before, count_before = spreads[corner]
        parameters, _, nominal_levels = corner_model(corner, jobs, WORK / "calibration")
        samples = corner_dac_samples(corner, jobs, WORK / "calibration")
        generator = random.Random(f"model-calibration {corner}")
        tasks = []
        for index, (name, levels) in enumerate(samples):
            folder = WORK / "calibration" / corner / name
            folder.mkdir(parents=True, exist_ok=True)
            trim = sample_trim(parameters, nominal_levels, levels)
            previous = [(folder / name).read_text() if (folder / name).is_file() else None for name in ("params.txt", "cases.txt")]
            write_parameters(folder / "params.txt", parameters, trim, noise_on=1, noise_seed=1000 + index, step_ns=RECORD_STEP_NS)
            cases = []
            for case in range(CASES_PER_SAMPLE):
                if case < SPREAD_SHARE * CASES_PER_SAMPLE:
                    offset = generator.gauss(0.0, sigma_before)
                else:
                    offset = generator.uniform(-WIDE_MV, WIDE_MV)
                cases.append((offset, generator.gauss(0.0, COMPARATOR_SIGMA_MV), case < SPREAD_SHARE * CASES_PER_SAMPLE, trim))
            (folder / "cases.txt").write_text("".join(f"{offset:.6f} {comparator:.6f}\n" for offset, comparator, _, _ in cases))
            if reuse and previous != [(folder / name).read_text() for name in ("params.txt", "cases.txt")]:
                raise RecordError(f"{folder}: the parameters or cases changed since the runs were made")
            tasks.append((folder, cases))

        def one(task):
            folder, cases = task
            finished = (folder / "vvp.log").is_file() and f"calibration_tb: {len(cases)} cases" in (folder / "vvp.log").read_text()
            if not (reuse and finished):
                run(["vvp", "-n", str(binary), "+model_params=params.txt", "+cases=cases.txt", "+results=results.txt"], folder / "vvp.log", cwd=folder)
            text = (folder / "results.txt").read_text()
            found = re.findall(r"^# gain (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise RecordError(f"{folder}: results.txt gives no gain")
            gain = finite(found[0], f"{folder}: gain")
            rows = [line.split() for line in text.split("\n") if line and not line.startswith("#")]
            if len(rows) != len(cases):
                raise RecordError(f"{folder}: {len(rows)} results for {len(cases)} cases")
            # The trim table is the output's offset over 10, so the range at the source scales by 10 over the gain.
            return [(case, int(row[2]), finite(row[3], str(folder)), in_trim_range(case[0], case[3], gain))
                    for case, row in zip(cases, rows)]

        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = [item for result in pool.map(one, tasks) for item in result]

        spread = [(case, code, residual) for case, code, residual, _ in outcomes if case[2]]
        wide = [(case, code, residual, inside) for case, code, residual, inside in outcomes if not case[2]]
        residuals = [residual for _, _, residual in spread]
        within2 = sum(abs(value) <= 2.0 for value in residuals)
        within1 = sum(abs(value) <= 1.0 for value in residuals)
        worst = max(residuals, key=abs)
        in_range = [(case, code, residual) for case, code, residual, inside in wide if inside]
        beyond = [(case, code, residual) for case, code, residual, inside in wide if not inside]
        in_range_ok = sum(abs(residual) <= 2.0 for _, _, residual in in_range)
        beyond_ok = sum(code in (0, 127) for _, code, _ in beyond)
        summary.append(
            f"| {corner} | {sigma_before:.2f} mV ({count_before} samples) | {len(spread)} | "
            f"{within2} ({within2 / len(spread):.2%}) | {within1} ({within1 / len(spread):.2%}) | "
            f"{statistics.pstdev(residuals):.3f} mV | {worst:+.3f} mV | {in_range_ok} of {len(in_range)} | {beyond_ok} of {len(beyond)} |")
        counts = histogram(residuals, edges)
        details += [f"### {corner}", "", "| Residual (mV) | Spread cases |", "|---|---|"]
        details.append(f"| below {edges[0]:g} | {counts[0]} |")
        details += [f"| {edges[k]:g} to {edges[k + 1]:g} | {counts[k + 1]} |" for k in range(len(edges) - 1)]
        details += [f"| {edges[-1]:g} and above | {counts[-1]} |", ""]
        for case, code, residual in spread + in_range:
            if abs(residual) > 2.0:
                failures.append(f"| {corner} | {case[0]:+.3f} | {case[1]:+.3f} | {code} | {residual:+.3f} |")
        for case, code, residual in beyond:
            if code not in (0, 127):
                edges_missed.append(f"| {corner} | {case[0]:+.3f} | {case[1]:+.3f} | {code} | {residual:+.3f} |")
        (WORK / "calibration" / f"{corner}_outcomes.txt").write_text("".join(
            f"{case[0]:.6f} {case[1]:.6f} {int(case[2])} {code} {residual:.6f}\n" for case, code, residual, _ in outcomes))

    lines += summary + ["", "Offsets beyond the range are counted as trimmed when the search ends at code 0 or 127, "
                        "since the rest of the offset can't be removed.", "", "## Residual histograms", ""] + details
    lines += ["## Cases outside ±2 mV", ""]
    if failures:
        lines += ["| Corner | Source offset (mV) | Comparator offset (mV) | Code | Residual (mV) |", "|---|---|---|---|---|"] + failures
    else:
        lines.append("None of the spread or in-range cases ended outside ±2 mV.")
    lines += ["", "## Offsets beyond the range that did not end at code 0 or 127", ""]
    if edges_missed:
        lines += ["Each is listed with the code and the residual that it ended at.", "",
                  "| Corner | Source offset (mV) | Comparator offset (mV) | Code | Residual (mV) |", "|---|---|---|---|---|"] + edges_missed
    else:
        lines.append("None.")
    write(RECORDS / "model-calibration.md", lines)


def record_trim(jobs):
    sources = [ROOT / "model" / "giebra_model.sv", ROOT / "model" / "records" / "trim_tb.sv"]
    binary = compile_bench("trim", sources, WORK / "trim")
    lines = header("Trim transfer on the model", "make model-trim")
    lines += [
        "The model holds each of the 128 codes, half element on XN, and reads the output's offset "
        "at the source through its own gain. The trim tables are those of the nominal `dac` run and "
        f"of {DAC_SAMPLES} mismatch samples at each corner, scaled as the `model` bench scales its own. "
        "DNL and INL are in steps of each transfer's mean step, against the line through its end "
        "points. A positive code moves the offset down, so a step is the fall from one code to the next.",
        "",
        "| Corner | DAC | Range (mV) | Mean step (mV) | Step 63 to 64 (mV) | Smallest step (steps) | DNL, worst | INL, worst |",
        "|---|---|---|---|---|---|---|---|",
    ]
    tasks = []
    for corner in CORNERS:
        parameters, trim, nominal_levels = corner_model(corner, jobs, WORK / "trim")
        sets = [("nominal", trim)] + [(name, sample_trim(parameters, nominal_levels, levels)) for name, levels in corner_dac_samples(corner, jobs, WORK / "trim")]
        for name, table in sets:
            folder = WORK / "trim" / corner / name
            folder.mkdir(parents=True, exist_ok=True)
            write_parameters(folder / "params.txt", parameters, table, noise_on=0, step_ns=RECORD_STEP_NS)
            tasks.append((corner, name, folder))

    def one(task):
        corner, name, folder = task
        run(["vvp", "-n", str(binary), "+model_params=params.txt", "+results=results.txt"], folder / "vvp.log", cwd=folder)
        rows = [line.split() for line in (folder / "results.txt").read_text().split("\n") if line and not line.startswith("#")]
        if [int(row[0]) for row in rows] != list(range(128)):
            raise RecordError(f"{folder}: the transfer lacks codes")
        return corner, name, transfer_figures([finite(row[1], str(folder)) for row in rows])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, tasks))
    for corner, name, figures in results:
        lines.append(
            f"| {corner} | {name} | {figures['range_low_mv']:+.2f} to {figures['range_high_mv']:+.2f} | "
            f"{figures['step_mv']:.4f} | {figures['mid_step_mv']:.4f} | {figures['step_min']:.3f} | "
            f"{figures['dnl_max']:+.3f} | {figures['inl_max']:+.3f} |")
    write(RECORDS / "model-trim.md", lines)


def record_noise(jobs, reuse=False):
    sources = [ROOT / "model" / "giebra_model.sv", ROOT / "model" / "records" / "noise_tb.sv"]
    binary = compile_bench("noise", sources, WORK / "noise")
    corner = "typical"
    parameters, trim, _ = corner_model(corner, jobs, WORK / "noise")
    response = model_response(WORK / "noise" / f"model_{corner}" / "spec" / "model" / corner / "model" / "model_params.txt")
    transistor = transistor_density(corner)
    tasks = []
    for index in range(NOISE_RECORDS):
        folder = WORK / "noise" / f"record_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        previous = (folder / "params.txt").read_text() if (folder / "params.txt").is_file() else None
        write_parameters(folder / "params.txt", parameters, trim, noise_on=1, noise_seed=2000 + index, step_ns=RECORD_STEP_NS)
        if reuse and previous != (folder / "params.txt").read_text():
            raise RecordError(f"{folder}: the model bench's parameters changed since the record was made")
        tasks.append(folder)

    def one(folder):
        if not (reuse and (folder / "vvp.log").is_file() and f"noise_tb: {NOISE_SAMPLES} samples" in (folder / "vvp.log").read_text()):
            run(["vvp", "-n", str(binary), "+model_params=params.txt", "+results=record.txt",
                 f"+samples={NOISE_SAMPLES}", f"+sample_ns={NOISE_SAMPLE_NS}"], folder / "vvp.log", cwd=folder)
        values = [finite(line, str(folder)) for line in (folder / "record.txt").read_text().split("\n") if line and not line.startswith("#")]
        if len(values) != NOISE_SAMPLES:
            raise RecordError(f"{folder}: {len(values)} samples, not {NOISE_SAMPLES}")
        return density(values, NOISE_SAMPLE_NS * 1e-9, NOISE_SEGMENT)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        spectra = list(pool.map(one, tasks))
    frequencies = spectra[0][0]
    output = [sum(spectrum[1][k] for spectrum in spectra) / len(spectra) for k in range(len(frequencies))]
    referred = [math.sqrt(value) / gain_at(response, f) for f, value in zip(frequencies, output)]
    (WORK / "noise" / "model_density.txt").write_text("".join(f"{f:.6g} {v:.6g}\n" for f, v in zip(frequencies, referred)))

    lowest = frequencies[1]
    band = [(f, v) for f, v in zip(frequencies, referred) if lowest <= f <= 250e3]
    model_band = math.sqrt(sum(v * v for _, v in band) * (frequencies[1] - frequencies[0]))
    transistor_band = integrate(transistor, lowest, 250e3)
    lines = header("Noise record on the model", "make model-noise")
    lines += [
        f"{NOISE_RECORDS} records of {NOISE_SAMPLES} samples of the output difference, each the mean over "
        f"{NOISE_SAMPLE_NS:g} ns ({NOISE_SAMPLES * NOISE_SAMPLE_NS * 1e-9:g} s a record, "
        f"{NOISE_RECORDS * NOISE_SAMPLES * NOISE_SAMPLE_NS * 1e-9:g} s in all), from `giebra_model` with the `model` "
        f"bench's parameters at {corner}, its noise on, the code at midscale and the inputs still. "
        f"The model steps at {RECORD_STEP_NS} ns, since its RK4 is unstable at a 1 us step, so each record "
        "takes about 20 minutes of CPU. The mean over each sample keeps the output's noise above 2 MHz, which Cin's "
        "noise gain carries up to the OTA's bandwidth, from folding into the band: read every 1 us without it, "
        "the record read about 30 % above the .noise density from 10 to 200 kHz. The density is Welch's "
        f"estimate (Hann window, segments of {NOISE_SEGMENT} samples, half overlap, averaged over the records), "
        "referred to the source through the model's gain at each frequency (its response bench's sweep), and is set against the transistor channel's .noise "
        f"(`noise` deck at the same corner). The segments resolve {lowest:.0f} Hz, so the record does not reach "
        "the 1 Hz end of the specification's band; the model's own frequency-domain figure "
        "(`model.vn_in_uvrms`) covers 1 Hz to 250 kHz.",
        "",
        f"| Figure, {lowest:.0f} Hz to 250 kHz | Model record | Transistors, .noise |",
        "|---|---|---|",
        f"| Input-referred noise | {model_band * 1e6:.2f} uVrms | {transistor_band * 1e6:.2f} uVrms |",
        "",
        "| Frequency | Model record (nV/rtHz) | Transistors (nV/rtHz) | Ratio |",
        "|---|---|---|---|",
    ]
    for target in [100, 300, 1e3, 3e3, 1e4, 3e4, 1e5, 2e5]:
        near = [(abs(math.log(f / target)), v) for f, v in band if f > 0]
        window = [v for f, v in band if target / 1.25 <= f <= target * 1.25]
        model_value = math.sqrt(sum(v * v for v in window) / len(window)) if window else min(near)[1]
        transistor_value = interpolate(transistor, target)
        lines.append(f"| {target:g} Hz | {model_value * 1e9:.1f} | {transistor_value * 1e9:.1f} | {model_value / transistor_value:.3f} |")
    write(RECORDS / "model-noise.md", lines)


def model_response(params):
    """The model's gain from 10 kHz to 5 MHz, from its response bench in sweep mode."""
    folder = WORK / "noise"
    binary = compile_bench("response", [ROOT / "model" / "giebra_model.sv", ROOT / "model" / "model_response_tb.sv"], folder)
    text = run(["vvp", "-n", str(binary), f"+model_params={params}", "+sweep"], folder / "response.log", cwd=folder)
    table = [(finite(words[1], "sweep"), 10 ** (finite(words[2], "sweep") / 20))
             for words in (line.split() for line in text.split("\n")) if len(words) == 3 and words[0] == "sweep"]
    if len(table) < 10:
        raise RecordError(f"the model's sweep printed {len(table)} points")
    return table


def gain_at(response, frequency):
    """The model's gain at a frequency; below the sweep, its gain at 10 kHz, where the band is flat."""
    if frequency <= response[0][0]:
        return response[0][1]
    for (f1, g1), (f2, g2) in zip(response, response[1:]):
        if f1 <= frequency <= f2:
            weight = math.log(frequency / f1) / math.log(f2 / f1)
            return g1 + weight * (g2 - g1)
    raise RecordError(f"{frequency:g} Hz lies above the model's sweep")


def transistor_density(corner):
    """Input-referred density of the transistor channel's .noise, from the noise deck's wrdata."""
    path = WORK / "noise" / f"model_{corner}" / "spec" / "model" / corner / "noise" / "noise_density.txt"
    rows = model_bench.read_columns(path, 2, "noise density")
    return [(row[0], row[1]) for row in rows]


def interpolate(table, frequency):
    # ngspice's last sweep point can fall a few parts per million short of the stop frequency
    if table[-1][0] < frequency <= table[-1][0] * (1 + 1e-5):
        frequency = table[-1][0]
    for (f1, v1), (f2, v2) in zip(table, table[1:]):
        if f1 <= frequency <= f2:
            weight = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(v1) + weight * (math.log(v2) - math.log(v1)))
    raise RecordError(f"{frequency:g} Hz lies outside the .noise sweep")


def integrate(table, start, stop):
    """Integrated density from start to stop, trapezoids in power over a fine log grid."""
    points = 2000
    grid = [start * (stop / start) ** (k / points) for k in range(points + 1)]
    power = [interpolate(table, f) ** 2 for f in grid]
    return math.sqrt(sum((grid[k + 1] - grid[k]) * (power[k] + power[k + 1]) / 2 for k in range(points)))


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["calibration", "trim", "noise"])
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores to use (default 4)")
    parser.add_argument("--reuse", action="store_true",
                        help="noise, calibration: keep the finished runs of the same parameters and cases in build/records")
    arguments = parser.parse_args()
    try:
        if arguments.record == "noise":
            record_noise(arguments.jobs, arguments.reuse)
        elif arguments.record == "calibration":
            record_calibration(arguments.jobs, arguments.reuse)
        elif arguments.reuse:
            raise RecordError("--reuse serves the noise and calibration records only")
        else:
            record_trim(arguments.jobs)
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
