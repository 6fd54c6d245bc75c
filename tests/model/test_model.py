"""giebra_model, its response bench and scripts/model_bench.py against known answers and bad inputs."""
import cmath
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_params_typical.txt"
MODEL = ROOT / "model" / "giebra_model.sv"
RESPONSE = ROOT / "model" / "model_response_tb.sv"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402


def simulate(sources, folder, arguments=(), defines=()):
    """Compiles and runs in Icarus; returns the exit code and what vvp printed."""
    binary = pathlib.Path(folder) / "bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), *[f"-D{define}" for define in defines], *map(str, sources)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {words[0]: float(words[2]) for words in (line.split() for line in text.split("\n")) if len(words) == 3 and words[1] == "="}


def typical():
    return [line for line in TYPICAL.read_text().split("\n") if line and not line.startswith("#")]


def parameters():
    return {line.split()[0]: float(line.split()[1]) for line in typical()}


class ResponseBench(unittest.TestCase):
    def rc_corner(self, ohm, farad):
        with tempfile.TemporaryDirectory() as folder:
            code, out = simulate([ROOT / "tests" / "model" / "rc_lowpass.sv", RESPONSE], folder,
                                 defines=["RC_KNOWN", f"RC_OHM={ohm}", f"RC_FARAD={farad}"])
        self.assertEqual(code, 0, out)
        return figures(out)

    def test_rc_known_answer(self):
        for ohm, farad in ((10000.0, 86.6e-12), (22000.0, 30.0e-12)):
            corner_hz = 1 / (2 * math.pi * ohm * farad)
            result = self.rc_corner(ohm, farad)
            self.assertAlmostEqual(result["f3db_khz"] * 1e3 / corner_hz, 1.0, delta=0.005)
            # the bench reads 3 dB below the 10 kHz gain, which lies a little above the corner
            droop_hz = corner_hz * math.sqrt(10 ** 0.3 * (1 + (10e3 / corner_hz) ** 2) - 1)
            self.assertAlmostEqual(result["f3db_khz"] * 1e3 / droop_hz, 1.0, delta=0.001)
            exact_db = -10 * math.log10(1 + (10e3 / corner_hz) ** 2)
            self.assertAlmostEqual(result["gain_db"], exact_db, delta=0.005)

    def test_model_against_its_network(self):
        """The model's time-domain corner against the same network solved in the frequency domain."""
        values = parameters()
        rin, r2, cf, cin = values["rs_ohm"] + values["r1_ohm"], values["r2_ohm"], values["cf_f"], values["cin_f"]

        def gain(frequency):
            s = 2j * math.pi * frequency
            amplifier = values["a0"] / ((1 + s * values["a0"] / (2 * math.pi * values["wu_hz"])) * (1 + s / (2 * math.pi * values["p2_hz"])))
            node = 1 / rin + 1 / r2 + s * (cf + cin)
            return abs((1 / rin) / (node / amplifier + 1 / r2 + s * cf))

        low, high, reference = 50e3, 2e6, gain(10e3)
        for _ in range(80):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if 20 * math.log10(gain(middle) / reference) > -3 else (low, middle)
        with tempfile.TemporaryDirectory() as folder:
            code, out = simulate([MODEL, RESPONSE], folder, [f"+model_params={TYPICAL}"])
        self.assertEqual(code, 0, out)
        result = figures(out)
        self.assertAlmostEqual(result["f3db_khz"] * 1e3 / low, 1.0, delta=0.003)
        self.assertAlmostEqual(result["gain_db"], 20 * math.log10(reference), delta=0.01)


class ModelChecks(unittest.TestCase):
    def test_trim_half_and_comparator(self):
        values = parameters()
        with tempfile.TemporaryDirectory() as folder:
            code, out = simulate([MODEL, ROOT / "tests" / "model" / "model_checks_tb.sv"], folder, [f"+model_params={TYPICAL}"])
        self.assertEqual(code, 0, out)
        result = figures(out)
        for name in ("000", "064", "127"):
            self.assertAlmostEqual(result[f"out_{name}_mv"], 10 * values[f"trim_mv_{name}"], delta=0.02)
        moved = result["out_064_half_mv"] - result["out_064_mv"]
        self.assertAlmostEqual(moved, -10 * values["half_share"] * values["dac_step_mv"], delta=0.01)
        self.assertEqual(result["cmp_positive"], 1)
        self.assertEqual(result["cmp_held_high"], 1)
        self.assertEqual(result["cmp_held_low"], 1)
        self.assertEqual(result["cmp_negative"], 0)


