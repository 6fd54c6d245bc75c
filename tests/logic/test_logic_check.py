"""Known answers for the logic bench's checks and its handling of a broken simulation."""

import math
import os
import stat
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import icarus  # noqa: E402
import logic_check  # noqa: E402

STEP_MV = 0.63
PERIOD = 1000.0


def linear_channel(noise_mv=0.5, tau_s=0.65e-6):
    return logic_check.Channel(
        trim_mv=[-STEP_MV * (code - 63.5) for code in range(128)],
        gain=10.0,
        comparator_offset_mv=1.0,
        comparator_noise_mv=noise_mv,
        noise_out_mv=0.0,
        half_share=0.5,
        dac_step_mv=STEP_MV,
        tau_s=tau_s,
    )


def search_trace(channel, offset_mv, done_edge=36, strobe_shift=0.0, swap_strobe_edges=False,
                 flip_bit=None, release=20_130.0, csen_on_edge=None, csen_on_stuck=False,
                 start=0.0, index=0, start_code=64, csen_level=1, toggles=(), boost_edge=1,
                 boost_follows=False, boost_stuck=False, csen_before=1):
    """Trace text of one ideal search from start, as the bench writes it, with an optional slip.

    CSEN takes csen_level a cycle into the reset and toggles a quarter cycle after the rising
    edges in toggles and twice after DONE. CSEN_ON rises on csen_on_edge (DONE's edge unless
    given) if CSEN is high there, and then follows CSEN unless it is stuck. The boost takes
    CSEN's level on boost_edge (None for never) and follows CSEN from DONE on, or from the
    start with boost_follows, or never with boost_stuck. The code is found with the boost that
    the trace shows, as the bench's stand-in would find it.
    """
    shift = logic_check.BOOST_SHIFT_MV
    release += start
    mask = logic_check.toggle_mask(toggles)
    lines = [f"case {start:.3f} {index} {offset_mv:.6f} 0 {csen_level} {mask:x}",
             f"csen {start:.3f} {csen_before}", f"reset {start:.3f} 0", f"done {start:.3f} 0",
             f"half {start:.3f} 0", f"strobe {start:.3f} 0 0.0", f"csen_on {start:.3f} 0",
             f"boost {start:.3f} 0"]
    if start_code != 64:
        lines.append(f"trim {start:.3f} 64")
    elif start == 0.0:
        lines.insert(3, "trim 0.000 64")
    events = []
    rising = [start + PERIOD * (edge + 1) for edge in range(int((release - start) // PERIOD) + 70)]
    for edge in rising:
        events.append((edge, f"clk {edge:.3f} 1"))
        events.append((edge + PERIOD / 2, f"clk {edge + PERIOD / 2:.3f} 0"))
    events.append((release, f"reset {release:.3f} 1"))
    after = [edge for edge in rising if edge > release]

    # CSEN, as (time, level) changes
    csen = [(start, csen_before)]
    if csen_level != csen_before:
        csen.append((start + PERIOD, csen_level))
    for edge in toggles:
        csen.append((after[edge - 1] + PERIOD / 4, 1 - csen[-1][1]))
    done = after[done_edge - 1]
    for edge in (45, 47):
        csen.append((after[edge] + PERIOD / 4, 1 - csen[-1][1]))

    def csen_at(time):
        return [level for when, level in csen if when <= time][-1]

    # Boost, as (time, level) changes
    if boost_follows:
        boost = [(time, level) for time, level in csen if time > start]
    elif boost_stuck:
        boost = []
        if boost_edge is not None and csen_at(after[boost_edge - 1]):
            boost.append((after[boost_edge - 1], 1))
    else:
        boost = []
        if boost_edge is not None and csen_at(after[boost_edge - 1]):
            boost.append((after[boost_edge - 1], 1))
        held = boost[-1][1] if boost else 0
        if csen_at(done) != held:
            boost.append((done, csen_at(done)))
        boost += [(time, level) for time, level in csen if time > done]

    def boost_at(time):
        levels = [level for when, level in boost if when <= time]
        return levels[-1] if levels else 0

    code = 64
    for step in range(7):
        bit = 6 - step
        rise = after[10 + 4 * step] + PERIOD / 2 + strobe_shift
        fall = after[11 + 4 * step] + strobe_shift
        if swap_strobe_edges:
            rise, fall = rise - PERIOD / 2, fall + PERIOD / 2
        events.append((rise, f"strobe {rise:.3f} 1 0.0"))
        events.append((fall, f"strobe {fall:.3f} 0 0.0"))
        keep = channel.margin_mv(offset_mv + shift * boost_at(rise), code) > 0
        if step == flip_bit:
            keep = not keep
        if not keep:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        events.append((after[11 + 4 * step], f"trim {after[11 + 4 * step]:.3f} {code}"))
    events.append((done, f"done {done:.3f} 1"))
    events.append((done, f"half {done:.3f} 1"))

    on_edge = after[(csen_on_edge or done_edge) - 1]
    on = [(on_edge, csen_at(on_edge))] if csen_at(on_edge) else []
    if not csen_on_stuck:
        on += [(time, level) for time, level in csen if time > max(on_edge, done)]
    for name, changes in (("csen", csen[1:]), ("csen_on", on), ("boost", boost)):
        events += [(time, f"{name} {time:.3f} {level}") for time, level in changes]

    end = after[65]
    residual = (channel.output_mv(offset_mv + shift * boost_at(end), code) + channel.half_mv) * 1e-3
    events.append((end, f"residual {end:.3f} {residual:.9e}"))
    events.append((end, f"end {end:.3f} {index}"))
    events.sort(key=lambda event: event[0])
    return "\n".join(lines + [text for _, text in events]) + "\n"


def failures(channel, text, offset_mv, csen_level=1, toggles=()):
    cases = logic_check.read_trace(text)
    return logic_check.check_trace(channel, cases, [(offset_mv, 0, csen_level, toggles)])


class Checks(unittest.TestCase):

    def test_correct_search_passes(self):
        channel = linear_channel()
        for offset in (0.0, 12.3, -17.9, 39.0, -39.0):
            result = failures(channel, search_trace(channel, offset), offset)
            self.assertEqual(result.failures, 0, result.messages)
            self.assertEqual(result.checks, 22)

    def test_beyond_the_range_passes(self):
        channel = linear_channel()
        for offset in (55.0, -55.0):
            result = failures(channel, search_trace(channel, offset), offset)
            self.assertEqual(result.failures, 0, result.messages)

    def test_done_one_edge_off(self):
        channel = linear_channel()
        for edge in (35, 37):
            result = failures(channel, search_trace(channel, 5.0, done_edge=edge), 5.0)
            self.assertIn("DONE rises", result.messages[0])

    def test_strobe_one_cycle_early(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 5.0, strobe_shift=-PERIOD), 5.0)
        self.assertEqual(result.failures, 7, result.messages)

    def test_strobe_on_swapped_clock_edges(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 5.0, swap_strobe_edges=True), 5.0)
        self.assertEqual(sum("strobe" in text for text in result.messages[:7]), 7, result.messages)

    def test_bit_kept_on_the_wrong_decision(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 5.0, flip_bit=3), 5.0)
        self.assertGreaterEqual(result.failures, 1)
        self.assertTrue(any("the model's transfer allows" in text for text in result.messages))

    def test_csen_on_before_done(self):
        channel = linear_channel()
        for edge in (1, 20, 35):
            result = failures(channel, search_trace(channel, 5.0, csen_on_edge=edge), 5.0)
            self.assertEqual(result.failures, 2, result.messages)
            self.assertIn("before DONE", result.messages[0])
            self.assertIn("CSEN_ON rises", result.messages[1])

    def test_csen_on_late_after_done(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 5.0, csen_on_edge=37), 5.0)
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("CSEN_ON rises", result.messages[0])

    def test_csen_on_stuck_after_done(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 5.0, csen_on_stuck=True), 5.0)
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("after DONE", result.messages[0])

    def test_csen_line_missing(self):
        channel = linear_channel()
        text = search_trace(channel, 5.0).replace("csen 0.000 1\n", "")
        result = failures(channel, text, 5.0)
        self.assertGreaterEqual(result.failures, 1, result.messages)
        self.assertIn("CSEN None at the first edge", result.messages[0])

    def test_csen_on_rise_missing(self):
        channel = linear_channel()
        lines = search_trace(channel, 5.0).splitlines(keepends=True)
        text = "".join(line for line in lines if not (line.startswith("csen_on ")
                                                      and line.endswith(" 1\n")))
        result = failures(channel, text, 5.0)
        self.assertGreaterEqual(result.failures, 1)
        self.assertIn("CSEN_ON rises at None", result.messages[0])

    def test_garbled_csen_line_is_an_error(self):
        channel = linear_channel()
        for old, new in (("csen_on ", "csen_on? "), ("csen 0.000 1", "csen 0.000 2"),
                         ("csen 0.000 1", "csen 0.000")):
            text = search_trace(channel, 5.0).replace(old, new, 1)
            with self.assertRaises(logic_check.CheckError, msg=new):
                failures(channel, text, 5.0)

    def test_two_cases_pass(self):
        channel = linear_channel()
        first = search_trace(channel, 5.0)
        code = logic_check.nominal_code(channel, 5.0)
        second = search_trace(channel, -12.0, start=100_000.0, index=1, start_code=code)
        cases = logic_check.read_trace(first + second)
        result = logic_check.check_trace(channel, cases, [(5.0, 0, 1, ()), (-12.0, 0, 1, ())])
        self.assertEqual(result.failures, 0, result.messages)
        self.assertEqual(result.checks, 2 * 22 + 1)

    def test_csen_on_held_through_the_next_reset(self):
        channel = linear_channel()
        first = search_trace(channel, 5.0)
        code = logic_check.nominal_code(channel, 5.0)
        second = search_trace(channel, -12.0, start=100_000.0, index=1, start_code=code)
        second = second.replace("csen_on 100000.000 0\n", "csen_on 100000.000 1\n")
        cases = logic_check.read_trace(first + second)
        result = logic_check.check_trace(channel, cases, [(5.0, 0, 1, ()), (-12.0, 0, 1, ())])
        self.assertEqual(result.failures, 2, result.messages)
        self.assertTrue(any("before DONE" in text for text in result.messages))
        self.assertTrue(any("before the reset" in text for text in result.messages))

    # CSEN before DONE and the boost

    def test_csen_toggles_before_done_pass(self):
        channel = linear_channel()
        for level, toggles in ((0, (34,)), (1, (22,)), (0, (2, 3, 6)), (1, (5, 6, 17, 18, 29, 30)),
                               (0, ()), (1, (35,))):
            text = search_trace(channel, 7.3, csen_level=level, toggles=toggles)
            result = failures(channel, text, 7.3, level, toggles)
            self.assertEqual(result.failures, 0, (level, toggles, result.messages))
            self.assertEqual(result.checks, 22)

    def test_boost_moves_the_code(self):
        # 3 mV at the source is 30 mV at the output, about 4.8 steps of this channel.
        channel = linear_channel()
        low = logic_check.nominal_code(channel, 7.3)
        high = logic_check.nominal_code(channel, 7.3 + logic_check.BOOST_SHIFT_MV)
        self.assertEqual(high - low, 5)

    def test_boost_on_the_second_edge(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 7.3, boost_edge=2), 7.3)
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("boost changes to 1 at 22000.000 ns before DONE", result.messages[0])

    def test_boost_on_the_second_edge_with_csen_rising_after_the_first(self):
        # The second edge reads the other level, so the code moves with it.
        channel = linear_channel()
        text = search_trace(channel, 7.3, csen_level=0, toggles=(1,), boost_edge=2)
        result = failures(channel, text, 7.3, 0, (1,))
        self.assertTrue(any("boost changes to 1 at 22000.000 ns" in text for text in result.messages))
        self.assertTrue(any("the model's transfer allows" in text for text in result.messages))

    def test_boost_never_takes_the_level(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 7.3, boost_edge=None), 7.3)
        messages = "\n".join(result.messages)
        self.assertIn("boost changes to none ns before DONE, CSEN 1", messages)
        self.assertIn("the model's transfer allows", messages)

    def test_boost_takes_the_other_level(self):
        channel = linear_channel()
        text = search_trace(channel, 7.3, csen_level=0)
        text = text.replace("reset 20130.000 1\n", "reset 20130.000 1\nboost 21000.000 1\n")
        result = failures(channel, text, 7.3, 0, ())
        self.assertIn("boost changes to 1 at 21000.000 ns before DONE, CSEN 0", "\n".join(result.messages))

    def test_boost_follows_csen_in_the_search(self):
        channel = linear_channel(noise_mv=0.1)
        for level, toggles, offset in ((0, (34,), 7.0), (1, (22,), -12.0)):
            text = search_trace(channel, offset, csen_level=level, toggles=toggles,
                                boost_follows=True)
            result = failures(channel, text, offset, level, toggles)
            messages = "\n".join(result.messages)
            self.assertIn("before DONE, CSEN", messages, (level, toggles))
            self.assertIn("the model's transfer allows", messages, (level, toggles))

    def test_boost_stuck_after_done(self):
        channel = linear_channel()
        result = failures(channel, search_trace(channel, 7.3, boost_stuck=True), 7.3)
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("the boost to none", result.messages[0])

    def test_boost_misses_csen_at_done(self):
        channel = linear_channel()
        text = search_trace(channel, 7.3, csen_level=0, toggles=(30,), boost_stuck=True)
        result = failures(channel, text, 7.3, 0, (30,))
        self.assertTrue(any("boost changes to [] with DONE, CSEN 1" in text
                            for text in result.messages), result.messages)

    def test_boost_glitch_at_done(self):
        channel = linear_channel()
        text = search_trace(channel, 7.3)
        done = next(line.split()[1] for line in text.splitlines() if line.startswith("done ")
                    and line.endswith(" 1"))
        text = text.replace(f"done {done} 1\n", f"done {done} 1\nboost {done} 0\nboost {done} 1\n")
        result = failures(channel, text, 7.3)
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("boost changes to [0, 1] with DONE", result.messages[0])

    def test_boost_held_through_the_next_reset(self):
        channel = linear_channel()
        first = search_trace(channel, 5.0)
        code = logic_check.nominal_code(channel, 5.0 + logic_check.BOOST_SHIFT_MV)
        second = search_trace(channel, -12.0, start=100_000.0, index=1, start_code=code)
        second = "".join(line for line in second.splitlines(keepends=True)
                         if not line.startswith("boost 100000.000 "))
        cases = logic_check.read_trace(first + second)
        result = logic_check.check_trace(channel, cases, [(5.0, 0, 1, ()), (-12.0, 0, 1, ())])
        self.assertGreaterEqual(result.failures, 1, result.messages)
        self.assertIn("case 1 (-12.000 mV): boost 1 at 100000.0 ns, in reset", result.messages[0])

    def test_boost_lines_missing(self):
        channel = linear_channel()
        text = "".join(line for line in search_trace(channel, 7.3).splitlines(keepends=True)
                       if not line.startswith("boost "))
        result = failures(channel, text, 7.3)
        self.assertGreaterEqual(result.failures, 3, result.messages)
        self.assertTrue(any("boost None at 0.0 ns, in reset" in text for text in result.messages))

    def test_garbled_boost_line_is_an_error(self):
        channel = linear_channel()
        for old, new in (("boost 0.000 0", "boost 0.000 2"), ("boost 0.000 0", "boost 0.000"),
                         ("boost ", "boost? ")):
            text = search_trace(channel, 7.3).replace(old, new, 1)
            with self.assertRaises(logic_check.CheckError, msg=new):
                failures(channel, text, 7.3)

    def test_csen_toggle_missing(self):
        channel = linear_channel()
        text = search_trace(channel, 7.3).replace(
            " 1 0\n", f" 1 {logic_check.toggle_mask((22,)):x}\n", 1)
        result = failures(channel, text, 7.3, 1, (22,))
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("the table gives 1 and toggles after edges [22]", result.messages[0])

    def test_csen_toggle_one_edge_late(self):
        channel = linear_channel()
        text = search_trace(channel, 7.3, csen_level=1, toggles=(23,))
        text = text.replace(f" 1 {logic_check.toggle_mask((23,)):x}\n",
                            f" 1 {logic_check.toggle_mask((22,)):x}\n")
        result = failures(channel, text, 7.3, 1, (22,))
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("toggles after edges [22]", result.messages[0])

    def test_csen_level_other_than_the_table(self):
        channel = linear_channel()
        text = search_trace(channel, 7.3, csen_level=0)
        with self.assertRaises(logic_check.CheckError):
            failures(channel, text, 7.3, 1, ())

    def test_toggle_outside_the_search_is_refused(self):
        for edges in ((0,), (36,), (40,)):
            with self.assertRaises(logic_check.CheckError, msg=edges):
                logic_check.toggle_mask(edges)
        text = search_trace(linear_channel(), 7.3).replace("case 0.000 0 7.300000 0 1 0",
                                                           "case 0.000 0 7.300000 0 1 1000000000")
        with self.assertRaises(logic_check.CheckError):
            logic_check.read_trace(text)

    def test_unfinished_case_is_an_error(self):
        channel = linear_channel()
        text = search_trace(channel, 5.0).replace("end ", "# ")
        with self.assertRaises(logic_check.CheckError):
            failures(channel, text, 5.0)

    def test_garbled_trace_is_an_error(self):
        channel = linear_channel()
        text = search_trace(channel, 5.0).replace("trim ", "trim? ", 1)
        with self.assertRaises(logic_check.CheckError):
            failures(channel, text, 5.0)


