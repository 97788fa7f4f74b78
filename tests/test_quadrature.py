import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from frontend.measure import MeasureError, read_wrdata
from frontend.quadrature import image_rejection, quadrature_conversion
from tests.test_measure import uneven_time

CASES = Path(__file__).parent / "cases"

RF_AMPLITUDE = 4.47e-3
IF_AMPLITUDE = 0.03


def expected_irr_db(gain_ratio, phase_error_deg):
    cosine = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * gain_ratio * cosine + gain_ratio ** 2) / (1 - 2 * gain_ratio * cosine + gain_ratio ** 2))


def chain_columns(gain_ratio, phase_error_deg, q_sign=1, stop=150e-9, seed=4):
    """A chain waveform with Q lagging I by 90 degrees less the phase error, LO and RF leakage on both outputs."""
    time = uneven_time(stop, 4e-12, seed=seed)
    omega = 2 * math.pi * 10e6
    leak = 0.004 * np.sin(2 * math.pi * 2.41e9 * time) + 0.002 * np.sin(2 * math.pi * 2.40e9 * time)
    in_phase = IF_AMPLITUDE * np.cos(omega * time + 0.7) + leak + 0.9
    quadrature = q_sign * gain_ratio * IF_AMPLITUDE * np.cos(omega * time + 0.7 - math.pi / 2 + math.radians(phase_error_deg)) - leak + 0.9
    return {"time": time, "rf": RF_AMPLITUDE * np.sin(2 * math.pi * 2.40e9 * time), "if_i": in_phase, "if_q": quadrature}


class ImageRejection(unittest.TestCase):

    def test_known_gain_ratio_and_phase_error(self):
        for gain_ratio, phase_error in ((1.02, 1.5), (0.97, -0.8), (1.0, 3.0), (1.005, 0.0)):
            with self.subTest(gain_ratio=gain_ratio, phase_error=phase_error):
                figures = quadrature_conversion(chain_columns(gain_ratio, phase_error))
                self.assertAlmostEqual(figures["irr_db"], expected_irr_db(gain_ratio, phase_error), delta=0.005)
                self.assertAlmostEqual(figures["gain_ratio_db"], 20 * math.log10(gain_ratio), delta=1e-4)
                self.assertAlmostEqual(figures["phase_error_deg"], phase_error, delta=1e-4)

    def test_gains_of_both_paths(self):
        figures = quadrature_conversion(chain_columns(0.5, 0.0))
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(IF_AMPLITUDE / RF_AMPLITUDE), delta=0.01)
        self.assertAlmostEqual(figures["q_gain_db"], 20 * math.log10(0.5 * IF_AMPLITUDE / RF_AMPLITUDE), delta=0.01)
        self.assertAlmostEqual(figures["q_if_amplitude"], 0.5 * IF_AMPLITUDE, delta=1e-5)

    def test_q_inverted_reads_negative(self):
        figures = quadrature_conversion(chain_columns(1.01, 0.5, q_sign=-1))
        self.assertAlmostEqual(figures["irr_db"], -expected_irr_db(1.01, 0.5), delta=0.02)
        self.assertAlmostEqual(abs(figures["phase_error_deg"]), 179.5, delta=2e-3)

    def test_common_polarity_does_not_matter(self):
        columns = chain_columns(1.01, 0.5)
        upright = quadrature_conversion(columns)
        for name in ("if_i", "if_q"):
            columns[name] = 1.8 - columns[name]
        self.assertAlmostEqual(quadrature_conversion(columns)["irr_db"], upright["irr_db"], delta=1e-4)

    def test_q_leading_reads_negative(self):
        # q a quarter period ahead of i is the same pair with its sideband swapped
        figures = quadrature_conversion(chain_columns(1.0, 180.4))
        self.assertLess(figures["irr_db"], -40)

    def test_factor_of_two_and_swapped_signs_are_seen(self):
        halved = quadrature_conversion(chain_columns(0.5, 0.0))
        self.assertAlmostEqual(halved["irr_db"], 20 * math.log10(3), delta=0.01)
        self.assertAlmostEqual(halved["gain_ratio_db"], -6.0206, delta=1e-3)
        doubled = quadrature_conversion(chain_columns(2.0, 0.0))
        self.assertAlmostEqual(doubled["gain_ratio_db"], 6.0206, delta=1e-3)
        late = quadrature_conversion(chain_columns(1.0, 2.0))
        early = quadrature_conversion(chain_columns(1.0, -2.0))
        self.assertAlmostEqual(late["phase_error_deg"], 2.0, delta=2e-3)
        self.assertAlmostEqual(early["phase_error_deg"], -2.0, delta=2e-3)

    def test_phasors_alone(self):
        irr, gain_ratio, phase_error = image_rejection(1.0, -1j * 1.1 * np.exp(0.02j))
        self.assertAlmostEqual(irr, expected_irr_db(1.1, math.degrees(0.02)), places=9)
        self.assertAlmostEqual(gain_ratio, 20 * math.log10(1.1), places=9)
        self.assertAlmostEqual(phase_error, math.degrees(0.02), places=9)


class GarbledTraces(unittest.TestCase):

    def test_missing_column_fails(self):
        columns = chain_columns(1.0, 0.5)
        del columns["if_q"]
        with self.assertRaises(MeasureError):
            quadrature_conversion(columns)

    def test_columns_out_of_order_fail(self):
        columns = chain_columns(1.0, 0.5)
        swapped = {"time": columns["time"], "rf": columns["rf"], "if_q": columns["if_q"], "if_i": columns["if_i"]}
        with self.assertRaises(MeasureError):
            quadrature_conversion(swapped)

    def test_not_finite_fails(self):
        columns = chain_columns(1.0, 0.5)
        columns["if_q"][1000] = np.nan
        with self.assertRaises(MeasureError):
            quadrature_conversion(columns)

    def test_short_run_fails(self):
        with self.assertRaises(MeasureError):
            quadrature_conversion(chain_columns(1.0, 0.5, stop=100e-9))

    def test_dead_output_fails(self):
        columns = chain_columns(1.0, 0.5)
        columns["if_q"] = np.zeros_like(columns["time"])
        with self.assertRaises(MeasureError):
            quadrature_conversion(columns)

    def test_written_file_round_trip(self):
        columns = chain_columns(1.02, 1.5)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "chain.txt"
            rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values()))
            path.write_text(" " + " ".join(columns) + "\n" + rows + "\n")
            figures = quadrature_conversion(read_wrdata(path))
        self.assertAlmostEqual(figures["irr_db"], expected_irr_db(1.02, 1.5), delta=0.02)

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            quadrature_conversion(read_wrdata(CASES / "wrdata_garbled.txt"))


if __name__ == "__main__":
    unittest.main()
