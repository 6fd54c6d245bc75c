#!/usr/bin/env python3
"""THD of the differential output from the thd bench's wrdata file, over whole periods."""
import math
import os
import sys

FUNDAMENTAL_HZ = 20e3
START_S = 100e-6
PERIODS = 4
HARMONICS = range(2, 10)
POINTS = 4096


def read_wave_text(text, name="the waveform"):
    times, values = [], []
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, positive, _, negative = map(float, words)
        except ValueError:
            raise ValueError(f"{name}:{number}: expected time, v(outp), time, v(outn)") from None
        times.append(time)
        values.append(positive - negative)
    if len(times) < 2:
        raise ValueError(f"{name}: no waveform")
    return times, values


def read_wave(path):
    with open(path) as handle:
        return read_wave_text(handle.read(), path)


def resample(times, values, start, stop, points):
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the waveform covers {times[0]:g} to {times[-1]:g} s, not {start:g} to {stop:g} s")
    grid, out, index = [start + (stop - start) * k / points for k in range(points)], [], 0
    for time in grid:
        while times[index + 1] < time:
            index += 1
        span = times[index + 1] - times[index]
        share = (time - times[index]) / span if span > 0 else 0.0
        out.append(values[index] + share * (values[index + 1] - values[index]))
    return out


def amplitude(samples, cycles):
    real = sum(value * math.cos(2 * math.pi * cycles * k / len(samples)) for k, value in enumerate(samples))
    imaginary = sum(value * math.sin(2 * math.pi * cycles * k / len(samples)) for k, value in enumerate(samples))
    return 2 * math.hypot(real, imaginary) / len(samples)


def thd(times, values, fundamental=FUNDAMENTAL_HZ, start=START_S, periods=PERIODS):
    samples = resample(times, values, start, start + periods / fundamental, POINTS)
    first = amplitude(samples, periods)
    if first <= 0:
        raise ValueError("no fundamental")
    rest = math.sqrt(sum(amplitude(samples, periods * n) ** 2 for n in HARMONICS))
    return 20 * math.log10(rest / first), 2 * first


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1] if len(sys.argv) > 1 else "thd_wave.txt")
    try:
        distortion, swing = thd(*read_wave(path))
    except (OSError, ValueError) as error:
        print(f"Error: thd: {error}")
        return 1
    print(f"thd_db = {distortion:.3f}")
    print(f"out_vppd = {swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
