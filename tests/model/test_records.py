"""The measures of scripts/model_records.py against known answers and bad inputs."""
import math
import pathlib
import random
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_records  # noqa: E402


class TransferFigures(unittest.TestCase):
    def test_ideal_transfer(self):
        figures = model_records.transfer_figures([38.0 - 0.6 * code for code in range(128)])
        self.assertAlmostEqual(figures["step_mv"], 0.6, places=9)
        self.assertAlmostEqual(figures["dnl_max"], 0.0, places=9)
        self.assertAlmostEqual(figures["inl_max"], 0.0, places=9)
        self.assertAlmostEqual(figures["range_low_mv"], 38.0 - 0.6 * 127, places=9)

    def test_missing_step_at_midscale(self):
        levels = [38.0 - 0.6 * code for code in range(128)]
        for code in range(64, 128):
            levels[code] += 0.6
        figures = model_records.transfer_figures(levels)
        self.assertAlmostEqual(figures["mid_step_mv"], 0.0, places=9)
        self.assertAlmostEqual(figures["step_min"], 0.0, places=9)
        self.assertAlmostEqual(figures["dnl_max"], -1.0, places=9)
        # against the end-point line the missing step leaves +0.5 at code 63 and -0.5 at 64
        self.assertAlmostEqual(abs(figures["inl_max"]), 0.5, places=9)

    def test_rising_transfer_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.transfer_figures([-38.0 + 0.6 * code for code in range(128)])

    def test_short_transfer_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.transfer_figures([38.0 - 0.6 * code for code in range(127)])


class Density(unittest.TestCase):
    def test_white_noise_level(self):
        generator = random.Random(5)
        sigma, sample_s = 1e-3, 1e-6
        samples = [generator.gauss(0.0, sigma) for _ in range(65536)]
        frequencies, power = model_records.density(samples, sample_s, 4096)
        middle = [value for f, value in zip(frequencies, power) if 1e4 < f < 4e5]
        # one-sided density of white noise: 2 sigma^2 T
        self.assertAlmostEqual(sum(middle) / len(middle) / (2 * sigma ** 2 * sample_s), 1.0, delta=0.03)

    def test_sine_power(self):
        sample_s, segment = 1e-6, 4096
        frequency = 100 / (segment * sample_s)
        samples = [0.5 * math.sin(2 * math.pi * frequency * k * sample_s) for k in range(4 * segment)]
        frequencies, power = model_records.density(samples, sample_s, segment)
        total = sum(power) * (frequencies[1] - frequencies[0])
        # A^2/2 with A = 0.5, less nothing: the Hann window's loss is in its normalisation
        self.assertAlmostEqual(total / 0.125, 1.0, delta=0.02)
        peak = max(range(len(power)), key=lambda k: power[k])
        self.assertAlmostEqual(frequencies[peak], frequency, delta=frequencies[1])

    def test_short_record_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.density([0.0] * 100, 1e-6, 4096)


class GainAt(unittest.TestCase):
    response = [(1e4, 10.0), (1e5, 8.0), (1e6, 1.0)]

    def test_inside_and_below(self):
        self.assertAlmostEqual(model_records.gain_at(self.response, 1e5), 8.0)
        self.assertAlmostEqual(model_records.gain_at(self.response, 10 ** 4.5), 9.0)
        self.assertAlmostEqual(model_records.gain_at(self.response, 100.0), 10.0)

    def test_above_the_sweep_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.gain_at(self.response, 2e6)


class TrimRange(unittest.TestCase):
    trim = [38.0 - 0.6 * code for code in range(128)]

    def test_gain_scales_the_reach(self):
        # the table reaches 38 mV of output offset over 10; at a gain of 10.5 that is 36.2 mV at the source
        self.assertTrue(model_records.in_trim_range(-36.0, self.trim, 10.5))
        self.assertFalse(model_records.in_trim_range(-36.5, self.trim, 10.5))
        self.assertTrue(model_records.in_trim_range(-37.5, self.trim, 10.0))

    def test_sign(self):
        # a positive offset needs the negative end of the table
        self.assertTrue(model_records.in_trim_range(35.0, self.trim, 10.0))
        self.assertFalse(model_records.in_trim_range(40.0, self.trim, 10.0))


class Histogram(unittest.TestCase):
    def test_edges_and_outliers(self):
        counts = model_records.histogram([-3.0, -1.0, -0.5, 0.0, 0.49, 0.5, 2.0, 5.0], [-1.0, 0.0, 0.5, 2.0])
        self.assertEqual(counts, [1, 2, 2, 1, 2])


class SpreadBefore(unittest.TestCase):
    def write_logs(self, folder, values, corner="typical"):
        for index, value in enumerate(values, 1):
            run = pathlib.Path(folder) / f"{corner}_sample_{index}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"offset_mv = 0.1\noffset_before_mv = {value}\n")

    def test_known_sigma(self):
        with tempfile.TemporaryDirectory() as folder:
            values = [1.0, -1.0] * 5 + [3.0, -3.0]
            self.write_logs(folder, values)
            sigma, count = model_records.spread_before(pathlib.Path(folder), "typical")
            self.assertEqual(count, 12)
            mean = sum(values) / len(values)
            expected = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
            self.assertAlmostEqual(sigma, expected, places=9)

    def test_too_few_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_logs(folder, [1.0] * 9)
            with self.assertRaises(model_records.RecordError):
                model_records.spread_before(pathlib.Path(folder), "typical")

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_logs(folder, ["1.0"] * 9 + ["nan"])
            with self.assertRaises(model_records.RecordError):
                model_records.spread_before(pathlib.Path(folder), "typical")


class Parameters(unittest.TestCase):
    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            path.write_text("a0 100\n" + "".join(f"trim_mv_{code:03d} 0.5\n" for code in range(127)))
            with self.assertRaises(model_records.RecordError):
                model_records.read_parameters(path)

    def test_sample_trim_scale(self):
        nominal = [1e-9 * (code - 63.5) for code in range(128)]
        sample = [2e-9 * (code - 63.5) for code in range(128)]
        trim = model_records.sample_trim({"dac_step_mv": 0.63}, nominal, sample)
        # twice the current gives twice the offset, falling as the code rises
        self.assertAlmostEqual(trim[63] - trim[64], 2 * 0.63, places=9)
        self.assertGreater(trim[0], 0)


if __name__ == "__main__":
    unittest.main()
