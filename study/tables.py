"""Tables of the channel-select noise study from the logs that study/run.sh leaves in its folder."""
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

HOT = ["tt_85c", "ss_85c_075_wcs"]
NOISE_CORNERS = ["typical", "slow_cold", "fast_hot", "tt_85c", "ss_85c_075_wcs", "ff_85c_075_wcs"]
GAIN_CORNERS = ["typical", "slow_cold", "fast_hot", "ff_85c_075"]
CHAIN_AIM = 58.0          # uVrms, 2 uVrms under the 60 uVrms row
GAIN_FLOOR = 19.6         # dB, 0.2 dB above the 19.4 dB limit
GAIN_CEILING = 20.4       # dB, 0.2 dB below the 20.6 dB limit
# first stage: noise gain 1 + R2/(R1 + 200 ohm) with 32 and 3 segments of 13.26 kohm
FIRST_NOISE_GAIN = 1 + 32 * 13.26e3 / (3 * 13.26e3 + 200)
STAGE_NOISE_GAIN_DC = 2.0


def parse(folder):
    runs = defaultdict(list)
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text().splitlines():
            match = re.match(r"(\w+) (\w+)((?: \w+=[-\d.e+]+)*)( mismatch)?: (.*)$", line)
            if not match:
                continue
            bench, corner, params, mismatch, figures = match.groups()
            key = dict((k, float(v)) for k, v in re.findall(r"(\w+)=([-\d.e+]+)", params))
            values = {}
            for name, text in re.findall(r"(\w+)=([^,]+)", figures):
                span = re.match(r"([-\d.e+]+)\.\.([-\d.e+]+)", text)
                values[name] = (float(span.group(1)), float(span.group(2))) if span else float(text.split()[0])
            runs[(log.stem, bench)].append((corner, key, bool(mismatch), values))
    return runs


def label(key):
    otype = {1: "quarter-area OTA", 2: "quarter-area OTA, CMFB x14"}.get(key.get("quarter"), "ota")
    if key.get("ks", 1) < 0.5:
        return f"earlier plan, R 430 k, R3s = R/3, {otype}"
    text = f"Rauch Q 1, R {key['rs']/1e3:.0f} k, {otype}"
    if key.get("kg", 1) != 1:
        text += f", gain {key['kg']:.0f}"
    if key.get("f0", 250e3) != 250e3:
        text += f", f0 {key['f0']/1e3:.0f} kHz"
    return text


def candidates(runs, bench, mismatch=False):
    table = defaultdict(dict)
    for (run, name), rows in runs.items():
        if name != bench:
            continue
        for corner, key, sampled, values in rows:
            if sampled == mismatch:
                table[(run, label(key))][corner] = values
    return table


def fmt(value, digits=1):
    if value is None:
        return ""
    if isinstance(value, tuple):
        return f"{value[0]:.{digits}f} to {value[1]:.{digits}f}"
    return f"{value:.{digits}f}"


def get(table, corner, name):
    return table.get(corner, {}).get(name)


def cells_at(table, corners, cell):
    """One cell a corner, from cell(corner), or 'not run' where the run has no such corner."""
    return [cell(corner) if corner in table else "not run" for corner in corners]


def noise_tables(chain):
    print("### Chain noise at the source, uVrms, with the stage's share sqrt(chain^2 - first^2) in brackets\n")
    print("| Candidate (run) | " + " | ".join(NOISE_CORNERS) + " |")
    print("|---|" + "---|" * len(NOISE_CORNERS))
    for (run, name), table in sorted(chain.items(), key=lambda item: item[0][1]):
        cells = cells_at(table, NOISE_CORNERS, lambda corner: f"{get(table, corner, 'chain_uvrms'):.1f} "
                         f"({get(table, corner, 'stage_share_uvrms'):.1f})")
        print(f"| {name} ({run}) | " + " | ".join(cells) + " |")
    print()


def first_alone(chain, chosen="Rauch Q 1, R 100 k, quarter-area OTA"):
    print("| First stage alone, uVrms | " + " | ".join(NOISE_CORNERS) + " |")
    print("|---|" + "---|" * len(NOISE_CORNERS))
    for (run, name), table in chain.items():
        if name == chosen and all(c in table for c in NOISE_CORNERS):
            print(f"| today's channel ({run}) | " + " | ".join(fmt(get(table, c, 'alone_uvrms')) for c in NOISE_CORNERS) + " |")
            print(f"| with {name} on it | " + " | ".join(fmt(get(table, c, 'first_uvrms')) for c in NOISE_CORNERS) + " |")
            break
    print()


