import math
import pathlib
import statistics
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "ecg_record.py"
sys.path.insert(0, str(ROOT / "scripts"))

import ecg_record  # noqa: E402

VCM = 0.38


def sine_rows(frequency, amplitude, offset=0.0, rate=10000, duration=1.0):
    count = round(duration * rate)
    return [(k / rate, offset + amplitude * math.sin(2 * math.pi * frequency * k / rate)) for k in range(count + 1)]


class Record(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.rows = ecg_record.read_record()
        cls.times = [row[0] for row in cls.rows]
        cls.values = [row[1] for row in cls.rows]

    def test_lasts_ten_seconds_at_one_kilohertz(self):
        self.assertEqual(len(self.rows), 10001)
        self.assertEqual(self.times[0], 0.0)
        self.assertAlmostEqual(self.times[-1], 10.0, places=9)
        steps = {round(b - a, 9) for a, b in zip(self.times, self.times[1:])}
        self.assertEqual(steps, {0.001})

    def test_heart_rate(self):
        peaks = ecg_record.r_peaks(self.times, self.values)
        self.assertEqual(len(peaks), 12)
        intervals = [b[0] - a[0] for a, b in zip(peaks, peaks[1:])]
        self.assertAlmostEqual(statistics.mean(intervals), 60 / 72, delta=0.002)
        self.assertLess(max(intervals) - min(intervals), 0.003)

    def test_amplitude_and_polarity(self):
        peaks = ecg_record.r_peaks(self.times, self.values)
        heights = [value - ecg_record.OFFSET_V for _, value in peaks]
        self.assertAlmostEqual(statistics.median(heights), 1.0e-3, delta=0.15e-3)
        swing = max(self.values) - min(self.values)
        self.assertGreater(swing, 1.0e-3)
        self.assertLess(swing, 2.0e-3)
        middle = statistics.median(self.values)
        self.assertGreater(max(self.values) - middle, 2 * (middle - min(self.values)))

    def test_dc_offset(self):
        self.assertAlmostEqual(statistics.mean(self.values), 20e-3, delta=0.3e-3)

    def test_committed_file_is_regenerated_exactly(self):
        self.assertEqual(ecg_record.record_text(), ecg_record.RECORD.read_text())


class BandPass(unittest.TestCase):
    def test_offset_is_rejected(self):
        output = ecg_record.band_pass(sine_rows(10, 0.0, offset=20e-3), 100, 0.01, 20e3)
        self.assertLess(max(abs(value) for value in output), 1e-9)

    def test_mid_band_gain(self):
        output = ecg_record.band_pass(sine_rows(10, 1e-3, offset=20e-3), 100, 0.01, 20e3)
        self.assertAlmostEqual(max(output[5000:]), 0.1, delta=0.1 * 0.005)

    def test_corners(self):
        for corner, frequency in (("high", 100.0), ("low", 10.0)):
            low, high = (0.01, 100.0) if corner == "high" else (10.0, 20e3)
            rows = sine_rows(frequency, 1e-3, rate=20000, duration=2.0)
            output = ecg_record.band_pass(rows, 100, low, high)
            self.assertAlmostEqual(max(output[20000:]), 0.1 / math.sqrt(2), delta=0.1 * 0.01, msg=corner)


class Compare(unittest.TestCase):
    params = {"gain": 100.0, "f_low": 0.01, "f_high": 20e3}

    def setUp(self):
        self.record = ecg_record.read_record()
        self.ideal = ecg_record.band_pass(self.record, **self.params)

    def wave(self, scale=1.0, offset=0.0):
        return [(t, u, VCM + offset + scale * y) for (t, u), y in zip(self.record, self.ideal)]

    def test_offset_of_either_sign(self):
        for offset in (0.5e-3, -0.25e-3):
            result = ecg_record.compare(self.record, self.wave(offset=offset), VCM, self.params)
            self.assertAlmostEqual(result["rms_error_mv"], abs(offset) * 1e3, places=6)
            self.assertAlmostEqual(result["peak_error_mv"], abs(offset) * 1e3, places=6)
            self.assertAlmostEqual(result["mean_error_mv"], offset * 1e3, places=6)

    def test_r_peak_at_gain_100(self):
        result = ecg_record.compare(self.record, self.wave(), VCM, self.params)
        self.assertEqual(result["beats"], 10)
        self.assertAlmostEqual(result["ideal_r_peak_mv"], 100 * 0.92, delta=5)
        self.assertAlmostEqual(result["r_peak_mv"], result["ideal_r_peak_mv"], places=9)
        doubled = ecg_record.compare(self.record, self.wave(scale=2.0), VCM, self.params)
        self.assertAlmostEqual(doubled["r_peak_mv"], 2 * result["ideal_r_peak_mv"], places=6)
        self.assertAlmostEqual(doubled["peak_error_mv"], result["ideal_r_peak_mv"], delta=10)

    def test_error_after_two_seconds_only(self):
        wave = self.wave()
        wave[1500] = (wave[1500][0], wave[1500][1], wave[1500][2] + 0.1)
        self.assertAlmostEqual(ecg_record.compare(self.record, wave, VCM, self.params)["peak_error_mv"], 0, places=6)
        wave[2500] = (wave[2500][0], wave[2500][1], wave[2500][2] - 0.1)
        self.assertAlmostEqual(ecg_record.compare(self.record, wave, VCM, self.params)["peak_error_mv"], 100, places=6)

    def test_misplayed_record_fails(self):
        wave = self.wave()
        shifted = [(t, u + 10e-6, out) for t, u, out in wave]
        with self.assertRaises(ValueError):
            ecg_record.compare(self.record, shifted, VCM, self.params)
        with self.assertRaises(ValueError):
            ecg_record.compare(self.record, wave[:-1], VCM, self.params)


class Files(unittest.TestCase):
    def test_params(self):
        values = ecg_record.read_params(CASES / "ecg_params_known.params")
        self.assertEqual((values["gain"], values["f_low"], values["f_high"]), (100.0, 0.01, 20e3))
        for name in ("ecg_params_no_f_high.params", "ecg_params_garbled.params"):
            with self.assertRaises(ValueError, msg=name):
                ecg_record.read_params(CASES / name)

    def test_waves(self):
        for name in ("ecg_wave_garbled.txt", "ecg_wave_no_code.txt"):
            with self.assertRaises(ValueError, msg=name):
                ecg_record.read_wave(CASES / name)

    def test_command_fails_on_bad_or_missing_input(self):
        for wave, params in (("ecg_wave_garbled.txt", "ecg_params_known.params"),
                             ("no_such_wave.txt", "ecg_params_known.params"),
                             ("ecg_wave_no_code.txt", "ecg_params_known.params")):
            result = subprocess.run([sys.executable, SCRIPT, "compare", CASES / wave, CASES / params],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 2, wave)


if __name__ == "__main__":
    unittest.main()
