import copy
import json
import math
import unittest
from pathlib import Path

import numpy as np

from frontend import model
from frontend.measure import BOLTZMANN, T0

CASE = json.loads((Path(__file__).parent / "cases" / "model_blocks.json").read_text())


def odd_stage(first, third, reach):
    x = np.linspace(-reach, reach, 41)
    return {"x": list(x), "y": list(first * x + 0.1 * first * x ** 2 / reach + third * x ** 3)}


def staircase(first, third, pair_third=None, steps=17, phase=1.9):
    """The mixer's staircase: the quad's current at the lo for a cubic in the gate-source voltage x.

    The pair's own current, read at its sources, has pair_third over the same first order (the quad's
    cubic by default). Each step carries a second and fifth order, a share of the offset lost to the
    sources, and an lo feedthrough that is there at zero offset.
    """
    offset = np.linspace(-0.4, 0.4, steps)
    x = 0.41 * offset + 0.002 * offset ** 2
    curve = first * x + 0.2 * first * x ** 2 + third * x ** 3 + 0.3 * third * x ** 5
    pair = 600 * (x + (third if pair_third is None else pair_third) / first * x ** 3 + 0.1 * x ** 2)
    current = curve * np.exp(1j * phase) + 2e-6 * np.exp(0.4j)
    return {"offset": list(offset), "x": list(x), "source": list(pair), "current": [[value.real, value.imag] for value in current]}


def blocks():
    found = copy.deepcopy(CASE)
    found["linearity"][0]["lna_sweep"] = odd_stage(2e-3, -0.1, 0.1)
    found["buffer_sweep"] = odd_stage(0.5, -0.01, 0.5)
    return found


class Cascades(unittest.TestCase):

    def test_friis_sum(self):
        stages = [(2.0, 10.0), (5.0, 100.0), (11.0, 1.0)]
        self.assertAlmostEqual(model.friis_noise_factor(stages), 2 + 4 / 10 + 10 / 1000, places=12)

    def test_friis_order_matters(self):
        self.assertAlmostEqual(model.friis_noise_factor([(5.0, 100.0), (2.0, 10.0), (11.0, 1.0)]), 5 + 1 / 100 + 10 / 1000, places=12)

    def test_intercept_cascade(self):
        # 1/A^2 = 1/1 + 10^2/5^2 + (10 x 2)^2/20^2 = 6
        stages = [(1.0, 10.0), (5.0, 2.0), (20.0, 1.0)]
        self.assertAlmostEqual(model.cascade_intercept(stages), 1 / math.sqrt(6), places=12)

    def test_intercept_order_matters(self):
        # 1/A^2 = 1/20^2 + 1/5^2 + 2^2/1 = 4.0425
        self.assertAlmostEqual(model.cascade_intercept([(20.0, 1.0), (5.0, 2.0), (1.0, 10.0)]), 1 / math.sqrt(4.0425), places=12)

    def test_bad_stage_fails(self):
        for stages in ([], [(0.5, 10.0)], [(2.0, 0.0)], [(float("nan"), 1.0)]):
            with self.subTest(stages), self.assertRaises(model.ModelError):
                model.friis_noise_factor(stages)
        for stages in ([], [(0.0, 10.0)], [(1.0, -1.0)]):
            with self.subTest(stages), self.assertRaises(model.ModelError):
                model.cascade_intercept(stages)


class Nonlinearity(unittest.TestCase):

    def test_polynomial_recovered(self):
        x = np.linspace(-0.4, 0.3, 33)
        y = 3 * x + 0.2 * x ** 2 - 0.5 * x ** 3 + 0.05 * x ** 5
        first, third = model.taylor_coefficients(x, y)
        self.assertAlmostEqual(first, 3.0, places=6)
        self.assertAlmostEqual(third, -0.5, places=6)

    def test_tanh_intercept(self):
        # tanh x = x - x^3/3 + ..., so A = sqrt(4/3 x 3) = 2
        x = np.linspace(-0.3, 0.3, 41)
        self.assertAlmostEqual(model.intercept_amplitude(*model.taylor_coefficients(x, np.tanh(x))), 2.0, places=3)

    def test_minus_20_dbm(self):
        self.assertAlmostEqual(model.dbm(44.72e-3), -20.0, places=3)
        self.assertAlmostEqual(model.dbm(2 * 44.72e-3), -20.0 + 6.0206, places=3)

    def test_bad_sweeps_fail(self):
        x = np.linspace(0.0, 0.3, 41)
        cases = {"one side of bias": (x, x), "too short": (x[:5] - 0.1, x[:5]), "shapes": (x - 0.1, x[:-1]),
                 "not finite": (x - 0.1, np.where(x > 0.2, np.nan, x))}
        for why, (sweep_x, sweep_y) in cases.items():
            with self.subTest(why), self.assertRaises(model.ModelError):
                model.taylor_coefficients(sweep_x, sweep_y)
        with self.assertRaises(model.ModelError):
            model.intercept_amplitude(1.0, 0.0)


