"""Tests of the recovery_s measurement, benches/recovery.sp with benches/recovery.py.

Most cases write a waveform of known shape where the deck's wrdata would be and run the
post script on it. One runs the deck on a stand-in channel with a known high-pass.
"""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from stand_in import run_on_stand_in

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "recovery.sp"
POST = ROOT / "benches" / "recovery.py"
CHANNEL = ".include circuits/channel.spice"
DATA = "recovery_out.txt"

STEP_AT = 1.0
STOP_AT = 13.05
TIME_STEP = 2e-3


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=60)
    figures = {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stderr


def times(start=0.0, stop=STOP_AT):
    count = round((stop - start) / TIME_STEP)
    points = [start + index * TIME_STEP for index in range(count + 1)]
    # the drive's edge, as the deck's pwl puts it
    points += [STEP_AT, STEP_AT + 1e-6]
    return sorted(set(points))


def write(folder, response, level=0.0, start=0.0, stop=STOP_AT, drive_mv=20.0):
    """out - vcm = level + response(seconds after the step) after the step, as wrdata writes it."""
    lines = []
    for time in times(start, stop):
        after = time - STEP_AT
        out = level + (response(after) if after > 0 else 0.0)
        drive = drive_mv * min(max(after / 1e-6, 0.0), 1.0)
        lines.append(f" {time:.10e} {out:.10e}  {time:.10e} {drive:.10e} ")
    (pathlib.Path(folder) / DATA).write_text("\n".join(lines) + "\n")


def post_on(response, **options):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, response, **options)
        return post(folder)


def decay(peak_mv, tau):
    return lambda after: peak_mv * math.exp(-after / tau)


def triangle(start, rise, height_mv):
    """A bump that rises for rise seconds from start and falls as long."""
    def bump(after):
        if start <= after <= start + rise:
            return height_mv * (after - start) / rise
        if start + rise < after <= start + 2 * rise:
            return height_mv * (start + 2 * rise - after) / rise
        return 0.0
    return bump


class KnownReturn(unittest.TestCase):
    def test_positive_exponential(self):
        code, figures, _ = post_on(decay(700, 1.0), level=0.8)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["level_mv"], 0.8, delta=1e-6)
        self.assertAlmostEqual(figures["peak_excursion_mv"], 700, delta=1)
        # ln(700 / 1.5) = 6.1458 s: a band about zero gives 5.72, tau doubled 12.3, and the
        # nearest point of the 2 ms grid without interpolation 0.25 ms more
        self.assertAlmostEqual(figures["recovery_s"], math.log(700 / 1.5), delta=1e-4)

    def test_negative_exponential(self):
        code, figures, _ = post_on(decay(-700, 1.0), level=-0.8)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["level_mv"], -0.8, delta=1e-6)
        self.assertAlmostEqual(figures["peak_excursion_mv"], -700, delta=1)
        self.assertAlmostEqual(figures["recovery_s"], math.log(700 / 1.5), delta=1e-4)

    def test_slow_return_reads_longer(self):
        code, figures, _ = post_on(decay(100, 2.0), level=0.3)
        self.assertEqual(code, 0)
        # 2 ln(100 / 1.5) = 8.40 s
        self.assertAlmostEqual(figures["recovery_s"], 2 * math.log(100 / 1.5), delta=1e-4)


class LastExit(unittest.TestCase):
    def test_later_smaller_bump_counts(self):
        # back in the band by 0.61 s, out again from 7.0 to 8.0 s with 2 mV at 7.5 s
        response = lambda after: decay(700, 0.1)(after) + triangle(7.0, 0.5, 2.0)(after)
        code, figures, _ = post_on(response, level=0.25)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["peak_excursion_mv"], 700, delta=1)
        # falls through 1.5 mV a quarter of the way down
        self.assertAlmostEqual(figures["recovery_s"], 7.625, delta=0.003)

    def test_later_larger_bump_counts(self):
        response = lambda after: decay(5, 0.1)(after) + triangle(4.0, 0.5, -10.0)(after)
        code, figures, _ = post_on(response, level=-0.25)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["peak_excursion_mv"], -10, delta=0.01)
        self.assertAlmostEqual(figures["recovery_s"], 4.925, delta=0.003)

    def test_two_bumps_after_the_return(self):
        response = lambda after: (decay(700, 0.1)(after) + triangle(3.0, 0.5, -4.0)(after)
                                  + triangle(9.0, 0.5, 3.0)(after))
        code, figures, _ = post_on(response)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["recovery_s"], 9.75, delta=0.003)


class BandEdge(unittest.TestCase):
    def test_resting_on_the_edge_is_inside(self):
        # down from 3 mV to exactly 1.5 mV at 2 s, and there to the end
        response = lambda after: max(3.0 - 0.75 * after, 1.5)
        code, figures, _ = post_on(response)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["recovery_s"], 2.0, delta=0.003)

    def test_bump_to_the_edge_does_not_leave(self):
        response = lambda after: decay(700, 0.1)(after) + triangle(6.0, 0.5, -1.5)(after)
        code, figures, _ = post_on(response)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["recovery_s"], 0.1 * math.log(700 / 1.5), delta=0.003)

    def test_resting_just_outside_fails(self):
        code, figures, error = post_on(lambda after: max(3.0 - 0.75 * after, 1.501))
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("end of the run", error)


class BrokenRuns(unittest.TestCase):
    def test_output_never_leaves_the_band(self):
        code, figures, error = post_on(decay(1.2, 1.0), level=0.3)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("never leaves", error)

    def test_no_step_on_the_drive(self):
        code, figures, error = post_on(decay(700, 1.0), drive_mv=0.0)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("no step", error)

    def test_run_too_short(self):
        code, figures, error = post_on(decay(700, 1.0), stop=STEP_AT + 10.0)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("short of", error)

    def test_run_starts_inside_the_level_window(self):
        code, figures, error = post_on(decay(700, 1.0), start=STEP_AT - 0.05)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("level's window", error)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, error = post(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn(DATA, error)

    def test_garbled_file_fails(self):
        for case, reason in (("recovery_garbled.txt", "not a number"), ("recovery_three_columns.txt", "four columns")):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                shutil.copy(CASES / case, pathlib.Path(folder) / DATA)
                code, figures, error = post(folder)
                self.assertNotEqual(code, 0)
                self.assertNotIn("recovery_s", figures)
                self.assertIn(reason, error)

    def test_not_a_number_in_a_full_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, decay(700, 1.0))
            path = pathlib.Path(folder) / DATA
            lines = path.read_text().splitlines()
            words = lines[4000].split()
            lines[4000] = " ".join([words[0], "nan", *words[2:]])
            path.write_text("\n".join(lines) + "\n")
            code, figures, error = post(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("finite", error)

    def test_short_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / DATA
            path.write_text(" 0.0e+00 1.0e-01  0.0e+00 0.0e+00\n 1.0e+00 1.0e-01  1.0e+00 2.0e+01\n")
            code, figures, error = post(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("recovery_s", figures)
        self.assertIn("2 points", error)


class Deck(unittest.TestCase):
    def test_known_high_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            run_on_stand_in(DECK, "recovery_known.spice", folder, 120, CHANNEL)
            code, figures, error = post(folder)
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["level_mv"], 0.5, delta=0.001)
        self.assertAlmostEqual(figures["peak_excursion_mv"], 2000, delta=2)
        self.assertAlmostEqual(figures["recovery_s"], math.log(2000 / 1.5), delta=0.01)


if __name__ == "__main__":
    unittest.main()
