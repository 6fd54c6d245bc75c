"""scripts/kit_rules.py against small layouts whose answers are known."""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "scripts", "kit_rules.py")
CASES = os.path.join(HERE, "..", "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# from the kit's layer map, kept apart from the script's own table
ACTIV, CONT, METAL1, METAL2, PSD, IND, NWELL, TOPMETAL2 = (1, 0), (6, 0), (8, 0), (10, 0), (14, 0), (27, 0), (31, 0), (134, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
METAL3, METAL4 = METALS["Metal3"], METALS["Metal4"]
NSD_BLOCK, PWELL, PWELL_BLOCK = (7, 21), (46, 0), (46, 21)


def tie(left, bottom, right, top):
    """A substrate tie: P+ Activ with one contact and Metal1 over it."""
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)),
            (METAL1, (middle_x - 0.15, middle_y - 0.15, middle_x + 0.15, middle_y + 0.15))]


def lines(layer, width, space, length=5.0, other_width=0.2, shift=0.0):
    """A line of width `width` along x from 0 to length, and above it at `space` a second line of
    width other_width, shifted right by shift (so the parallel run is length - shift)."""
    return [(layer, (0, 0, length, width)),
            (layer, (shift, width + space, shift + length, width + space + other_width))]


class Run:
    def __init__(self, code, out, err):
        self.code, self.out, self.err = code, out, err
        self.figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
        self.violations = [line for line in out.splitlines() if re.match(r"^[\w.]+: ", line)]

    def rules(self):
        return sorted(line.split(":")[0] for line in self.violations)


def run(path, top="top"):
    done = subprocess.run([sys.executable, SCRIPT, path, top], capture_output=True, text=True)
    return Run(done.returncode, done.stdout, done.stderr)


