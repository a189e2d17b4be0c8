import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "same_code.py"
sys.path.insert(0, str(ROOT / "scripts"))

from same_code import chosen_code  # noqa: E402


def run(*names):
    return subprocess.run([sys.executable, SCRIPT, *(CASES / name for name in names)], capture_output=True, text=True)


class SameCode(unittest.TestCase):
    def test_reads_code(self):
        self.assertEqual(chosen_code((CASES / "startup_code15.log").read_text()), 15)
        self.assertEqual(chosen_code((CASES / "startup_code16.log").read_text()), 16)

    def test_same_codes_pass(self):
        result = run("startup_code15.log", "startup_code15.log")
        self.assertEqual(result.returncode, 0)
        self.assertIn("01111", result.stdout)

    def test_different_codes_fail_in_both_orders(self):
        self.assertEqual(run("startup_code15.log", "startup_code16.log").returncode, 1)
        self.assertEqual(run("startup_code16.log", "startup_code15.log").returncode, 1)

    def test_missing_and_garbled_inputs_fail(self):
        self.assertEqual(run("startup_code15.log", "startup_no_code.log").returncode, 2)
        self.assertEqual(run("startup_code_garbled.log", "startup_code15.log").returncode, 2)
        self.assertEqual(run("startup_code15.log", "no_such_file.log").returncode, 2)


if __name__ == "__main__":
    unittest.main()
