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
                 start=0.0, index=0, start_code=64):
    """Trace text of one ideal search from start, with an optional slip.

    CSEN is high from the start and low for two cycles after DONE, and CSEN_ON rises on
    csen_on_edge (DONE's edge unless given) and then follows CSEN unless it is stuck.
    """
    release += start
    lines = [f"case {start:.3f} {index} {offset_mv:.6f} 0", f"reset {start:.3f} 0",
             f"done {start:.3f} 0", f"half {start:.3f} 0", f"strobe {start:.3f} 0 0.0",
             f"csen {start:.3f} 1", f"csen_on {start:.3f} 0"]
    if start_code != 64:
        lines.append(f"trim {start:.3f} 64")
    elif start == 0.0:
        lines.insert(2, "trim 0.000 64")
    events = []
    rising = [start + PERIOD * (edge + 1) for edge in range(int((release - start) // PERIOD) + 60)]
    for edge in rising:
        events.append((edge, f"clk {edge:.3f} 1"))
        events.append((edge + PERIOD / 2, f"clk {edge + PERIOD / 2:.3f} 0"))
    events.append((release, f"reset {release:.3f} 1"))
    after = [edge for edge in rising if edge > release]

    code = 64
    for step in range(7):
        bit = 6 - step
        rise = after[10 + 4 * step] + PERIOD / 2 + strobe_shift
        fall = after[11 + 4 * step] + strobe_shift
        if swap_strobe_edges:
            rise, fall = rise - PERIOD / 2, fall + PERIOD / 2
        events.append((rise, f"strobe {rise:.3f} 1 0.0"))
        events.append((fall, f"strobe {fall:.3f} 0 0.0"))
        keep = channel.margin_mv(offset_mv, code) > 0
        if step == flip_bit:
            keep = not keep
        if not keep:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        events.append((after[11 + 4 * step], f"trim {after[11 + 4 * step]:.3f} {code}"))
    done = after[done_edge - 1]
    events.append((done, f"done {done:.3f} 1"))
    events.append((done, f"half {done:.3f} 1"))
    csen_on_rise = after[(csen_on_edge or done_edge) - 1]
    events.append((csen_on_rise, f"csen_on {csen_on_rise:.3f} 1"))
    for edge, level in ((45, 0), (47, 1)):
        time = after[edge] + PERIOD / 4
        events.append((time, f"csen {time:.3f} {level}"))
        if not csen_on_stuck:
            events.append((time, f"csen_on {time:.3f} {level}"))
    residual = (channel.output_mv(offset_mv, code) + channel.half_mv) * 1e-3
    end = after[55]
    events.append((end, f"residual {end:.3f} {residual:.9e}"))
    events.append((end, f"end {end:.3f} {index}"))
    events.sort(key=lambda event: event[0])
    return "\n".join(lines + [text for _, text in events]) + "\n"


def failures(channel, text, offset_mv):
    cases = logic_check.read_trace(text)
    return logic_check.check_trace(channel, cases, [(offset_mv, 0)])


class Checks(unittest.TestCase):

    def test_correct_search_passes(self):
        channel = linear_channel()
        for offset in (0.0, 12.3, -17.9, 39.0, -39.0):
            result = failures(channel, search_trace(channel, offset), offset)
            self.assertEqual(result.failures, 0, result.messages)
            self.assertEqual(result.checks, 17)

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
        self.assertEqual(result.failures, 1, result.messages)
        self.assertIn("CSEN None", result.messages[0])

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
        result = logic_check.check_trace(channel, cases, [(5.0, 0), (-12.0, 0)])
        self.assertEqual(result.failures, 0, result.messages)
        self.assertEqual(result.checks, 2 * 17 + 1)

    def test_csen_on_held_through_the_next_reset(self):
        channel = linear_channel()
        first = search_trace(channel, 5.0)
        code = logic_check.nominal_code(channel, 5.0)
        second = search_trace(channel, -12.0, start=100_000.0, index=1, start_code=code)
        second = second.replace("csen_on 100000.000 0\n", "csen_on 100000.000 1\n")
        cases = logic_check.read_trace(first + second)
        result = logic_check.check_trace(channel, cases, [(5.0, 0), (-12.0, 0)])
        self.assertEqual(result.failures, 2, result.messages)
        self.assertTrue(any("before DONE" in text for text in result.messages))
        self.assertTrue(any("before the reset" in text for text in result.messages))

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
