import importlib.util
import io
import math
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PRINTED = """\
sweep_noise tt temp=-40.0 code=8.0: nf_db=3.1354
sweep_noise tt temp=85.0 code=8.0: nf_db=4.3473
sweep_noise ss_cold temp=85.0 code=8.0: nf_db=5.0428, vdd_seen=1.62
row noise_figure, met on the schematic: 5.0428 dB (at most 6) at ss_cold temp=85.0
Not a sign-off. Schematic of reference, if_buffer; runs in build/plots/noise/spec
"""


class PrintedLines(unittest.TestCase):

    def test_known_figures(self):
        found = plots.parse_figures(PRINTED, "sweep_noise")
        self.assertEqual(len(found), 3)
        self.assertEqual(plots.value_at(found, "sweep_noise", "tt", "nf_db", temp=85, code=8), 4.3473)
        self.assertEqual(plots.value_at(found, "sweep_noise", "tt", "nf_db", code=8, temp=-40), 3.1354)
        self.assertEqual(plots.value_at(found, "sweep_noise", "ss_cold", "vdd_seen", temp=85, code=8), 1.62)

    def test_negative_and_exponent_values(self):
        found = plots.parse_figures("model ff_hot: gain_db=-2.5e-1, iip3_dbm=-11.62\n", "model")
        self.assertEqual(found[("ff_hot", ())][1], {"gain_db": -0.25, "iip3_dbm": -11.62})

    def test_other_bench_is_not_read(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_figures(PRINTED, "sweep_chain")

    def test_missing_point_fails(self):
        found = plots.parse_figures(PRINTED, "sweep_noise")
        with self.assertRaises(plots.PlotError):
            plots.value_at(found, "sweep_noise", "ff_hot", "nf_db", temp=85, code=8)
        with self.assertRaises(plots.PlotError):
            plots.value_at(found, "sweep_noise", "tt", "nf_db", temp=27, code=8)
        with self.assertRaises(plots.PlotError):
            plots.value_at(found, "sweep_noise", "tt", "gain_db", temp=85, code=8)

    def test_failed_run_fails(self):
        text = "sweep_noise tt temp=85.0: ngspice: vector nosuchnode is not available; see build/run.log\n"
        with self.assertRaises(plots.PlotError):
            plots.parse_figures(text, "sweep_noise")

    def test_garbled_number_fails(self):
        for line in ("sweep_noise tt: nf_db=3.1x", "sweep_noise tt: nf_db=nan", "sweep_noise tt: nf_db=",
                     "sweep_noise tt temp=hot: nf_db=3.1"):
            with self.subTest(line), self.assertRaises(plots.PlotError):
                plots.parse_figures(line + "\n", "sweep_noise")

    def test_point_printed_twice_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_figures("sweep_noise tt: nf_db=3.1\nsweep_noise tt: nf_db=3.2\n", "sweep_noise")

    def test_shortened_line_is_marked(self):
        found = plots.parse_figures("model tt: gain_db=20.036, nf_db=9.0161 and 11 more\n", "model")
        label, values, shortened = found[("tt", ())]
        self.assertEqual((label, values, shortened), ("tt", {"gain_db": 20.036, "nf_db": 9.0161}, True))

    def test_run_folder_name(self):
        found = plots.parse_figures(PRINTED, "sweep_noise")
        folder = plots.folder_of("out", "sweep_noise", found, "tt", temp=-40, code=8)
        self.assertEqual(folder, Path("out/spec/sweep_noise/tt_temp_-40.0_code_8.0"))


class ShortenedLines(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name)
        self.run = self.out / "spec" / "model" / "tt"
        self.run.mkdir(parents=True)

    def tearDown(self):
        self.folder.cleanup()

    def complete(self, log, printed="model tt: gain_db=20.036 and 2 more\n"):
        (self.run / "command.log").write_text(log)
        return plots.complete_shortened(plots.parse_figures(printed, "model"), self.out, "model")

    def test_log_fills_the_line(self):
        found = self.complete("reading the blocks\ngain_db = 20.0357\ngain_code_0_db = 18.8783\ngain_code_15_db = 20.6641\n")
        self.assertEqual(plots.value_at(found, "model", "tt", "gain_code_0_db"), 18.8783)
        self.assertEqual(plots.value_at(found, "model", "tt", "gain_code_15_db"), 20.6641)

    def test_log_that_disagrees_fails(self):
        with self.assertRaises(plots.PlotError):
            self.complete("gain_db = 18.036\ngain_code_0_db = 18.8783\n")

    def test_missing_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.complete_shortened(plots.parse_figures("model ss_cold: gain_db=1 and 2 more\n", "model"), self.out, "model")

    def test_garbled_log_fails(self):
        for log in ("", "gain_db = inf\n", "gain_db = 20.036\ngain_db = 21.5\n"):
            with self.subTest(log), self.assertRaises(plots.PlotError):
                self.complete(log)


class ExitStatus(unittest.TestCase):

    def test_clean_exit_passes(self):
        plots.check_exit("sweep_s11", 0, "")

    def test_failed_run_fails_even_where_rows_may_miss(self):
        output = "sweep_s11 tt: ngspice: timestep too small; see run.log\nNot a sign-off.\n"
        with self.assertRaises(plots.PlotError):
            plots.check_exit("sweep_s11", 1, output, missed_rows_allowed=True)

    def test_missed_row_passes_only_where_allowed(self):
        output = "model tt: gain_db=20\nrow model_agreement, missed on the schematic: 1.2 dB (at most 1) at tt\n"
        with redirect_stdout(io.StringIO()) as printed:
            plots.check_exit("model", 1, output, missed_rows_allowed=True)
        self.assertIn("model_agreement", printed.getvalue())
        with self.assertRaises(plots.PlotError):
            plots.check_exit("model", 1, output)

    def test_missing_bench_fails(self):
        output = "SIGNOFF ERROR: there is no bench model; there are: chain, power\n"
        with self.assertRaisesRegex(plots.PlotError, "no bench model"):
            plots.check_exit("model", 2, output, missed_rows_allowed=True)


class ReflectionCurve(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "s11_curve.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_magnitudes(self):
        self.path.write_text(" frequency reflection reflection\n 2.3e9 0.1 0.0\n 2.4e9 0.0 -0.5\n 2.5e9 -0.06 0.08\n")
        frequency, s11 = plots.read_s11_curve(self.path)
        self.assertEqual(list(frequency), [2.3, 2.4, 2.5])
        for value, expected in zip(s11, (-20.0, -6.0206, -20.0)):
            self.assertAlmostEqual(value, expected, places=3)

    def test_missing_or_garbled_file_fails(self):
        cases = {
            "missing": None,
            "garbled": " frequency reflection reflection\n 2.3e9 0.1 x\n 2.4e9 0.1 0.0\n",
            "real only": " frequency reflection\n 2.3e9 0.1\n 2.4e9 0.1\n",
            "other vector": " frequency gain gain\n 2.3e9 0.1 0.0\n 2.4e9 0.1 0.0\n",
        }
        for why, text in cases.items():
            with self.subTest(why):
                self.path.unlink(missing_ok=True)
                if text is not None:
                    self.path.write_text(text)
                with self.assertRaises(plots.PlotError):
                    plots.read_s11_curve(self.path)


class BandWorst(unittest.TestCase):

    def test_worst_inside_the_band_in_either_order(self):
        frequency = [2.30, 2.40, 2.44, 2.48, 2.60]
        self.assertEqual(plots.band_worst(frequency, [0.0, -12.0, -20.0, -15.0, -1.0]), -12.0)
        self.assertEqual(plots.band_worst(frequency, [0.0, -15.0, -20.0, -12.0, -1.0]), -12.0)
        self.assertEqual(plots.band_worst(frequency[::-1], [-1.0, -15.0, -20.0, -12.0, 0.0]), -12.0)

    def test_sweep_short_of_the_band_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.band_worst([2.42, 2.44, 2.48], [-10.0, -12.0, -14.0])


class ImageRejection(unittest.TestCase):

    def test_one_degree_of_lo_error_alone(self):
        self.assertAlmostEqual(plots.irr_db(1.0, 0.0, 1.0), 41.18, delta=0.01)
        self.assertAlmostEqual(plots.irr_db(1.0, 0.0, -1.0), 41.18, delta=0.01)

    def test_dead_q_half(self):
        self.assertAlmostEqual(plots.irr_db(0.5, 0.0, 0.0), 20 * math.log10(3), places=9)

    def test_perfect_quadrature_is_clipped(self):
        self.assertEqual(plots.irr_db(1.0, 0.0, 0.0), plots.IRR_CEILING_DB)
        self.assertEqual(plots.irr_db(1.0, 2.0, -2.0), plots.IRR_CEILING_DB)

    def test_chain_and_lo_errors_add(self):
        self.assertAlmostEqual(plots.irr_db(1.0, 0.5, 0.5), plots.irr_db(1.0, 0.0, 1.0), places=9)
        self.assertGreater(plots.irr_db(1.0, 1.0, -0.5), plots.irr_db(1.0, 1.0, 0.5))

    def test_sweep_over_the_lo_error(self):
        lo_error = plots.LO_ERROR_DEGREES
        irr = plots.irr_db(1.01, 0.3, lo_error)
        self.assertEqual(irr.shape, lo_error.shape)
        self.assertTrue(lo_error[0] == -5 and lo_error[-1] == 5)
        self.assertAlmostEqual(lo_error[irr.argmax()], -0.3, places=6)
        self.assertLess(irr.max(), plots.IRR_CEILING_DB)
        self.assertAlmostEqual(irr.max(), plots.irr_db(1.01, 0.0, 0.0), places=9)

    def test_bad_inputs_fail(self):
        for gain_ratio, phase_error, lo_error in ((0.0, 0.0, 1.0), (-1.0, 0.0, 1.0), (math.nan, 0.0, 1.0),
                                                  (True, 0.0, 1.0), (1.0, math.inf, 1.0), (1.0, 0.0, [1.0, math.nan])):
            with self.subTest(gain_ratio=gain_ratio, phase_error=phase_error, lo_error=lo_error):
                with self.assertRaises(plots.PlotError):
                    plots.irr_db(gain_ratio, phase_error, lo_error)

    def test_plot_needs_the_chain_figures(self):
        with redirect_stdout(io.StringIO()), io.StringIO() as errors:
            from contextlib import redirect_stderr
            with redirect_stderr(errors), self.assertRaises(SystemExit):
                plots.main(["irr_lo"])


if __name__ == "__main__":
    unittest.main()
