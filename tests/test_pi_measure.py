import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import pi  # noqa: E402
import clock_tree  # noqa: E402
import model_runs  # noqa: E402
import pi_code  # noqa: E402

VDD = 0.7
T = pi.T8


def clock(t, rises, highs, edge=10e-12, low=0.0, high=VDD):
    """A CMOS clock rising through VDD/2 at each of rises and falling highs[k] later."""
    pts_t, pts_v = [0.0], [low]
    for r, h in zip(rises, highs):
        pts_t += [r - edge / 2, r + edge / 2, r + h - edge / 2, r + h + edge / 2]
        pts_v += [low, high, high, low]
    return np.interp(t, pts_t, pts_v)


class Static(unittest.TestCase):
    def phases(self, error):
        p = (pi.STEP_DEG * np.arange(64) + error) % 360
        return np.r_[p, p[0]]

    def test_ideal_line_has_no_error(self):
        st = pi.static(self.phases(np.zeros(64)) + 40)
        self.assertEqual(st["reversals"], 0)
        self.assertAlmostEqual(st["inl_deg"], 0, places=9)
        self.assertAlmostEqual(st["dnl_deg"], 0, places=9)

    def test_inl_about_the_mean_either_sign(self):
        for sign in (1, -1):
            error = np.zeros(64)
            error[10], error[40] = 3.0 * sign, -1.0 * sign
            st = pi.static(self.phases(error))
            # the mean of the errors is 2/64 deg
            self.assertAlmostEqual(st["inl_deg"], 3.0 - 2 / 64, places=9)
            self.assertAlmostEqual(st["inl"][10], sign * (3.0 - 2 / 64), places=9)
            self.assertAlmostEqual(st["dnl_deg"], 3.0, places=9)

    def test_reversal_and_the_wrap_step(self):
        error = np.zeros(64)
        error[20] = -7.0          # step 19 -> 20 goes back 1.375 deg
        st = pi.static(self.phases(error))
        self.assertEqual(st["reversals"], 1)
        self.assertLess(st["advance"][19], 0)
        self.assertAlmostEqual(st["advance"][63], pi.STEP_DEG, places=9)
        wrap_back = self.phases(np.zeros(64))
        wrap_back[64] = (wrap_back[63] - 1.0) % 360
        self.assertEqual(pi.static(wrap_back)["reversals"], 1)

    def test_bad_input_raises(self):
        with self.assertRaises(pi.BenchError):
            pi.static(np.zeros(64))
        p = self.phases(np.zeros(64))
        p[5] = np.nan
        with self.assertRaises(pi.BenchError):
            pi.static(p)


class Glitches(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 3e-9, 0.2e-12)
        self.rises = 50e-12 + T * np.arange(24)

    def count(self, v):
        return pi.glitches(self.t, v, VDD, 0.0, self.t[-1])[0]

    def test_clean_clock_stepping_one_code_a_period(self):
        rises = 50e-12 + np.arange(24) * (T + pi.STEP)
        self.assertEqual(self.count(clock(self.t, rises, [T / 2] * 24)), 0)

    def test_missing_extra_short_and_runt(self):
        highs = [T / 2] * 24
        missing = np.delete(self.rises, 10)
        self.assertEqual(self.count(clock(self.t, missing, np.delete(highs, 10))), 1)
        extra = np.sort(np.r_[self.rises, self.rises[10] + 80e-12])
        self.assertGreaterEqual(self.count(clock(self.t, extra, [T / 2] * 10 + [20e-12] + [T / 2] * 14)), 1)
        short = self.rises.copy()
        short[10:] -= 20e-12
        self.assertEqual(self.count(clock(self.t, short, highs)), 1)
        narrow = list(highs)
        narrow[7] = T / 2 - 20e-12
        self.assertEqual(self.count(clock(self.t, self.rises, narrow)), 1)
        runt = clock(self.t, self.rises, highs)
        k = (self.t > self.rises[12]) & (self.t < self.rises[12] + T / 2)
        runt[k] = np.minimum(runt[k], 0.8 * VDD)
        self.assertEqual(self.count(runt), 1)

    def test_stopped_clock_counts_its_periods(self):
        v = clock(self.t, self.rises[:12], [T / 2] * 12)
        self.assertGreaterEqual(self.count(v), 10)


