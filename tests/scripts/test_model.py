import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = ROOT / "tests/cases"

# the known answers behind tests/cases/model_run.log
RATE = 1.5e7
SHIFT = 0.4e-3
KICK = -0.8e-3
SETTLE_LATCH = -0.8e-3
LEAKAGE = -0.3e-3
CHANNEL_ERROR = -0.65e-3


def vos(code):
    return 12.4e-3 - 0.8e-3 * code


class Extraction(unittest.TestCase):

    def setUp(self):
        self.log = (CASES / "model_run.log").read_text()

    def extract(self, text):
        return model.parameters(*model.read_log(text))

    def without(self, *starts):
        return "\n".join(line for line in self.log.splitlines() if not line.startswith(starts)) + "\n"

    def test_known_parameters(self):
        code, normal, band, sweep, latch, open_loop = model.read_log(self.log)
        values = model.parameters(code, normal, band, sweep, latch, open_loop)
        self.assertEqual(code, 16)
        self.assertAlmostEqual(normal[code], CHANNEL_ERROR, delta=1e-12)
        self.assertEqual(values["gain"], 99.65)
        self.assertEqual(values["f_low"], 0.25)
        self.assertEqual(values["f_high"], 21800)
        self.assertAlmostEqual(values["leakage"], LEAKAGE, delta=1e-10)
        self.assertAlmostEqual(values["rate"] / RATE, 1, places=3)
        self.assertAlmostEqual(values["search_shift"], SHIFT, delta=1e-7)
        self.assertAlmostEqual(values["latch_offset"], SETTLE_LATCH - KICK, delta=1e-7)
        self.assertAlmostEqual(values["vos_3"], vos(3), delta=1e-9)
        self.assertEqual(values["out_high"], 1.146)
        self.assertEqual(values["out_low"], 0.064)

    def test_open_loop_order_does_not_matter(self):
        lines = self.log.splitlines()
        ramps = [line for line in lines if line.startswith("open_loop")]
        others = [line for line in lines if not line.startswith("open_loop")]
        reordered = "\n".join(others + ramps[::-1]) + "\n"
        first = self.extract(self.log)
        second = self.extract(reordered)
        self.assertAlmostEqual(first["rate"], second["rate"], delta=1)
        self.assertAlmostEqual(first["search_shift"], second["search_shift"], delta=1e-12)

    def test_leakage_leaves_out_the_channel_code(self):
        moved = self.extract(self.log.replace("normal 16 -0.00065 ", "normal 16 0.004 "))
        self.assertAlmostEqual(moved["leakage"], LEAKAGE, delta=1e-10)

    def test_leakage_follows_the_other_codes(self):
        moved = self.extract(self.log.replace("normal 14 0.0009 ", "normal 14 0.0013 "))
        self.assertAlmostEqual(moved["leakage"], LEAKAGE + 0.1e-3, delta=1e-10)

    def test_leakage_needs_both_sides(self):
        for starts in (("normal 14 ", "normal 15 "), ("normal 17 ", "normal 18 ")):
            with self.assertRaises(model.BenchError):
                self.extract(self.without(*starts))

    def test_missing_channel_point_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_log(self.without("normal 16 "))

    def test_point_twice_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_log(self.log + "normal 15 0.0001 4e-5\n")

    def test_garbled_point_fails(self):
        for line in ("normal 17 -0.0015e 1e-5", "normal 17  1e-5", "normal 17 -0.0015", "normal 17 -0.0015 1e-5 0"):
            with self.assertRaises(model.BenchError):
                model.read_log(self.log.replace("normal 17 -0.0015 1e-5", line))

    def test_failed_op_fails(self):
        # as ngspice's transient op left it at typical, seed 1
        for xp in ("0.0305", "-0.0015"):
            with self.assertRaises(model.BenchError):
                model.read_log(self.log.replace("normal 17 -0.0015 1e-5", f"normal 17 -0.2296 {xp}"))

    def test_ac_line_must_be_single(self):
        for broken in (self.without("ac "), self.log + "ac 99.65 0.25 21800\n"):
            with self.assertRaises(model.BenchError):
                model.read_log(broken)

    def test_garbled_ac_fails(self):
        for line in ("ac 99.65 nan 21800", "ac 99.65 0.25", "ac 39.97dB 0.25 21800"):
            with self.assertRaises(model.BenchError):
                self.extract(self.log.replace("ac 99.65 0.25 21800", line))

    def test_ac_out_of_order_fails(self):
        for line in ("ac 99.65 21800 0.25", "ac -99.65 0.25 21800", "ac 99.65 0 21800"):
            with self.assertRaises(model.BenchError):
                self.extract(self.log.replace("ac 99.65 0.25 21800", line))

    def test_latch_step_must_be_single(self):
        broken = self.log.replace("latch 20 0", "latch 20 1")
        with self.assertRaises(model.BenchError):
            self.extract(broken)

    def test_rising_ramp_fails(self):
        lines = []
        for line in self.log.splitlines():
            words = line.split()
            if words and words[0] == "open_loop" and words[1] not in ("0", "31"):
                words[2:4] = [str(-float(word)) for word in words[2:4]]
            lines.append(" ".join(words))
        with self.assertRaises(model.BenchError):
            self.extract("\n".join(lines))

    def test_missing_code_fails(self):
        broken = "\n".join(line for line in self.log.splitlines() if not line.startswith("settle 7 "))
        with self.assertRaises(model.BenchError):
            model.read_log(broken)

    def test_garbled_value_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_log(self.log.replace("settle 5 0.0084", "settle 5 nan"))

    def test_missing_channel_code_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_log(self.log.replace("channel_code = 16", ""))

    def test_latch_outside_the_codes_fails(self):
        broken = self.log.replace("latch 16 1", "latch 16 0")
        with self.assertRaises(model.BenchError):
            self.extract(broken)

    def test_missing_latch_fails(self):
        broken = "\n".join(line for line in self.log.splitlines() if not line.startswith("latch "))
        with self.assertRaises(model.BenchError):
            model.read_log(broken)

    def test_missing_ends_fail(self):
        broken = "\n".join(line for line in self.log.splitlines() if not line.startswith("open_loop 31 "))
        with self.assertRaises(model.BenchError):
            model.read_log(broken)



