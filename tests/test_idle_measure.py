"""Known answers for the idle bench's measurements: power, settling, the clocks' wake, divider edges."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import idle  # noqa: E402

VDD = 0.7
DT = 0.5e-12
T8 = idle.T8


def clock(t, period, delay, duty=0.5, start=0.0, low=0.0, high=VDD, edge=8e-12):
    """A clock with linear edges, rising at delay + k period from `start` on, low before it."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - duty * period) / edge, 0, 1)
    v = low + (high - low) * (up - down)
    return np.where(t < start, low, v)


def pins(t, start=0.0, skew=None, duty=None):
    """The four sampler pins, a quarter period apart, running from `start`. skew (pin, s) and
    duty (pin, fraction) spoil one pin."""
    w = {"time": t}
    for k, p in enumerate(idle.PINS):
        d = k * T8 / 4 + (skew[1] if skew and skew[0] == p else 0.0)
        du = duty[1] if duty and duty[0] == p else 0.5
        w[f"v(x1.{p})"] = clock(t, T8, d + 5e-12, du, start)
    return w


class Power(unittest.TestCase):
    def test_mean_of_v_times_i(self):
        t = np.arange(0, 2e-9, DT)
        v = np.full_like(t, VDD)
        i = 10e-6 + 4e-6 * np.sin(2 * np.pi * t / T8)
        self.assertAlmostEqual(idle.mean_power(t, v, i, 0.0, 8 * T8), 7e-6, delta=1e-9)

    def test_window_without_points_raises(self):
        t = np.arange(0, 1e-9, DT)
        with self.assertRaises(idle.BenchError):
            idle.mean_power(t, t, t, 0.5e-9, 0.5e-9)


class Settle(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 10e-9, DT)

    def test_exponential_wake(self):
        # 0.4 V reached with a 1 ns time constant: within 1 % after ln(100) = 4.6 ns
        v = 0.4 * (1 - np.exp(-self.t / 1e-9)) + 0.003 * np.sin(2 * np.pi * self.t / T8)
        got = idle.settle_time(self.t, v, 0.4, 0.0, 10e-9)
        self.assertGreater(got, 4.0e-9)
        self.assertLess(got, 4.6e-9 + T8)

    def test_falling_wake_counts_the_same(self):
        v = 0.4 + 0.4 * np.exp(-self.t / 0.5e-9)
        got = idle.settle_time(self.t, v, 0.4, 0.0, 10e-9)
        self.assertAlmostEqual(got, 2.3e-9, delta=T8)

    def test_late_excursion_counts(self):
        v = np.full_like(self.t, 0.4)
        v[(self.t > 6e-9) & (self.t < 6.5e-9)] = 0.3
        got = idle.settle_time(self.t, v, 0.4, 1e-9, 10e-9)
        self.assertAlmostEqual(got, 6.5e-9 - 1e-9, delta=T8)

    def test_unsettled_raises(self):
        v = 0.4 * (1 - np.exp(-self.t / 5e-9))
        with self.assertRaises(idle.BenchError):
            idle.settle_time(self.t, v, 0.4, 0.0, 10e-9)

    def test_later_stage_sets_the_wake(self):
        fast = 0.5 * (1 - np.exp(-self.t / 0.3e-9))
        slow = 0.5 * (1 - np.exp(-self.t / 1.0e-9))
        a = idle.settle_time(self.t, fast, 0.5, 0.0, 10e-9)
        b = idle.settle_time(self.t, slow, 0.5, 0.0, 10e-9)
        self.assertLess(a, b)
        self.assertEqual(max(a, b), max(b, a))
        self.assertAlmostEqual(b / a, 1 / 0.3, delta=0.6)


