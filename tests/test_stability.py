import unittest
from pathlib import Path

from frontend.measure import MeasureError
from frontend.stability import edwards_sinsky_mu, least_mu

CASES = Path(__file__).parent / "cases"


class Mu(unittest.TestCase):

    def test_matched_attenuator(self):
        self.assertAlmostEqual(float(edwards_sinsky_mu(0, 0.5, 0.5, 0)), 4.0)

    def test_unilateral_is_one_over_output_reflection(self):
        self.assertAlmostEqual(float(edwards_sinsky_mu(0.6, 3.0, 0, 0.5)), 2.0)

    def test_ports_are_not_interchangeable(self):
        # mu looks from the source side, so swapping the ports changes it
        self.assertAlmostEqual(float(edwards_sinsky_mu(0.5, 3.0, 0, 0.6)), (1 - 0.25) / (0.6 * 0.75))
        self.assertNotAlmostEqual(float(edwards_sinsky_mu(0.5, 3.0, 0, 0.6)), float(edwards_sinsky_mu(0.6, 3.0, 0, 0.5)))

    def test_negative_input_resistance_is_unstable(self):
        self.assertLess(float(edwards_sinsky_mu(1.2, 2.0, 0.1, 0.3)), 0)

    def test_worst_over_frequency_either_order(self):
        for name in ("sparameters_worst_first.txt", "sparameters_worst_last.txt"):
            mu, frequency = least_mu(CASES / name)
            self.assertAlmostEqual(mu, 2.0)
            self.assertEqual(frequency, 3.0e9)

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            least_mu(CASES / "wrdata_garbled.txt")


if __name__ == "__main__":
    unittest.main()
