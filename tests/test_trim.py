import json
import math
import unittest
from pathlib import Path

from frontend import trim

CASES = json.loads((Path(__file__).parent / "cases" / "trim_readings.json").read_text())
TABLE = (CASES["table"]["target_gain_db"], CASES["table"]["pin_error_db"], [CASES["table"]["gain_db"][str(code)] for code in trim.CODES])


def as_reading(value):
    return float(value) if value in ("nan", "inf") else value


class Procedure(unittest.TestCase):

    def test_known_best_codes(self):
        for case in CASES["picks"]:
            with self.subTest(case["why"]):
                self.assertEqual(trim.pick_code(case["reading"], TABLE), case["code"])

    def test_codes_zero_and_fifteen_are_reached(self):
        picked = {trim.pick_code(case["reading"], TABLE) for case in CASES["picks"]}
        self.assertTrue({0, 15} <= picked)

    def test_refused_readings(self):
        for case in CASES["refused"]:
            with self.subTest(case["why"]), self.assertRaises(trim.TrimError):
                trim.pick_code(as_reading(case["reading"]), TABLE)

    def test_pin_amplitude_of_minus_40_dbm(self):
        self.assertAlmostEqual(trim.PIN_AMPLITUDE_V, 4.472e-3, delta=1e-6)
        self.assertAlmostEqual(trim.reading_gain_db(2 * trim.PIN_AMPLITUDE_V), 6.0206, places=3)

    def test_pin_error_is_taken_out(self):
        # a part whose pins sit 0.74 dB above a matched pin, as the typical one does, reads 0.74 dB high
        shifted = (TABLE[0], 0.74, TABLE[2])
        for case in CASES["picks"]:
            with self.subTest(case["why"]):
                self.assertEqual(trim.pick_code(case["reading"] * 10 ** (0.74 / 20), shifted), case["code"])
        self.assertEqual(trim.pick_code(CASES["picks"][4]["reading"], shifted), 15)

    def test_product_table_reads(self):
        target, _, gains = trim.load_table()
        self.assertEqual(len(gains), 16)
        self.assertTrue(14 < target < 30 and all(map(math.isfinite, gains)))

    def test_missing_table_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.load_table(Path(__file__).parent / "cases" / "no_such_table.json")


if __name__ == "__main__":
    unittest.main()