class ClockWake(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 4e-9, DT)

    def test_start_of_clean_clocks(self):
        w = pins(self.t, start=1.5e-9)
        got, cycles = idle.clock_wake(w, VDD, 0.5e-9, 4e-9)
        first = 1.5e-9 + 5e-12 + 4e-12
        self.assertAlmostEqual(got, first - 0.5e-9, delta=2e-12)
        self.assertGreater(cycles, 10)

    def test_small_swing_is_not_awake(self):
        w = pins(self.t, start=0.5e-9)
        small = self.t < 2e-9
        for p in idle.PINS:
            v = w[f"v(x1.{p})"]
            w[f"v(x1.{p})"] = np.where(small, 0.2 + v * 0.5, v)
        got, _ = idle.clock_wake(w, VDD, 0.25e-9, 4e-9)
        self.assertAlmostEqual(got, 2e-9 + 9e-12 - 0.25e-9, delta=2e-12)

    def test_bad_duty_or_spacing_never_wakes(self):
        for spoil in ({"duty": ("ckib", 0.45)}, {"skew": ("ckq", 4e-12)}, {"skew": ("ckqb", -4e-12)}):
            with self.assertRaises(idle.BenchError):
                idle.clock_wake(pins(self.t, start=0.5e-9, **spoil), VDD, 0.25e-9, 4e-9)

    def test_swapped_pins_never_wake(self):
        w = pins(self.t, start=0.5e-9)
        w["v(x1.ckq)"], w["v(x1.ckqb)"] = w["v(x1.ckqb)"], w["v(x1.ckq)"]
        with self.assertRaises(idle.BenchError):
            idle.clock_wake(w, VDD, 0.25e-9, 4e-9)

    def test_first_toggle_skips_a_long_high(self):
        v = clock(self.t, T8, 1.5e-9, duty=0.3, start=1.5e-9)
        v[(self.t > 0.3e-9) & (self.t < 1.5e-9)] = VDD
        got, duty = idle.first_toggle(self.t, v, VDD, 0.25e-9)
        self.assertAlmostEqual(got, 1.5e-9 + 4e-12 - 0.25e-9, delta=2e-12)
        self.assertAlmostEqual(duty, 30, delta=0.5)

    def test_missing_pin_raises(self):
        w = pins(self.t, start=0.5e-9)
        del w["v(x1.ckqb)"]
        with self.assertRaises(idle.BenchError):
            idle.clock_wake(w, VDD, 0.25e-9, 4e-9)


class DividerEdge(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 6e-9, DT)

    def test_first_full_edge(self):
        v = clock(self.t, 1e-9, 1.3e-9, start=1.25e-9)
        self.assertAlmostEqual(idle.first_good_edge(self.t, v, VDD, 1e-9, 0.5e-9), 1.304e-9, delta=2e-12)

    def test_runt_and_short_pulse_are_skipped(self):
        v = clock(self.t, 1e-9, 1.3e-9, start=2.25e-9)
        runt = (self.t > 1.4e-9) & (self.t < 1.6e-9)
        v[runt] = 0.5
        short = (self.t > 1.8e-9) & (self.t < 2.0e-9)
        v[short] = VDD
        self.assertAlmostEqual(idle.first_good_edge(self.t, v, VDD, 1e-9, 0.5e-9), 2.304e-9, delta=2e-12)

    def test_high_phase_cut_by_the_end(self):
        t = np.arange(0, 5.55e-9, DT)
        v = clock(t, 2e-9, 4.6e-9, start=4.5e-9)
        self.assertAlmostEqual(idle.first_good_edge(t, v, VDD, 4e-9, 1e-9), 4.604e-9, delta=2e-12)
        t = t[t < 5.4e-9]
        with self.assertRaises(idle.BenchError):
            idle.first_good_edge(t, v[:len(t)], VDD, 4e-9, 1e-9)

    def test_wrong_rate_raises(self):
        v = clock(self.t, 0.5e-9, 1.3e-9, start=1.25e-9)
        with self.assertRaises(idle.BenchError):
            idle.first_good_edge(self.t, v, VDD, 1e-9, 0.5e-9)


