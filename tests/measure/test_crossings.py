"""scripts/crossings.py reads one run's tables and writes the crossing table."""
import os
import pathlib
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import crossings  # noqa: E402

ROWS = [{"name": "gain", "about": "Gain at 10 kHz"}, {"name": "noise", "about": "Input noise"},
        {"name": "corner", "about": "-3 dB corner"}]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 kHz | at least 19.4 | 19.1 | dB | x | 19.1 | 19.1 | not met on the schematic |
| Input noise | at most 60 | 53.2 | uVrms | x | 53.2 | 53.2 | met on the schematic |
| -3 dB corner | at least 180 | | kHz | x | | | not measured |
"""
VALUES = "row,where,value,unit,netlist\ngain,x,19.1,dB,schematic\nnoise,x,53.2,uVrms,schematic\n"


def folder_with(table, values):
    root = pathlib.Path(tempfile.mkdtemp())
    (root / "spec").mkdir()
    if table is not None:
        (root / "spec" / "table.md").write_text(table)
    if values is not None:
        (root / "spec" / "values.csv").write_text(values)
    return root


class ReadTable(unittest.TestCase):
    def test_values_and_status(self):
        found = crossings.read_table(folder_with(TABLE, VALUES), ROWS)
        self.assertEqual(found["gain"], ("19.1", "dB", "not met on the schematic"))
        self.assertEqual(found["noise"], ("53.2", "uVrms", "met on the schematic"))
        # a row that ran without a value keeps its status and an empty value
        self.assertEqual(found["corner"], ("", "", "not measured"))

    def test_unmet_rows_are_listed(self):
        corners = [{"name": "x", "process": "ff", "vdd": 0.75, "temp": 85, "res": "wcs"}]
        target = pathlib.Path(tempfile.mkdtemp()) / "crossings.md"
        unmet = crossings.write(corners, ROWS, {"x": crossings.read_table(folder_with(TABLE, VALUES), ROWS)}, target, "make crossings")
        self.assertEqual(len(unmet), 2)
        self.assertIn("| gain (dB) | **not met** 19.1 |", target.read_text())
        self.assertIn("| noise (uVrms) | 53.2 |", target.read_text())

    def test_garbled_table(self):
        with self.assertRaises(ValueError):
            crossings.read_table(folder_with(TABLE + "| half a line |\n", VALUES), ROWS)

    def test_unknown_row(self):
        with self.assertRaises(ValueError):
            crossings.read_table(folder_with(TABLE, VALUES + "gian,x,1,dB,schematic\n"), ROWS)

    def test_missing_files(self):
        with self.assertRaises(ValueError):
            crossings.read_table(folder_with(None, VALUES), ROWS)
        with self.assertRaises(ValueError):
            crossings.read_table(folder_with(TABLE, None), ROWS)


if __name__ == "__main__":
    unittest.main()
