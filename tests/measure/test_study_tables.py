"""study/tables.py: the first stage's targets that the channel-select noise study sets."""
import contextlib
import io
import math
import os
import pathlib
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "study"))
import tables  # noqa: E402

# the first stage's noise gain, 1 + R2/(R1 + 200 ohm), with 32 and 3 segments of 13.26 kohm
N = 1 + 424320 / 39980


def db(ratio):
    return 20 * math.log10(ratio)


def stage_values(a0, ideal_db, first_loss_db, stage_loss_db):
    """A chain run's gains for a first OTA of dc gain a0, as the chain deck prints them."""
    alone = ideal_db - db(1 + N / a0)
    first = alone - first_loss_db
    return {"alone_gain_db": alone, "first_gain_db": first, "first_loss_db": first_loss_db,
            "chain_gain_db": first - stage_loss_db}


class FirstAllowed(unittest.TestCase):
    def test_known_share(self):
        # sqrt(58^2 - 23.9^2) = sqrt(3364 - 571.21)
        self.assertAlmostEqual(tables.first_allowed(23.9), 52.847, places=2)

    def test_share_at_the_aim_leaves_nothing(self):
        self.assertIsNone(tables.first_allowed(58.0))
        self.assertIsNone(tables.first_allowed(61.0))

    def test_larger_share_leaves_less(self):
        self.assertLess(tables.first_allowed(30.8), tables.first_allowed(23.9))


class WorstRejection(unittest.TestCase):
    def test_lowest_in_both_orders(self):
        one = {"typical": {"rejection_1meg_db": 31.0}, "fast_hot": {"rejection_1meg_db": 27.5}}
        other = {"fast_hot": {"rejection_1meg_db": 27.5}, "typical": {"rejection_1meg_db": 31.0}}
        self.assertEqual(tables.worst_rejection(one), 27.5)
        self.assertEqual(tables.worst_rejection(other), 27.5)

    def test_missing_figure_fails(self):
        with self.assertRaises(KeyError):
            tables.worst_rejection({"typical": {"chain_gain_db": 20.0}})


class GainTarget(unittest.TestCase):
    def test_first_alone_raised(self):
        # 21.0 dB ideal, the stage costs 0.5 dB: the first stage may lose 0.9 dB at 19.6 dB,
        # so 1 + N/A = 10^(0.9/20) and A = N/(10^0.045 - 1)
        values = stage_values(50, 21.0, 0.0, 0.5)
        _, first_only = tables.a0_target(50, values)
        self.assertAlmostEqual(first_only / (N / (10 ** 0.045 - 1)), 1.0, places=3)
        self.assertAlmostEqual(first_only, 106.4, delta=0.2)

    def test_both_raised(self):
        # (1 + N/(50 x))(1 + 2/(L x)) = 10^(1.4/20) with L = 2/(10^(0.5/20) - 1); in u = 1/x a
        # quadratic, solved here without the bisection
        values = stage_values(50, 21.0, 0.0, 0.5)
        both, first_only = tables.a0_target(50, values)
        a, b = N / 50, 10 ** (0.5 / 20) - 1
        u = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (10 ** 0.07 - 1))) / (2 * a * b)
        self.assertAlmostEqual(both / (50 / u), 1.0, places=3)
        self.assertLess(both, first_only)

    def test_stage_load_on_the_first_raises_the_target(self):
        light = tables.a0_target(50, stage_values(50, 21.0, 0.0, 0.5))[1]
        loaded = tables.a0_target(50, stage_values(50, 21.0, 0.3, 0.5))[1]
        self.assertGreater(loaded, light)

    def test_out_of_reach(self):
        # the ideal gain itself is under the floor
        self.assertEqual(tables.a0_target(50, stage_values(50, 19.5, 0.0, 0.5)), [None, None])

    def test_met_already_keeps_the_gain(self):
        values = stage_values(500, 21.0, 0.0, 0.1)
        self.assertEqual(tables.a0_target(500, values), [500.0, 500.0])


class Logs(unittest.TestCase):
    def folder(self, text):
        root = pathlib.Path(tempfile.mkdtemp())
        (root / "chain.log").write_text(text)
        return root

    def test_reads_figures_and_spans(self):
        runs = tables.parse(self.folder(
            "chain typical quarter=1 rs=1e5: chain_uvrms=52.2, stage_share_uvrms=19.9\n"
            "chain typical quarter=1 rs=1e5 mismatch: stage_offset_mv=-0.4..0.7\n"
            "row noise, met: 52.2 uVrms\n"))
        rows = runs[("chain", "chain")]
        self.assertEqual(rows[0], ("typical", {"quarter": 1.0, "rs": 1e5}, False,
                                   {"chain_uvrms": 52.2, "stage_share_uvrms": 19.9}))
        self.assertEqual(rows[1][3], {"stage_offset_mv": (-0.4, 0.7)})
        self.assertTrue(rows[1][2])

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            tables.parse(self.folder("chain typical rs=1e5: chain_uvrms=fifty\n"))

    def test_empty_folder_fails(self):
        with self.assertRaises(SystemExit):
            with contextlib.redirect_stdout(io.StringIO()):
                tables.main(tempfile.mkdtemp())


if __name__ == "__main__":
    unittest.main()
