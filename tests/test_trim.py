import json
import math
import unittest
from pathlib import Path

from frontend import trim

CASES = json.loads((Path(__file__).parent / "cases" / "trim_readings.json").read_text())
TABLE = (CASES["table"]["typical_reading_db"], CASES["table"]["gain_per_reading_db"],
         [CASES["table"]["gain_shift_db"][str(code)] for code in trim.CODES])


def as_reading(value):
    return float(value) if value in ("nan", "inf") else value


class Procedure(unittest.TestCase):

    def pick(self, case, table=TABLE):
        return trim.pick_code(as_reading(case["reading"]), as_reading(case["q_reading"]), table)

    def test_known_best_codes(self):
        for case in CASES["picks"]:
            with self.subTest(case["why"]):
                self.assertEqual(self.pick(case), case["code"])

    def test_codes_zero_and_fifteen_are_reached(self):
        picked = {self.pick(case) for case in CASES["picks"]}
        self.assertTrue({0, 15} <= picked)

    def test_refused_readings(self):
        for case in CASES["refused"]:
            with self.subTest(case["why"]), self.assertRaises(trim.TrimError):
                self.pick(case)

    def test_q_within_the_balance_passes(self):
        for case in CASES["balanced_q"]:
            with self.subTest(case["why"]):
                self.assertEqual(self.pick(case), case["code"])

    def test_refused_q_readings(self):
        for case in CASES["refused_q"]:
            with self.subTest(case["why"]), self.assertRaisesRegex(trim.TrimError, "Q"):
                self.pick(case)

    def test_code_follows_i_alone(self):
        for case in CASES["picks"]:
            for q_over_i_db in (-0.19, 0.19):
                q_reading = case["reading"] * 10 ** (q_over_i_db / 20)
                with self.subTest(case["why"], q_over_i_db=q_over_i_db):
                    self.assertEqual(trim.pick_code(case["reading"], q_reading, TABLE), case["code"])

    def test_q_reading_is_required(self):
        with self.assertRaises(TypeError):
            trim.pick_code(CASES["picks"][0]["reading"])

    def test_pin_amplitude_of_minus_40_dbm(self):
        self.assertAlmostEqual(trim.PIN_AMPLITUDE_V, 4.472e-3, delta=1e-6)
        self.assertAlmostEqual(trim.reading_gain_db(2 * trim.PIN_AMPLITUDE_V), 6.0206, places=3)

    def test_slope_scales_the_correction(self):
        # 0.4 dB low asks for +0.2 dB at half a dB per dB, and +0.4 dB at one
        typical, _, shifts = TABLE
        case = CASES["picks"][1]
        self.assertEqual(self.pick(case), 10)
        self.assertEqual(self.pick(case, (typical, 1.0, shifts)), 12)

    def test_correction_slope(self):
        # parts whose gain error is 0.7 of their reading error, either side of typical
        parts = [(19.5, 20.35), (18.5, 19.65), (19.0, 20.0), (20.0, 20.7)]
        self.assertAlmostEqual(trim.correction_slope(parts, (19.0, 20.0)), 0.7, places=9)
        # a part that reads high but has low gain pulls the slope down, not up
        self.assertLess(trim.correction_slope(parts + [(19.5, 19.9)], (19.0, 20.0)), 0.7)

    def test_correction_slope_needs_spread(self):
        for parts in ([], [(19.0, 20.0)], [(float("nan"), 20.0), (19.5, 20.3)]):
            with self.subTest(parts), self.assertRaises(trim.TrimError):
                trim.correction_slope(parts, (19.0, 20.0))

    def test_product_table_reads(self):
        typical, slope, shifts = trim.load_table()
        self.assertEqual(len(shifts), 16)
        self.assertEqual(shifts[trim.MID_CODE], 0)
        self.assertTrue(14 < typical < 30 and 0 < slope < 3)
        self.assertTrue(shifts[0] < 0 < shifts[15])

    def test_missing_table_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.load_table(Path(__file__).parent / "cases" / "no_such_table.json")


if __name__ == "__main__":
    unittest.main()
