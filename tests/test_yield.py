import datetime
import importlib.util
import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

from frontend import trim, yield_bench
from frontend.measure import MeasureError
from frontend.yield_bench import LIMITS, failures, least_margin_mv, spread, worst

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("yield_record", ROOT / "scripts" / "yield_record.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

GOOD = {"code": 8.0,
        "gain_cold_db": 19.8, "gain_hot_db": 19.4, "sat_margin_cold_mv": 160.0, "sat_margin_hot_mv": 140.0,
        "q_gain_cold_db": 19.7, "q_gain_hot_db": 19.3, "irr_cold_db": 52.0, "irr_hot_db": 48.0,
        "iref_ratio_cold_10us": 1.0, "iref_ratio_cold_1ms": 1.0, "iref_ratio_hot_10us": 1.0, "iref_ratio_hot_1ms": 1.0,
        "startup_current_cold_10us_na": 1.3, "startup_current_cold_1ms_na": 1.3,
        "startup_current_hot_10us_na": 40.0, "startup_current_hot_1ms_na": 40.0}


def at_limit(name, step):
    """GOOD with one figure moved to step beyond (positive) or short of (negative) its limit's passing side."""
    least, most = LIMITS[name]
    return GOOD | {name: least + step if least is not None else most - step}


def log_text(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


class Judgement(unittest.TestCase):

    def test_every_figure_is_judged(self):
        self.assertEqual(set(GOOD) - {"code"}, set(LIMITS))
        self.assertEqual(failures(GOOD), [])

    def test_limits_are_the_specifications(self):
        self.assertEqual(LIMITS["gain_cold_db"], (14.0, None))
        self.assertEqual(LIMITS["q_gain_hot_db"], (14.0, None))
        self.assertEqual(LIMITS["irr_cold_db"], (35.0, None))
        self.assertEqual(LIMITS["sat_margin_hot_mv"], (50.0, None))
        self.assertEqual(LIMITS["iref_ratio_hot_1ms"], (0.95, None))
        self.assertEqual(LIMITS["startup_current_cold_10us_na"], (None, 1000.0))

    def test_just_inside_each_limit_passes(self):
        for name in LIMITS:
            with self.subTest(name):
                self.assertEqual(failures(at_limit(name, 0.001)), [])

    def test_just_outside_each_limit_fails(self):
        for name in LIMITS:
            with self.subTest(name):
                reasons = failures(at_limit(name, -0.001))
                self.assertEqual(len(reasons), 1)
                self.assertIn(name, reasons[0])

    def test_startup_current_is_a_ceiling(self):
        self.assertEqual(failures(GOOD | {"startup_current_hot_1ms_na": 0.0}), [])
        self.assertTrue(failures(GOOD | {"startup_current_hot_1ms_na": 2000.0}))

    def test_missing_or_garbled_figures_fail(self):
        missing = dict(GOOD)
        del missing["sat_margin_hot_mv"]
        self.assertEqual(failures(missing), ["sat_margin_hot_mv missing"])
        for value in (math.nan, math.inf, "none", None, True):
            with self.subTest(value=value):
                self.assertTrue(failures(GOOD | {"gain_hot_db": value}))

    def test_code_outside_the_register_fails(self):
        for code in (None, 16.0, -1.0, 7.5, "8"):
            with self.subTest(code=code):
                self.assertTrue(failures(GOOD | {"code": code}))


class Worst(unittest.TestCase):

    def test_least_of_a_floor_either_order(self):
        self.assertEqual(worst({1: {"gain_cold_db": 15.2}, 2: {"gain_cold_db": 14.1}}, "gain_cold_db"), (2, 14.1))
        self.assertEqual(worst({1: {"gain_cold_db": 14.1}, 2: {"gain_cold_db": 15.2}}, "gain_cold_db"), (1, 14.1))

    def test_most_of_a_ceiling_either_order(self):
        name = "startup_current_hot_10us_na"
        self.assertEqual(worst({3: {name: 2.0}, 4: {name: 900.0}}, name), (4, 900.0))
        self.assertEqual(worst({3: {name: 900.0}, 4: {name: 2.0}}, name), (3, 900.0))

    def test_samples_without_the_figure_are_passed_over(self):
        samples = {1: {}, 2: {"sat_margin_cold_mv": "none"}, 3: {"sat_margin_cold_mv": 120.0}}
        self.assertEqual(worst(samples, "sat_margin_cold_mv"), (3, 120.0))
        self.assertIsNone(worst({1: {}}, "sat_margin_cold_mv"))


class Spread(unittest.TestCase):

    def test_known_mean_deviation_and_margin_of_a_floor(self):
        samples = {1: {"gain_cold_db": 14.5}, 2: {"gain_cold_db": 15.5}, 3: {"gain_cold_db": 15.0}}
        count, mean, deviation, margin = spread(samples, "gain_cold_db")
        self.assertEqual(count, 3)
        self.assertAlmostEqual(mean, 15.0)
        self.assertAlmostEqual(deviation, 0.5)
        self.assertAlmostEqual(margin, 2.0)

    def test_margin_of_a_ceiling_counts_down_from_it(self):
        name = "startup_current_hot_1ms_na"
        count, mean, deviation, margin = spread({1: {name: 900.0}, 2: {name: 700.0}}, name)
        self.assertAlmostEqual(mean, 800.0)
        self.assertAlmostEqual(margin, 200.0 / deviation)
        self.assertAlmostEqual(spread({1: {name: 700.0}, 2: {name: 900.0}}, name)[3], margin)

    def test_mean_beyond_the_limit_gives_a_negative_margin(self):
        samples = {1: {"irr_hot_db": 30.0}, 2: {"irr_hot_db": 34.0}}
        self.assertAlmostEqual(spread(samples, "irr_hot_db")[3], -3.0 / math.sqrt(8))

    def test_no_spread_is_infinite_on_the_mean_side(self):
        self.assertEqual(spread({1: {"iref_ratio_cold_1ms": 1.0}, 2: {"iref_ratio_cold_1ms": 1.0}}, "iref_ratio_cold_1ms")[3], math.inf)
        self.assertEqual(spread({1: {"irr_cold_db": 20.0}, 2: {"irr_cold_db": 20.0}}, "irr_cold_db")[3], -math.inf)

    def test_missing_and_garbled_values_are_left_out_and_too_few_give_none(self):
        samples = {1: {"gain_hot_db": 15.0}, 2: {"gain_hot_db": "none"}, 3: {}, 4: {"gain_hot_db": math.nan},
                   5: {"gain_hot_db": 17.0}}
        self.assertEqual(spread(samples, "gain_hot_db")[:2], (2, 16.0))
        self.assertIsNone(spread({1: {"gain_hot_db": 15.0}, 2: {"gain_hot_db": True}}, "gain_hot_db"))
        self.assertIsNone(spread({}, "gain_hot_db"))


class Margin(unittest.TestCase):

    def test_least_over_devices_after_the_start(self):
        time = np.array([0.0, 40e-9, 60e-9, 150e-9])
        columns = {"time": time, "margin_a": np.array([-0.5, 0.1, 0.2, 0.3]), "margin_b": np.array([0.4, 0.4, 0.25, 0.08])}
        self.assertAlmostEqual(least_margin_mv(columns, 50e-9), 80.0)
        self.assertAlmostEqual(least_margin_mv(columns, 0.0), -500.0)

    def test_no_margins_or_no_window_fails(self):
        time = np.array([0.0, 1e-9])
        with self.assertRaises(MeasureError):
            least_margin_mv({"time": time}, 0.0)
        with self.assertRaises(MeasureError):
            least_margin_mv({"time": time, "margin_a": time}, 50e-9)


class FakePart:
    """Stands in for the simulator, with fixed I and Q amplitudes at every chain run."""

    def __init__(self, reading, q_reading):
        self.reading = reading
        self.q_reading = q_reading
        self.runs = []

    def __call__(self, folder, log):
        return self

    def chain(self, code, vdd, temp, margins=True):
        self.runs.append((code, vdd, temp, margins))
        figures = {"gain_db": 19.8, "q_gain_db": 19.7, "irr_db": 50.0,
                   "if_amplitude": self.reading, "q_if_amplitude": self.q_reading}
        return figures, 150.0 if margins else None

    def start_up(self, code, vdd, temp):
        return {ramp: (1.0, 1.3) for ramp in yield_bench.RAMPS}


class ProductionRead(unittest.TestCase):

    TYPICAL = trim.PIN_AMPLITUDE_V * 10 ** (trim.load_table()[0] / 20)

    def run_bench(self, part):
        output = io.TextIOWrapper(io.BytesIO(), encoding="utf-8")
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), \
                mock.patch.object(yield_bench, "Part", part), redirect_stdout(output):
            try:
                yield_bench.main()
                exit_message = None
            except SystemExit as error:
                exit_message = str(error.code)
        output.flush()
        return output.buffer.getvalue().decode(), exit_message

    def test_balanced_part_reads_both_outputs_and_passes(self):
        part = FakePart(self.TYPICAL, self.TYPICAL * 10 ** (0.1 / 20))
        printed, exit_message = self.run_bench(part)
        self.assertIsNone(exit_message)
        self.assertEqual(part.runs[0], (trim.MID_CODE, 1.8, 27, False))
        figures = record.parse_figures(printed)
        self.assertAlmostEqual(figures["read_q_mv"], part.q_reading * 1e3, places=4)
        self.assertEqual(figures["code"], trim.MID_CODE)
        self.assertEqual(failures(figures), [])
        self.assertIn("passes = 1", printed)

    def test_dead_q_half_or_mixer_fails_the_sample(self):
        for why, q_reading in (("dead Q half", self.TYPICAL / 2), ("dead Q mixer", 1e-6)):
            with self.subTest(why):
                part = FakePart(self.TYPICAL, q_reading)
                printed, exit_message = self.run_bench(part)
                self.assertRegex(exit_message, "^yield bench failed: Q reads")
                self.assertIn("read_q_mv", printed)
                self.assertIn("passes = 0", printed)
                self.assertEqual(len(part.runs), 1)
                self.assertTrue(failures(record.parse_figures(printed)))


class SampleLogs(unittest.TestCase):

    def test_parsed_figures(self):
        text = "some ngspice line\nread_if_mv = 40.27\ncode = 7\ngain_cold_db = 19.8000\npasses = 1\n"
        figures = record.parse_figures(text)
        self.assertEqual(figures["code"], 7.0)
        self.assertEqual(figures["gain_cold_db"], 19.8)

    def test_garbled_and_doubled_lines_fail_the_sample(self):
        self.assertTrue(failures(record.parse_figures(log_text(GOOD).replace("gain_hot_db = 19.4", "gain_hot_db = 19.4x"))))
        self.assertTrue(failures(record.parse_figures(log_text(GOOD).replace("gain_hot_db = 19.4", "gain_hot_db = nan"))))
        self.assertTrue(failures(record.parse_figures(log_text(GOOD) + "gain_hot_db = 19.5\n")))
        self.assertEqual(failures(record.parse_figures(log_text(GOOD))), [])

    def test_missing_and_broken_samples_count_as_failed(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "spec" / "yield"
            for seed, text in ((1, log_text(GOOD)), (2, log_text(GOOD | {"gain_cold_db": 13.9})),
                               (3, "read_if_mv = 40.1\ncode = 8\npasses = 0\nyield bench failed: Timestep too small\n")):
                (runs / f"tt_sample_{seed}").mkdir(parents=True)
                (runs / f"tt_sample_{seed}" / "command.log").write_text(text)
            results = record.collect(folder, 4)
        self.assertEqual(sorted(results), [1, 2, 3, 4])
        self.assertEqual(results[1][1], [])
        self.assertIn("gain_cold_db", results[2][1][0])
        self.assertIn("yield bench failed: Timestep too small", results[3][1])
        self.assertIn("no log", results[4][1][0])

    @staticmethod
    def record_run(results, printed="Not a sign-off. Schematic of if_buffer, reference; runs in x\n"):
        started = datetime.datetime(2000, 1, 1, tzinfo=datetime.timezone.utc)
        return {"results": results, "command": ["signoff", "sim"], "printed": printed, "started": started,
                "clock": 300.0, "cpu": 600.0}

    def test_collect_reads_the_corner_named(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "spec" / "yield" / "ss_sample_1").mkdir(parents=True)
            (Path(folder) / "spec" / "yield" / "ss_sample_1" / "command.log").write_text(log_text(GOOD))
            self.assertEqual(record.collect(folder, 1, "ss")[1][1], [])
            self.assertIn("no log", record.collect(folder, 1, "tt")[1][1][0])

    def test_record_counts_worsts_and_statistics(self):
        results = {1: (GOOD, []), 2: (GOOD | {"gain_cold_db": 13.0}, ["gain_cold_db = 13, under 14"]), 3: ({}, ["no log"])}
        slow = {1: (GOOD | {"gain_cold_db": 15.0}, []), 2: (GOOD | {"gain_cold_db": 16.0}, [])}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "yield.rst"
            met = record.write_record({"tt": self.record_run(results), "ss": self.record_run(slow)}, path)
            text = path.read_text()
        self.assertFalse(met)
        self.assertIn("1 of 3 (33.3%)", text)
        self.assertIn("not judged, short run", text)
        self.assertIn("     - 13 dB\n     - 2\n     - 16.4\n", text)
        # slow: mean 15.5, deviation 0.707, margin 1.5 / 0.707
        self.assertIn("     - 15 dB\n     - 1\n     - 15.5\n     - 0.707\n     - 2.1\n", text)
        self.assertIn("2 of 2 (100.0%)", text)
        self.assertIn("named if_buffer and reference as schematic", text)
        self.assertIn("does not stand as the yield record", text)

    def test_ninety_nine_percent_of_two_hundred(self):
        for failing, expected in ((2, True), (3, False)):
            results = {seed: (GOOD, ["x"] if seed <= failing else []) for seed in range(1, 201)}
            with self.subTest(failing=failing), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "yield.rst"
                self.assertEqual(record.write_record({"tt": self.record_run(results, "")}, path), expected)
                self.assertIn(f"{200 - failing} of 200", path.read_text())

    def test_failures_at_a_process_corner_leave_the_typical_verdict(self):
        typical = {seed: (GOOD, []) for seed in range(1, 201)}
        slow = {1: (GOOD, []), 2: (GOOD | {"irr_hot_db": 30.0}, ["irr_hot_db = 30, under 35"])}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "yield.rst"
            self.assertTrue(record.write_record({"tt": self.record_run(typical), "ss": self.record_run(slow)}, path))
            text = path.read_text()
        self.assertIn("failures listed", text)
        self.assertIn("irr_hot_db = 30, under 35", text)

if __name__ == "__main__":
    unittest.main()
