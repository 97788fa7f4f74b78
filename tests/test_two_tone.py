import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from frontend.measure import MeasureError
from frontend.measure import read_wrdata
from frontend.two_tone import amplitude_dbm, im3_slope, intercept_amplitude, level_iip3, level_intercepts, measure_columns, measure_level, report, \
    worst_iip3, worst_slope

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def uneven_time(stop, mean_step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(1.1 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_level(path, pin, gain, product_20mhz, product_5mhz, seed=1):
    """A synthetic run: equal tones at the pins, twice that at the source, and an IF with two products."""
    time = uneven_time(250e-9, 6e-12, seed)
    rf = pin * (np.sin(2 * math.pi * 2.395e9 * time) + np.sin(2 * math.pi * 2.400e9 * time + 0.7))
    intermediate = pin * gain * (np.sin(2 * math.pi * 15e6 * time + 0.3) + np.sin(2 * math.pi * 10e6 * time)) \
        + product_20mhz * np.sin(2 * math.pi * 20e6 * time + 1.1) + product_5mhz * np.cos(2 * math.pi * 5e6 * time) \
        + 0.05 * np.sin(2 * math.pi * 2.41e9 * time) + 0.6
    rows = "\n".join(f" {t:.12e} {s:.10e} {r:.10e} {i:.10e}" for t, s, r, i in zip(time, 2 * rf, rf, intermediate))
    path.write_text(" time source rf if\n" + rows + "\n")
    return path


def cubic_products(pin, gain, intercept):
    """Output of each product for a memoryless cubic with the given input intercept amplitude."""
    return pin * gain * (pin / intercept) ** 2


class Units(unittest.TestCase):

    def test_minus_20_dbm_is_44_7_mv_differential(self):
        self.assertAlmostEqual(amplitude_dbm(44.72e-3), -20.0, delta=0.001)

    def test_minus_40_dbm_is_the_trim_tone(self):
        self.assertAlmostEqual(amplitude_dbm(4.472e-3), -40.0, delta=0.001)

    def test_no_power_from_nothing(self):
        for amplitude in (0.0, -1e-3, math.nan):
            with self.subTest(amplitude), self.assertRaises(MeasureError):
                amplitude_dbm(amplitude)


class Intercept(unittest.TestCase):

    def test_equal_tones(self):
        self.assertAlmostEqual(intercept_amplitude(10e-3, 10e-3, 0.1, 0.1 / 400), 0.2)

    def test_near_tone_counts_twice_through_the_gain(self):
        # product of 1 mV out, near tone 4 mV in with gain 10, far tone 1 mV in
        self.assertAlmostEqual(intercept_amplitude(4e-3, 1e-3, 40e-3, 1e-3), math.sqrt(4e-3 * 1e-3 * 40))

    def test_each_product_at_its_own_input(self):
        # tank tones of 40 mV, IF tones of 28 mV, products of 56 and 28 uV
        level = {"pin_a": 40e-3, "pin_b": 40e-3, "if_a": 28e-3, "if_b": 28e-3, "im3_20mhz": 56e-6, "im3_5mhz": 28e-6}
        found = level_intercepts(level)
        self.assertAlmostEqual(found["20mhz"], 40e-3 * math.sqrt(500), places=9)
        self.assertAlmostEqual(found["5mhz"], 40e-3 * math.sqrt(1000), places=9)

    def test_garbled_amplitudes_fail(self):
        for values in ((0.0, 1e-3, 1e-2, 1e-4), (1e-3, 1e-3, 1e-2, 0.0), (1e-3, math.inf, 1e-2, 1e-4), (1e-3, 1e-3, -1e-2, 1e-4)):
            with self.subTest(values), self.assertRaises(MeasureError):
                intercept_amplitude(*values)


class SyntheticRuns(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_pair(self, intercept_20mhz, intercept_5mhz, pins=(10e-3, 17.78e-3), gain=8.0):
        for name, pin, seed in zip(("low", "high"), pins, (1, 2)):
            write_level(self.path / f"two_tone_{name}.txt", pin, gain,
                        cubic_products(pin, gain, intercept_20mhz), cubic_products(pin, gain, intercept_5mhz), seed)

    def test_known_iip3_at_the_pins(self):
        write_level(self.path / "level.txt", 10e-3, 8.0, cubic_products(10e-3, 8.0, 72e-3), cubic_products(10e-3, 8.0, 90e-3))
        level = measure_level(self.path / "level.txt")
        self.assertAlmostEqual(level["pin_a"], 10e-3, delta=0.02e-3)
        self.assertAlmostEqual(level["if_b"], 80e-3, delta=0.2e-3)
        iip3 = level_iip3(level)
        self.assertAlmostEqual(iip3["20mhz"][0], amplitude_dbm(72e-3), delta=0.1)
        self.assertAlmostEqual(iip3["5mhz"][0], amplitude_dbm(90e-3), delta=0.1)
        self.assertAlmostEqual(iip3["20mhz"][0], -15.87, delta=0.1)

    def test_available_power_uses_half_the_source(self):
        write_level(self.path / "level.txt", 10e-3, 8.0, cubic_products(10e-3, 8.0, 72e-3), cubic_products(10e-3, 8.0, 72e-3))
        pins, source = level_iip3(measure_level(self.path / "level.txt"))["20mhz"]
        self.assertAlmostEqual(source, pins, delta=0.05)

    def test_report_takes_the_lower_product_in_both_orders(self):
        for low_product in ("20mhz", "5mhz"):
            with self.subTest(low_product):
                intercepts = (50e-3, 100e-3) if low_product == "20mhz" else (100e-3, 50e-3)
                self.write_pair(*intercepts)
                figures = dict(line.split(" = ") for line in report(self.path))
                self.assertAlmostEqual(float(figures["iip3_dbm"]), amplitude_dbm(50e-3), delta=0.1)
                self.assertAlmostEqual(float(figures["iip3_high_level_dbm"]), amplitude_dbm(50e-3), delta=0.1)
                self.assertAlmostEqual(float(figures[f"iip3_{low_product}_dbm_low"]), -19.03, delta=0.1)
                self.assertAlmostEqual(float(figures["im3_slope"]), 3.0, delta=0.02)
                self.assertAlmostEqual(float(figures["gain_change_db"]), 0.0, delta=0.02)

    def test_columns_read_as_the_file(self):
        path = write_level(self.path / "level.txt", 10e-3, 8.0, cubic_products(10e-3, 8.0, 72e-3), cubic_products(10e-3, 8.0, 90e-3))
        self.assertEqual(measure_columns(*read_wrdata(path).values()), measure_level(path))

    def test_missing_file_fails(self):
        self.write_pair(72e-3, 72e-3)
        (self.path / "two_tone_high.txt").unlink()
        with self.assertRaises(MeasureError):
            report(self.path)

    def test_garbled_file_fails(self):
        self.write_pair(72e-3, 72e-3)
        (self.path / "two_tone_low.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
        with self.assertRaises(MeasureError):
            report(self.path)

    def test_wrong_columns_fail(self):
        (self.path / "level.txt").write_text(" time rf if\n 0 1 2\n 1e-9 1 2\n 2e-9 1 2\n")
        with self.assertRaises(MeasureError):
            measure_level(self.path / "level.txt")

    def test_levels_in_the_wrong_order_fail(self):
        self.write_pair(72e-3, 72e-3, pins=(17.78e-3, 10e-3))
        with self.assertRaises(MeasureError):
            report(self.path)

    def test_script_exits_non_zero_on_a_missing_file(self):
        completed = subprocess.run([sys.executable, "-m", "frontend.two_tone"], cwd=ROOT, capture_output=True, text=True,
                                   env={**os.environ, "SIGNOFF_DIR": self.folder.name})
        self.assertNotEqual(completed.returncode, 0)
        self.assertIn("missing", completed.stderr)


class Worst(unittest.TestCase):

    def test_lower_of_each_in_both_orders(self):
        self.assertEqual(worst_iip3({"20mhz": (-17.0, -16.2), "5mhz": (-17.4, -16.0)}), (-17.4, -16.2))
        self.assertEqual(worst_iip3({"20mhz": (-17.4, -16.0), "5mhz": (-17.0, -16.2)}), (-17.4, -16.2))

    def test_none_fail(self):
        with self.assertRaises(MeasureError):
            worst_iip3({})


class Slope(unittest.TestCase):

    @staticmethod
    def level(pin, product_20mhz, product_5mhz):
        return {"pin_a": pin, "pin_b": pin, "im3_20mhz": product_20mhz, "im3_5mhz": product_5mhz}

    def test_known_slopes(self):
        slopes = im3_slope(self.level(10e-3, 1e-4, 1e-4), self.level(20e-3, 8e-4, 4e-4))
        self.assertAlmostEqual(slopes["20mhz"], 3.0)
        self.assertAlmostEqual(slopes["5mhz"], 2.0)

    def test_worst_is_farthest_from_three_in_both_orders(self):
        self.assertEqual(worst_slope({"20mhz": 2.9, "5mhz": 3.5}), 3.5)
        self.assertEqual(worst_slope({"20mhz": 3.5, "5mhz": 2.9}), 3.5)
        self.assertEqual(worst_slope({"20mhz": 2.2, "5mhz": 3.1}), 2.2)

    def test_levels_too_close_fail(self):
        with self.assertRaises(MeasureError):
            im3_slope(self.level(10e-3, 1e-4, 1e-4), self.level(10.5e-3, 1e-4, 1e-4))

    def test_no_slopes_fail(self):
        with self.assertRaises(MeasureError):
            worst_slope({})


if __name__ == "__main__":
    unittest.main()
