import math
import os
import sys
import unittest

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import stateye  # noqa: E402
from test_model_pulse import DT, START, UI, staircase, synthetic  # noqa: E402


def q(x):
    return ndtr(-x)


CENTRE = START + 600 * DT       # on the grid


def triangle(amplitude):
    """A triangle of base 2 UI peaking at CENTRE: at tau = CENTRE + x UI (|x| < 1/2) the main cursor is
    A (1 - |x|), one neighbour A |x| and the rest zero."""
    return lambda tau: amplitude * np.clip(1 - np.abs(tau - CENTRE) / UI, 0, None)


class IsiTest(unittest.TestCase):
    def test_two_cursors_of_either_sign_in_either_order(self):
        for c in ([0.1, -0.05], [-0.05, 0.1]):
            y, p = stateye.isi_distribution(c)
            support = {round(v, 6): m for v, m in zip(y, p) if m > 1e-12}
            self.assertEqual(sorted(support), [-0.05, 0.0, 0.05, 0.1])
            for m in support.values():
                self.assertAlmostEqual(m, 0.25)
            self.assertAlmostEqual(float(np.sum(p)), 1.0)
            self.assertAlmostEqual(float(np.sum(y * p)), 0.025, places=9)

    def test_mean_and_variance_of_many_cursors(self):
        c = np.array([0.013, -0.0071, 0.0042, -0.0021, 0.00133, 0.0008])
        y, p = stateye.isi_distribution(c)
        self.assertAlmostEqual(float(np.sum(y * p)), c.sum() / 2, places=9)
        var = float(np.sum((y - c.sum() / 2) ** 2 * p))
        self.assertAlmostEqual(var, float(np.sum(c ** 2)) / 4, delta=0.01 * np.sum(c ** 2) / 4)


