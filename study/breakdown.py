"""Sum the chain's integrated output noise by block from a breakdown run's log."""
import re
import sys
from collections import defaultdict

GROUPS = [
    ("stage resistors", r"xstage\.xnet\.xr"),
    ("stage OTA input pair", r"xstage\.xota\.xm[12][ab]\b"),
    ("stage OTA first-stage loads", r"xstage\.xota\.xm(3|4|3c|4c|9|10|l\d)\b"),
    ("stage OTA tail", r"xstage\.xota\.xmt\b"),
    ("stage OTA, other devices", r"xstage\.xota\."),
    ("stage DAC copy", r"xstage\.xdac\."),
    ("stage bias cell", r"xstage\.xbias\."),
    ("stage, other", r"xstage\."),
    ("first stage and the rest", r""),
]


def main(path):
    values = {}
    for line in open(path):
        match = re.match(r"onoise_total_(\S.*?) = (\S+)$", line.strip())
        if match and "flicker" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    total = None
    for line in open(path):
        match = re.match(r"onoise_total = (\S+)$", line.strip())
        if match:
            total = float(match.group(1))
    if total is None:
        sys.exit("no onoise_total in " + path)

    # a device's own total is a key that extends no other key
    names = sorted(values)
    tops = [n for n in names if not any(n.startswith(o + "_") for o in names if o != n)]
    power = defaultdict(float)
    for name in tops:
        for group, pattern in GROUPS:
            if re.search(pattern, name):
                power[group] += values[name] ** 2
                break
    summed = sum(power.values())
    print(f"onoise_total {total*1e6:.1f} uVrms, sum of device powers {summed**0.5*1e6:.1f} uVrms")
    for group, _ in GROUPS:
        print(f"{group:32s} {power[group]/summed*100:5.1f} %")


if __name__ == "__main__":
    main(sys.argv[1])
