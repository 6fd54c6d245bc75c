#!/usr/bin/env python3
"""Run each block's shortest benches at the crossings of crossings/crossings.toml and write doc/crossings.md."""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
# each configuration with its benches: the channel's blocks, and the drawn OTA core alone
RUNS = {
    "crossings/crossings.toml": ["ac", "loop", "noise", "thd", "bias", "dac", "comparator", "channel", "supply_order"],
    "crossings/ota.toml": ["ota_open_loop"],
}


def load(path):
    """The configuration with its includes, as one list of corners and one of rows."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load(name)
        corners, rows = corners + more_corners, rows + more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def read_table(folder, rows):
    """{row name: (value, unit, status)} from one run's spec/values.csv and spec/table.md."""
    values_path, table_path = folder / "spec" / "values.csv", folder / "spec" / "table.md"
    if not values_path.is_file() or not table_path.is_file():
        raise ValueError(f"{folder}: no spec/values.csv or spec/table.md")
    status_by_about = {}
    for line in table_path.read_text().split("\n")[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 1 and not cells[0]:
            continue
        if len(cells) != 8:
            raise ValueError(f"{table_path}: unexpected line {line!r}")
        status_by_about[cells[0]] = cells[7]
    about = {row["name"]: row.get("about", row["name"]) for row in rows}
    found = {}
    with values_path.open() as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") not in about:
                raise ValueError(f"{values_path}: unknown row {entry.get('row')!r}")
            status = status_by_about.get(about[entry["row"]])
            if status is None:
                raise ValueError(f"{table_path}: no status for row {entry['row']}")
            found[entry["row"]] = (entry["value"], entry["unit"], status)
    # rows that ran but gave no value appear in the table only
    for name, text in about.items():
        if name not in found and text in status_by_about:
            found[name] = ("", "", status_by_about[text])
    return found


def run(config, corner, jobs):
    tag = f"{pathlib.Path(config).stem}_{corner}"
    folder = ROOT / "build" / "crossings" / tag
    command = ["signoff", "sim", config, *RUNS[config], "--corner", corner, "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "crossings" / f"{tag}.log").write_text(done.stdout + done.stderr)
    return folder


def describe(corner):
    passives = corner.get("res")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C" + (f", {passives} passives" if passives else "")


def write(corners, rows, results, target, command):
    # rows with an `at` of their own are crossings already, and rows on mismatch are left out by --samples 0
    names = [row["name"] for row in rows if "at" not in row and "samples" not in row and not row.get("stretch")]
    names = [name for name in names if any(name in result for result in results.values())]
    lines = [
        "# Crossings",
        "",
        "Each block's shortest benches at the crossings of the specification's ranges that the locked",
        "corners do not reach, with every analog leaf drawn and extracted. Written by",
        f"`{command}` (scripts/crossings.py); every figure below comes from that run. A row marked",
        "**not met** failed at that crossing, and an empty cell means the bench gave no value there.",
        "",
        "| Crossing | " + " | ".join(describe(corner) for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    unmet = []
    for name in names:
        cells = []
        for corner in corners:
            value, unit, status = results[corner["name"]].get(name, ("", "", "not run"))
            shown = f"{float(value):.4g}" if value else ""
            if status.startswith("met"):
                cells.append(shown)
            else:
                cells.append(f"**not met** {shown}".strip())
                unmet.append(f"{name} at {corner['name']} ({describe(corner)}): {status}, {value} {unit}".strip())
        unit = next((results[c["name"]][name][1] for c in corners if results[c["name"]].get(name, ("", ""))[1]), "")
        lines.append(f"| {name} ({unit}) | " + " | ".join(cells) + " |")
    lines += ["", "## Not met", ""]
    lines += [f"- {entry}" for entry in unmet] if unmet else ["Every row above was met at every crossing."]
    target.write_text("\n".join(lines) + "\n")
    return unmet


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("--output", default="doc/crossings.md")
    arguments = parser.parse_args()
    corners, rows = load("crossings/corners.toml")
    rows = {config: load(config)[1] for config in RUNS}
    if arguments.only:
        wanted = arguments.only.split(",")
        corners = [corner for corner in corners if corner["name"] in wanted]
    if not corners:
        print("crossings: no crossing selected", file=sys.stderr)
        return 1
    # every configuration at every crossing, side by side, sharing the cores
    jobs = [(config, corner["name"]) for config in RUNS for corner in corners]
    each = max(1, arguments.jobs // len(jobs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(jobs), arguments.jobs)) as pool:
        folders = dict(zip(jobs, pool.map(lambda job: run(job[0], job[1], each), jobs)))
    results = {corner["name"]: {} for corner in corners}
    for config, name in jobs:
        try:
            results[name].update(read_table(folders[(config, name)], rows[config]))
        except ValueError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
    every_row = [row for config in RUNS for row in rows[config]]
    unmet = write(corners, every_row, results, ROOT / arguments.output, "make crossings")
    print(f"crossings: {len(corners)} crossings, {len(unmet)} rows not met; see {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
