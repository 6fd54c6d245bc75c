"""The trim DAC's unit placement (layout/trim_dac.py) on the units of cells/trim_dac.spice."""
import sys
import types
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import trim_dac  # noqa: E402
from draw import LayoutError, read_subcircuit  # noqa: E402


def netlist_plan():
    _, elements = read_subcircuit(ROOT / "cells" / "trim_dac.spice", "trim_dac")
    return types.SimpleNamespace(elements=elements)


def places(grid):
    found = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name:
                found.setdefault(name, []).append((row, column))
    return found


class CentroidGrid(unittest.TestCase):
    def setUp(self):
        self.bits = trim_dac.unit_names(netlist_plan())
        self.grid = trim_dac.centroid_grid(self.bits)
        self.found = places(self.grid)
        self.middle = (trim_dac.ARRAY_ROWS // 2, trim_dac.ARRAY_COLUMNS // 2)

    def test_every_unit_once(self):
        expected = [name for names in self.bits for name in names] + ["XUH_0", "XUH_1"]
        self.assertEqual(len(expected), 129)
        self.assertEqual(sorted(self.found), sorted(expected))
        self.assertTrue(all(len(spots) == 1 for spots in self.found.values()))

    def test_each_bit_centred(self):
        for bit, names in enumerate(self.bits):
            spots = [self.found[name][0] for name in names]
            row = sum(spot[0] for spot in spots) / len(spots)
            column = sum(spot[1] for spot in spots) / len(spots)
            self.assertEqual((row, column), self.middle, f"bit {bit}")

    def test_half_element_beside_bit_zero(self):
        row, column = self.middle
        self.assertEqual(self.found["XU0_0"], [(row, column)])
        self.assertEqual(self.found["XUH_0"], [(row, column - 1)])
        self.assertEqual(self.found["XUH_1"], [(row, column + 1)])

    def test_large_bits_spread(self):
        # bit 6 reaches every row and the outermost columns
        spots = [self.found[name][0] for name in self.bits[6]]
        self.assertEqual({spot[0] for spot in spots}, set(range(trim_dac.ARRAY_ROWS)))
        self.assertLessEqual({0, trim_dac.ARRAY_COLUMNS - 1}, {spot[1] for spot in spots})

    def test_too_many_units_fail(self):
        bits = [names + names for names in self.bits]
        with self.assertRaises(LayoutError):
            trim_dac.centroid_grid(bits)

    def test_missing_unit_fails(self):
        plan = netlist_plan()
        del plan.elements["XU3_5"]
        with self.assertRaises(LayoutError):
            trim_dac.unit_names(plan)


if __name__ == "__main__":
    unittest.main()
