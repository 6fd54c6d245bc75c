"""Command bench logic: sar_cal around the real-number model at typical, over the case table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402
import logic_check  # noqa: E402

SOURCES = ["rtl/sar_cal.sv", "model/giebra_model.sv", "benches/logic_tb.sv"]
PARAMETERS = "tests/cases/logic_model_typical.txt"
CASES = "tests/cases/logic_cases.txt"

MODEL_NOISE = "giebra_model: vn_in_uvrms "

# Release phases within the clock period, in ns, away from both edges
RELEASE_PHASES = [130.0, 370.0, 620.0, 880.0]


def read_cases(text, channel):
    """(name, source offset in mV, abort edges, CSEN level, CSEN toggle edges) of each case.

    The table's offsets are those that the search sees, with the boost at the level that CSEN
    has at the release, and the source offset takes the boost's stand-in off again.
    """
    cases = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            name, kind, values = fields[0], fields[1], [float(value) for value in fields[2:]]
            level, toggles = 1, ()
            if kind == "offset" and len(values) == 1:
                offset, edges = values[0], 0
            elif kind == "threshold" and len(values) == 2:
                code = int(values[0])
                margin = values[1] * channel.step_mv(code)
                offset = (margin - 10.0 * channel.trim_mv[code]
                          + channel.comparator_offset_mv) / channel.gain
                edges = 0
            elif kind == "abort" and len(values) == 2:
                offset, edges = values[0], int(values[1])
            elif kind == "csen" and len(values) >= 3 and fields[3] in ("0", "1"):
                offset, edges, level = values[0], 0, int(fields[3])
                toggles = tuple(int(field) for field in fields[4:])
                if list(toggles) != sorted(set(toggles)):
                    raise ValueError
                logic_check.toggle_mask(toggles)
            else:
                raise ValueError
            cases.append((name, offset - logic_check.BOOST_SHIFT_MV * level, edges, level, toggles))
        except (ValueError, IndexError, logic_check.CheckError):
            raise logic_check.CheckError(f"case line {number} unreadable: {line}") from None
    if not cases:
        raise logic_check.CheckError("the case table is empty")
    return cases


def main():
    work = icarus.work_dir("logic")
    try:
        for path in (PARAMETERS, CASES):
            if not Path(path).is_file():
                raise icarus.BenchError(f"missing {path}")
        channel = logic_check.channel_from(logic_check.read_parameters(Path(PARAMETERS).read_text()))
        cases = read_cases(Path(CASES).read_text(), channel)

        table = work / "cases.txt"
        table.write_text("".join(
            f"{index} {offset:.6f} {edges} {RELEASE_PHASES[index % len(RELEASE_PHASES)]} {level} "
            f"{logic_check.toggle_mask(toggles):x}\n"
            for index, (_, offset, edges, level, toggles) in enumerate(cases)))
        trace = work / "trace.txt"
        trace.unlink(missing_ok=True)

        compiled = work / "logic_tb.vvp"
        icarus.compile_bench(SOURCES, "logic_tb", compiled, work / "iverilog.log")
        output = icarus.simulate(compiled, [f"+model_params={Path(PARAMETERS).resolve()}",
                                            f"+boost_shift_mv={logic_check.BOOST_SHIFT_MV}",
                                            f"+cases={table}", f"+trace={trace}"],
                                 work / "vvp.log")
        # The model prints its own integrated noise once; any other line of its own voids the run.
        model_lines = [line for line in output.splitlines() if line.startswith(MODEL_NOISE)]
        icarus.read_figures("\n".join(line for line in output.splitlines()
                                      if not line.startswith(MODEL_NOISE)), [])
        if not trace.is_file():
            raise icarus.BenchError("the bench wrote no trace")
        result = logic_check.check_trace(
            channel, logic_check.read_trace(trace.read_text()),
            [(round(offset, 6), edges, level, toggles) for _, offset, edges, level, toggles in cases])
    except (icarus.BenchError, logic_check.CheckError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in model_lines:
        print(f"note: {line}")
    for (name, *_), note in zip(cases, result.notes):
        print(f"note: {name}, {note}")
    for message in result.messages:
        print(f"check: {message}")
    print(f"tau_ns = {channel.tau_s * 1e9:.1f}")
    print(f"decision_sigma_mv = {channel.sigma_mv:.4f}")
    print(f"checks = {result.checks}")
    print(f"failures = {result.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
