"""Tests of the normal_dc_mv measurement in benches/normal_dc.sp.

The deck runs on a stand-in of the channel with known DC paths, in a copy whose include
line names the stand-in.
"""
import pathlib
import re
import tempfile
import unittest

from stand_in import run_on_stand_in

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "normal_dc.sp"
CHANNEL = ".include circuits/channel.spice"


def run_bench(stand_in):
    with tempfile.TemporaryDirectory() as folder:
        printed = run_on_stand_in(DECK, stand_in, folder, 60, CHANNEL)
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", printed, re.MULTILINE)}


class NormalModeDC(unittest.TestCase):
    def test_known_paths(self):
        figures = run_bench("normal_dc_known.spice")
        self.assertAlmostEqual(figures["settle_dc_mv"], 1.0, delta=0.002)
        self.assertAlmostEqual(figures["aided_mv"], 1.0, delta=0.002)
        self.assertAlmostEqual(figures["aid_xm_aa"], -1.125, delta=0.01)
        self.assertAlmostEqual(figures["aid_xp_aa"], -2.0, delta=0.01)
        self.assertAlmostEqual(figures["z_xm_tohm"], 2000, delta=10)
        self.assertAlmostEqual(figures["z_xp_tohm"], -1250, delta=10)
        # 1.25 with the step's sign swapped, 3.25 with the xm aid alone removed
        self.assertAlmostEqual(figures["normal_dc_mv"], 0.75, delta=0.01)

    def test_missing_channel_prints_no_figure(self):
        figures = run_bench("normal_dc_missing.spice")
        self.assertNotIn("normal_dc_mv", figures)
        self.assertNotIn("settle_dc_mv", figures)


if __name__ == "__main__":
    unittest.main()
