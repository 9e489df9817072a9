"""Known answers for the idle bench's measurements: gate nets, floating nodes, power, settling, the clocks'
wake, divider edges."""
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


NETLIST = """* a toy deck
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1 $ comment
Nn y a vss vss nmos_lvt
+ nfin=1
Cw y vss {cwire}
.ends inv
.subckt pair a y vdd vss n=1
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends pair
"""
DECK = """* top
Vdd vdd 0 0.7
X1 in out vdd 0 pair n=2
Nt out bias 0 0 nmos_lvt nfin=1
.control
run
.endc
.end
"""


class GateNets(unittest.TestCase):
    def test_hierarchy_and_ports(self):
        got = idle.gate_nets([DECK, NETLIST])
        self.assertEqual(got, {"in": ("deck", "in"), "x1.m": ("pair", "m"), "bias": ("deck", "bias")})

    def test_wrong_port_count_raises(self):
        with self.assertRaises(idle.BenchError):
            idle.gate_nets([DECK.replace("X1 in out vdd 0", "X1 in out vdd"), NETLIST])

    def test_unknown_subcircuit_raises(self):
        with self.assertRaises(idle.BenchError):
            idle.gate_nets([DECK])


class Floating(unittest.TestCase):
    def setUp(self):
        self.gates = idle.gate_nets([DECK, NETLIST])
        self.op = {"v(in)": 0.0, "v(x1.m)": 0.7, "v(bias)": 0.35}
        self.analog = {("deck", "bias"): "a bias line"}

    def test_rails_pass_and_listed_analog_is_skipped(self):
        self.assertEqual(idle.floating_nodes(self.op, self.gates, VDD, self.analog), [])

    def test_mid_rail_logic_node_is_found(self):
        self.op["v(x1.m)"] = 0.428
        got = idle.floating_nodes(self.op, self.gates, VDD, self.analog)
        self.assertEqual([n for n, _ in got], ["x1.m"])
        self.assertAlmostEqual(got[0][1], 0.428)

    def test_edges_of_the_band(self):
        self.op["v(x1.m)"] = 0.069
        self.op["v(in)"] = 0.631
        self.assertEqual(idle.floating_nodes(self.op, self.gates, VDD, self.analog), [])
        self.op["v(x1.m)"] = 0.071
        self.assertEqual(len(idle.floating_nodes(self.op, self.gates, VDD, self.analog)), 1)

    def test_unlisted_analog_node_counts(self):
        self.assertEqual(len(idle.floating_nodes(self.op, self.gates, VDD, {})), 1)

    def test_stale_analog_entry_raises(self):
        self.analog[("pair", "gone")] = "no such net"
        with self.assertRaisesRegex(idle.BenchError, "pair.gone"):
            idle.floating_nodes(self.op, self.gates, VDD, self.analog)

    def test_missing_voltage_raises(self):
        del self.op["v(x1.m)"]
        with self.assertRaises(idle.BenchError):
            idle.floating_nodes(self.op, self.gates, VDD, self.analog)

    def test_bench_list_names_real_cells(self):
        cells = {c for c, _ in idle.ANALOG}
        for c in cells - {"deck", "rx_afe"}:
            self.assertTrue(os.path.isfile(os.path.join(ROOT, "cells", c + ".sp")), c)


class Power(unittest.TestCase):
    def test_meters_times_vdd(self):
        op = {f"i(vm_{m})": np.array([(k + 1) * 1e-6]) for k, m in enumerate(idle.lane.METERS)}
        power, ref = idle.op_power(op, VDD)
        for k, m in enumerate(idle.lane.METERS):
            self.assertAlmostEqual(power[m], (k + 1) * 1e-6 * VDD, delta=1e-12)
        self.assertAlmostEqual(ref, 20e-6 * VDD, delta=1e-12)

    def test_missing_or_negative_meter_raises(self):
        op = {f"i(vm_{m})": 1e-6 for m in idle.lane.METERS}
        del op["i(vm_div)"]
        with self.assertRaises(idle.BenchError):
            idle.op_power(op, VDD)
        op["i(vm_div)"] = -1e-6
        with self.assertRaises(idle.BenchError):
            idle.op_power(op, VDD)


class Start(unittest.TestCase):
    def test_start_at_the_operating_point(self):
        w = {"time": np.array([0.0, 1e-12]), "v(x1.nbias)": np.array([0.0004, 0.001])}
        idle.check_start(w, {"v(x1.nbias)": np.array([0.0])}, ["v(x1.nbias)"])
        w["v(x1.nbias)"][0] = 0.01
        with self.assertRaises(idle.BenchError):
            idle.check_start(w, {"v(x1.nbias)": np.array([0.0])}, ["v(x1.nbias)"])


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

    def test_running_value_is_the_window_mean(self):
        v = 0.4 + 0.003 * np.sin(2 * np.pi * self.t / T8)
        self.assertAlmostEqual(idle.running_value(self.t, v, 2e-9, 3e-9), 0.4, delta=1e-5)

    def test_running_value_still_moving_raises(self):
        v = 0.4 * (1 - np.exp(-self.t / 2e-9))
        with self.assertRaisesRegex(idle.BenchError, "moving"):
            idle.running_value(self.t, v, 4e-9, 5e-9)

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