class Running(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 4e-9, DT)
        self.w = pins(self.t)
        self.w["v(ck1g)"] = clock(self.t, 1e-9, 0.30e-9)
        self.w["v(ckword)"] = clock(self.t, 2e-9, 0.33e-9)

    def test_clean_run_passes(self):
        m = idle.check_running(self.w, VDD, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(m["duty_pct"]["cki"], 50, delta=1)

    def test_divider_at_the_wrong_rate_raises(self):
        self.w["v(ckword)"] = clock(self.t, 1e-9, 0.33e-9)
        with self.assertRaises(idle.BenchError):
            idle.check_running(self.w, VDD, 0.5e-9, 3.5e-9)

    def test_ckword_off_the_ck1g_edge_raises(self):
        self.w["v(ckword)"] = clock(self.t, 2e-9, 0.9e-9)
        with self.assertRaises(idle.BenchError):
            idle.check_running(self.w, VDD, 0.5e-9, 3.5e-9)

    def test_garbled_column_raises(self):
        self.w["v(ck1g)"] = self.w["v(ck1g)"][:-3]
        with self.assertRaises(idle.BenchError):
            idle.check_running(self.w, VDD, 0.5e-9, 3.5e-9)


def run(t_ctle=(0.4e-9, 0.8e-9), t_word=(0.2e-9, 0.2e-9), clock_delay=2e-9, creep=0.0, dt=1e-12):
    """A whole synthetic transient on the bench's timeline: nbias wakes with a 0.5 ns time constant,
    the CTLE stages' common modes with t_ctle, the pins clock_delay after pd falls, ck1g and ckword
    t_word after rstb rises. The idle currents grow by `creep` a ns."""
    times = idle.timeline()
    t = np.arange(0, times["stop"] + 2 * dt, dt)
    ramp = lambda t0, a, b: a + (b - a) * np.clip((t - t0) / 20e-12, 0, 1)
    pd = np.where(t < times["wake"] - T8, ramp(times["idle"], 0, VDD), ramp(times["wake"], VDD, 0))
    rstb = np.where(t < times["idle"] - T8, ramp(times["release"], 0, VDD),
                    np.where(t < times["rstb"] - T8, ramp(times["idle"], VDD, 0), ramp(times["rstb"], 0, VDD)))
    t_pd = times["wake"] + 10e-12
    t_up = times["rstb"] + 10e-12
    since = np.clip(t - t_pd, 0, None)
    running = t < times["idle"] + 10e-12
    w = {"time": t, "v(pd)": pd, "v(rstb)": rstb, "v(vdd)": np.full_like(t, VDD)}
    for k, m in enumerate(idle.lane.METERS):
        growth = 1 + creep * np.clip(t - times["idle"], 0, None) * 1e9
        w[f"i(vm_{m})"] = np.where(running | (t > t_pd), 1e-3, (k + 1) * 1e-6 * growth)
    w["v(x1.nbias)"] = np.where(running, 0.4, np.where(t < t_pd, 0.0, 0.4 * (1 - np.exp(-since / 0.5e-9))))
    for (p, n), tau in zip((("m1p", "m1n"), ("sp", "sn")), t_ctle):
        cm = np.where(running, 0.5, np.where(t < t_pd, VDD, 0.5 + 0.2 * np.exp(-since / tau)))
        w[f"v(x1.{p})"], w[f"v(x1.{n})"] = cm + 0.01, cm - 0.01
    on = running | (t > t_pd + clock_delay)
    for p in idle.PINS:
        w[f"v(x1.{p})"] = np.where(on, pins(t)[f"v(x1.{p})"], 0.0)
    for name, period, delay in (("v(ck1g)", 1e-9, t_word[0]), ("v(ckword)", 2e-9, t_word[1])):
        v = clock(t, period, 0.3e-9)
        w[name] = np.where(running, v, np.where(t < t_up + delay, 0.0, clock(t, period, t_up + delay)))
    return w, times


def measured(**kw):
    w, times = run(**kw)
    return idle.measure(w, VDD, times)


class WholeRun(unittest.TestCase):
    def test_known_run(self):
        w, times = run()
        r = idle.measure(w, VDD, times)
        for k, m in enumerate(idle.lane.METERS):
            self.assertAlmostEqual(r["power"][m], (k + 1) * 1e-6 * VDD, delta=1e-9)
        self.assertAlmostEqual(r["power_ref"], 20e-6 * VDD, delta=1e-10)
        self.assertAlmostEqual(r["nbias_run"], 0.4, delta=1e-4)
        self.assertAlmostEqual(r["wake_bias"], 0.5e-9 * np.log(100), delta=T8)
        self.assertAlmostEqual(r["wake_ctle"], 0.8e-9 * np.log(0.2 / 0.005), delta=T8)
        self.assertAlmostEqual(r["wake_clocks"], 2e-9, delta=T8 + 10e-12)
        self.assertAlmostEqual(r["wake_dividers"], 0.2e-9, delta=10e-12)

    def test_slower_stage_sets_the_ctle_wake_either_way(self):
        a = measured(t_ctle=(0.8e-9, 0.3e-9))
        b = measured(t_ctle=(0.3e-9, 0.8e-9))
        self.assertAlmostEqual(a["wake_ctle"], b["wake_ctle"], delta=1e-12)
        self.assertGreater(a["wake_ctle_stage"]["ctle1"], a["wake_ctle_stage"]["ctle2"])
        self.assertLess(b["wake_ctle_stage"]["ctle1"], b["wake_ctle_stage"]["ctle2"])

    def test_later_divider_sets_the_wake_either_way(self):
        a = measured(t_word=(0.2e-9, 0.3e-9))
        b = measured(t_word=(0.3e-9, 0.2e-9))
        self.assertAlmostEqual(a["wake_dividers"], 0.3e-9, delta=10e-12)
        self.assertAlmostEqual(b["wake_dividers"], 0.3e-9, delta=10e-12)

    def test_clocks_after_rstb_raise(self):
        times = idle.timeline()
        with self.assertRaisesRegex(idle.BenchError, "before wake_clocks"):
            measured(clock_delay=times["rstb"] - times["wake"] + 0.2e-9)

    def test_rising_idle_power_raises(self):
        with self.assertRaisesRegex(idle.BenchError, "rises"):
            measured(creep=0.1)

    def test_short_run_raises(self):
        w, times = run()
        keep = w["time"] < times["rstb"]
        with self.assertRaises(idle.BenchError):
            idle.measure({k: v[keep] for k, v in w.items()}, VDD, times)


if __name__ == "__main__":
    unittest.main()