def gain_table(chain):
    print("### Gain at 10 kHz from the source to OUTS, dB, and the first stage's loss under the stage's load\n")
    print("| Candidate (run) | " + " | ".join(GAIN_CORNERS) + " | chain corner, kHz, typical / slow_cold / fast_hot | rejection at 1 MHz, dB, worst corner run |")
    print("|---|" + "---|" * (len(GAIN_CORNERS) + 2))
    for (run, name), table in sorted(chain.items(), key=lambda item: item[0][1]):
        cells = cells_at(table, GAIN_CORNERS, lambda corner: f"{get(table, corner, 'chain_gain_db'):.2f} "
                         f"(-{get(table, corner, 'first_loss_db'):.2f})")
        corners = " / ".join(fmt(get(table, c, "chain_f3db_khz"), 0) if c in table else "-" for c in ["typical", "slow_cold", "fast_hot"])
        rejection = worst_rejection(table)
        print(f"| {name} ({run}) | " + " | ".join(cells) + f" | {corners} | {rejection:.1f} |")
    print()


def noise_gain_table(runs):
    table = candidates(runs, "noise_gain")
    print("### The stage's noise gain (series source at the OTA's inputs / drain-driven)\n")
    print("| Candidate (run) | typical, 200 kHz | typical, 250 kHz | ss_85c_075_wcs, 200 kHz | ss_85c_075_wcs, 250 kHz | typical, 1 MHz |")
    print("|---|---|---|---|---|---|")
    for (run, name), rows in sorted(table.items(), key=lambda item: item[0][1]):
        cells = []
        for corner in ["typical", "ss_85c_075_wcs"]:
            for f in ["200k", "250k"]:
                cells.append(f"{get(rows, corner, 'ng_' + f):.2f} / {get(rows, corner, 'ngd_' + f):.2f}")
        cells.append(f"{get(rows, 'typical', 'ng_1meg'):.2f} / {get(rows, 'typical', 'ngd_1meg'):.2f}")
        print(f"| {name} ({run}) | " + " | ".join(cells) + " |")
    print()


def loop_table(runs):
    table = candidates(runs, "stage_loop")
    print("### The stage's loops and output common mode\n")
    print("| Candidate (run) | differential PM, deg, typical / slow_cold / fast_hot | common-mode PM, deg | OUTS common mode, V |")
    print("|---|---|---|---|")
    for (run, name), rows in sorted(table.items(), key=lambda item: item[0][1]):
        corners = ["typical", "slow_cold", "fast_hot"]
        dm = " / ".join(fmt(get(rows, c, "pm_dm_deg")) for c in corners)
        cm = " / ".join(fmt(get(rows, c, "pm_cm_deg")) for c in corners)
        out = " / ".join(fmt(get(rows, c, "outs_cm_v"), 3) for c in corners)
        print(f"| {name} ({run}) | {dm} | {cm} | {out} |")
    print()


def offset_table(runs, chain):
    table = candidates(runs, "chain", mismatch=True)
    print("### The stage's own offset at the source, its current and its capacitors\n")
    print("| Candidate (run) | stage offset, mV, 5 samples, typical / slow_cold | OUTS common mode over the samples, V | stage current, uA, typical (OTA and DAC copy + bias cell) | cap_cmim, um2 (network + Cc) |")
    print("|---|---|---|---|---|")
    for (run, name), rows in sorted(table.items(), key=lambda item: item[0][1]):
        nominal = next(t for (r, n), t in chain.items() if n == name)
        offsets = " / ".join(fmt(get(rows, c, "stage_offset_mv"), 3) for c in ["typical", "slow_cold"])
        cm = " / ".join(fmt(get(rows, c, "outs_cm_v"), 3) for c in ["typical", "slow_cold"])
        typical = nominal["typical"]
        current = f"{typical['stage_ota_ua']:.1f} + {typical['stage_bias_ua']:.1f}"
        area = f"{typical['cap_network_um2']:.0f} + {typical['cap_cc_um2']:.0f}"
        print(f"| {name} ({run}) | {offsets} | {cm} | {current} | {area} |")
    print()


def worst_rejection(table):
    """The lowest rejection at 1 MHz over a candidate's corners."""
    return min(values["rejection_1meg_db"] for values in table.values())


