import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import spicewave as wave  # noqa: E402
import trim_dac  # noqa: E402

LSB = 2e-3
GLITCH = 8 * LSB


def step(tau, size=100 * LSB, span=50e-9):
    """One exponential step to 0 V, sampled finely near its edge and coarsely later, as ngspice does."""
    t = np.unique(np.r_[np.arange(0, 5e-9, 5e-12), np.arange(5e-9, span, 40e-12), span])
    return t, size * np.exp(-t / tau)


def staircase(taus):
    """tp - tn over the bench's CODES, one time constant a step. A one-LSB step starts from the carry's
    glitch, because its own LSB is too small to fit."""
    t = np.arange(0, len(trim_dac.CODES) * trim_dac.HOLD, 20e-12)
    levels = [(code - 64) * LSB for code in trim_dac.CODES]
    v = np.full_like(t, levels[0])
    for k in range(1, len(trim_dac.CODES)):
        start = k * trim_dac.HOLD
        hold = (t > start) & (t <= start + trim_dac.HOLD)
        jump = levels[k - 1] - levels[k]
        if abs(jump) < GLITCH:
            jump = np.sign(jump) * GLITCH
        v[hold] = levels[k] + jump * np.exp(-(t[hold] - start) / taus[k - 1])
    return t, v


def figure(lines, name):
    found = [ln for ln in lines if ln.split(" = ")[0] == name]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines of {name}")
    return found[0].split(" = ")[1]


class SettleTau(unittest.TestCase):
    def test_a_known_tau_is_found(self):
        t, v = step(3e-9)
        self.assertAlmostEqual(trim_dac.settle_tau(t, v, 0.0, LSB), 3e-9, delta=0.02 * 3e-9)

    def test_twice_the_tau_is_found_twice_as_large(self):
        short = trim_dac.settle_tau(*step(2e-9), 0.0, LSB)
        long = trim_dac.settle_tau(*step(4e-9), 0.0, LSB)
        self.assertAlmostEqual(short, 2e-9, delta=0.02 * 2e-9)
        self.assertAlmostEqual(long, 4e-9, delta=0.02 * 4e-9)
        self.assertAlmostEqual(long / short, 2.0, delta=0.04)

    def test_a_falling_step_is_found(self):
        t, v = step(3e-9, size=-127 * LSB)
        self.assertAlmostEqual(trim_dac.settle_tau(t, v, 0.0, LSB), 3e-9, delta=0.02 * 3e-9)

    def test_a_flat_tail_raises(self):
        t = np.arange(0, 50e-9, 20e-12)
        v = np.where(t < 1e-9, 20 * LSB, 2 * LSB)
        with self.assertRaises(wave.WaveError):
            trim_dac.settle_tau(t, v, 0.0, LSB)

    def test_a_rising_tail_raises(self):
        t = np.arange(0, 50e-9, 20e-12)
        v = np.where(t < 1e-9, 20 * LSB, 2 * LSB + 4 * LSB * t / 50e-9)
        with self.assertRaises(wave.WaveError):
            trim_dac.settle_tau(t, v, 0.0, LSB)

    def test_a_tail_that_moves_away_raises(self):
        t = np.arange(0, 50e-9, 20e-12)
        v = 20 * LSB * (1 - np.exp(-t / 3e-9))
        with self.assertRaises(wave.WaveError):
            trim_dac.settle_tau(t, v, 0.0, LSB)

    def test_a_tail_of_few_samples_raises(self):
        t = np.linspace(0, 50e-9, 12)
        with self.assertRaises(wave.WaveError):
            trim_dac.settle_tau(t, 100 * LSB * np.exp(-t / 3e-9), 0.0, LSB)

    def test_a_step_within_the_floor_raises(self):
        t, v = step(3e-9, size=0.8 * LSB)
        with self.assertRaises(wave.WaveError):
            trim_dac.settle_tau(t, v, 0.0, LSB)


class Bench(unittest.TestCase):
    def check_slowest(self, taus):
        times, found = trim_dac.settling(*staircase(taus))
        for tau, fit in zip(taus, found):
            self.assertAlmostEqual(fit, tau, delta=0.02 * tau)
        lines = trim_dac.settle_lines(times, found, 32e-9)
        slowest = int(np.argmax(taus)) + 1
        value, which = figure(lines, "trim_dac.tau_ns").split(None, 1)
        self.assertAlmostEqual(float(value), max(taus) * 1e9, delta=0.02 * max(taus) * 1e9)
        self.assertEqual(which, f"({trim_dac.CODES[slowest - 1]} to {trim_dac.CODES[slowest]})")
        name = f"trim_dac.tau_ns.{trim_dac.CODES[slowest - 1]}_to_{trim_dac.CODES[slowest]}"
        self.assertEqual(figure(lines, name), value)

    def test_the_slowest_step_last_is_reported(self):
        self.check_slowest([2e-9, 2.5e-9, 3e-9, 3.5e-9, 4.5e-9])

    def test_the_slowest_step_first_is_reported(self):
        self.check_slowest([4.5e-9, 3.5e-9, 3e-9, 2.5e-9, 2e-9])

    def test_the_settle_figures_stay(self):
        times, taus = trim_dac.settling(*staircase([3e-9] * 5))
        lines = trim_dac.settle_lines(times, taus, 32e-9)
        self.assertEqual(figure(lines, "trim_dac.settle_ns"), f"{max(times) * 1e9:.2f}  (the calibration waits 32.0 from the pins)")
        # 127 LSB to half an LSB: 3 ns times ln(254)
        self.assertAlmostEqual(max(times), 3e-9 * np.log(254), delta=0.05e-9)

    def test_a_step_that_does_not_move_raises(self):
        t, v = staircase([3e-9] * 5)
        second = (t > trim_dac.HOLD) & (t <= 2 * trim_dac.HOLD)
        v[second] = 0.0
        with self.assertRaises(wave.WaveError):
            trim_dac.settling(t, v)


if __name__ == "__main__":
    unittest.main()
