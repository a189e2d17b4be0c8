"""The committed feedback netlist is what its generator writes."""
import pathlib
import subprocess
import sys
import tempfile
import unittest

CIRCUITS = pathlib.Path(__file__).resolve().parents[2] / "circuits"


class GeneratedFeedback(unittest.TestCase):
    def test_regenerated_netlist_is_identical(self):
        with tempfile.TemporaryDirectory() as folder:
            script = pathlib.Path(folder) / "gen_feedback.py"
            script.write_text((CIRCUITS / "gen_feedback.py").read_text())
            subprocess.run([sys.executable, str(script)], check=True, cwd=folder, timeout=60)
            written = (pathlib.Path(folder) / "feedback.spice").read_text()
        self.assertEqual(written, (CIRCUITS / "feedback.spice").read_text())


if __name__ == "__main__":
    unittest.main()