def run(t_ctle=(0.4e-9, 0.8e-9), t_word=(0.2e-9, 0.2e-9), clock_delay=2e-9, creep=0.0, dt=1e-12):
    """A whole synthetic wake on the bench's timeline: nbias wakes from 0 V with a 0.5 ns time constant,
    the CTLE stages' common modes with t_ctle, the pins clock_delay after pd falls, ck1g and ckword
    t_word after rstb rises. The CTLE common modes still move by `creep` of their value a ns."""
    times = idle.timeline()
    t = np.arange(0, times["stop"] + 2 * dt, dt)
    ramp = lambda t0, a, b: a + (b - a) * np.clip((t - t0) / 20e-12, 0, 1)
    t_pd = times["wake"] + 10e-12
    t_up = times["rstb"] + 10e-12
    since = np.clip(t - t_pd, 0, None)
    w = {"time": t, "v(pd)": ramp(times["wake"], VDD, 0), "v(rstb)": ramp(times["rstb"], 0, VDD),
         "v(vdd)": np.full_like(t, VDD)}
    w["v(x1.nbias)"] = np.where(t < t_pd, 0.0, 0.4 * (1 - np.exp(-since / 0.5e-9)))
    for (p, n), tau in zip((("m1p", "m1n"), ("sp", "sn")), t_ctle):
        cm = np.where(t < t_pd, VDD, 0.5 + 0.2 * np.exp(-since / tau)) * (1 + creep * since * 1e9)
        w[f"v(x1.{p})"], w[f"v(x1.{n})"] = cm + 0.01, cm - 0.01
    on = t > t_pd + clock_delay
    for p in idle.PINS:
        w[f"v(x1.{p})"] = np.where(on, pins(t)[f"v(x1.{p})"], 0.0)
    for name, period, delay in (("v(ck1g)", 1e-9, t_word[0]), ("v(ckword)", 2e-9, t_word[1])):
        w[name] = np.where(t < t_up + delay, 0.0, clock(t, period, t_up + delay))
    return w, times


def measured(**kw):
    w, times = run(**kw)
    return idle.measure(w, VDD, times)


class WholeRun(unittest.TestCase):
    def test_known_run(self):
        r = measured()
        self.assertAlmostEqual(r["nbias_run"], 0.4, delta=1e-4)
        self.assertAlmostEqual(r["nbias_idle"], 0.0, delta=1e-6)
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

    def test_common_mode_still_moving_at_the_end_raises(self):
        with self.assertRaisesRegex(idle.BenchError, "moving"):
            measured(creep=0.01)

    def test_short_run_raises(self):
        w, times = run()
        keep = w["time"] < times["rstb"]
        with self.assertRaises(idle.BenchError):
            idle.measure({k: v[keep] for k, v in w.items()}, VDD, times)


class TrimDeck(unittest.TestCase):
    def waves(self, shift=0.0, common=0.0):
        """The lane's and the trim deck's trim nodes: the same return, the deck's tp - tn `shift` (V) off
        and both of its nodes `common` (V) off."""
        t = np.arange(0, 6.5e-9, 1e-12)
        rise = 1 - np.exp(-np.clip(t - 0.26e-9, 0, None) / 4e-9)
        lane_w, deck = {"time": t}, {"time": t[::5]}
        for k, (sampler, trim) in enumerate(zip(idle.SAMPLERS, idle.TRIMS)):
            half = (trim - 64) * 1e-3
            lane_w[f"v(x1.{sampler}.tp)"] = (0.5 + half) * rise
            lane_w[f"v(x1.{sampler}.tn)"] = (0.5 - half) * rise
            deck[f"v(xs{k}.tp)"] = ((0.5 + half) * rise + common + shift / 2)[::5]
            deck[f"v(xs{k}.tn)"] = ((0.5 - half) * rise + common - shift / 2)[::5]
        return lane_w, deck

    def test_agreeing_decks(self):
        lane_w, deck = self.waves()
        # the deck's coarser time step leaves a little at the kink where pd falls
        node, offset = idle.trim_against_lane(lane_w, deck, 2e-3)
        self.assertLess(node, 2e-4)
        self.assertLess(offset, 0.05)

    def test_common_and_differential_differences(self):
        lane_w, deck = self.waves(common=3e-3)
        node, offset = idle.trim_against_lane(lane_w, deck, 2e-3)
        self.assertAlmostEqual(node, 3e-3, delta=2e-4)
        self.assertLess(offset, 0.05)
        lane_w, deck = self.waves(shift=3e-3)
        node, offset = idle.trim_against_lane(lane_w, deck, 2e-3)
        self.assertAlmostEqual(offset, 1.5, delta=0.05)
        self.assertAlmostEqual(node, 1.5e-3, delta=2e-4)

    def test_start_at_the_lane_idle_state(self):
        _, deck = self.waves()
        op = {f"v(x1.{s}.{side})": 0.0 for s in idle.SAMPLERS for side in ("tp", "tn")}
        idle.check_trim_start(deck, op)
        op["v(x1.xse1.tn)"] = 2e-3
        with self.assertRaises(idle.BenchError):
            idle.check_trim_start(deck, op)
        op.pop("v(x1.xse1.tn)")
        with self.assertRaises(idle.BenchError):
            idle.check_trim_start(deck, op)


if __name__ == "__main__":
    unittest.main()
