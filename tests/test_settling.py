import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from frontend.measure import MeasureError
from frontend.settling import mode_change, settling_time

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def uneven_time(stop, mean_step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def decay(time, edge, size, tau):
    """An error of size at the edge that decays with tau, and size before it."""
    return np.where(time < edge, size, size * np.exp(-np.clip(time - edge, 0, None) / tau))


class SettlingTime(unittest.TestCase):

    def test_exponential_settles_at_its_known_time(self):
        time = uneven_time(10e-6, 5e-9)
        error = decay(time, 2e-6, 0.5, 0.4e-6)
        expected = 0.4e-6 * math.log(0.5 / 0.02)
        self.assertAlmostEqual(settling_time(time, error, 2e-6), expected, delta=10e-9)

    def test_undershoot_counts_as_error(self):
        time = uneven_time(10e-6, 5e-9, seed=2)
        error = decay(time, 2e-6, -0.5, 0.4e-6)
        self.assertAlmostEqual(settling_time(time, error, 2e-6), 0.4e-6 * math.log(25), delta=10e-9)

    def test_never_settled_reads_the_whole_window(self):
        time = uneven_time(10e-6, 5e-9)
        self.assertEqual(settling_time(time, np.full_like(time, 0.05), 2e-6), 6e-6)

    def test_settled_from_the_edge_reads_zero(self):
        time = uneven_time(10e-6, 5e-9)
        self.assertEqual(settling_time(time, np.full_like(time, 0.001), 2e-6), 0.0)

    def test_window_beyond_the_run_fails(self):
        time = uneven_time(5e-6, 5e-9)
        with self.assertRaises(MeasureError):
            settling_time(time, np.zeros_like(time), 2e-6)

    def test_not_finite_fails(self):
        time = uneven_time(10e-6, 5e-9)
        error = np.zeros_like(time)
        error[100] = np.nan
        with self.assertRaises(MeasureError):
            settling_time(time, error, 2e-6)


def run(fast_tau=0.3e-6, slow_tau=0.8e-6, off_current=0.3e-6, pulse=True):
    """Columns of a synthetic mode-change run: ramp to 1.8 V over 10 us, enable rising at 12 us, 100 ns pulse at 19 us."""
    time = np.union1d(uneven_time(26e-6, 20e-9, seed=4), [10e-6, 12e-6, 12.001e-6, 19e-6, 19.001e-6, 19.101e-6, 19.102e-6])
    vdd = 1.8 * np.clip(time / 10e-6, 0, 1)
    enable = np.interp(time, [0, 12e-6, 12.001e-6, 19e-6, 19.001e-6, 19.101e-6, 19.102e-6, 30e-6],
                       [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8] if pulse else [0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    ramp_charge = np.where(time <= 10e-6, 1.3e-6, 1.3e-6 * np.exp(-np.clip(time - 10e-6, 0, None) / 50e-9))
    supply = -np.where(time < 12.0005e-6, np.maximum(ramp_charge, off_current), 2.1e-3)
    columns = {"time": time, "vdd": vdd, "enable": enable, "supply_current": supply}
    for name, tau in (("fast", fast_tau), ("slow", slow_tau)):
        woken = decay(time, 12.0005e-6, -1.0, tau)
        columns[f"error_{name}"] = np.where(time < 19.1015e-6, woken, decay(time, 19.1015e-6, -0.3, tau))
    return columns


class ModeChange(unittest.TestCase):

    def test_known_run(self):
        figures = mode_change(run())
        self.assertAlmostEqual(figures["ramp_off_current_ua"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["wake_up_us"], 0.8 * math.log(50), delta=0.03)
        self.assertAlmostEqual(figures["wake_fast_us"], 0.3 * math.log(50), delta=0.03)
        self.assertAlmostEqual(figures["restart_us"], 0.8 * math.log(15), delta=0.03)
        self.assertAlmostEqual(figures["pulse_ns"], 100, delta=1)

    def test_worst_current_in_either_order(self):
        one = mode_change(run(fast_tau=0.3e-6, slow_tau=0.8e-6))
        other = mode_change(run(fast_tau=0.8e-6, slow_tau=0.3e-6))
        self.assertAlmostEqual(one["wake_up_us"], other["wake_up_us"], delta=0.03)
        self.assertAlmostEqual(one["restart_us"], other["restart_us"], delta=0.03)

    def test_part_that_never_starts_fails_the_bound(self):
        columns = run()
        columns["error_slow"] = np.full_like(columns["time"], -1.0)
        figures = mode_change(columns)
        self.assertGreater(figures["wake_up_us"], 5)
        self.assertGreater(figures["restart_us"], 5)

    def test_off_current_is_the_macro_not_the_ramp(self):
        self.assertAlmostEqual(mode_change(run(off_current=2e-6))["ramp_off_current_ua"], 2.0, delta=0.01)

    def test_missing_column_fails(self):
        columns = run()
        del columns["enable"]
        with self.assertRaises(MeasureError):
            mode_change(columns)

    def test_missing_pulse_fails(self):
        with self.assertRaises(MeasureError):
            mode_change(run(pulse=False))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "mode_change.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
            completed = subprocess.run([sys.executable, "-m", "frontend.settling"], cwd=ROOT, capture_output=True,
                                       text=True, env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(completed.returncode, 0)
        self.assertIn("error", completed.stderr)


if __name__ == "__main__":
    unittest.main()