class Staircase(unittest.TestCase):

    def test_in_phase_signs_each_step(self):
        phasors = np.array([-2, -1, 0, 1, 2]) * 3 * np.exp(0.5j) + 0.01j * np.exp(0.5j)
        readings = model.in_phase(phasors, [-0.2, -0.1, 0.0, 0.1, 0.2])
        np.testing.assert_allclose(readings, [-6, -3, 0, 3, 6], atol=1e-12)

    def test_in_phase_rises_with_x(self):
        phasors = np.array([-2, -1, 0, 1, 2]) * np.exp(2.5j)
        np.testing.assert_allclose(model.in_phase(phasors, [0.2, 0.1, 0.0, -0.1, -0.2]), [2, 1, 0, -1, -2], atol=1e-12)

    def test_in_phase_without_a_phase_fails(self):
        with self.assertRaises(model.ModelError):
            model.in_phase(np.zeros(5), [-0.2, -0.1, 0.0, 0.1, 0.2])

    def test_known_cubic_recovered(self):
        (first, third), (pair_first, pair_third) = model.staircase_coefficients(staircase(2.3e-3, -4e-3))
        self.assertAlmostEqual(first, 2.3e-3, delta=1e-9)
        self.assertAlmostEqual(third, -4e-3, delta=2e-5)
        self.assertAlmostEqual(pair_third / pair_first, -4e-3 / 2.3e-3, delta=0.01)

    def test_sign_of_the_lo_does_not_matter(self):
        # an lo half a period later turns every phasor round; the ratio and so the intercept stay
        (first, third), _ = model.staircase_coefficients(staircase(2.3e-3, -4e-3, phase=1.9 + math.pi))
        self.assertAlmostEqual(third / first, -4e-3 / 2.3e-3, delta=0.01)

    def test_quad_linear_keeps_the_whole_feedback(self):
        # the pair alone is nonlinear, so the intercept is sqrt(4/3 |a1/a3|) (1 + T)^(1/2)
        found = model.mixer_intercept(staircase(2.3e-3, -4e-3), 2.5)
        self.assertAlmostEqual(found, math.sqrt(4 / 3 * 2.3 / 4) * math.sqrt(2.5), delta=1e-3)

    def test_quad_third_order_is_not_fed_back(self):
        # pair -4 / 2.3 per V^2 over 2.5, and the quad's +2.5 / 2.3 per V^2 of its own in full
        found = model.mixer_intercept(staircase(2.3e-3, -1.5e-3, pair_third=-4e-3), 2.5)
        self.assertAlmostEqual(found, math.sqrt(4 / 3 / abs(-4 / 2.3 / 2.5 + 2.5 / 2.3)), delta=2e-3)

    def test_missing_step_fails(self):
        for index in (0, 3, 8, 16):
            found = staircase(2.3e-3, -4e-3)
            for name in found:
                del found[name][index]
            with self.subTest(index), self.assertRaises(model.ModelError):
                model.staircase_coefficients(found)

    def test_two_missing_steps_fail(self):
        found = staircase(2.3e-3, -4e-3)
        for name in found:
            del found[name][12]
            del found[name][3]
        with self.assertRaises(model.ModelError):
            model.staircase_coefficients(found)

    def test_missing_or_garbled_staircase_fails(self):
        good = staircase(2.3e-3, -4e-3)
        cases = {
            "none": None,
            "not a table": [1, 2, 3],
            "no source": {name: values for name, values in good.items() if name != "source"},
            "text": {**good, "x": ["0.1 V"] * 17},
            "not finite": {**good, "x": good["x"][:8] + [float("nan")] + good["x"][9:]},
            "short reading": {**good, "current": good["current"][:-1]},
            "current not complex": {**good, "current": [row[0] for row in good["current"]]},
            "too few steps": staircase(2.3e-3, -4e-3, steps=7),
            "not about zero": {**good, "offset": list(np.array(good["offset"]) + 0.01)},
            "backwards": {name: values[::-1] for name, values in good.items()},
        }
        for why, found in cases.items():
            with self.subTest(why), self.assertRaises(model.ModelError):
                model.staircase_coefficients(found)


