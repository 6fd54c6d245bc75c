"""scripts/merge_fingers.py on small netlists with known merges."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "scripts", "merge_fingers.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell VDDA VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=1u pre_layout=0
X2 Y B VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 VDDA A Y VDDA sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
Cw0 A Y 1.5e-16
.ends cell
"""


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X"):
            found[tuple(words[1:6])] = dict(word.split("=") for word in words[6:])
    return found


class KnownMerges(unittest.TestCase):
    def test_fingers_either_way_round(self):
        text, fingers, count = merge_fingers.merge(NETLIST)
        self.assertEqual((fingers, count), (4, 3))
        found = devices(text)
        pair = found[("Y", "A", "VSS", "VSS", "sg13_lv_nmos")]
        # X1 is drawn the other way round, so its source area adds to the drain's
        self.assertEqual((pair["ad"], pair["as"]), ("3p", "8p"))
        self.assertEqual((pair["pd"], pair["ps"]), ("10u", "20u"))
        self.assertEqual((pair["w"], pair["ng"]), ("4u", "2"))
        self.assertEqual(found[("Y", "B", "VSS", "VSS", "sg13_lv_nmos")]["ng"], "1")

    def test_rail_becomes_the_source(self):
        text, _, _ = merge_fingers.merge(NETLIST)
        self.assertIn(("Y", "A", "VDDA", "VDDA", "sg13_lv_pmos"), devices(text))

    def test_other_lines_unchanged(self):
        text, _, _ = merge_fingers.merge(NETLIST)
        self.assertIn("Cw0 A Y 1.5e-16", text.split("\n"))
        self.assertTrue(text.rstrip().endswith(".ends cell"))


class BadInput(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source, target = os.path.join(folder, "in.spice"), os.path.join(folder, "out.spice")
            if text is not None:
                with open(source, "w") as handle:
                    handle.write(text)
            return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True).returncode

    def test_missing_file(self):
        self.assertNotEqual(self.run_script(None), 0)

    def test_no_subckt(self):
        self.assertNotEqual(self.run_script("X0 Y A VSS VSS sg13_lv_nmos w=2u l=1u\n"), 0)

    def test_missing_width(self):
        self.assertNotEqual(self.run_script(NETLIST.replace(" w=2u l=1u pre_layout=0\nX2", " l=1u pre_layout=0\nX2")), 0)

    def test_already_merged(self):
        self.assertNotEqual(self.run_script(NETLIST.replace("w=4u l=1u", "w=4u l=1u ng=2")), 0)

    def test_good_netlist(self):
        self.assertEqual(self.run_script(NETLIST), 0)


if __name__ == "__main__":
    unittest.main()