class EyeTest(unittest.TestCase):
    def test_known_cursors_give_the_isi_eye(self):
        # main 0.2, pre 0.02, posts -0.05 and 0.03: the worst pattern leaves 0.2 - 0.1 = 0.1 V, and PRBS7
        # holds every 4-bit pattern, so its eye is the same
        for post in (-0.05, 0.05):
            params = synthetic(staircase({-1: 0.02, 0: 0.2, 1: post, 2: 0.03}, CENTRE), v0=-0.1)
            self.assertAlmostEqual(stateye.worst_case_eye(params, CENTRE), 0.1, places=9)
            self.assertAlmostEqual(stateye.deterministic_eye(params, CENTRE), 0.1, places=9)
            height = stateye.eye_height(params, CENTRE, sigma_v=1e-6, sigma_t=0.0)
            self.assertAlmostEqual(height, 0.1 - 2 * 1e-6 * -ndtri(1e-12), delta=2e-5)

    def test_deterministic_eye_is_the_least_one_less_the_greatest_zero(self):
        # zeros and ones spread unequally: ones 0.2 +- 0.05, zeros 0 +- 0.01 (two patterns a side)
        params = synthetic(staircase({0: 0.2, 1: 0.03, 2: -0.02}, CENTRE), v0=-0.1)
        bits = np.array([1, 1, 0, 0, 1, 0, 1, 0])
        n = len(bits)
        v = -0.1 + 0.2 * bits + 0.03 * bits[(np.arange(n) - 1) % n] - 0.02 * bits[(np.arange(n) - 2) % n]
        want = v[bits == 1].min() - v[bits == 0].max()
        self.assertAlmostEqual(stateye.deterministic_eye(params, CENTRE, bits), want, places=9)

    def test_noise_alone_gives_the_gaussian_rate(self):
        sigma = 0.1 / -ndtri(1e-12)
        params = synthetic(staircase({0: 0.2}, CENTRE), v0=-0.1, ctle_noise=sigma, sampler_noise=0.0)
        ber = stateye.error_rate(params, CENTRE, sigma_t=0.0)
        self.assertAlmostEqual(ber / 1e-12, 1.0, delta=0.005)
        # moving the threshold 20 mV up: the ones err at Q((0.1 - 0.02) / sigma), the zeros at Q(0.12 / sigma)
        ber = stateye.error_rate(params, CENTRE, threshold=0.02, sigma_t=0.0)
        self.assertAlmostEqual(ber / (0.5 * (q(0.08 / sigma) + q(0.12 / sigma))), 1.0, delta=0.005)
        self.assertAlmostEqual(stateye.eye_height(params, CENTRE, ber=1e-12, sigma_t=0.0), 0.0, delta=2e-6)
        want = 0.2 - 2 * sigma * -ndtri(1e-6)
        self.assertAlmostEqual(stateye.eye_height(params, CENTRE, ber=1e-6, sigma_t=0.0), want, delta=2e-6)

    def test_jitter_on_a_slope_adds_as_noise(self):
        # a trapezoid narrower than a UI, sampled mid-ramp: the ones' level rides a slope s, the zeros'
        # level has none, so the ones err at Q(m / sqrt(sigma_v^2 + s^2 sigma_t^2))
        amplitude, rise = 0.2, 30e-12

        def shape(tau):
            x = tau - CENTRE
            return amplitude * np.clip(np.minimum(x / rise, (60e-12 - x) / 10e-12), 0, 1)
        sigma_v, sigma_t, v0 = 5e-3, 0.42e-12, -0.065
        params = synthetic(shape, v0=v0, ctle_noise=sigma_v, sampler_noise=0.0)
        tau = CENTRE + rise / 2
        slope = amplitude / rise
        margin = v0 + amplitude / 2
        want = 0.5 * (q(margin / math.hypot(sigma_v, slope * sigma_t)) + q(-v0 / sigma_v))
        got = stateye.error_rate(params, tau, sigma_t=sigma_t)
        self.assertAlmostEqual(got / want, 1.0, delta=0.03)
        without = stateye.error_rate(params, tau, sigma_t=0.0)
        self.assertLess(without, 0.1 * want)

    def test_bathtub_of_a_triangle(self):
        amplitude, sigma = 0.2, 0.1 / 8.0
        params = synthetic(triangle(amplitude), v0=-amplitude / 2, ctle_noise=sigma, sampler_noise=0.0)
        offsets = np.array([-20e-12, -10e-12, -3e-12, 0.0, 5e-12, 12e-12, 21e-12])
        got = stateye.bathtub(params, CENTRE + offsets, sigma_t=0.0)
        x = np.abs(offsets) / UI
        want = 0.5 * (q((amplitude / 2 - amplitude * x) / sigma) + q(amplitude / 2 / sigma))
        np.testing.assert_allclose(got / want, 1.0, atol=0.01)
        # the walls at 1e-12: 0.5 (Q((A/2 - A x)/sigma) + Q(A / 2 sigma)) = 1e-12
        x12 = brentq(lambda x: 0.5 * (q((amplitude / 2 - amplitude * x) / sigma) + q(amplitude / 2 / sigma))
                     - 1e-12, 0.0, 0.5)
        left, right = stateye.horizontal_opening(params, 1e-12, centre=CENTRE, sigma_t=0.0)
        self.assertAlmostEqual((CENTRE - left) / UI, x12, delta=0.002)
        self.assertAlmostEqual((right - CENTRE) / UI, x12, delta=0.002)

    def test_bathtub_table_reads_between_its_points_and_wraps(self):
        amplitude, sigma = 0.2, 0.1 / 8.0
        params = synthetic(triangle(amplitude), v0=-amplitude / 2, ctle_noise=sigma, sampler_noise=0.0)
        table = stateye.Bathtub(params, step=1e-12, sigma_t=0.0)
        offsets = np.array([-17.3e-12, -9.6e-12, -2.5e-12, 0.4e-12, 6.7e-12, 13.1e-12])
        x = np.abs(offsets) / UI
        want = 0.5 * (q((amplitude / 2 - amplitude * x) / sigma) + q(amplitude / 2 / sigma))
        got = table.rate(CENTRE + offsets)
        np.testing.assert_allclose(np.log10(got) / np.log10(want), 1.0, atol=0.05)
        np.testing.assert_allclose(table.rate(CENTRE + offsets + UI), got, rtol=1e-9)
        np.testing.assert_allclose(table.rate(CENTRE + offsets - 3 * UI), got, rtol=1e-9)
        # a threshold off zero raises the rate on both sides
        shifted = stateye.Bathtub(params, threshold=0.02, step=1e-12, sigma_t=0.0)
        self.assertTrue(np.all(shifted.rate(CENTRE + offsets) > got))

    def test_best_phase_of_a_lopsided_pulse(self):
        # a pulse whose flat top lies 12 ps after its rising half: the best instant is on the top
        def shape(tau):
            x = tau - CENTRE
            return 0.2 * np.clip(np.minimum((x + 20e-12) / 20e-12, (UI + 4e-12 - x) / 40e-12), 0, 1)
        params = synthetic(shape, v0=-0.1, ctle_noise=2e-3, sampler_noise=0.0)
        tau, height = stateye.best_phase(params)
        self.assertGreater(tau, CENTRE - 0.5e-12)
        self.assertLess(tau, CENTRE + UI / 2)
        self.assertGreater(height, stateye.eye_height(params, CENTRE - 10e-12))

    def test_assumptions_are_stated(self):
        params = synthetic(triangle(0.2), v0=-0.1, ctle_noise=3e-3, sampler_noise=1e-3)
        text = stateye.assumptions(params)
        for word in ("estimate", "3.16 mV", "0.42 ps", "ISI"):
            self.assertIn(word, text)

    def test_garbled_parameters_raise(self):
        params = synthetic(triangle(0.2), v0=-0.1)
        del params["noise"]
        with self.assertRaises(Exception):
            stateye.error_rate(params, CENTRE)


if __name__ == "__main__":
    unittest.main()
