"""Command bench reset: sar_cal alone in Icarus from unknown inputs, with its unknown outputs counted."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402

SOURCES = ["rtl/sar_cal.sv", "benches/reset_tb.sv"]

# boost, csen_on, done, strobe, half and the 7 trim bits
OUTPUTS = 12


def main():
    work = icarus.work_dir("reset")
    try:
        compiled = work / "reset_tb.vvp"
        icarus.compile_bench(SOURCES, "reset_tb", compiled, work / "iverilog.log")
        output = icarus.simulate(compiled, [], work / "vvp.log")
        figures = icarus.read_figures(output, ["unknown_outputs", "reset_samples", "watched_outputs"])
        if figures["reset_samples"] < 1:
            raise icarus.BenchError("no output was sampled")
        if figures["watched_outputs"] != OUTPUTS:
            raise icarus.BenchError(f"{figures['watched_outputs']:.0f} outputs watched, {OUTPUTS} expected")
    except icarus.BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(icarus.NOTE_PREFIXES):
            print(line)
    print(f"reset_samples = {figures['reset_samples']:.0f}")
    print(f"unknown_outputs = {figures['unknown_outputs']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
