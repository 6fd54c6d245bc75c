"""MirrorPlan's twin search and finger count in layout/draw.py, on a small netlist."""
import os
import sys
import unittest
from pathlib import Path

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "layout"))
from draw import LayoutError, MirrorPlan, read_subcircuit  # noqa: E402

CASE = os.path.join(HERE, "..", "cases", "mirror_halves.spice")
SIDES = (["INP", "outp"], ["INN", "outn"])


class NetlistName:
    name = "mirror_halves.spice"


def plan():
    _, elements = read_subcircuit(Path(CASE), "halves")
    return MirrorPlan(db.Layout(), elements, NetlistName(), SIDES)


class Twins(unittest.TestCase):
    def test_pair_devices_find_each_other(self):
        mirror = plan()
        self.assertEqual(mirror.twin("XMA"), "XMB")
        self.assertEqual(mirror.twin("XMB"), "XMA")
        self.assertEqual(mirror.twin("XMC"), "XMD")

    def test_centre_device_is_its_own_twin(self):
        self.assertEqual(plan().twin("XMTAIL"), "XMTAIL")

    def test_twin_of_another_size_is_refused(self):
        with self.assertRaisesRegex(LayoutError, "XMLOP has 0 mirror twins"):
            plan().twin("XMLOP")

    def test_swapped_nets(self):
        self.assertEqual(plan().swapped(["outp", "INN", "tail", "VDD"]), ["outn", "INP", "tail", "VDD"])


class Fingers(unittest.TestCase):
    def test_all_fingers_drawn(self):
        mirror = plan()
        mirror.units = {"XMA": 2, "XMB": 2}
        mirror.check_fingers()

    def test_missing_finger_is_refused(self):
        mirror = plan()
        mirror.units = {"XMA": 1, "XMB": 1}
        with self.assertRaisesRegex(LayoutError, "XMA has 1 fingers drawn, but ng=2"):
            mirror.check_fingers()


if __name__ == "__main__":
    unittest.main()
