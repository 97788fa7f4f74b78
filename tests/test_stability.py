import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

from frontend import stability
from frontend.measure import MeasureError
from frontend.stability import edwards_sinsky_mu, least_mu, mode_two_ports, passive, read_four_port

CASES = Path(__file__).parent / "cases"


def unilateral(mu, gain):
    """Two-ports with s12 = 0, whose mu is 1 / |s22|."""
    two_ports = np.zeros((len(mu), 2, 2), dtype=complex)
    two_ports[:, 0, 0] = 0.3
    two_ports[:, 1, 0] = gain
    two_ports[:, 1, 1] = 1 / np.asarray(mu, dtype=float)
    return two_ports


def mu_of(two_port):
    return float(edwards_sinsky_mu(two_port[0, 0], two_port[1, 0], two_port[0, 1], two_port[1, 1]))


def run_main(case):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / case, Path(folder) / "stability.txt")
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(output):
            stability.main([])
    return dict(line.split(" = ") for line in output.getvalue().splitlines())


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


class Modes(unittest.TestCase):

    def test_known_four_port(self):
        # in_p, in_n, out_p, out_n, with coupling between the halves so that the modes differ
        four_port = np.array([[0.3, 0.1, 0, 0],
                              [0.1, 0.3, 0, 0],
                              [1.0, 0.5, 0.35, 0.15],
                              [0.5, 1.0, 0.15, 0.35]])
        differential, common = mode_two_ports(four_port[np.newaxis])
        np.testing.assert_allclose(differential[0], [[0.2, 0], [0.5, 0.2]], atol=1e-12)
        np.testing.assert_allclose(common[0], [[0.4, 0], [1.5, 0.5]], atol=1e-12)
        self.assertAlmostEqual(mu_of(differential[0]), 5.0)
        self.assertAlmostEqual(mu_of(common[0]), 2.0)

    def test_passive(self):
        two_ports = np.array([[[0, 0.5], [0.5, 0]], [[0, 1], [1, 0]], [[0, 0], [2, 0]], [[0.3, 0], [0.1, 0.95]]])
        self.assertEqual(list(passive(two_ports)), [True, True, False, True])


class LeastMu(unittest.TestCase):

    def test_lower_dip_first_or_last(self):
        cases = {
            "sparameters_lower_dip_first.txt": ("2.0000", "3.0000"),
            "sparameters_lower_dip_last.txt": ("5.0000", "4.0000"),
        }
        for case, (differential_ghz, common_ghz) in cases.items():
            with self.subTest(case):
                figures = run_main(case)
                self.assertEqual(figures, {
                    "mu_min": "1.50000", "mu_min_ghz": differential_ghz,
                    "common_mode_mu_min": "1.20000", "common_mode_mu_min_ghz": common_ghz,
                })

    def test_falling_to_the_last_point_fails(self):
        frequency, four_port = read_four_port(CASES / "sparameters_falling_to_end.txt")
        differential, common = mode_two_ports(four_port)
        with self.assertRaisesRegex(MeasureError, "last point"):
            least_mu(frequency, differential)
        mu, at = least_mu(frequency, common)
        self.assertAlmostEqual(mu, 1.2)
        self.assertEqual(at, 3e9)
        with self.assertRaises(SystemExit) as stop:
            run_main("sparameters_falling_to_end.txt")
        self.assertIn("differential", str(stop.exception.code))

    def test_least_at_the_first_point_fails(self):
        with self.assertRaisesRegex(MeasureError, "first point"):
            least_mu([1e9, 2e9, 3e9], unilateral([1.1, 2, 3], 2.0))

    def test_passive_top_decade_decides(self):
        frequency = [0.1e9, 1e9, 10e9, 100e9]
        gain = np.array([2.0, 2.0, 0.1, 0.1])
        mu, at = least_mu(frequency, unilateral([3, 2, 1.2, 1.05], gain))
        self.assertAlmostEqual(mu, 1.05)
        self.assertEqual(at, 100e9)
        gain[2] = 2.0
        with self.assertRaisesRegex(MeasureError, "last point"):
            least_mu(frequency, unilateral([3, 2, 1.2, 1.05], gain))

    def test_bad_sweeps_fail(self):
        sweeps = [
            ([1e9, 2e9], unilateral([2, 1.5], 2.0)),
            ([1e9, 3e9, 2e9], unilateral([2, 1.5, 2], 2.0)),
            ([1e9, 2e9, 3e9], unilateral([2, 1.5], 2.0)),
            ([1e9, 2e9, 3e9], np.zeros((3, 2, 2))),
        ]
        for frequency, two_ports in sweeps:
            with self.subTest(frequency=frequency, shape=two_ports.shape), self.assertRaises(MeasureError):
                least_mu(frequency, two_ports)


class Files(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_four_port(CASES / "no_such_file.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            read_four_port(CASES / "wrdata_garbled.txt")

    def test_two_port_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "should hold"):
            read_four_port(CASES / "sparameters_two_port.txt")

    def test_missing_file_stops_main(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            with self.assertRaises(SystemExit) as stop:
                stability.main([])
        self.assertIn("missing", str(stop.exception.code))


if __name__ == "__main__":
    unittest.main()
