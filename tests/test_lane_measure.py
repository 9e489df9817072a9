"""Known answers for the lane bench's measurements: PRBS lock, capture, decisions, handoffs, codes."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402
import spicewave as wave  # noqa: E402

VDD = 0.7
DT = 1e-12


def square(t, period, delay, vdd=VDD):
    """A clock of 50 % duty with 10 ps linear edges, rising at delay + k period."""
    phase = np.mod(t - delay, period)
    edge = 10e-12
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def nrz(t, bits, t0, ui, vdd=VDD):
    """NRZ levels with 10 ps edges, bit k over [t0 + k ui, t0 + (k + 1) ui)."""
    k = np.clip(np.floor((t - t0) / ui).astype(int), 0, len(bits) - 1)
    v = vdd * np.asarray(bits)[k].astype(float)
    return np.convolve(v, np.ones(10) / 10, mode="same")


class PrbsLock(unittest.TestCase):
    def test_offset_and_errors(self):
        ref = wave.prbs7(127)
        rx = ref[(np.arange(300) + 40) % 127].copy()
        rx[[10, 200]] ^= 1
        self.assertEqual(lane.align_prbs(rx, ref), (2, 40))

    def test_inverted_stream_is_all_errors_at_best(self):
        ref = wave.prbs7(127)
        errors, _ = lane.align_prbs(1 - ref, ref)
        self.assertGreater(errors, 40)


class OutputLag(unittest.TestCase):
    def test_outputs_behind_the_decisions(self):
        ref = wave.prbs7(127)
        decided = ref[(np.arange(200) + 100) % 127]
        # the outputs start 16 bits earlier in the same stream, across the period's wrap
        out = ref[(np.arange(216) + 84) % 127]
        _, off_dec = lane.align_prbs(decided, ref)
        _, off_out = lane.align_prbs(out, ref)
        lag = lane.output_lag(off_out, off_dec)
        self.assertEqual(lag, 16)
        np.testing.assert_array_equal(out[lag:], decided)

    def test_no_lag(self):
        self.assertEqual(lane.output_lag(5, 5), 0)


class Capture(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 12e-9, DT)

    def test_both_edges_in_time_order(self):
        bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
        # data changes 250 ps after each 1 GHz edge, so every edge falls mid-window
        w = {"time": self.t, "v(ck)": square(self.t, 1e-9, 0.0),
             "v(q)": nrz(self.t, bits, 0.25e-9 - 0.5e-9, 0.5e-9)}
        got, edges = lane.rebuild(w, VDD, "v(ck)", ["v(q)"], 0.4e-9)
        # first edge after 0.4 ns is the falling one at 0.505 ns: bit 1 of the stream
        self.assertAlmostEqual(edges[0], 0.505e-9, delta=2e-12)
        self.assertEqual(list(got[:6]), bits[1:7])

    def test_missing_vector_raises(self):
        w = {"time": self.t, "v(ck)": square(self.t, 1e-9, 0.0)}
        with self.assertRaises(KeyError):
            lane.rebuild(w, VDD, "v(ck)", ["v(q)"], 0.0)


class Handoff(unittest.TestCase):
    def test_setup_and_hold_unequal_both_orders(self):
        t = np.arange(0, 12e-9, DT)
        period = 250e-12
        waves = {"time": t}
        clocks = {"v(x1.ckib)": 0.0, "v(x1.cki)": 0.0, "v(x1.c4g)": 0.0, "v(x1.c2g)": 0.0, "v(ck1g)": 0.0}
        for name in clocks:
            waves[name] = square(t, period, 0.0)
        data = ["v(x1.xal.d1_h)", "v(x1.qe1)", "v(x1.xal.d0_h)", "v(x1.qe0)"] + [f"v(x1.a{i})" for i in range(4)] \
            + [f"v(x1.h{s}{q})" for s in range(4) for q in range(2)] \
            + [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)]
        rng = np.random.default_rng(3)
        bits = rng.integers(0, 2, 200)
        for name in data:
            # toggles 40 ps after every clock edge (rising and falling): setup 85 ps, hold 40 ps
            waves[name] = nrz(t, bits, 40e-12 + 0.005e-9, period / 2)
        # one stream later by 20 ps: its hold grows, its setup shrinks to 65 ps
        waves["v(x1.qe0)"] = nrz(t, bits, 60e-12 + 0.005e-9, period / 2)
        m = lane.handoff_margins(waves, VDD)
        s, h = m["samplers->align (CKI)"]
        self.assertAlmostEqual(s, 65.0, delta=2.0)
        self.assertAlmostEqual(h, 40.0, delta=2.0)
        s, h = m["align->1:2 at 4 GHz"]
        self.assertAlmostEqual(s, 85.0, delta=2.0)
        self.assertAlmostEqual(h, 40.0, delta=2.0)


class Codes(unittest.TestCase):
    def test_unwrap_across_the_wrap(self):
        self.assertEqual(list(lane.unwrap(np.array([62, 63, 0, 1, 0, 63]))), [62, 63, 64, 65, 64, 63])

    def test_code_trace_from_lines(self):
        t = np.arange(0, 3e-9, DT)
        codes = np.where(t < 1e-9, 5, np.where(t < 2e-9, 6, 4))
        w = {"time": t}
        for i in range(6):
            w[f"v(code{i})"] = VDD * ((codes >> i) & 1)
        times, seen = lane.code_trace(w, VDD)
        self.assertEqual(list(seen), [5, 6, 4])
        self.assertAlmostEqual(times[1], 1e-9, delta=2e-12)

    def test_code_trace_missing_line_raises(self):
        t = np.arange(0, 1e-9, DT)
        w = {"time": t, **{f"v(code{i})": t * 0 for i in range(5)}}
        with self.assertRaises(KeyError):
            lane.code_trace(w, VDD)


class HeldCodes(unittest.TestCase):
    def test_time_weighted_mean_and_spread(self):
        # 52 until 2 ns, 53 for 1 ns, 51 for 3 ns, then 52: over [1, 7] ns the mean is
        # (52 * 1 + 53 * 1 + 51 * 3 + 52 * 1) / 6
        times = np.array([0.0, 2e-9, 3e-9, 6e-9])
        low, high, mean, spread = lane.held_codes(times, [52, 53, 51, 52], 1e-9, 7e-9)
        self.assertEqual((low, high), (51, 53))
        self.assertAlmostEqual(mean, (52 + 53 + 51 * 3 + 52) / 6, places=9)
        self.assertAlmostEqual(spread, 53 - mean, places=9)

    def test_across_the_wrap(self):
        times = np.array([0.0, 1e-9, 2e-9])
        low, high, mean, _ = lane.held_codes(times, [63, 0, 1], 0.0, 3e-9)
        self.assertEqual((low, high), (63, 65))
        self.assertAlmostEqual(mean, 64.0, places=9)

    def test_codes_before_the_window_are_left_out(self):
        times = np.array([0.0, 5e-9])
        low, high, mean, _ = lane.held_codes(times, [40, 44], 6e-9, 8e-9)
        self.assertEqual((low, high, mean), (44, 44, 44.0))

    def test_empty_window_raises(self):
        with self.assertRaises(lane.BenchError):
            lane.held_codes(np.array([0.0]), [3], 2e-9, 2e-9)


class VoteEnds(unittest.TestCase):
    def test_last_falling_capture_before_the_previous_word_edge(self):
        word = np.arange(1, 10) * 2e-9 + 30e-12          # word clock rises 30 ps after a 1 GHz rise
        falls = np.arange(0, 20) * 1e-9 + 0.5e-9
        # the update at 8.03 ns votes on the word loaded at 6.03 ns, whose newest pair came at 5.5 ns
        np.testing.assert_allclose(lane.vote_ends(np.array([8.03e-9, 12.03e-9]), word, falls),
                                   [5.5e-9, 9.5e-9])

    def test_no_earlier_word_is_nan(self):
        word = np.array([2.03e-9, 4.03e-9])
        self.assertTrue(np.isnan(lane.vote_ends(np.array([2.03e-9]), word, np.array([1.5e-9]))[0]))



class LoopDelays(unittest.TestCase):
    def setUp(self):
        # 1 GHz clock rising on the nanosecond, word clock 30 ps after every other rise, both edges
        # captured from 3.5 ns with the outputs 8 bits ahead of the decisions. The newest bit of each
        # capture was decided 650 ps before it, so capture c holds decisions 8 c - 8 to 8 c - 1.
        self.words = np.arange(13) * 2e-9 + 1.03e-9
        self.falls = np.arange(30) * 1e-9 + 0.5e-9
        self.captures = np.arange(40) * 0.5e-9 + 3.5e-9
        self.decided = 2.85e-9 + (np.arange(300) + 1) * lane.UI
        self.lead = 8

    def delays(self, updates, moves, carried=None, captures=None):
        ends = lane.vote_ends(np.array(updates), self.words, self.falls)
        carried = np.ones(len(updates), dtype=bool) if carried is None else np.array(carried)
        captures = self.captures if captures is None else captures
        return lane.loop_delays(ends, np.array(moves), captures, self.decided, self.lead, carried)

    def test_newest_and_oldest_of_a_vote(self):
        # The update at 11.13 ns sums the words loaded at 7.03 and 9.03 ns, whose captures run from
        # 5.0 to 8.5 ns. Pair 0 takes the last bit of the capture at 4.5 ns, decision 15 at 3.85 ns,
        # and the newest is decision 79 at 7.85 ns. A word off moves the oldest by 2 ns.
        got = self.delays([11.13e-9], [12.23e-9])
        self.assertAlmostEqual(got["loop_delay_s"], 4.38e-9, delta=1e-13)
        self.assertAlmostEqual(got["loop_delay_oldest_s"], 8.38e-9, delta=1e-13)
        self.assertEqual((got["loop_delay_updates"], got["loop_delay_oldest_updates"]), (1, 1))

    def test_first_vote_after_a_load_starts_a_bit_later(self):
        got = self.delays([11.13e-9], [12.23e-9], carried=[False])
        self.assertAlmostEqual(got["loop_delay_s"], 4.38e-9, delta=1e-13)
        self.assertAlmostEqual(got["loop_delay_oldest_s"], 8.38e-9 - lane.UI, delta=1e-13)

    def test_largest_over_the_updates_both_orders(self):
        # the second update's newest decision is at 11.85 ns and its oldest at 7.85 ns
        later = self.delays([11.13e-9, 15.13e-9], [12.23e-9, 16.43e-9])
        self.assertAlmostEqual(later["loop_delay_s"], 4.58e-9, delta=1e-13)
        self.assertAlmostEqual(later["loop_delay_oldest_s"], 8.58e-9, delta=1e-13)
        earlier = self.delays([11.13e-9, 15.13e-9], [12.43e-9, 16.23e-9])
        self.assertAlmostEqual(earlier["loop_delay_s"], 4.58e-9, delta=1e-13)
        self.assertAlmostEqual(earlier["loop_delay_oldest_s"], 8.58e-9, delta=1e-13)

    def test_vote_before_the_decisions_has_no_oldest(self):
        # the update at 9.13 ns reaches back to decision -17
        got = self.delays([9.13e-9, 11.13e-9], [10.23e-9, 12.23e-9])
        self.assertEqual((got["loop_delay_updates"], got["loop_delay_oldest_updates"]), (2, 1))
        self.assertAlmostEqual(got["loop_delay_oldest_s"], 8.38e-9, delta=1e-13)
        alone = self.delays([9.13e-9], [10.23e-9])
        self.assertIsNone(alone["loop_delay_oldest_s"])
        self.assertAlmostEqual(alone["loop_delay_s"], 4.38e-9, delta=1e-13)

    def test_update_without_a_line_move_is_left_out(self):
        got = self.delays([11.13e-9, 15.13e-9], [np.nan, 16.23e-9])
        self.assertEqual(got["loop_delay_updates"], 1)
        self.assertAlmostEqual(got["loop_delay_s"], 4.38e-9, delta=1e-13)

    def test_missing_capture_at_the_vote_end_raises(self):
        captures = self.captures[np.abs(self.captures - 8.5e-9) > 1e-12]
        with self.assertRaises(lane.BenchError):
            self.delays([11.13e-9], [12.23e-9], captures=captures)


if __name__ == "__main__":
    unittest.main()


class WordFall(unittest.TestCase):
    """The word clock's falling edges against the ideal crossing at the held code."""

    def wave(self, fall_phase):
        t = np.arange(0, 12e-9, DT)
        word = square(t, lane.WORD, lane.T_SETTLE + fall_phase + lane.WORD / 2 + 37 * lane.T8)
        return {"time": t, "v(ckword)": word}

    def test_phase_after_the_held_code(self):
        # falling edges at a fixed time; with code 16 held the ideal crossing moves a quarter period later
        w = self.wave(0.0)
        falls = wave.crossings(w["time"], w["v(ckword)"], VDD / 2, rising=False)
        falls = falls[falls > lane.T_SETTLE]
        at_zero = lane.word_fall_phases(w, VDD, np.array([0.0]), np.array([0]))
        at_16 = lane.word_fall_phases(w, VDD, np.array([0.0]), np.array([16]))
        expect = (falls - lane.model_runs.I_CROSS) % lane.T8
        np.testing.assert_allclose(at_zero, expect, atol=0.1e-12)
        np.testing.assert_allclose((at_zero - at_16) % lane.T8, lane.T8 / 4, atol=0.1e-12)

    def test_code_changed_after_the_edge_is_not_taken(self):
        w = self.wave(0.0)
        falls = wave.crossings(w["time"], w["v(ckword)"], VDD / 2, rising=False)
        falls = falls[falls > lane.T_SETTLE]
        # the code moves to 32 100 ps after the first edge: that edge still reads code 0
        times, codes = np.array([0.0, falls[0] + 100e-12]), np.array([0, 32])
        got = lane.word_fall_phases(w, VDD, times, codes)
        base = lane.word_fall_phases(w, VDD, np.array([0.0]), np.array([0]))
        self.assertAlmostEqual(got[0], base[0], delta=0.1e-12)
        self.assertAlmostEqual((base[1] - got[1]) % lane.T8, lane.T8 / 2, delta=0.1e-12)

    def test_no_edge_fails(self):
        t = np.arange(0, 5e-9, DT)
        with self.assertRaises(lane.BenchError):
            lane.word_fall_phases({"time": t, "v(ckword)": np.zeros_like(t)}, VDD, np.array([0.0]), np.array([0]))

    def test_phase_error_is_circular_and_takes_the_worst(self):
        T = lane.T8
        self.assertAlmostEqual(lane.phase_error([1e-12, T - 2e-12], 0.0), 2e-12, delta=1e-18)
        self.assertAlmostEqual(lane.phase_error([T - 2e-12, 1e-12], 0.0), 2e-12, delta=1e-18)
        self.assertAlmostEqual(lane.phase_error([10e-12, 20e-12], 12e-12), 8e-12, delta=1e-18)
        self.assertAlmostEqual(lane.phase_error([20e-12, 10e-12], 12e-12), 8e-12, delta=1e-18)


