import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "rectify_long.py"
sys.path.insert(0, str(ROOT / "scripts"))

from rectify_long import shifts  # noqa: E402


def run(*names):
    return subprocess.run([sys.executable, SCRIPT, *(CASES / name for name in names)], capture_output=True, text=True)


class RectifyLong(unittest.TestCase):
    def test_known_shifts(self):
        result = shifts(CASES / "rectify_long_tone.log", CASES / "rectify_long_quiet.log")
        self.assertEqual(len(result), 7)
        self.assertAlmostEqual(result[0][0], 0.494286)
        self.assertAlmostEqual(result[0][1], 1.05)
        self.assertAlmostEqual(result[-1][1], 0.30)

    def test_order_gives_the_sign(self):
        forward = run("rectify_long_tone.log", "rectify_long_quiet.log")
        backward = run("rectify_long_quiet.log", "rectify_long_tone.log")
        self.assertEqual(forward.returncode, 0)
        self.assertEqual(backward.returncode, 0)
        self.assertIn("shift at 3.46 s: +0.3000 mV", forward.stdout)
        self.assertIn("shift at 3.46 s: -0.3000 mV", backward.stdout)
        self.assertIn("shift_long_mv = 0.3000", backward.stdout)

    def test_shift_over_the_limit_fails(self):
        result = run("rectify_long_far.log", "rectify_long_quiet.log")
        self.assertEqual(result.returncode, 1)
        self.assertIn("shift_long_mv = 0.8500", result.stdout)

    def test_missing_and_garbled_inputs_fail(self):
        self.assertEqual(run("rectify_long_tone.log", "rectify_long_six.log").returncode, 2)
        self.assertEqual(run("rectify_long_garbled.log", "rectify_long_quiet.log").returncode, 2)
        self.assertEqual(run("rectify_long_tone.log", "no_such_file.log").returncode, 2)


if __name__ == "__main__":
    unittest.main()
