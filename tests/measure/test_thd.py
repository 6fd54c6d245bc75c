"""benches/thd.py against waveforms whose distortion is known."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "benches", "thd.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import thd  # noqa: E402


def wave(harmonics, stop=300e-6, steps=6000, offset=0.0):
    """time, v(outp), time, v(outn) rows with unequal time steps; harmonics maps order to amplitude."""
    rows, time = [], 0.0
    for step in range(steps + 1):
        time = stop * (step / steps) ** 1.1
        difference = offset + sum(amplitude * math.sin(2 * math.pi * 20e3 * order * time + 0.3 * order) for order, amplitude in harmonics.items())
        rows.append(f"{time:.12e} {0.4 + difference / 2:.12e} {time:.12e} {0.4 - difference / 2:.12e}")
    return "\n".join(rows) + "\n"


def run_script(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "thd_wave.txt"), "w") as handle:
                handle.write(text)
        done = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
    return done.returncode, done.stdout


class KnownDistortion(unittest.TestCase):
    def test_two_harmonics(self):
        code, out = run_script(wave({1: 0.2, 2: 0.002, 3: 0.001}, offset=0.01))
        self.assertEqual(code, 0, out)
        figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
        self.assertAlmostEqual(float(figures["thd_db"]), 20 * math.log10(math.hypot(0.01, 0.005)), delta=0.05)
        self.assertAlmostEqual(float(figures["out_vppd"]), 0.4, delta=0.002)

    def test_twice_the_harmonic(self):
        times, values = thd.read_wave_text(wave({1: 0.2, 2: 0.004}))
        self.assertAlmostEqual(thd.thd(times, values)[0], 20 * math.log10(0.02), delta=0.05)

    def test_pure_tone_is_far_below(self):
        times, values = thd.read_wave_text(wave({1: 0.2}))
        self.assertLess(thd.thd(times, values)[0], -80)

    def test_missing_file_fails(self):
        code, out = run_script(None)
        self.assertNotEqual(code, 0)
        self.assertIn("Error", out)

    def test_garbled_file_fails(self):
        with open(os.path.join(HERE, "..", "cases", "thd_garbled.txt")) as handle:
            code, out = run_script(handle.read())
        self.assertNotEqual(code, 0)
        self.assertIn("Error", out)

    def test_short_run_fails(self):
        code, out = run_script(wave({1: 0.2}, stop=200e-6))
        self.assertNotEqual(code, 0)
        self.assertIn("Error", out)


if __name__ == "__main__":
    unittest.main()