class Prediction(unittest.TestCase):

    def test_rc_alone_corner(self):
        # An ideal amplifier leaves the network's own R2 Cf corner and R2 / (R1 + Rs) gain.
        network = logic_check.Network(200.0, 39.8e3, 400e3, 1.35e-12, 0.0, 1e12, 1e18, 1e18)
        corner = network.corner()
        self.assertAlmostEqual(abs(network.source(0.0)), 400e3 / 40e3, places=6)
        self.assertAlmostEqual(corner / (1 / (2 * math.pi * 400e3 * 1.35e-12)), 1.0, places=4)

    def test_code_without_noise(self):
        channel = linear_channel(noise_mv=0.0, tau_s=1e-12)
        times = [PERIOD * (4 * step + 12) for step in range(1, 7)]
        strobes = [PERIOD * (4 * step + 11.5) for step in range(7)]
        # 83 leaves +3.15 mV at the comparator and 84 leaves -3.15 mV
        offset = (1.0 + 3.15 - 10 * channel.trim_mv[83]) / channel.gain
        self.assertEqual(logic_check.expected_codes(channel, offset, [], times, strobes), {83})
        self.assertEqual(logic_check.nominal_code(channel, offset), 83)

    def test_code_near_a_threshold_allows_both(self):
        channel = linear_channel(noise_mv=1.0)
        times = [PERIOD * (4 * step + 12) for step in range(1, 7)]
        strobes = [PERIOD * (4 * step + 11.5) for step in range(7)]
        offset = (1.0 + 0.05 * channel.step_mv(81) - 10 * channel.trim_mv[81]) / channel.gain
        self.assertEqual(logic_check.expected_codes(channel, offset, [], times, strobes), {80, 81})

    def test_thermal_noise_of_an_rc(self):
        # With an ideal amplifier and no OTA noise, R1 and R2 alone: the output noise of the
        # series resistor through the gain, plus R2's own, over a single pole, is kT/C-like
        # with C = Cf and the gain's share.
        network = logic_check.Network(0.0, 40e3, 400e3, 1e-12, 0.0, 1e12, 1e18, 1e18)
        kelvin = 300.15
        noise = network.output_noise_v(27.0, 0.0, 0.0, 1e10)
        series = 4 * logic_check.BOLTZMANN * kelvin * 2 * 40e3 * 10 ** 2
        current = 4 * logic_check.BOLTZMANN * kelvin * 2 / 400e3 * 400e3 ** 2
        corner = 1 / (2 * math.pi * 400e3 * 1e-12)
        expected = math.sqrt((series + current) * corner * math.pi / 2)
        self.assertAlmostEqual(noise / expected, 1.0, places=2)

    def test_settling_left(self):
        channel = linear_channel(tau_s=1e-6)
        left = logic_check.decision_windows(channel, [(0.0, 20.0), (2000.0, -5.0)], [3000.0])
        self.assertAlmostEqual(left[0], 20 * math.exp(-3) + 5 * math.exp(-1), places=9)


