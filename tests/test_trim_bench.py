import unittest

from frontend.measure import MeasureError
from frontend.trim_bench import supply_term


class SupplyTerm(unittest.TestCase):

    def test_largest_rise_at_either_temperature(self):
        gains = {(1.62, -40): 19.0, (1.98, -40): 19.2, (1.62, 85): 18.5, (1.98, 85): 18.9}
        self.assertAlmostEqual(supply_term(gains), 0.4)
        swapped = {(1.62, -40): 18.5, (1.98, -40): 18.9, (1.62, 85): 19.0, (1.98, 85): 19.2}
        self.assertAlmostEqual(supply_term(swapped), 0.4)

    def test_a_fall_keeps_its_sign(self):
        gains = {(1.62, -40): 19.5, (1.98, -40): 19.0, (1.62, 85): 19.0, (1.98, 85): 19.1}
        self.assertAlmostEqual(supply_term(gains), -0.5)

    def test_missing_point_fails(self):
        with self.assertRaises(MeasureError):
            supply_term({(1.62, -40): 19.0, (1.98, -40): 19.2, (1.62, 85): 18.5})
        with self.assertRaises(MeasureError):
            supply_term({(1.8, 27): 19.0})


if __name__ == "__main__":
    unittest.main()
