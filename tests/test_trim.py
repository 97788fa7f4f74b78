import json
import math
import unittest
from pathlib import Path

from frontend import trim

CASES = json.loads((Path(__file__).parent / "cases" / "trim_readings.json").read_text())
TABLE = tuple([CASES["table"][key][str(code)] for code in trim.CODES] for key in ("gain_db", "pin_error_db"))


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

    def test_pin_error_counts_in_the_reading(self):
        # a reading 0.2 dB above the typical one asks for twice the code change when the pin error stays put
        gains, _ = TABLE
        flat = (gains, [0.0] * 16)
        reading = CASES["picks"][5]["reading"]
        self.assertEqual(trim.pick_code(reading * 10 ** (0.2 / 20), flat), 4)
        self.assertEqual(trim.pick_code(reading, TABLE), 6)

    def test_product_table_reads(self):
        gains, pin_errors = trim.load_table()
        self.assertEqual((len(gains), len(pin_errors)), (16, 16))
        self.assertTrue(14 < gains[trim.MID_CODE] < 30 and all(map(math.isfinite, gains + pin_errors)))

    def test_missing_table_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.load_table(Path(__file__).parent / "cases" / "no_such_table.json")


if __name__ == "__main__":
    unittest.main()
