"""Tests of the release of the teraohm nodes in benches/op_release.inc."""
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RELEASE = ROOT / "benches" / "op_release.inc"
CASE = ROOT / "tests" / "cases" / "op_release_known.sp"


def run_case(include):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "release_test.sp"
        deck.write_text(CASE.read_text().replace("RELEASE", str(include)))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=60)
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


class Release(unittest.TestCase):
    def test_known_point(self):
        figures = run_case(RELEASE)
        # 2 fA into xm through 1.5 TOhm, 1 fA out of xp through 4 TOhm
        self.assertAlmostEqual(figures["free_xm_mv"], 3.0, delta=0.001)
        self.assertAlmostEqual(figures["free_xp_mv"], -4.0, delta=0.001)

    def test_first_point_is_held(self):
        figures = run_case(RELEASE)
        self.assertLess(abs(figures["aided_xm_mv"]), 0.01)

    def test_missing_release_prints_no_point(self):
        figures = run_case(ROOT / "tests" / "cases" / "no_such_release.inc")
        self.assertNotIn("free_xm_mv", figures)


if __name__ == "__main__":
    unittest.main()
