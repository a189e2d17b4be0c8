"""Tests of the leakage_error_mv measurement in benches/feedback_pr.sp.

The bench runs on stand-ins of the feedback block with known currents and resistances,
in a copy of the deck whose include line names the stand-in.
"""
import pathlib
import re
import tempfile
import unittest

from stand_in import run_on_stand_in

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "feedback_pr.sp"


def run_bench(stand_in):
    with tempfile.TemporaryDirectory() as folder:
        printed = run_on_stand_in(DECK, stand_in, folder, 60)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", printed, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


class LeakageError(unittest.TestCase):
    def test_known_currents_and_resistances(self):
        figures = run_bench("feedback_known.spice")
        # 0.05 fA drawn out of xm through 2 TOhm, 0.02 fA pushed into xp through 3 TOhm
        self.assertAlmostEqual(figures["leak_xm_fa"], -0.05, delta=0.001)
        self.assertAlmostEqual(figures["leak_xp_fa"], 0.02, delta=0.001)
        self.assertAlmostEqual(figures["xm_tohm_0"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["xp_tohm_0"], 3.0, delta=0.03)
        # 0.16 mV: the signs cancelling would give 0.04, resistances swapped 0.19
        self.assertAlmostEqual(figures["leakage_error_mv"], 0.16, delta=0.003)

    def test_no_dc_path_prints_no_figure(self):
        figures = run_bench("feedback_no_dc_path.spice")
        self.assertIn("leak_xm_fa", figures)
        self.assertNotIn("leakage_error_mv", figures)


if __name__ == "__main__":
    unittest.main()