class LogicInputs(unittest.TestCase):
    """The SDC's input delays of the lane's outputs against the lane's own handoff into the logic."""

    SDC = ("set lane_inputs [get_ports {d[*] e[*]}]\n"
           "set_input_delay -clock clk_1g -max 280 $lane_inputs\n"
           "set_input_delay -clock clk_1g -min 250 $lane_inputs\n"
           "set_input_delay -clock clk_1g -clock_fall -max 280 -add_delay $lane_inputs\n"
           "set_input_delay -clock clk_1g -clock_fall -min 250 -add_delay $lane_inputs\n")

    def sdc(self, text):
        import tempfile
        f = tempfile.NamedTemporaryFile("w", suffix=".sdc", delete=False)
        f.write(text)
        f.close()
        self.addCleanup(os.remove, f.name)
        return f.name

    def test_reads_both_bounds(self):
        self.assertEqual(lane.sdc_lane_inputs(self.sdc(self.SDC)), (280.0, 250.0))

    def test_project_sdc_reads(self):
        max_ps, min_ps = lane.sdc_lane_inputs()
        self.assertGreater(max_ps, min_ps)

    def test_edges_that_disagree_fail(self):
        with self.assertRaises(lane.BenchError):
            lane.sdc_lane_inputs(self.sdc(self.SDC.replace("-clock_fall -max 280", "-clock_fall -max 272.2")))

    def test_missing_bound_fails(self):
        text = "".join(l + "\n" for l in self.SDC.splitlines() if "-min" not in l)
        with self.assertRaises(lane.BenchError):
            lane.sdc_lane_inputs(self.sdc(text))

    def test_margin_takes_the_worse_side(self):
        # setup side: 224.5 ps before the edge is 275.5 ps after the last one, 4.5 inside 280
        self.assertAlmostEqual(lane.logic_input_margin(224.5, 263.0, 280, 250), 4.5)
        # hold side: the next change 257 ps after the edge, 7 beyond 250
        self.assertAlmostEqual(lane.logic_input_margin(240.0, 257.0, 280, 250), 7.0)
        # an SDC that expects the data later than it comes is negative
        self.assertAlmostEqual(lane.logic_input_margin(240.0, 257.0, 280, 257.2), -0.2)
        self.assertAlmostEqual(lane.logic_input_margin(224.5, 300.0, 272.2, 250), -3.3)