class Model(unittest.TestCase):

    def test_gain_at_a_measured_code(self):
        # 20 dB of lna, then 1.0 and 0.5 of mixer and buffer
        self.assertAlmostEqual(model.Model(blocks()).gain_db(8), 20 + 20 * math.log10(0.5), places=6)

    def test_reading_adds_the_pin_error(self):
        found = model.Model(blocks())
        self.assertAlmostEqual(found.reading_db() - found.gain_db(8), 0.1, places=6)

    def test_current_follows_code(self):
        found = model.Model(blocks())
        self.assertLess(found.current_ma(0), found.current_ma(8))
        self.assertLess(found.lna_gain_db(0), found.lna_gain_db(15))

    def test_noise_by_friis(self):
        # mixer referred to the tank: mean 2e-17 over 2 x (1.0 x 0.5)^2, then over the lna's 5^2
        referred = 2e-17 / (2 * 0.25) / (4 * BOLTZMANN * T0 * 100)
        self.assertAlmostEqual(model.Model(blocks()).nf_db(8), 10 * math.log10(2.0 + referred / 25), places=6)

    def test_iip3_cascade(self):
        # the lna's own intercept lifted by the square root of 1 + T = 4, the mixer's 3 V at the tank
        lna = math.sqrt(4 / 3 * 2e-3 / 0.1) * 2
        buffer = math.sqrt(4 / 3 * 0.5 / 0.01)
        # gate-source 2 per pin volt, tank 10, then the mixer's 1.0
        expected = 1 / math.sqrt((2 / lna) ** 2 + (10 / 3.0) ** 2 + (10 / buffer) ** 2)
        self.assertAlmostEqual(model.Model(blocks()).iip3_dbm(), model.dbm(expected), places=4)

    def test_staircase_figure_of_the_mixer(self):
        # sqrt(4/3 x 3/0.5) lifted by 1.5 with the quad linear, over 9 gate-source volts a pin volt
        expected = math.sqrt(4 / 3 * 3.0 / 0.5) * 1.5 / 9
        self.assertAlmostEqual(model.Model(blocks()).staircase_iip3_dbm(), model.dbm(expected), places=4)

    def test_available_iip3_removes_the_pin_error(self):
        found = model.Model(blocks())
        self.assertAlmostEqual(found.iip3_dbm() - found.iip3_available_dbm(), 0.1, places=6)

    def test_missing_or_garbled_blocks_fail(self):
        def without(path):
            found = blocks()
            *parents, last = path
            target = found
            for key in parents:
                target = target[key]
            del target[last]
            return found

        def garbled(path, value):
            found = blocks()
            *parents, last = path
            target = found
            for key in parents:
                target = target[key]
            target[last] = value
            return found

        cases = {
            "no mixer": without(["mixer"]),
            "no conversion gain": without(["mixer", "conversion_gain"]),
            "no tank intercept": without(["mixer", "tank_intercept"]),
            "no buffer sweep": without(["buffer_sweep"]),
            "staircase short of a step": garbled(["mixer_staircase", "offset"], CASE["mixer_staircase"]["offset"][:-1]),
            "staircase without its currents": without(["mixer_staircase", "current"]),
            "no lna sweep": without(["linearity", 0, "lna_sweep"]),
            "text gain": garbled(["mixer", "buffer_gain"], "0.5 V"),
            "nan noise factor": garbled(["lna", 1, "noise_factor"], float("nan")),
            "short sweep": garbled(["buffer_sweep"], {"x": [0.1, -0.1], "y": [1, -1]}),
            "two codes": garbled(["lna"], CASE["lna"][:2]),
        }
        for why, found in cases.items():
            with self.subTest(why), self.assertRaises(model.ModelError):
                model.Model(found).iip3_dbm()

    def test_staircase_figure_needs_its_run(self):
        found = blocks()
        del found["mixer_staircase"]
        self.assertAlmostEqual(model.Model(found).iip3_dbm(), model.Model(blocks()).iip3_dbm(), places=9)
        with self.assertRaises(model.ModelError):
            model.Model(found).staircase_iip3_dbm()

    def test_iip3_only_where_swept(self):
        with self.assertRaises(model.ModelError):
            model.Model(blocks()).iip3_dbm(15)

    def test_missing_file_fails(self):
        with self.assertRaises(model.ModelError):
            model.load(Path(__file__).parent / "cases" / "no_such_blocks.json")


if __name__ == "__main__":
    unittest.main()
