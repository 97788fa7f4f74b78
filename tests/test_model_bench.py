import unittest

from frontend.measure import MeasureError
from frontend.model_bench import printed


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


if __name__ == "__main__":
    unittest.main()
