import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_runs as mr  # noqa: E402
from model import channel, ctle_pulse  # noqa: E402
from test_ctle_pulse import one_pole  # noqa: E402

UI = channel.UI
VDD = 0.7
PEAK = 0.25


def gaussian(centre, peak=PEAK, width=25e-12):
    return lambda tau: peak * np.exp(-0.5 * ((tau - centre) / width) ** 2)


class ChannelWindowTest(unittest.TestCase):
    def test_the_specification_channel_keeps_its_deck(self):
        w = channel.pulse_window(channel.LENGTH, mr.TX_EDGE)
        self.assertEqual((w.start, w.span, w.peak_guess), (1.0e-9, 40 * UI, 1.30e-9))
        plan = mr.pulse_plan()
        self.assertEqual((plan.pulse_bit, plan.pair_bit), (2, 42))
        self.assertEqual(plan.template, (0.5e-9, mr.T0 + 2 * UI + 1.1e-9))
        self.assertEqual(plan.tstop, mr.T0 + 42 * UI + 1.0e-9 + mr.PAIR_SPAN + 10e-12)

    def test_each_window_follows_its_channel(self):
        windows = [channel.pulse_window(m.length, mr.TX_EDGE) for m in channel.FAMILY]
        for m, w in zip(channel.FAMILY, windows):
            self.assertGreaterEqual(w.lobe - w.start, channel.EDGE_GUARD, m.name)
            self.assertGreaterEqual(w.start + w.span, w.tail_end, m.name)
            self.assertLess(w.start, w.arrival, m.name)
            self.assertAlmostEqual(w.peak_guess, w.lobe, delta=15e-12)
        starts = [w.start for w in windows]
        self.assertEqual(starts, sorted(starts))
        self.assertGreater(windows[2].span, windows[1].span)

    def test_each_plan_keeps_the_template_clear_of_the_pulse(self):
        for m in channel.FAMILY:
            plan = mr.pulse_plan(m.spice, m.length, 0)
            first, last = mr.template_periods(plan.template)
            self.assertGreaterEqual(last - first, mr.TEMPLATE_PERIODS)
            self.assertLessEqual(plan.template[1], mr.T0 + plan.pulse_bit * UI + plan.window.arrival)
            # the pair's window comes after the lone 1's
            self.assertEqual((plan.pair_bit - plan.pulse_bit) * UI, plan.span)


class WindowCheckTest(unittest.TestCase):
    start, span = 1.0e-9, 40 * UI
    tau = np.arange(0, 4e-9, 0.5e-12)

    def check(self, h):
        return channel.window_check(self.tau, h(self.tau), self.start, self.span)

    def test_early_late_and_in(self):
        found = self.check(gaussian(1.3e-9))
        self.assertLess(found["before_pct"], 1e-6)
        self.assertLess(found["after_pct"], 1e-6)
        self.assertAlmostEqual(found["peak_from_edge_s"], 0.3e-9, delta=1e-12)
        for centre in (0.85e-9, 1.05e-9, 3.45e-9, 3.7e-9):
            with self.assertRaises(channel.WindowError, msg=f"peak at {centre}"):
                self.check(gaussian(centre))

    def test_a_tail_outside_the_window(self):
        for level, fails in ((0.1, False), (0.5, True)):
            h = lambda tau: gaussian(1.3e-9)(tau) + gaussian(3.6e-9, PEAK * level / 100, 50e-12)(tau)
            if fails:
                with self.assertRaisesRegex(channel.WindowError, "after the window"):
                    self.check(h)
            else:
                self.assertAlmostEqual(self.check(h)["after_pct"], level, delta=0.01)

    def test_a_periodic_pulse_is_taken_around_its_window(self):
        period = 20e-9
        tau = np.arange(0, period, 0.5e-12)
        # a precursor at the period's end lies before the window, a short time before the bit's start
        h = gaussian(1.3e-9)(tau) + gaussian(period - 0.1e-9, PEAK * 0.01)(tau)
        with self.assertRaisesRegex(channel.WindowError, "before the window"):
            channel.window_check(tau, h, self.start, self.span, period=period)


class DeckWindowTest(unittest.TestCase):
    """pulse_params on the specification channel's plan with a known pulse in place of the deck's."""

    def waves(self, centre):
        t = np.arange(0, mr.SPEC_PLAN.tstop + 10e-12, 0.25e-12)
        h = gaussian(centre)
        bit = mr.T0 + mr.PULSE_BIT * UI
        pair = mr.T0 + mr.PAIR_BIT * UI
        v = -0.137 + h(t - bit) + h(t - pair) + h(t - pair - UI)
        w = {"time": t, "v(sp)": 0.5 + v / 2, "v(sn)": 0.5 - v / 2}
        for k in range(4):
            rises = 40e-12 + k * mr.T8 / 4 + np.arange(60) * mr.T8
            w[f"v(ck{k})"] = np.where(((t[:, None] - rises) % mr.T8 < mr.T8 / 2).any(axis=1)
                                      & (t >= rises[0]), VDD, 0.0)
        return w

    def test_early_late_and_in(self):
        p = mr.pulse_params(self.waves(1.3e-9), VDD)
        self.assertAlmostEqual(p["tau_peak_s"], 1.3e-9, delta=0.6e-12)
        self.assertLess(p["outside_before_pct"], 0.05)
        self.assertLess(p["outside_after_pct"], 0.05)
        self.assertAlmostEqual(p["outside_after_s"], mr.SPEC_PLAN.window.arrival - mr.H_START, delta=1e-12)
        for centre in (0.96e-9, 3.45e-9):
            with self.assertRaisesRegex(mr.RunError, "pulse window", msg=f"peak at {centre}"):
                mr.pulse_params(self.waves(centre), VDD)


class ModelWindowTest(unittest.TestCase):
    """The AC-based pulse through a delay line, on the default window of the specification channel."""

    def response(self, tau_pole=20e-12, f_max=40e9):
        return one_pole(1.0, tau_pole, f_max=f_max)

    def pulse(self, delay):
        def sparams(f):
            s21 = np.exp(-2j * np.pi * np.asarray(f) * delay)
            return s21, np.zeros_like(s21)
        return ctle_pulse.pulse(self.response(), 0, 0.8, mr.TX_EDGE, sparams=sparams)

    def test_early_late_and_in(self):
        got = self.pulse(1.2e-9)
        self.assertEqual((got["tau_start_s"], len(got["h_v"]) * got["dt_s"]), (1.0e-9, 40 * UI))
        for delay in (0.95e-9, 3.4e-9):
            with self.assertRaisesRegex(ctle_pulse.ResponseError, "pulse window", msg=f"delay {delay}"):
                self.pulse(delay)


if __name__ == "__main__":
    unittest.main()