class Drawn(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, shapes, top="top"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for (layer, datatype), (left, bottom, right, top_edge) in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
        path = os.path.join(self.folder, "case.gds")
        layout.write(path)
        return run(path, top)

    def assertClean(self, result):
        self.assertEqual(result.code, 0, result.out + result.err)
        self.assertEqual(result.violations, [])

    def assertFails(self, result, rules):
        self.assertEqual(result.code, 1, result.out + result.err)
        self.assertEqual(result.rules(), sorted(rules), result.out)


class LatchupKnownAnswers(Drawn):
    def test_just_inside(self):
        result = self.check(tie(0, 0, 1, 1) + [(ACTIV, (20.6, 0, 20.9, 1))])
        self.assertClean(result)
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 19.9, delta=0.003)
        self.assertEqual(result.figures["lu_b_violations"], 0)

    def test_just_outside(self):
        result = self.check(tie(0, 0, 1, 1) + [(ACTIV, (20.8, 0, 21.1, 1))])
        self.assertFails(result, ["LU.b"])
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 20.1, delta=0.003)
        self.assertEqual(result.figures["lu_b_violations"], 1)

    def test_diagonal_is_euclidean(self):
        # far corner at (14, 14), nearest tie corner at (1, 1): 13 * sqrt(2)
        result = self.check(tie(0, 0, 1, 1) + [(ACTIV, (13.5, 13.5, 14, 14))])
        self.assertClean(result)
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 13 * math.sqrt(2), delta=0.003)
        result = self.check(tie(0, 0, 1, 1) + [(ACTIV, (15.5, 15.5, 16, 16))])
        self.assertFails(result, ["LU.b"])
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 15 * math.sqrt(2), delta=0.003)

    def test_off_axis_is_euclidean(self):
        # 3-4-5 triangles at 53 degrees, between the vertices of a coarse circle
        for scale, clean in ((3.9, True), (4.1, False)):
            x, y = 1 + 3 * scale, 1 + 4 * scale
            with self.subTest(distance=5 * scale):
                result = self.check(tie(0, 0, 1, 1) + [(ACTIV, (x - 0.5, y - 0.5, x, y))])
                self.assertEqual(result.code, 0 if clean else 1, result.out)
                self.assertAlmostEqual(result.figures["lu_b_worst_um"], 5 * scale, delta=0.003)

    def test_long_strip_fails_at_its_far_end(self):
        # the strip starts 1 um from the tie and ends 25 um from it
        result = self.check(tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 26, 0.5))])
        self.assertFails(result, ["LU.b"])
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 25.0, delta=0.003)
        self.assertIn("25.000 um", result.violations[0])
        self.assertIn("(21.000, 0.000) to (26.000, 0.500)", result.violations[0])

    def test_strip_between_two_ties_fails_in_its_middle(self):
        # both ends 1 um from a tie, the middle 19.5 um and then 20.5 um from both
        for gap, clean in ((40, True), (42, False)):
            with self.subTest(gap=gap):
                result = self.check(tie(0, 0, 1, 1) + tie(gap, 0, gap + 1, 1) + [(ACTIV, (2, 0, gap - 1, 0.5))])
                self.assertEqual(result.code, 0 if clean else 1, result.out)
                self.assertAlmostEqual(result.figures["lu_b_worst_um"], gap / 2 - 0.5, delta=0.003)
        self.assertIn("(21.000, 0.000) to (22.000, 0.500)", result.violations[0])

    def test_guard_ring_is_farthest_from_the_middle(self):
        # N+ 2 um square in a ring of P+ Activ 1 um wide: its middle is the farthest point
        for inner, clean in ((19.8, True), (20.2, False)):
            ring = [(-inner - 1, -inner - 1, inner + 1, -inner), (-inner - 1, inner, inner + 1, inner + 1),
                    (-inner - 1, -inner, -inner, inner), (inner, -inner, inner + 1, inner)]
            shapes = [(ACTIV, side) for side in ring] + [(PSD, side) for side in ring] + tie(inner, -0.5, inner + 1, 0.5)
            with self.subTest(inner=inner):
                result = self.check(shapes + [(ACTIV, (-1, -1, 1, 1))])
                self.assertEqual(result.code, 0 if clean else 1, result.out)
                self.assertAlmostEqual(result.figures["lu_b_worst_um"], inner, delta=0.003)

    def test_worst_of_two_both_orders(self):
        # 22 um to the right of one tie and 24 um to the left of it, then mirrored
        for sign in (1, -1):
            shapes = tie(-0.5, 0, 0.5, 1)
            near, far = sorted((sign * 22.5, sign * 22.0)), sorted((sign * -24.5, sign * -24.0))
            shapes += [(ACTIV, (near[0], 0, near[1], 1)), (ACTIV, (far[0], 0, far[1], 1))]
            with self.subTest(larger_on="left" if sign > 0 else "right"):
                result = self.check(shapes)
                self.assertFails(result, ["LU.b", "LU.b"])
                self.assertAlmostEqual(result.figures["lu_b_worst_um"], 24.0, delta=0.003)
                found = sorted(float(re.search(r"Activ (\S+) um", line)[1]) for line in result.violations)
                self.assertAlmostEqual(found[0], 22.0, delta=0.003)
                self.assertAlmostEqual(found[1], 24.0, delta=0.003)

    def test_nwell_and_psd_are_not_n_plus(self):
        far = (30, 0, 31, 1)
        self.assertClean(self.check(tie(0, 0, 1, 1) + [(ACTIV, far), (NWELL, (29, -1, 32, 2))]))
        self.assertClean(self.check(tie(0, 0, 1, 1) + [(ACTIV, far), (PSD, (29, -1, 32, 2))]))

    def test_blocks_and_pwell_drawing(self):
        far = (30, 0, 31, 1)
        self.assertClean(self.check(tie(0, 0, 1, 1) + [(ACTIV, far), (NSD_BLOCK, (29, -1, 32, 2))]))
        self.assertClean(self.check(tie(0, 0, 1, 1) + [(ACTIV, far), (PWELL_BLOCK, (29, -1, 32, 2))]))
        # PWell:drawing makes PWell even inside NWell
        shapes = tie(0, 0, 1, 1) + [(ACTIV, far), (NWELL, (29, -1, 32, 2))]
        self.assertFails(self.check(shapes + [(PWELL, (29.5, -0.5, 31.5, 1.5))]), ["LU.b"])

    def test_tie_needs_contact_and_metal(self):
        # N+ 5 um from a P+ Activ that lacks a contact or Metal1, and 21 um from a real tie
        n_plus = [(ACTIV, (-21, 0, -20.5, 1))]
        bare = [(ACTIV, (-26, 0, -25, 1)), (PSD, (-26.03, -0.03, -24.97, 1.03))]
        self.assertFails(self.check(tie(0, 0, 1, 1) + n_plus + bare), ["LU.b"])
        self.assertFails(self.check(tie(0, 0, 1, 1) + n_plus + bare + [(CONT, (-25.58, 0.42, -25.42, 0.58))]), ["LU.b"])
        result = self.check(tie(0, 0, 1, 1) + n_plus + tie(-26, 0, -25, 1))
        self.assertClean(result)
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 4.5, delta=0.003)

    def test_tie_inside_nwell_does_not_count(self):
        shapes = tie(0, 0, 1, 1) + [(ACTIV, (21.5, 0, 22, 1))] + tie(24, 0, 25, 1)
        self.assertClean(self.check(shapes))
        self.assertFails(self.check(shapes + [(NWELL, (23, -1, 26, 2))]), ["LU.b"])

    def test_no_tie_at_all(self):
        result = self.check([(ACTIV, (0, 0, 1, 1))])
        self.assertFails(result, ["LU.b"])
        self.assertEqual(result.figures["lu_b_worst_um"], math.inf)