class Output(unittest.TestCase):

    def test_figures(self):
        text = "note: one\nunknown_outputs = 0\nt.sv:9: $finish called at 5000 (1ps)\n"
        self.assertEqual(icarus.read_figures(text, ["unknown_outputs"]), {"unknown_outputs": 0.0})

    def test_broken_outputs(self):
        finish = "t.sv:9: $finish called at 5000 (1ps)\n"
        for text in ("unknown_outputs = 0\n",
                     "unknown_outputs = 0\nERROR: t.sv:3: boom\n       Time: 0  Scope: t\n" + finish,
                     "unknown_outputs = 0\nunknown_o\x00tputs = 3\n" + finish,
                     "unknown_outputs = nan\n" + finish,
                     "unknown_outputs = 1\nunknown_outputs = 0\n" + finish,
                     finish,
                     ""):
            with self.assertRaises(icarus.BenchError, msg=repr(text)):
                icarus.read_figures(text, ["unknown_outputs"])

    def test_reset_command_fails_on_garbled_vvp(self):
        # A stand-in vvp that exits 0 after garbled output must fail the command.
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "vvp"
            fake.write_text("#!/bin/sh\necho 'unknown_outputs = 0'\necho 'Segmentation f'\n")
            fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
            environment = dict(os.environ, VVP=str(fake), SIGNOFF_DIR=folder)
            run = subprocess.run([sys.executable, "benches/reset.py"], cwd=ROOT,
                                 env=environment, capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertNotIn("unknown_outputs =", run.stdout)

    def test_reset_command_fails_without_simulator(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, VVP=str(Path(folder) / "missing"), SIGNOFF_DIR=folder)
            run = subprocess.run([sys.executable, "benches/reset.py"], cwd=ROOT,
                                 env=environment, capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
