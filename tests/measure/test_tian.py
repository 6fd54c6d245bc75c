"""The loop bench's probe arithmetic against loops whose phase margin is known in closed form."""
import cmath
import math
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "..", "cases", "tian_known.sp")


def phase_margin(gain, first, second):
    def loop(frequency):
        return gain / 2 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def run(parameters):
    """Run the known-loop deck with other .param values; return its printed figures and its log."""
    with open(DECK) as handle:
        text = handle.read()
    text = re.sub(r"(?m)^\.param .*$", ".param " + " ".join(f"{key}={value}" for key, value in parameters.items()), text, count=1)
    text = text.replace("../../benches/", os.path.join(HERE, "..", "..", "benches") + "/")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(text)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return figures, log


BASE = {"kdm": 200, "fdm1": "1k", "fdm2": "1meg", "kcm": 40, "fcm1": "10k", "fcm2": "300k"}


class KnownLoops(unittest.TestCase):
    def test_two_pole_loops(self):
        figures, log = run(BASE)
        self.assertAlmostEqual(figures["pm_dm_deg"], phase_margin(200, 1e3, 1e6), delta=0.5, msg=log)
        self.assertAlmostEqual(figures["pm_cm_deg"], phase_margin(40, 1e4, 3e5), delta=0.5, msg=log)
        self.assertAlmostEqual(figures["dc_loop_gain_dm"], 100, delta=1)
        self.assertAlmostEqual(figures["dc_loop_gain_cm"], 20, delta=0.2)

    def test_loops_swapped(self):
        # The differential copy must not read the common-mode loop, nor the other way round.
        figures, _ = run(BASE | {"kdm": 40, "fdm1": "10k", "fdm2": "300k", "kcm": 200, "fcm1": "1k", "fcm2": "1meg"})
        self.assertAlmostEqual(figures["pm_dm_deg"], phase_margin(40, 1e4, 3e5), delta=0.5)
        self.assertAlmostEqual(figures["pm_cm_deg"], phase_margin(200, 1e3, 1e6), delta=0.5)

    def test_factor_of_two(self):
        figures, _ = run(BASE | {"kdm": 400})
        self.assertAlmostEqual(figures["dc_loop_gain_dm"], 200, delta=2)
        self.assertAlmostEqual(figures["pm_dm_deg"], phase_margin(400, 1e3, 1e6), delta=0.5)
        self.assertLess(figures["pm_dm_deg"], phase_margin(200, 1e3, 1e6) - 5)

    def test_positive_feedback_prints_a_negative_margin(self):
        figures, _ = run(BASE | {"kdm": -200})
        self.assertLess(figures["dc_loop_gain_dm"], 0)
        self.assertLess(figures["pm_dm_deg"], 0)
        self.assertGreater(figures["pm_cm_deg"], 0)

    def test_loop_below_unity_gives_no_figure(self):
        figures, log = run(BASE | {"kdm": 1})
        self.assertNotIn("pm_dm_deg", figures)
        self.assertRegex(log, r"(?i)error")


if __name__ == "__main__":
    unittest.main()
