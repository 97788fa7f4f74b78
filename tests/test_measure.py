import math
import unittest
from pathlib import Path

import numpy as np

from frontend.conversion import conversion_gain
from frontend.measure import MeasureError, noise_figure_db, read_wrdata, tone_amplitude, window_means, window_phasors

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, mean_step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(1.1 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


class ToneAmplitude(unittest.TestCase):

    def test_known_tones_on_uneven_steps(self):
        time = uneven_time(150e-9, 4e-12)
        wave = 0.3 * np.sin(2 * math.pi * 10e6 * time + 0.4) + 4.47e-3 * np.cos(2 * math.pi * 2.40e9 * time) \
            + 0.05 * np.sin(2 * math.pi * 2.41e9 * time) + 0.2
        self.assertAlmostEqual(tone_amplitude(time, wave, 10e6, 50e-9, 150e-9), 0.3, delta=0.3e-3)
        self.assertAlmostEqual(tone_amplitude(time, wave, 2.40e9, 50e-9, 150e-9), 4.47e-3, delta=0.02e-3)

    def test_sign_and_phase_do_not_matter(self):
        time = uneven_time(150e-9, 4e-12, seed=2)
        wave = np.sin(2 * math.pi * 10e6 * time)
        self.assertAlmostEqual(tone_amplitude(time, -wave, 10e6, 50e-9, 150e-9), tone_amplitude(time, wave, 10e6, 50e-9, 150e-9))

    def test_window_outside_the_run_fails(self):
        time = uneven_time(100e-9, 4e-12)
        with self.assertRaises(MeasureError):
            tone_amplitude(time, np.sin(time), 10e6, 50e-9, 150e-9)

    def test_coarse_steps_fail(self):
        time = np.linspace(0, 150e-9, 1000)
        with self.assertRaises(MeasureError):
            tone_amplitude(time, np.sin(2 * math.pi * 2.4e9 * time), 2.4e9, 50e-9, 150e-9)

    def test_not_finite_fails(self):
        time = uneven_time(150e-9, 4e-12)
        wave = np.sin(2 * math.pi * 10e6 * time)
        wave[500] = np.nan
        with self.assertRaises(MeasureError):
            tone_amplitude(time, wave, 10e6, 50e-9, 150e-9)


class Windows(unittest.TestCase):

    LO = 2.41e9

    def staircase(self, levels, phase=0.6):
        """Steps of 6 lo periods, each an lo tone of its own signed amplitude on a level of twice that."""
        period = 1 / self.LO
        time = uneven_time(len(levels) * 6 * period, 4e-12, seed=4)
        step = np.minimum((time // (6 * period)).astype(int), len(levels) - 1)
        amplitude = np.array(levels)[step]
        value = amplitude * np.cos(2 * math.pi * self.LO * time + phase) + 2 * amplitude
        windows = [((6 * index + 3) * period, (6 * index + 5) * period) for index in range(len(levels))]
        return time, value, windows

    def test_mean_of_each_step(self):
        time, value, windows = self.staircase([-0.3, 0.0, 0.1, 0.4])
        np.testing.assert_allclose(window_means(time, value, windows), [-0.6, 0.0, 0.2, 0.8], atol=2e-4)

    def test_mean_of_a_ramp_is_its_midpoint(self):
        time = uneven_time(10e-9, 4e-12, seed=5)
        self.assertAlmostEqual(window_means(time, 3 * time / 1e-9, [(2e-9, 4e-9)])[0], 9.0, places=9)

    def test_phasor_of_each_step_keeps_its_sign(self):
        time, value, windows = self.staircase([-0.3, 0.0, 0.1, 0.4])
        expected = np.array([-0.3, 0.0, 0.1, 0.4]) * np.exp(0.6j)
        np.testing.assert_allclose(window_phasors(time, value, self.LO, windows), expected, atol=2e-3)

    def test_window_outside_the_run_fails(self):
        time, value, windows = self.staircase([-0.3, 0.0, 0.1, 0.4])
        late = [(windows[-1][0], windows[-1][1] + 1e-9)]
        with self.assertRaises(MeasureError):
            window_means(time, value, late)
        with self.assertRaises(MeasureError):
            window_phasors(time, value, self.LO, late)


class ConversionGain(unittest.TestCase):

    def write(self, folder, gain):
        time = uneven_time(150e-9, 4e-12, seed=3)
        rf = 4.47e-3 * np.sin(2 * math.pi * 2.40e9 * time)
        intermediate = 4.47e-3 * gain * np.sin(2 * math.pi * 10e6 * time + 1.0) + 0.02 * np.sin(2 * math.pi * 2.41e9 * time)
        path = folder / "chain.txt"
        rows = "\n".join(f" {t:.10e} {a:.10e} {b:.10e}" for t, a, b in zip(time, rf, intermediate))
        path.write_text(" time v(rf) v(if)\n" + rows + "\n")
        return path

    def test_gain_of_seven(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            gain, rf, intermediate = conversion_gain(self.write(Path(folder), 7.0))
        self.assertAlmostEqual(gain, 20 * math.log10(7.0), delta=0.02)
        self.assertAlmostEqual(rf, 4.47e-3, delta=0.02e-3)

    def test_loss_is_negative(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            gain, _, _ = conversion_gain(self.write(Path(folder), 0.5))
        self.assertAlmostEqual(gain, -6.02, delta=0.02)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            conversion_gain(CASES / "no_such_file.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            conversion_gain(CASES / "wrdata_garbled.txt")

    def test_wrong_columns_fail(self):
        with self.assertRaises(MeasureError):
            conversion_gain(CASES / "wrdata_one_column.txt")


class ReadWrdata(unittest.TestCase):

    def test_complex_columns(self):
        columns = read_wrdata(CASES / "wrdata_complex.txt")
        self.assertEqual(list(columns), ["frequency", "s_1_1", "s_2_1"])
        self.assertEqual(columns["s_2_1"][1], 0.25 - 0.5j)


class NoiseFigure(unittest.TestCase):

    def test_twice_the_source_noise_at_t0_is_3_db(self):
        self.assertAlmostEqual(noise_figure_db(2e-16, 1e-16, 290 - 273.15), 10 * math.log10(2), places=6)

    def test_hot_run_is_referred_to_t0(self):
        # at 85 C the source makes 358/290 of its T0 noise, so the same excess counts 1.2345 times over
        self.assertAlmostEqual(noise_figure_db(3e-16, 1e-16, 85), 10 * math.log10(1 + 2 * 358.15 / 290), places=6)

    def test_swapped_arguments_fail(self):
        with self.assertRaises(MeasureError):
            noise_figure_db(1e-16, 3e-16, 27)

    def test_missing_or_garbled_values_fail(self):
        for values in ((float("nan"), 1e-16, 27), (3e-16, 0.0, 27), (3e-16, None, 27), (3e-16, 1e-16, -300)):
            with self.subTest(values), self.assertRaises(MeasureError):
                noise_figure_db(*values)


if __name__ == "__main__":
    unittest.main()
