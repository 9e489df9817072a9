import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import clockpins  # noqa: E402

VDD = 0.7
T = 125e-12
EDGE = 12e-12


def clock(t, first_rise, duty, low, high, edge=EDGE):
    """Trapezoid clock crossing VDD/2 rising at first_rise + k T and falling duty x T later."""
    lead = (VDD / 2 - low) / (high - low) * edge       # ramp start to the VDD/2 crossing, rising
    trail = (high - VDD / 2) / (high - low) * edge     # ramp start to the VDD/2 crossing, falling
    pts_t, pts_v = [], []
    for k in range(-1, int(t[-1] / T) + 2):
        r = first_rise + k * T
        f = r + duty / 100 * T
        pts_t += [r - lead, r - lead + edge, f - trail, f - trail + edge]
        pts_v += [low, high, high, low]
    return np.interp(t, pts_t, pts_v)


def lane_waves(rises, duties, lows, highs, tstop=2.0e-9, step=0.1e-12):
    t = np.arange(0, tstop, step)
    w = {"time": t}
    for p, r, d, lo, hi in zip(clockpins.PINS, rises, duties, lows, highs):
        w[f"v(x1.{p})"] = clock(t, r, d, lo, hi)
    return w


def rises_from(spacings, first=40e-12):
    out = [first]
    for s in spacings[:3]:
        out.append(out[-1] + s)
    return out


class Spacing(unittest.TestCase):
    def check(self, spacings):
        w = lane_waves(rises_from(spacings), (50, 50, 50, 50), (0, 0, 0, 0), (VDD,) * 4)
        m = clockpins.measure(w, VDD, 0.5e-9)
        for pair, want in zip(clockpins.PAIRS, spacings):
            self.assertAlmostEqual(m["spacing_ps"][pair], want * 1e12, delta=0.05)

    def test_uneven_spacing(self):
        self.check((27.1e-12, 35.4e-12, 26.9e-12, 35.6e-12))

    def test_uneven_spacing_other_order(self):
        self.check((35.6e-12, 26.9e-12, 35.4e-12, 27.1e-12))

    def test_even_spacing(self):
        self.check((T / 4,) * 4)

    def test_spacings_sum_to_a_period(self):
        w = lane_waves(rises_from((20e-12, 40e-12, 30e-12, 35e-12)), (50,) * 4, (0,) * 4, (VDD,) * 4)
        m = clockpins.measure(w, VDD, 0.3e-9)
        self.assertAlmostEqual(sum(m["spacing_ps"].values()), 125.0, delta=0.05)


class LevelsAndDuty(unittest.TestCase):
    def test_each_pin_its_own(self):
        duties = (35.8, 42.5, 55.0, 61.0)
        lows = (0.063, 0.0, 0.02, 0.11)
        highs = (0.521, 0.70, 0.66, 0.58)
        w = lane_waves(rises_from((T / 4,) * 4), duties, lows, highs)
        m = clockpins.measure(w, VDD, 0.5e-9)
        for p, d, lo, hi in zip(clockpins.PINS, duties, lows, highs):
            self.assertAlmostEqual(m["duty_pct"][p], d, delta=0.05)
            self.assertAlmostEqual(m["low_v"][p], lo, delta=1e-3)
            self.assertAlmostEqual(m["high_v"][p], hi, delta=1e-3)

    def test_each_pin_reversed(self):
        duties = (61.0, 55.0, 42.5, 35.8)
        lows = (0.11, 0.02, 0.0, 0.063)
        highs = (0.58, 0.66, 0.70, 0.521)
        w = lane_waves(rises_from((T / 4,) * 4), duties, lows, highs)
        m = clockpins.measure(w, VDD, 0.5e-9)
        for p, d, lo, hi in zip(clockpins.PINS, duties, lows, highs):
            self.assertAlmostEqual(m["duty_pct"][p], d, delta=0.05)
            self.assertAlmostEqual(m["low_v"][p], lo, delta=1e-3)
            self.assertAlmostEqual(m["high_v"][p], hi, delta=1e-3)

    def test_only_cycles_after_start(self):
        # a clock that starts at half swing, then settles: the start time leaves the first part out
        w = lane_waves(rises_from((T / 4,) * 4), (50,) * 4, (0,) * 4, (VDD,) * 4)
        t = w["time"]
        for p in clockpins.PINS:
            v = w[f"v(x1.{p})"]
            early = t < 0.8e-9
            w[f"v(x1.{p})"] = np.where(early, VDD / 2 + 0.5 * (v - VDD / 2), v)
        m = clockpins.measure(w, VDD, 0.9e-9)
        for p in clockpins.PINS:
            self.assertAlmostEqual(m["low_v"][p], 0.0, delta=1e-3)
            self.assertAlmostEqual(m["high_v"][p], VDD, delta=1e-3)

    def test_report_names(self):
        w = lane_waves(rises_from((T / 4,) * 4), (50,) * 4, (0,) * 4, (VDD,) * 4)
        lines = clockpins.report_lines(clockpins.measure(w, VDD, 0.5e-9))
        names = [ln.split(" = ")[0] for ln in lines]
        self.assertIn("clock_spacing_ps_cki_ckq", names)
        self.assertIn("clock_spacing_ps_ckqb_cki", names)
        self.assertIn("clock_duty_pct_ckib", names)
        self.assertIn("clock_low_v_ckqb", names)
        self.assertEqual(len(lines), 16)


class BadInput(unittest.TestCase):
    def good(self):
        return lane_waves(rises_from((T / 4,) * 4), (50,) * 4, (0,) * 4, (VDD,) * 4, tstop=1.0e-9)

    def test_missing_pin(self):
        w = self.good()
        del w["v(x1.ckqb)"]
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_missing_time(self):
        w = self.good()
        del w["time"]
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_short_column(self):
        w = self.good()
        w["v(x1.ckq)"] = w["v(x1.ckq)"][:-10]
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_not_a_number(self):
        w = self.good()
        w["v(x1.cki)"] = w["v(x1.cki)"].copy()
        w["v(x1.cki)"][500] = np.nan
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_time_not_rising(self):
        w = self.good()
        w["time"] = w["time"][::-1].copy()
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_stuck_pin(self):
        w = self.good()
        w["v(x1.ckib)"] = np.full_like(w["time"], 0.2)
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_start_after_the_end(self):
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(self.good(), VDD, 0.9e-9)

    def test_runt_pulse(self):
        # a 5 ps dip inside a high phase of CKQ (high from 571.25 to 633.75 ps) is a glitch
        w = self.good()
        t = w["time"]
        w["v(x1.ckq)"] = np.where((t > 590e-12) & (t < 595e-12), 0.0, w["v(x1.ckq)"])
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(w, VDD, 0.2e-9)

    def test_bad_vdd(self):
        with self.assertRaises(clockpins.ClockPinError):
            clockpins.measure(self.good(), 0.0, 0.2e-9)


if __name__ == "__main__":
    unittest.main()
