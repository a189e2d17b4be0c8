import pathlib
import sys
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


def vos(code):
    return 12.4e-3 - 0.8e-3 * code


class Extraction(unittest.TestCase):

    def setUp(self):
        self.log = (CASES / "model_run.log").read_text()

    def test_known_parameters(self):
        code, sweep, latch, open_loop = model.read_log(self.log)
        values = model.parameters(sweep, latch, open_loop, "typical")
        self.assertEqual(code, 16)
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
        first = model.parameters(*model.read_log(self.log)[1:], "typical")
        second = model.parameters(*model.read_log(reordered)[1:], "typical")
        self.assertAlmostEqual(first["rate"], second["rate"], delta=1)
        self.assertAlmostEqual(first["search_shift"], second["search_shift"], delta=1e-12)

    def test_latch_step_must_be_single(self):
        broken = self.log.replace("latch 20 0", "latch 20 1")
        with self.assertRaises(model.BenchError):
            model.parameters(*model.read_log(broken)[1:], "typical")

    def test_rising_ramp_fails(self):
        lines = []
        for line in self.log.splitlines():
            words = line.split()
            if words and words[0] == "open_loop" and words[1] not in ("0", "31"):
                words[2:4] = [str(-float(word)) for word in words[2:4]]
            lines.append(" ".join(words))
        with self.assertRaises(model.BenchError):
            model.parameters(*model.read_log("\n".join(lines))[1:], "typical")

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
            model.parameters(*model.read_log(broken)[1:], "typical")

    def test_missing_latch_fails(self):
        broken = "\n".join(line for line in self.log.splitlines() if not line.startswith("latch "))
        with self.assertRaises(model.BenchError):
            model.read_log(broken)

    def test_missing_ends_fail(self):
        broken = "\n".join(line for line in self.log.splitlines() if not line.startswith("open_loop 31 "))
        with self.assertRaises(model.BenchError):
            model.read_log(broken)

    def test_unknown_corner_fails(self):
        with self.assertRaises(model.BenchError):
            model.parameters(*model.read_log(self.log)[1:], "nokit")


class Agreement(unittest.TestCase):

    def test_same_code(self):
        table = [vos(code) for code in range(32)]
        self.assertEqual(model.agreement_mv(table, 16, 16), 0)

    def test_neighbours_both_orders(self):
        table = [vos(code) for code in range(32)]
        self.assertAlmostEqual(model.agreement_mv(table, 15, 16), 0.8, places=9)
        self.assertAlmostEqual(model.agreement_mv(table, 16, 15), 0.8, places=9)
        self.assertAlmostEqual(model.agreement_mv(table, 16, 18), 1.6, places=9)

    def test_model_code(self):
        self.assertEqual(model.read_model("model_code = 17\n"), 17)
        for text in ("", "model_code = 32\n", "model_code = 3.5\n", "model_code = x\n"):
            with self.assertRaises(model.BenchError):
                model.read_model(text)


if __name__ == "__main__":
    unittest.main()