class WideMetalKnownAnswers(Drawn):
    def test_metal1_just_inside_and_outside(self):
        self.assertClean(self.check(lines(METAL1, 0.5, 0.23)))
        result = self.check(lines(METAL1, 0.5, 0.21))
        self.assertFails(result, ["M1.e"])
        self.assertAlmostEqual(result.figures["wide_metal_worst_shortfall_um"], 0.01, delta=0.0015)

    def test_metal1_width_limit(self):
        self.assertClean(self.check(lines(METAL1, 0.29, 0.19)))
        self.assertFails(self.check(lines(METAL1, 0.31, 0.19)), ["M1.e"])

    def test_metal2_to_5_just_inside_and_outside(self):
        for name, layer in METALS.items():
            if name == "Metal1":
                continue
            rule = f"M{name[-1]}.e"
            with self.subTest(layer=name):
                self.assertClean(self.check(lines(layer, 0.5, 0.25)))
                result = self.check(lines(layer, 0.5, 0.23))
                self.assertFails(result, [rule])
                self.assertIn(f"{name} space 0.230 um", result.violations[0])
                self.assertAlmostEqual(result.figures["wide_metal_worst_shortfall_um"], 0.01, delta=0.0015)

    def test_metal2_width_limit_is_its_own(self):
        # 0.35 um is wide on Metal1 and narrow on Metal2
        self.assertClean(self.check(lines(METAL2, 0.35, 0.22)))
        self.assertFails(self.check(lines(METAL2, 0.40, 0.22)), ["M2.e"])
        self.assertFails(self.check(lines(METAL1, 0.35, 0.21)), ["M1.e"])

    def test_run_just_under_and_over(self):
        self.assertClean(self.check(lines(METAL1, 0.5, 0.2, shift=4.01)))
        self.assertFails(self.check(lines(METAL1, 0.5, 0.2, shift=3.99)), ["M1.e"])
        self.assertClean(self.check(lines(METAL3, 0.5, 0.2, shift=4.01)))
        self.assertFails(self.check(lines(METAL3, 0.5, 0.2, shift=3.99)), ["M3.e"])

    def test_only_the_wide_line_triggers(self):
        # wide, narrow, narrow, each 0.2 um apart: the gap between the narrow lines is legal
        shapes = lines(METAL1, 0.5, 0.2) + [(METAL1, (0, 0.9, 5, 1.1))]
        result = self.check(shapes)
        self.assertFails(result, ["M1.e"])
        self.assertIn("(0.000, 0.500) to (5.000, 0.700)", result.violations[0])

    def test_worst_of_two_both_orders(self):
        # shortfalls of 0.02 um and 0.10 um, the larger one drawn on the left, then on the right
        small, large = lines(METAL1, 0.5, 0.2), lines(METAL1, 0.5, 0.12)
        for order, shapes in (("larger left", large + [(layer, (x1 + 10, y1, x2 + 10, y2)) for layer, (x1, y1, x2, y2) in small]),
                              ("larger right", small + [(layer, (x1 + 10, y1, x2 + 10, y2)) for layer, (x1, y1, x2, y2) in large])):
            with self.subTest(order=order):
                result = self.check(shapes)
                self.assertFails(result, ["M1.e", "M1.e"])
                self.assertAlmostEqual(result.figures["wide_metal_worst_shortfall_um"], 0.10, delta=0.0015)

    def test_two_wide_lines_are_one_violation(self):
        result = self.check(lines(METAL2, 0.5, 0.2, other_width=0.5))
        self.assertFails(result, ["M2.e"])

    def test_ten_micron_class(self):
        for layer, rule in ((METAL1, "M1.f"), (METAL4, "M4.f")):
            with self.subTest(rule=rule):
                self.assertClean(self.check(lines(layer, 12, 0.61, length=12, other_width=12)))
                result = self.check(lines(layer, 12, 0.59, length=12, other_width=12))
                self.assertFails(result, [rule])
                self.assertAlmostEqual(result.figures["wide_metal_worst_shortfall_um"], 0.01, delta=0.0015)
                # a run of 9.9 um, and a line 9.9 um wide, keep the 0.6 um rule away
                self.assertClean(self.check(lines(layer, 12, 0.4, length=12, other_width=12, shift=2.1)))
                self.assertClean(self.check(lines(layer, 9.9, 0.4, length=20, other_width=9.9)))

    def test_topmetal2(self):
        self.assertClean(self.check(lines(TOPMETAL2, 6, 5.1, length=60, other_width=6)))
        result = self.check(lines(TOPMETAL2, 6, 4.9, length=60, other_width=6))
        self.assertFails(result, ["TM2.bR"])
        self.assertAlmostEqual(result.figures["wide_metal_worst_shortfall_um"], 0.1, delta=0.0015)
        self.assertClean(self.check(lines(TOPMETAL2, 6, 4.0, length=60, other_width=6, shift=10.1)))
        self.assertClean(self.check(lines(TOPMETAL2, 4.9, 4.0, length=60, other_width=4.9)))
        # the kit leaves TM2.bR unchecked within inductors
        self.assertClean(self.check(lines(TOPMETAL2, 6, 4.0, length=60, other_width=6) + [(IND, (-1, -1, 61, 17))]))

    def test_other_layers_are_not_metal(self):
        # the same gap on TopMetal1 and on Metal1's filler datatype
        self.assertClean(self.check(lines((126, 0), 0.5, 0.1) + [(ACTIV, (0, 5, 1, 6))] + tie(0, 8, 1, 9)))
        self.assertClean(self.check(lines((8, 22), 0.5, 0.1) + [(ACTIV, (0, 5, 1, 6))] + tie(0, 8, 1, 9)))