class Edges(unittest.TestCase):
    def test_lag_and_match(self):
        ideal = 12.5e-12 + T * np.arange(1, 9)
        edges = ideal + 64e-12
        self.assertAlmostEqual(pi.pin_lag(edges, ideal), 64e-12, delta=1e-15)
        self.assertAlmostEqual(pi.pin_lag(ideal + 130e-12, ideal), 5e-12, delta=1e-15)
        np.testing.assert_allclose(pi.match_edges(edges, ideal + 63e-12), edges)
        with self.assertRaises(pi.BenchError):
            pi.match_edges(np.delete(edges, 3), ideal + 64e-12)

    def test_phase_against_the_i_crossing(self):
        self.assertAlmostEqual(pi.phase_deg(np.array([pi.I_CROSS + 3 * T + T / 4]))[0], 90.0, places=6)

    def test_spacing_and_duty(self):
        t = np.arange(0, 2e-9, 0.2e-12)
        start = 100e-12 + T * np.arange(14)
        offsets = {"cki": 0.0, "ckq": 30e-12, "ckib": 64e-12, "ckqb": 93e-12}
        highs = {"cki": 0.48 * T, "ckq": 0.5 * T, "ckib": 0.53 * T, "ckqb": 0.5 * T}
        w = {f"v(x1.{p})": clock(t, start + offsets[p], [highs[p]] * 14) for p in pi.PINS}
        spacing, duty = pi.per_code(t, w, VDD, start[2:5])
        np.testing.assert_allclose(spacing[0] * 1e12, [30, 34, 29, 32], atol=0.05)
        np.testing.assert_allclose(duty[1], [48, 50, 53, 50], atol=0.05)
        del w["v(x1.ckqb)"]
        with self.assertRaises(KeyError):
            pi.per_code(t, w, VDD, start[2:5])


class Stimulus(unittest.TestCase):
    def test_wrap_moves_one_step(self):
        seq = pi.sequence(hold=1)
        self.assertEqual(len(seq), pi.SETTLE + 128)
        gaps = np.diff(pi.ideal_edges(seq))
        np.testing.assert_allclose(np.abs(gaps[pi.SETTLE - 1:] - T), pi.STEP, atol=1e-18)
        self.assertAlmostEqual(gaps[pi.SETTLE + 62] - T, pi.STEP, delta=1e-18)
        self.assertAlmostEqual(gaps[pi.SETTLE + 63] - T, -pi.STEP, delta=1e-18)
        held = pi.sequence()
        self.assertEqual(len(held), pi.SETTLE + 128 + 64)
        self.assertEqual(held[pi.SETTLE + 125:pi.SETTLE + 130], [63, 0, 0, 63, 62])

    def test_one_line_a_change(self):
        seq = pi.sequence(hold=2, upto=5)
        self.assertEqual(seq[pi.SETTLE:], [1, 1, 2, 2, 3, 3, 4, 4, 5, 5])
        held = pi.sequence(hold=3)
        text, moves = model_runs.code_path(held, pi.ideal_edges(held), 87e-12)
        # the first point and the hold after the last are no moves
        lines = [ln for ln in text.splitlines() if ln.startswith("Bsel")]
        self.assertEqual(sum(ln.count("{vdd*") - 2 for ln in lines) // 2, 128)
        self.assertEqual(len(moves), 128)
        for k, time in model_runs.code_path(seq, pi.ideal_edges(seq), 87e-12)[1]:
            self.assertNotEqual(pi_code.lines(seq[k]), pi_code.lines(seq[k - 1]))

    def test_lines_at_the_word_clock(self):
        seq = pi.sequence()
        edges = pi.ideal_edges(seq)
        text, moves = model_runs.code_path(seq, edges, 87e-12)
        for k, time in moves:
            self.assertAlmostEqual((time - edges[k - 1]) % T, (87e-12 + model_runs.LOGIC_OUT) % T, delta=1e-15)
        self.assertIn(f"Rsel0 sel0_s sel0 {model_runs.LINE_R}", text)
        self.assertIn("Cw_sel31 sel31 0 {cwire}", text)
        self.assertIn(f"Xckc ckc_a ckc vdd 0 clkbuf {model_runs.LATCH_BUFFER}", text)
        # the latch closes between the forward pass's codes, two periods apart, and stays open in the
        # backward pass, a period a code
        clock = [ln for ln in text.splitlines() if ln.startswith("Bckc")][0]
        self.assertEqual(clock.count("{vdd*1}") // 2, 65)

    def test_clock_section(self):
        inst, ports = pi.clock_instances(os.path.join(ROOT, "cells", "rx_afe.sp"))
        latch = [ln for ln in inst if ln.split()[-1] == "pi_latch"][0]
        self.assertEqual(latch.split()[1], "ckc")
        dividers = [ln.split()[1] for ln in inst if ln.split()[-1] == "div2"]
        self.assertEqual(dividers, ["ckib"])
        fins = {}
        for ln in inst:
            if ln.startswith("Nload_"):
                node = ln.split()[2]
                fins[node] = fins.get(node, 0) + int(ln.split("nfin=")[1])
        self.assertEqual(fins, {"k4": 6, "k4b": 10})
        self.assertIn("ckc", ports)
        with tempfile.NamedTemporaryFile("w", suffix=".sp") as f:
            f.write("* empty\n.subckt rx_afe a b\nXa a b c sampler\n.ends\n")
            f.flush()
            with self.assertRaises(clock_tree.BenchError):
                pi.clock_instances(f.name)


if __name__ == "__main__":
    unittest.main()
