"""The step-gain measure of the calibration and supply-order benches against a typed-in gain and offset."""
import math
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "..", "cases", "step_gain_known.sp")


def run(parameters, edit=None):
    """Run the known deck with other .param values; return its printed figures and its log."""
    with open(DECK) as handle:
        text = handle.read()
    text = re.sub(r"(?m)^\.param .*$", ".param " + " ".join(f"{key}={value}" for key, value in parameters.items()), text, count=1)
    text = text.replace("../../benches/", os.path.join(HERE, "..", "..", "benches") + "/")
    if edit:
        text = edit(text)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(text)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return figures, log


class KnownGain(unittest.TestCase):
    def test_gain_and_offset(self):
        figures, log = run({"gain": 10.5, "offset": "1m", "step": "4m"})
        self.assertAlmostEqual(figures["step_gain_db"], 20 * math.log10(10.5), delta=0.01, msg=log)
        self.assertAlmostEqual(figures["offset_mv"], 1.0, delta=0.005, msg=log)

    def test_factor_of_two_and_sign(self):
        figures, log = run({"gain": 21, "offset": "-0.5m", "step": "2m"})
        self.assertAlmostEqual(figures["gain"], 21, delta=0.05, msg=log)
        self.assertAlmostEqual(figures["offset_mv"], -0.5, delta=0.005, msg=log)

    def test_downward_step(self):
        # a step down of the source still reads a positive gain
        figures, log = run({"gain": 9.5, "offset": "2m", "step": "-4m"})
        self.assertAlmostEqual(figures["gain"], 9.5, delta=0.02, msg=log)
        self.assertAlmostEqual(figures["offset_mv"], 2.0, delta=0.01, msg=log)

    def test_no_step_gives_no_figure(self):
        # With the source still the gain is 0/0, which ngspice reports as an error, voiding the run.
        figures, log = run({"gain": 10, "offset": "1m", "step": "0"})
        self.assertIn("Error", log)
        self.assertFalse(math.isfinite(figures.get("step_gain_db", math.nan)), msg=log)

    def test_missing_window_fails(self):
        figures, log = run({"gain": 10, "offset": "1m", "step": "4m"},
                           edit=lambda text: text.replace("let stepped_to = 30u\n", ""))
        self.assertNotIn("step_gain_db", figures, msg=log)


if __name__ == "__main__":
    unittest.main()
