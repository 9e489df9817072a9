import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import clock_tree  # noqa: E402

VDD = 0.7
T = 125e-12


def square(t, first_rise, duty, edge=10e-12):
    """0 to VDD clock crossing VDD/2 rising at first_rise + k T, falling duty x T later."""
    pts_t, pts_v = [], []
    for k in range(-1, int(t[-1] / T) + 2):
        r = first_rise + k * T
        f = r + duty / 100 * T
        pts_t += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        pts_v += [0, VDD, VDD, 0]
    return np.interp(t, pts_t, pts_v)


def toggling(t, edges, delay, edge=10e-12):
    """A data line that changes level delay after every clock edge."""
    pts_t, pts_v, level = [0.0], [0.0], 0.0
    for e in edges:
        pts_t += [e + delay - edge / 2, e + delay + edge / 2]
        pts_v += [level, VDD - level]
        level = VDD - level
    return np.interp(t, pts_t, pts_v)


class Duty(unittest.TestCase):
    def test_known_duty_both_ways(self):
        t = np.arange(0, 3e-9, 0.1e-12)
        self.assertAlmostEqual(clock_tree.duty(t, square(t, 40e-12, 40), VDD / 2, 1.5e-9), 40, delta=0.05)
        self.assertAlmostEqual(clock_tree.duty(t, square(t, 40e-12, 60), VDD / 2, 1.5e-9), 60, delta=0.05)

    def test_flat_line_fails(self):
        t = np.arange(0, 3e-9, 0.1e-12)
        with self.assertRaises(clock_tree.BenchError):
            clock_tree.duty(t, np.full_like(t, VDD), VDD / 2, 1.5e-9)


class Handoff(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 3e-9, 0.1e-12)
        self.clk = square(self.t, 40e-12, 50)
        self.edges = 40e-12 + T * np.arange(24)

    def run_pair(self, first, second):
        w = {"clk": self.clk, "a": toggling(self.t, self.edges, first),
             "b": toggling(self.t, self.edges, second)}
        return clock_tree.handoff(self.t, w, VDD, "clk", ["a", "b"])

    def test_least_setup_and_hold_either_order(self):
        # a changes 20 ps after each edge, b 30 ps: hold 20 ps, setup 125 - 30 = 95 ps
        for first, second in ((20e-12, 30e-12), (30e-12, 20e-12)):
            setup, hold = self.run_pair(first, second)
            self.assertAlmostEqual(hold, 20.0, delta=0.1)
            self.assertAlmostEqual(setup, 95.0, delta=0.1)

    def test_data_that_never_moves_fails(self):
        w = {"clk": self.clk, "a": np.zeros_like(self.t)}
        with self.assertRaises(clock_tree.BenchError):
            clock_tree.handoff(self.t, w, VDD, "clk", ["a"])


class ClockSection(unittest.TestCase):
    AFE = """* test
.subckt rx_afe ckip ckin sel0 pd vdd_pi vdd_clk vss
Xctle1 inp inn m1p m1n c0 c1 c2 c3 mute pd nbias vdd_ctle vss ctle_stage
Xpl ckword sel0 l0 lb0 vdd_pi vss pi_latch
Xpia ckip ckin ckqp ckqn l0
+ lb0 pap pan pd nbias vdd_pi vss pi_mixer
Xbi cia cki vdd_clk vss clkbuf n=16 p=22
Xsd0 sp sn cki td0_0 qd0 qd0b pd vdd_samp vss sampler
.ends rx_afe
"""

    def parse(self, text):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "rx_afe.sp")
            with open(path, "w") as f:
                f.write(text)
            return clock_tree.clock_section(path)

    def test_takes_the_clock_instances_only(self):
        inst, cells, ports = self.parse(self.AFE)
        self.assertEqual(cells, ["clkbuf", "pi_latch", "pi_mixer", "sampler"])
        self.assertEqual(len(inst), 4)
        self.assertTrue(any("lb0 pap pan" in ln for ln in inst))
        self.assertIn("sel0", ports)
        self.assertIn("td0_0", ports)
        self.assertNotIn("cki", ports)
        self.assertNotIn("l0", ports)

    def test_no_interpolator_fails(self):
        with self.assertRaises(clock_tree.BenchError):
            self.parse(self.AFE.replace("pi_mixer", "other"))


if __name__ == "__main__":
    unittest.main()
