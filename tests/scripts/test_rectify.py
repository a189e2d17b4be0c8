"""Tests of the rectified_shift_mv measurement, benches/rectify.sp with benches/rectify.py.

The deck runs on stand-ins of the feedback block with known rectified currents, in a copy
whose include line names the stand-in, and the post script reads what that run wrote.
"""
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
DECK = ROOT / "benches" / "rectify.sp"
POST = ROOT / "benches" / "rectify.py"


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=60)
    figures = {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures


def run_bench(stand_in):
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / "run.log").write_text(run_on_stand_in(DECK, stand_in, folder, 120))
        return post(folder)


def post_on(log_case, curve=True):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / log_case, pathlib.Path(folder) / "run.log")
        if curve:
            shutil.copy(CASES / "rectify_dc_xp.txt", pathlib.Path(folder) / "rectify_dc_xp.txt")
        return post(folder)


class RectifiedShift(unittest.TestCase):
    def test_known_currents(self):
        code, figures = run_bench("rectify_known.spice")
        self.assertEqual(code, 0)
        # -2 mV from xm and +1 mV from xp: a sign swapped on either gives 3, R doubled 2 or 5
        self.assertAlmostEqual(figures["shift_10hz_mv"], -1.0, delta=0.03)
        self.assertAlmostEqual(figures["shift_100hz_mv"], -1.0, delta=0.03)
        self.assertAlmostEqual(figures["rectified_shift_mv"], 1.0, delta=0.03)

    def test_worst_at_10_hz(self):
        code, figures = run_bench("rectify_low.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["shift_10hz_mv"], -1.820, delta=0.05)
        self.assertAlmostEqual(figures["shift_100hz_mv"], -0.184, delta=0.02)
        self.assertAlmostEqual(figures["rectified_shift_mv"], 1.820, delta=0.05)

    def test_worst_at_100_hz(self):
        code, figures = run_bench("rectify_high.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["shift_10hz_mv"], -0.180, delta=0.02)
        self.assertAlmostEqual(figures["shift_100hz_mv"], -1.816, delta=0.05)
        self.assertAlmostEqual(figures["rectified_shift_mv"], 1.816, delta=0.05)

    def test_recorded_log(self):
        code, figures = post_on("rectify_run.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["rectified_shift_mv"], 5.122, delta=0.01)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = post(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("rectified_shift_mv", figures)

    def test_missing_curve_fails(self):
        code, figures = post_on("rectify_run.log", curve=False)
        self.assertNotEqual(code, 0)
        self.assertNotIn("rectified_shift_mv", figures)

    def test_missing_figure_fails(self):
        code, figures = post_on("rectify_no_100hz.log")
        self.assertNotEqual(code, 0)
        self.assertNotIn("rectified_shift_mv", figures)

    def test_garbled_figure_fails(self):
        code, figures = post_on("rectify_garbled.log")
        self.assertNotEqual(code, 0)
        self.assertNotIn("rectified_shift_mv", figures)

    def test_unsettled_run_fails(self):
        code, figures = post_on("rectify_unsettled.log")
        self.assertNotEqual(code, 0)
        self.assertNotIn("rectified_shift_mv", figures)


if __name__ == "__main__":
    unittest.main()
