import math
import unittest

from frontend.chain_noise import BOLTZMANN, SOURCE_OHMS, T0, dsb_noise_factor
from frontend.measure import MeasureError

SOURCE = 4 * BOLTZMANN * T0 * SOURCE_OHMS


class DoubleSidebandNoise(unittest.TestCase):

    def test_lna_as_noisy_as_the_source(self):
        self.assertAlmostEqual(dsb_noise_factor(10.0, SOURCE, [0.0] * 8), 2.0)

    def test_mixer_noise_counts_both_sidebands(self):
        gain = 10.0
        self.assertAlmostEqual(dsb_noise_factor(gain, 0.0, [2 * gain ** 2 * SOURCE] * 8), 2.0)

    def test_mixer_noise_is_the_mean_over_phases(self):
        gain = 3.0
        uneven = [0.0, 4 * gain ** 2 * SOURCE]
        self.assertAlmostEqual(dsb_noise_factor(gain, 0.0, uneven), 2.0)
        self.assertAlmostEqual(dsb_noise_factor(gain, 0.0, uneven[::-1]), 2.0)

    def test_more_gain_hides_the_mixer(self):
        noise = [2 * SOURCE] * 8
        self.assertAlmostEqual(dsb_noise_factor(2.0, 0.0, noise) - 1, 4 * (dsb_noise_factor(4.0, 0.0, noise) - 1))

    def test_garbled_values_fail(self):
        for arguments in ((0.0, SOURCE, [SOURCE]), (1.0, -SOURCE, [SOURCE]), (1.0, SOURCE, []), (1.0, math.nan, [SOURCE])):
            with self.subTest(arguments), self.assertRaises(MeasureError):
                dsb_noise_factor(*arguments)


if __name__ == "__main__":
    unittest.main()
