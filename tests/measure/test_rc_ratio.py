"""The rc_ratio bench, its sources and arithmetic, on stand-in networks of typed-in resistors."""
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "..", "benches")
DECK = os.path.join(BENCHES, "rc_ratio.sp")

NETWORK = os.path.join(HERE, "..", "cases", "rc_ratio_network.sp")


def run(network):
    """Run the bench on a stand-in network; return the printed ratios in order and the log."""
    with open(DECK) as handle:
        text = handle.read()
    text = text.replace(".include measure/", f".include {BENCHES}/measure/")
    if network is not None:
        text = text.replace("\n.control", network + "\n.control", 1)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(text)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    ratios = [float(value) for value in re.findall(r"(?m)^ratio = (\S+)$", log)]
    return ratios, log


def network(r1p="39.8k", r2p="424.4k", r1n="39.8k", r2n="424.4k", r2p_end="OUTN"):
    with open(NETWORK) as handle:
        return "\n" + handle.read().format(r1p=r1p, r2p=r2p, r1n=r1n, r2n=r2n, r2p_end=r2p_end)


class KnownRatio(unittest.TestCase):
    def test_both_sides(self):
        ratios, log = run(network())
        self.assertEqual(len(ratios), 2, msg=log)
        for ratio in ratios:
            self.assertAlmostEqual(ratio, 424.4 / 40.0, delta=1e-4, msg=log)

    def test_each_side_apart(self):
        # R2 of the INP side doubled: the first figure doubles, the second holds
        ratios, log = run(network(r2p="848.8k"))
        self.assertAlmostEqual(ratios[0], 848.8 / 40.0, delta=1e-3, msg=log)
        self.assertAlmostEqual(ratios[1], 424.4 / 40.0, delta=1e-4, msg=log)

    def test_source_resistance_counts(self):
        # R1 of 0 ohm leaves the 200 ohm source alone: the ratio is R2/200
        ratios, log = run(network(r1n="1m"))
        self.assertAlmostEqual(ratios[1], 424.4e3 / 200.0, delta=0.1, msg=log)

    def test_swapped_resistors(self):
        ratios, log = run(network(r1p="424.4k", r2p="39.8k"))
        self.assertAlmostEqual(ratios[0], 39.8 / 424.6, delta=1e-4, msg=log)

    def test_missing_network_fails(self):
        ratios, log = run(None)
        self.assertEqual(ratios, [], msg=log)

    def test_open_r2_fails(self):
        # no current through R2 is a division by zero: ngspice logs an error and prints only the other side's ratio
        ratios, log = run(network(r2p_end="open"))
        self.assertIn("Error", log)
        self.assertEqual(ratios, [424.4 / 40.0], msg=log)


if __name__ == "__main__":
    unittest.main()