class Agreement(unittest.TestCase):

    def test_both_orders(self):
        self.assertAlmostEqual(model.agreement_mv(-0.4e-3, -0.65e-3), 0.25, places=9)
        self.assertAlmostEqual(model.agreement_mv(-0.65e-3, -0.4e-3), 0.25, places=9)

    def test_errors_of_both_signs(self):
        self.assertAlmostEqual(model.agreement_mv(0.1e-3, -0.3e-3), 0.4, places=9)
        self.assertAlmostEqual(model.agreement_mv(-0.3e-3, 0.1e-3), 0.4, places=9)

    def test_model_output(self):
        self.assertEqual(model.read_model("model_code = 17\nmodel_error_v = -4.5e-4\n"), (17, -4.5e-4))
        for text in ("", "model_code = 17\n", "model_error_v = -4.5e-4\n",
                     "model_code = 32\nmodel_error_v = 0\n", "model_code = 3.5\nmodel_error_v = 0\n",
                     "model_code = x\nmodel_error_v = 0\n", "model_code = 17\nmodel_error_v = nan\n",
                     "model_code = 17\nmodel_error_v = 1e-4\nmodel_error_v = 2e-4\n"):
            with self.assertRaises(model.BenchError):
                model.read_model(text)


class ModelSearch(unittest.TestCase):
    """The parameters of the known log through the model's own search in Icarus."""

    def test_normal_mode_output(self):
        # With a 0.2 mV search shift the search keeps every bit below 16 and ends on code 15,
        # where the model's normal mode reads vos(15) plus the leakage term.
        values = model.parameters(*model.read_log((CASES / "model_run.log").read_text()))
        values["search_shift"] = 0.2e-3
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            model.write_parameters(folder / "model.params", values)
            sources = [str(ROOT / source) for source in model.SOURCES]
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "search.vvp"), *sources],
                           check=True, capture_output=True, timeout=60)
            done = subprocess.run(["vvp", "-n", str(folder / "search.vvp"), f"+model_params={folder / 'model.params'}"],
                                  capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        code, error = model.read_model(done.stdout)
        self.assertEqual(code, 15)
        self.assertAlmostEqual(error, vos(15) + LEAKAGE, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
