import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402


class Readers(unittest.TestCase):
    def test_wrdata_vectors(self):
        scale, (gain, other) = plots.read_vectors(CASES / "plots_two_vectors.data", 2)
        self.assertEqual(scale, [1.0, 10.0, 100.0])
        self.assertEqual(gain, [39.97, 39.98, 39.96])
        self.assertEqual(other, [-1.0, -2.0, -3.0])

    def test_wrong_vector_count_fails(self):
        with self.assertRaises(ValueError):
            plots.read_vectors(CASES / "plots_two_vectors.data", 1)

    def test_garbled_short_and_missing_files_fail(self):
        for name in ("plots_garbled.data", "plots_short_row.data"):
            with self.assertRaises(ValueError, msg=name):
                plots.read_columns(CASES / name)
        with self.assertRaises(OSError):
            plots.read_columns(CASES / "no_such_file.data")

    def test_netlist_source(self):
        self.assertEqual(plots.netlist_source((CASES / "plots_sim_extracted.txt").read_text(), "x"), "extracted core")
        self.assertEqual(plots.netlist_source((CASES / "plots_sim_schematic.txt").read_text(), "x"), "schematic")
        with self.assertRaises(ValueError):
            plots.netlist_source((CASES / "plots_sim_crashed.txt").read_text(), "x")

    def test_ecg_vcm(self):
        self.assertEqual(plots.ecg_vcm(CASES / "ecg_wave_garbled.txt"), 0.38)

    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as empty:
            result = subprocess.run([sys.executable, ROOT / "scripts" / "plots.py", empty, empty],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