class ParameterFile(unittest.TestCase):
    def run_with(self, lines):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            path.write_text("\n".join(lines) + "\n")
            return simulate([MODEL, RESPONSE], folder, [f"+model_params={path}"])

    def assert_stops(self, lines, message):
        code, out = self.run_with(lines)
        self.assertNotEqual(code, 0, out)
        self.assertIn(message, out)
        self.assertNotIn("f3db_khz", out)

    def test_missing_parameter(self):
        self.assert_stops([line for line in typical() if not line.startswith("cin_f ")], "lacks cin_f")
        self.assert_stops([line for line in typical() if not line.startswith("trim_mv_093 ")], "lacks trim_mv_093")

    def test_repeated_parameter(self):
        self.assert_stops(typical() + ["a0 500"], "given twice")

    def test_unknown_parameter(self):
        self.assert_stops(typical() + ["trim_mv_128 1"], "unknown parameter")

    def test_values_that_are_not_finite_numbers(self):
        for value in ("nan", "inf", "1e999", "12abc", "0x10"):
            lines = [f"r2_ohm {value}" if line.startswith("r2_ohm ") else line for line in typical()]
            code, out = self.run_with(lines)
            self.assertNotEqual(code, 0, f"{value}: {out}")

    def test_no_file_given(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out = simulate([MODEL, RESPONSE], folder)
        self.assertNotEqual(code, 0, out)
        self.assertIn("+model_params", out)


class BenchScript(unittest.TestCase):
    def test_garbled_ngspice_output(self):
        text = (CASES / "model_garbled_ngspice.log").read_text()
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_figures(text, ["gain_db", "f3db_khz"], "garbled")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ota_response.txt"
            path.write_text(text)
            with self.assertRaises(model_bench.BenchError):
                model_bench.read_columns(path, 8, "garbled")

    def test_ngspice_error_with_exit_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "header.spice").write_text("* empty corner\n")
            (folder / "cells.spice").write_text("* no cells\n")
            context = {"folder": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice"}
            deck = CASES / "model_failing.sp"
            with self.assertRaises(model_bench.BenchError):
                model_bench.ngspice("failing", deck.relative_to(ROOT), context)
            self.assertIn("rror", (folder / "failing" / "run.log").read_text())

    def test_missing_parameter_fails_the_model_run(self):
        values = parameters()
        trim = [values.pop(f"trim_mv_{code:03d}") for code in range(128)]
        del values["half_share"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.BenchError):
                model_bench.run_model(pathlib.Path(folder), values, trim)

    def test_two_poles_known_answer(self):
        first, second, gain_dc, frequency = 25e3, 3e6, 500.0, 1e6
        response = gain_dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        found = model_bench.two_poles(gain_dc, abs(response), math.degrees(cmath.phase(response)), frequency)
        self.assertAlmostEqual(found[0] / first, 1.0, delta=1e-6)
        self.assertAlmostEqual(found[1] / second, 1.0, delta=1e-6)

    def test_noise_fit_known_answer(self):
        rows = [[frequency, math.sqrt(5e-15 + 3e-11 / frequency)] for frequency in (1, 10, 100, 1e3, 10e3, 100e3)]
        white, flicker, misfit = model_bench.fit_noise(rows)
        self.assertAlmostEqual(white, math.sqrt(5e-15), delta=1e-12)
        self.assertAlmostEqual(flicker, math.sqrt(3e-11), delta=1e-9)
        self.assertLess(misfit, 1e-9)

    def test_command_without_corner_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), "--comparator-noise-mv", "0.3"],
                              env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("Error", done.stdout)


if __name__ == "__main__":
    unittest.main()