class CrossingError(unittest.TestCase):
    UI = 62.5e-12

    def case(self, shifts, instants_at=10e-12, n=80, drop=()):
        """A waveform that crosses zero once a UI, each crossing `shifts[k % len]` after the midpoint of
        the data instants around it; the instants sit `instants_at` after each UI's start."""
        ui = self.UI
        instants = 3e-9 + instants_at + np.arange(n) * ui
        mids = instants[:-1] + ui / 2
        cross = mids + np.resize(np.asarray(shifts, dtype=float), len(mids))
        t = np.arange(2.9e-9, instants[-1] + ui, 0.1e-12)
        # a triangle through +-1 with its zeros at the chosen crossings
        knots = np.r_[cross[0] - ui / 2, (cross[:-1] + cross[1:]) / 2, cross[-1] + ui / 2]
        levels = np.where(np.arange(len(knots)) % 2 == 0, 1.0, -1.0)
        order = np.argsort(np.r_[knots, cross])
        v = np.interp(t, np.r_[knots, cross][order], np.r_[levels, np.zeros(len(cross))][order])
        return t, v, np.delete(instants, list(drop))

    def test_early_crossings_read_negative(self):
        t, v, inst = self.case([-3e-12])
        got, n = lane.crossing_error(t, v, inst, 3e-9, 8e-9)
        self.assertAlmostEqual(got, -3e-12, delta=0.05e-12)
        self.assertGreaterEqual(n, 70)

    def test_late_crossings_read_positive(self):
        t, v, inst = self.case([2.5e-12])
        got, _ = lane.crossing_error(t, v, inst, 3e-9, 8e-9)
        self.assertAlmostEqual(got, 2.5e-12, delta=0.05e-12)

    def test_median_of_mixed_signs(self):
        t, v, inst = self.case([-4e-12, 1e-12, 1e-12])
        got, _ = lane.crossing_error(t, v, inst, 3e-9, 8e-9)
        self.assertAlmostEqual(got, 1e-12, delta=0.05e-12)

    def test_a_missing_instant_leaves_its_crossings_out(self):
        # without the instant at 20, the crossings on either side would pair instants two UI apart
        t, v, inst = self.case([2e-12], drop=[20])
        got, n = lane.crossing_error(t, v, inst, 3e-9, 8e-9)
        self.assertAlmostEqual(got, 2e-12, delta=0.05e-12)
        _, n_all = lane.crossing_error(*self.case([2e-12]), 3e-9, 8e-9)
        self.assertEqual(n, n_all - 2)

    def test_too_few_crossings_fail(self):
        t, v, inst = self.case([1e-12])
        with self.assertRaises(lane.BenchError):
            lane.crossing_error(t, v, inst, 3e-9, 3e-9 + 10 * self.UI)


class EdgeBalance(unittest.TestCase):
    def test_crossings_against_the_nearest_edge_instant(self):
        # the CrossingError waveform crosses a UI apart, 2 ps after each midpoint of the instants, which
        # are the edge samplers' instants here; the instants on either side are half a UI away
        t, v, instants = CrossingError().case([2e-12])
        edges = instants[:-1] + 62.5e-12 / 2
        got = lane.edge_balance(t, v, edges, 3e-9, 7e-9)
        self.assertGreater(len(got), 50)
        self.assertAlmostEqual(float(np.median(got)), 2e-12, delta=0.05e-12)
        got = lane.edge_balance(t, v, edges + 3e-12, 3e-9, 7e-9)
        self.assertAlmostEqual(float(np.median(got)), -1e-12, delta=0.05e-12)