class BadInputs(Drawn):
    def assertCannotRun(self, result, words):
        self.assertNotEqual(result.code, 0)
        self.assertNotIn(result.code, (0, 1))
        self.assertIn(words, result.err)
        self.assertNotIn("violations = 0", result.out)

    def test_missing_gds(self):
        self.assertCannotRun(run(os.path.join(self.folder, "absent.gds")), "no file")

    def test_garbled_gds(self):
        self.assertCannotRun(run(os.path.join(CASES, "kit_rules_garbled.bin")), "not a GDS file")

    def test_cut_short_gds(self):
        self.check(lines(METAL1, 0.5, 0.3))
        path = os.path.join(self.folder, "case.gds")
        with open(path, "rb") as handle:
            text = handle.read()
        with open(path, "wb") as handle:
            handle.write(text[:len(text) // 2])
        self.assertCannotRun(run(path), "not a readable GDS file")

    def test_missing_top_cell(self):
        self.check(lines(METAL1, 0.5, 0.3))
        self.assertCannotRun(run(os.path.join(self.folder, "case.gds"), "ota"), "no cell ota")

    def test_no_measured_layer(self):
        self.assertCannotRun(self.check([((5, 0), (0, 0, 1, 1)), ((126, 0), (0, 0, 1, 1))]), "has no shapes")


class KitPCells(unittest.TestCase):
    """An SG13_dev nmos beside a ptap1, drawn by the kit's own PCells."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.gds = os.path.join(cls.folder, "pcells.gds")
        # a temporary folder of its own for the kit's PCell library (note on the kit's PCell temporary file)
        environment = dict(os.environ, KLAYOUT_PATH=os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout"), TMPDIR=cls.folder)
        done = subprocess.run(["klayout", "-zz", "-rd", f"output={cls.gds}", "-r", os.path.join(HERE, "draw_pcells.py")],
                              env=environment, capture_output=True, text=True)
        if done.returncode != 0 or not os.path.isfile(cls.gds):
            raise RuntimeError(f"klayout did not draw the PCells: {done.stdout}{done.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def expected(self, top):
        """Farthest corner of the nmos Activ from the ptap1's P+ Activ, from the drawn boxes."""
        layout = db.Layout()
        layout.read(self.gds)
        cell = layout.cell(top)
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
        p_plus = activ & db.Region(cell.begin_shapes_rec(layout.layer(*PSD)))
        n_plus = (activ - p_plus).bbox().to_dtype(layout.dbu)
        tap = p_plus.bbox().to_dtype(layout.dbu)
        self.assertEqual((activ - p_plus).count(), 1)
        corners = [(n_plus.left, n_plus.bottom), (n_plus.left, n_plus.top), (n_plus.right, n_plus.bottom), (n_plus.right, n_plus.top)]
        return max(math.hypot(max(tap.left - x, 0, x - tap.right), max(tap.bottom - y, 0, y - tap.top)) for x, y in corners)

    def test_near(self):
        result = run(self.gds, "near")
        self.assertEqual(result.code, 0, result.out + result.err)
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], self.expected("near"), delta=0.003)
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 19.0, delta=0.003)
        self.assertEqual(result.figures["wide_metal_violations"], 0)

    def test_far(self):
        result = run(self.gds, "far")
        self.assertEqual(result.code, 1, result.out + result.err)
        self.assertEqual(result.rules(), ["LU.b"])
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], self.expected("far"), delta=0.003)
        self.assertAlmostEqual(result.figures["lu_b_worst_um"], 21.0, delta=0.003)


if __name__ == "__main__":
    unittest.main()
