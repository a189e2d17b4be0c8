"""Tests of the logic bench (make logic-bench): orpec_trim around orpec_model in Icarus.

Each test runs the bench in a copy of the files it needs, with orpec_trim broken in one way.
"""
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
FILES = [
    "mk/logic.mk",
    "rtl/orpec_trim.sv",
    "rtl/orpec_model.sv",
    "tests/logic/orpec_search_tb.sv",
    "tests/logic/orpec_reset_tb.sv",
    "tests/model/typical.params",
    "tests/cases/model_garbled.params",
    "tests/faults/decision_on_strobe_edge.patch",
]
TRIM = "rtl/orpec_trim.sv"


def run_bench(edits=(), patch=None, extra=()):
    """Run the bench on a copy with each (old, new) edit made in orpec_trim; return exit code, figures, output."""
    with tempfile.TemporaryDirectory() as folder:
        copy = pathlib.Path(folder)
        for name in FILES:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, copy / name)
        trim = copy / TRIM
        text = trim.read_text()
        for old, new in edits:
            if old not in text:
                raise AssertionError(f"{TRIM} no longer has {old!r}")
            text = text.replace(old, new)
        trim.write_text(text)
        if patch:
            subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=copy, check=True)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run(["make", "-s", "-f", "mk/logic.mk", "logic-bench", "LOGIC_RUN=run", "LOGIC_CASES=50", *extra],
                                cwd=copy, capture_output=True, text=True, env=environment, timeout=300)
    figures = {match.group(1): int(match.group(2)) for match in re.finditer(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stdout + result.stderr


RUN_AT_19 = [("run    <= count >= 5'd20;", "run    <= count >= 5'd19;"),
             ("settle <= count == 5'd20;", "settle <= count == 5'd19;"),
             ("done   <= count >= 5'd21;", "done   <= count >= 5'd20;")]
RUN_AT_21 = [("run    <= count >= 5'd20;", "run    <= count >= 5'd21;"),
             ("settle <= count == 5'd20;", "settle <= count == 5'd21;"),
             ("done   <= count >= 5'd21;", "done   <= count >= 5'd22;")]


class LogicBench(unittest.TestCase):
    def test_clean(self):
        code, figures, output = run_bench()
        self.assertEqual(code, 0, output)
        self.assertEqual(figures, {"bench_failures": 0, "reset_unknown_outputs": 0}, output)
        self.assertIn("82 cases with seed 1", output)

    def test_wrong_final_code(self):
        # bit 0 is never kept, so every odd best code ends one below
        code, figures, output = run_bench([("code[3'd5 - slot] <= cmp;", "code[3'd5 - slot] <= cmp && slot != 3'd5;")])
        self.assertEqual(code, 0, output)
        self.assertGreaterEqual(figures["bench_failures"], 16)
        self.assertIn("FAIL best code 1: final code 0", output)
        self.assertNotIn("FAIL best code 2:", output)
        self.assertEqual(figures["reset_unknown_outputs"], 0)

    def test_19_cycles(self):
        code, figures, output = run_bench(RUN_AT_19)
        self.assertEqual(code, 0, output)
        self.assertGreaterEqual(figures["bench_failures"], 82)
        self.assertIn("run rose 19 cycles after edge 1, not 20", output)

    def test_21_cycles(self):
        code, figures, output = run_bench(RUN_AT_21)
        self.assertEqual(code, 0, output)
        self.assertGreaterEqual(figures["bench_failures"], 82)
        self.assertIn("run rose 21 cycles after edge 1, not 20", output)
        self.assertNotIn("final code", output)

    def test_late_done(self):
        code, figures, output = run_bench([("done   <= count >= 5'd21;", "done   <= count >= 5'd22;")])
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["bench_failures"], 82)
        self.assertIn("done rose at edge 23, run at edge 21", output)

    def test_unknown_outputs(self):
        code, figures, output = run_bench([("            done    <= 1'b0;\n", "")])
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["reset_unknown_outputs"], 1)
        self.assertIn("done is unknown", output)

        code, figures, output = run_bench([("            done    <= 1'b0;\n", ""), ("            code    <= '0;\n", "")])
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["reset_unknown_outputs"], 2)
        self.assertIn("code is unknown", output)

    def test_unknown_strobe(self):
        # decide left out of the reset is unknown until the first rising edge, and so is the strobe
        code, figures, output = run_bench([("            decide  <= 1'b0;\n", "")])
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["reset_unknown_outputs"], 1)
        self.assertIn("strobe is unknown", output)

    def test_planted_fault(self):
        code, figures, output = run_bench(patch="tests/faults/decision_on_strobe_edge.patch")
        self.assertEqual(code, 0, output)
        self.assertGreater(figures["bench_failures"], 16)

    def test_parameter_file_garbled(self):
        code, figures, output = run_bench(extra=["LOGIC_PARAMS=tests/cases/model_garbled.params"])
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("orpec_model:", output)

    def test_rtl_that_does_not_compile(self):
        code, figures, output = run_bench([("endmodule", "")])
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
