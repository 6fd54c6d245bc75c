"""benches/comparator_offset.sp against offsets put in series with INP."""
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


def offsets(*values):
    """Runs the bench once per series offset (volts) and returns {offset: figure in mV or None}.

    The schematic is simulated, because the drawn comparator adds its own small offset to the known one.
    """
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(
            ["signoff", "sim", "signoff/giebra.toml", "comparator_offset", "--corner", "typical",
             "--samples", "0", "--schematic", "-j", "1", "--out", folder, "--at", "vos=" + ",".join(f"{v:g}" for v in values)],
            cwd=ROOT, capture_output=True, text=True)
    found = {value: None for value in values}
    for line in done.stdout.split("\n"):
        match = re.match(r"comparator_offset typical vos=(\S+): (.*)", line)
        if match:
            figure = re.search(r"offset_mv=(\S+?)(,|$)", match.group(2))
            key = min(values, key=lambda value: abs(value - float(match.group(1))))
            found[key] = float(figure.group(1)) if figure else None
    return found, done.stdout + done.stderr


class KnownOffsets(unittest.TestCase):
    def test_both_signs_and_out_of_range(self):
        found, log = offsets(0.002, -0.0007, 0.03)
        # the flip sits where the input cancels the series source, so the sign is opposite
        self.assertIsNotNone(found[0.002], log)
        self.assertAlmostEqual(found[0.002], -2.0, delta=0.05)
        self.assertIsNotNone(found[-0.0007], log)
        self.assertAlmostEqual(found[-0.0007], 0.7, delta=0.05)
        # 30 mV lies outside the +-20 mV search, which must print no figure
        self.assertIsNone(found[0.03], log)


if __name__ == "__main__":
    unittest.main()
