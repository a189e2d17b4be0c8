"""Tests of orpec_model: its parameter file, and its known-answer testbench on broken copies."""
import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "rtl" / "orpec_model.sv"
TESTBENCH = ROOT / "tests" / "model" / "orpec_model_tb.sv"
KNOWN = CASES / "model_known.params"


def run_testbench(*plusargs, edits=()):
    """Compile the known-answer testbench with each (old, new) edit made in the model, run it at a 5 us step
    unless the plusargs give one."""
    with tempfile.TemporaryDirectory() as folder:
        model = pathlib.Path(folder) / "orpec_model.sv"
        text = MODEL.read_text()
        for old, new in edits:
            if old not in text:
                raise AssertionError(f"{MODEL} no longer has {old!r}")
            text = text.replace(old, new)
        model.write_text(text)
        program = pathlib.Path(folder) / "model_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(program), str(model), str(TESTBENCH)],
                       check=True, capture_output=True, timeout=60)
        step = [] if any(arg.startswith("+model_step_ns=") for arg in plusargs) else ["+model_step_ns=5000"]
        result = subprocess.run(["vvp", "-n", str(program), *step, *plusargs],
                                capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


class ParameterFile(unittest.TestCase):
    def test_known(self):
        code, output = run_testbench(f"+model_params={KNOWN}")
        self.assertEqual(code, 0, output)
        self.assertIn("23 passed, 0 failed", output)

    def assert_stops(self, plusargs, message):
        code, output = run_testbench(*plusargs)
        self.assertNotEqual(code, 0, output)
        self.assertIn("FATAL", output)
        self.assertIn(message, output)
        self.assertNotRegex(output, r"\d+ passed, \d+ failed")

    def test_missing_file(self):
        self.assert_stops([f"+model_params={CASES / 'model_nofile.params'}"], "cannot open parameter file")

    def test_no_plusarg(self):
        self.assert_stops([], "no +model_params")

    def test_missing_name(self):
        self.assert_stops([f"+model_params={CASES / 'model_missing_name.params'}"], "has no vos_31")

    def test_unknown_name(self):
        self.assert_stops([f"+model_params={CASES / 'model_unknown_name.params'}"], "unknown parameter gain_db")

    def test_suffix(self):
        self.assert_stops([f"+model_params={CASES / 'model_garbled.params'}"], "line 4: expected a name and a number")

    def test_no_value(self):
        self.assert_stops([f"+model_params={CASES / 'model_no_value.params'}"], "line 5: expected a name and a number")

    def test_twice(self):
        self.assert_stops([f"+model_params={CASES / 'model_twice.params'}"], "gain given twice")

    def test_corners_swapped(self):
        self.assert_stops([f"+model_params={CASES / 'model_corners_swapped.params'}"], "f_high above f_low")

    def test_bad_step(self):
        self.assert_stops([f"+model_params={KNOWN}", "+model_step_ns=0"], "must be a positive number")
        self.assert_stops([f"+model_params={KNOWN}", "+model_step_ns=fast"], "must be a positive number")


class KnownAnswers(unittest.TestCase):
    """Each broken model must fail the known-answer testbench."""

    def assert_fails(self, old, new, message):
        code, output = run_testbench(f"+model_params={KNOWN}", edits=[(old, new)])
        self.assertNotEqual(code, 0, output)
        self.assertIn(message, output)

    def test_latch_offset_sign(self):
        self.assert_fails("out - vcm - latch_offset > 0.0", "out - vcm + latch_offset > 0.0", "inside the 5 mV latch offset")

    def test_latch_on_falling_edge(self):
        self.assert_fails("always @(posedge strobe)", "always @(negedge strobe)", "cmp 0 with out 7.2 mV above vcm")

    def test_search_shift_sign(self):
        self.assert_fails("rate * (vos[code] + search_shift)", "rate * (vos[code] - search_shift)", "ramp 50 us after rst_out")

    def test_high_corner_in_hertz(self):
        self.assert_fails("w_high = 2.0 * PI * f_high;", "w_high = PI * f_high;", "20 kHz amplitude")

    def test_settle_without_offset(self):
        self.assert_fails("SETTLE: out = vcm + vos[code];", "SETTLE: out = vcm;", "settle out - vcm at code 3")

    def test_normal_mode_not_from_rest(self):
        self.assert_fails("            highpass = 0.0;\n", "            highpass = input_now;\n", "with a steady input")

    def test_signal_sign(self):
        self.assert_fails("input_now = gain * (vinp - vinn);", "input_now = gain * (vinn - vinp);", "10 Hz output at the input's positive peak")


if __name__ == "__main__":
    unittest.main()