def first_allowed(share, aim=CHAIN_AIM):
    """The first stage's noise that leaves a chain of aim beside the stage's share, both uVrms
    and adding in power; None where the share alone reaches the aim."""
    if share >= aim:
        return None
    return math.sqrt(aim ** 2 - share ** 2)


def loss_db(gain):
    return 20 * math.log10(1 + FIRST_NOISE_GAIN / gain)


def a0_target(a0, values, floor=GAIN_FLOOR):
    """Raise of the OTA's dc gain that takes the chain to GAIN_FLOOR, by the first stage's
    K/(1 + N/A) and the stage's 1/(1 + 2/A), each OTA's A scaled by its load in the run."""
    alone, first, chain = values["alone_gain_db"], values["first_gain_db"], values["chain_gain_db"]
    ideal = alone + loss_db(a0)
    loaded_first = FIRST_NOISE_GAIN / (10 ** ((loss_db(a0) + values["first_loss_db"]) / 20) - 1)
    stage_loss = first - chain
    loaded_stage = STAGE_NOISE_GAIN_DC / (10 ** (stage_loss / 20) - 1)

    def chain_at(scale, both):
        stage = 20 * math.log10(1 + STAGE_NOISE_GAIN_DC / (loaded_stage * scale)) if both else stage_loss
        return ideal - loss_db(loaded_first * scale) - stage

    results = []
    for both in (True, False):
        low, high = 1.0, 100.0
        if chain_at(high, both) < floor:
            results.append(None)
            continue
        for _ in range(60):
            mid = (low + high) / 2
            low, high = (mid, high) if chain_at(mid, both) < floor else (low, mid)
        results.append(max(high, 1.0) * a0)
    return results


def targets(runs, chain):
    a0 = {}
    for (run, bench), rows in runs.items():
        if bench == "study_ota_open_loop":
            for corner, _, _, values in rows:
                a0[corner] = 10 ** (values["dc_gain_db"] / 20)
    print("### First-stage targets that each candidate sets\n")
    print(f"Today's first OTA, A0 from the open-loop bench: " + ", ".join(f"{c} {a:.0f}" for c, a in sorted(a0.items())) + "\n")
    print(f"| Candidate (run) | first-stage noise allowed for a {CHAIN_AIM:.0f} uVrms chain, tt_85c / ss_85c_075_wcs | A0 for {GAIN_FLOOR} dB at fast_hot / ff_85c_075, both OTAs raised | the same, first OTA alone raised | chain gain at slow_cold, dB | A0, both raised, with the stage's gain set to put slow_cold at {GAIN_CEILING} dB |")
    print("|---|---|---|---|---|---|")
    for (run, name), table in sorted(chain.items(), key=lambda item: item[0][1]):
        allowed = []
        for corner in HOT:
            share = get(table, corner, "stage_share_uvrms")
            if share is None:
                allowed.append("not run")
            else:
                left = first_allowed(share)
                allowed.append(fmt(left) if left is not None else "none")
        both, first_only, centred = [], [], []
        cold = get(table, "slow_cold", "chain_gain_db")
        for corner in ["fast_hot", "ff_85c_075"]:
            if corner in table and table[corner]["chain_gain_db"] > 20.6 + 1:
                both.append("chain above 21.6 dB")
                first_only.append("chain above 21.6 dB")
                centred.append("")
            elif corner in table and corner in a0:
                pair = a0_target(a0[corner], table[corner])
                both.append(fmt(pair[0], 0) if pair[0] else "out of reach")
                first_only.append(fmt(pair[1], 0) if pair[1] else "out of reach")
                if cold is not None:
                    shifted = a0_target(a0[corner], table[corner], GAIN_FLOOR - (GAIN_CEILING - cold))
                    centred.append(fmt(shifted[0], 0) if shifted[0] else "out of reach")
                else:
                    centred.append("not run")
            else:
                both.append("not run")
                first_only.append("not run")
                centred.append("not run")
        print(f"| {name} ({run}) | {' / '.join(allowed)} | {' / '.join(both)} | {' / '.join(first_only)} | {fmt(cold, 2)} | {' / '.join(centred)} |")
    print()


def main(folder):
    runs = parse(folder)
    if not runs:
        sys.exit(f"no study runs in {folder}")
    chain = candidates(runs, "chain")
    noise_gain_table(runs)
    noise_tables(chain)
    first_alone(chain)
    gain_table(chain)
    loop_table(runs)
    offset_table(runs, chain)
    targets(runs, chain)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study")
