import copy
import json
import unittest
from pathlib import Path

import numpy as np

from frontend import model_bench
from frontend.measure import MeasureError
from frontend.model import Model
from frontend.model_bench import printed, report, staircase

CASE = json.loads((Path(__file__).parent / "cases" / "model_blocks.json").read_text())


class Printed(unittest.TestCase):

    def test_known_value(self):
        lines = ["Circuit: receive chain for model", "tank_gain = 1.533573e+01", "emf_gain = 6.934175e+00"]
        self.assertEqual(printed(lines, "tank_gain"), 15.33573)
        self.assertEqual(printed(lines, "emf_gain"), 6.934175)

    def test_name_is_whole(self):
        self.assertEqual(printed(["gain = 2.0", "tank_gain = 3.0"], "gain"), 2.0)

    def test_missing_twice_or_garbled_fails(self):
        for lines in (["tank_gain = 1.5"], ["emf_gain = 1.0", "emf_gain = 2.0"], ["emf_gain = nothing"]):
            with self.subTest(lines), self.assertRaises(MeasureError):
                printed(lines, "emf_gain")


class Schedule(unittest.TestCase):

    def setUp(self):
        self.offsets, self.source, self.windows = staircase()
        body = self.source.split("pwl(", 1)[1].replace("\n+", " ").rsplit(")", 1)[0]
        numbers = [float(word) for word in body.split()]
        self.points = np.array(numbers).reshape(-1, 2)

    def test_offsets_run_evenly_about_zero(self):
        self.assertEqual(len(self.offsets), model_bench.STAIR_STEPS)
        self.assertEqual(self.offsets[model_bench.STAIR_STEPS // 2], 0.0)
        np.testing.assert_allclose(np.diff(self.offsets), 2 * model_bench.STAIR_REACH_V / (model_bench.STAIR_STEPS - 1))

    def test_each_window_holds_whole_lo_periods_on_its_own_step(self):
        period = 1 / model_bench.LO_HZ
        for offset, (start, stop) in zip(self.offsets, self.windows):
            self.assertAlmostEqual((stop - start) / period, model_bench.STAIR_READ_PERIODS, places=9)
            held = np.interp(np.linspace(start, stop, 50), self.points[:, 0], self.points[:, 1])
            np.testing.assert_allclose(held, offset, atol=1e-6)

    def test_steps_settle_before_their_window(self):
        period = 1 / model_bench.LO_HZ
        changes = self.points[1:, 0][np.diff(self.points[:, 1]) != 0]
        for start, _ in self.windows[1:]:
            last = changes[changes < start].max()
            self.assertGreaterEqual(start - last, (model_bench.STAIR_PERIODS - model_bench.STAIR_READ_PERIODS) * period - model_bench.STAIR_RAMP_S - 1e-12)


class Report(unittest.TestCase):

    def test_error_against_the_two_tone_as_available_power(self):
        blocks = copy.deepcopy(CASE)
        blocks["linearity"][0]["lna_sweep"] = blocks["buffer_sweep"] = {"x": list(np.linspace(-0.1, 0.1, 21)),
                                                                         "y": list(np.tanh(np.linspace(-0.1, 0.1, 21)))}
        found = Model(blocks)
        figures = dict(line.split(" = ") for line in report(found, {"gain_db": 20.0, "two_tone_iip3_dbm": -17.0,
                                                                    "two_tone_iip3_available_dbm": -16.0}))
        available = found.iip3_dbm() - 0.1
        self.assertAlmostEqual(float(figures["iip3_available_dbm"]), available, places=3)
        self.assertAlmostEqual(float(figures["iip3_offset_db"]), available + 16.0, places=3)
        self.assertAlmostEqual(float(figures["iip3_error_db"]), abs(available + 16.0), places=3)
        self.assertEqual(float(figures["two_tone_iip3_dbm"]), -17.0)
        self.assertIn("iip3_code_8_dbm", figures)
        self.assertIn("mixer_staircase_iip3_dbm", figures)

    def test_staircase_figure_only_when_run(self):
        blocks = copy.deepcopy(CASE)
        blocks["linearity"][0]["lna_sweep"] = blocks["buffer_sweep"] = {"x": list(np.linspace(-0.1, 0.1, 21)),
                                                                         "y": list(np.tanh(np.linspace(-0.1, 0.1, 21)))}
        del blocks["mixer_staircase"]
        figures = dict(line.split(" = ") for line in report(Model(blocks), {"gain_db": 20.0, "two_tone_iip3_dbm": -17.0,
                                                                            "two_tone_iip3_available_dbm": -16.0}))
        self.assertNotIn("mixer_staircase_iip3_dbm", figures)
        self.assertIn("iip3_dbm", figures)

    def test_unknown_argument_fails(self):
        with self.assertRaises(SystemExit):
            model_bench.main(["--stair"])


if __name__ == "__main__":
    unittest.main()
