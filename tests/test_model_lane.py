import copy
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import lane_model  # noqa: E402
import pulse  # noqa: E402
from test_model_pulse import DT, START, T8, UI, synthetic  # noqa: E402

RIGHT = 20                      # the code that puts the data clocks mid-bit
EDGE = START + (600 + 0.5) * DT  # the rectangle's rising edge, between grid points
MID = [64] * 4


def rectangle_params(wake=1e-9):
    """A 0.2 V rectangle of one UI on a -0.1 V zero level, and clocks whose CKIb edge falls mid-bit at code
    RIGHT: CKIb at t_I + n T + d(c) with d(RIGHT) = t0 + centre - t_I (mod UI)."""
    params = synthetic(lambda tau: np.where((tau > EDGE) & (tau < EDGE + UI), 0.2, 0.0), v0=-0.1, wake=wake)
    centre = EDGE + UI / 2
    ckib = (params["t0_s"] + centre - params["clock"]["i_cross_s"]) % UI + T8
    cki = ckib - T8 / 2 + (np.arange(64) - RIGHT) * T8 / 64
    params["clock"]["delay_s"] = {"cki": list(cki), "ckq": list(cki + T8 / 4), "ckib": list(cki + T8 / 2),
                                  "ckqb": list(cki + 3 * T8 / 4)}
    return params


def run(lm, words, code=RIGHT, trims=MID, mute=0):
    data, edge = [], []
    for _ in range(words):
        d, e = lm.word(code, trims, mute)
        data.append(lane_model.unpack(d))
        edge.append(lane_model.unpack(e))
    return np.concatenate(data), np.concatenate(edge)


def votes(data, edge):
    change = data[:-1] != data[1:]
    return int(np.sum(change & (edge[:-1] == data[:-1]))), int(np.sum(change & (edge[:-1] == data[1:])))


class LaneModelTest(unittest.TestCase):
    def setUp(self):
        self.params = rectangle_params()

    def test_right_code_is_error_free_with_balanced_votes(self):
        lm = lane_model.LaneModel(self.params, noise=False, jitter=False)
        data, _ = run(lm, 40)
        np.testing.assert_array_equal(data, lm.sent)
        np.testing.assert_array_equal(np.diff(lm.sent_index), 1)
        # the edge samples sit on the crossings: with the clock's random jitter alone they split evenly
        lm = lane_model.LaneModel(self.params, noise=False, jitter=True, seed=3)
        data, edge = run(lm, 300)
        np.testing.assert_array_equal(data, lm.sent)
        early, late = votes(data, edge)
        self.assertGreater(early + late, 4000)
        self.assertLess(abs(early - late), 0.08 * (early + late))

    def test_a_quarter_ui_off_votes_one_way(self):
        # a larger code is a later clock: the edge sample falls in the later bit, so it equals it (late);
        # a clock that samples early sees the edge sample equal the earlier bit
        for code, side in ((RIGHT + 8, "late"), (RIGHT - 8, "early")):
            lm = lane_model.LaneModel(self.params, noise=False, jitter=False)
            data, edge = run(lm, 20, code)
            np.testing.assert_array_equal(data, lm.sent)
            early, late = votes(data, edge)
            self.assertGreater(early + late, 250)
            self.assertEqual((early, late) if side == "early" else (late, early), (early + late, 0))
            self.assertEqual(lane_model.edge_votes(self.params, code, 20),
                             (early, late))

    def test_watch_gives_the_data_instants_with_the_sinusoidal_jitter(self):
        lm = lane_model.LaneModel(self.params, noise=False, jitter=False)
        lm.watch = []
        run(lm, 3)
        taus = np.concatenate([tau for tau, _ in lm.watch])
        d0, _, d1, _ = lane_model.sampling_taus(self.params, RIGHT)
        np.testing.assert_allclose(taus[1::2], d0, atol=1e-15)
        np.testing.assert_allclose(taus[0::2], d1, atol=1e-15)
        self.assertEqual(sum(wrong for _, wrong in lm.watch), 0)
        # 0.4 UIpp at 20 MHz over two of its periods: the instants swing +-0.2 UI about the same points
        jittered = lane_model.LaneModel(self.params, noise=False, jitter=False, sj_uipp=0.4, sj_hz=20e6)
        jittered.watch = []
        run(jittered, 50)
        swing = np.concatenate([tau for tau, _ in jittered.watch]) - np.tile([d1, d0], 800)
        swing = (swing + UI / 2) % UI - UI / 2
        self.assertAlmostEqual(swing.max() / UI, 0.2, delta=0.005)
        self.assertAlmostEqual(swing.min() / UI, -0.2, delta=0.005)
        self.assertAlmostEqual(jittered.sj_uipp, 0.4)
        # half a UI late every data sample sits on a crossing and some decide wrong
        late = lane_model.LaneModel(self.params, noise=False, jitter=True, seed=2)
        late.watch = []
        data, _ = run(late, 20, code=RIGHT + 16)
        wrong = sum(w for _, w in late.watch)
        self.assertEqual(wrong, int(np.sum(data != late.sent)))
        self.assertGreater(wrong, 0)

    def test_word_bit_order(self):
        lm = lane_model.LaneModel(self.params, noise=False, jitter=False)
        data, edge = run(lm, 8)
        sent = lm.sent
        np.testing.assert_array_equal(lm.source.at(lm.sent_index), sent)
        np.testing.assert_array_equal(sent[:127], pulse.prbs7(254)[lm.sent_index[0] % 127:][:127])
        # bit 0 earliest: the word's bits are the sent bits in time order
        first = lane_model.unpack(lane_model.LaneModel(self.params, noise=False, jitter=False).word(RIGHT, MID, 0)[0])
        np.testing.assert_array_equal(first, sent[:32])
        # each sampler forced to 1 by its own offset, given in the order (D0, E0, D1, E1)
        for sampler, stream, parity in ((0, 0, 1), (1, 1, 1), (2, 0, 0), (3, 1, 0)):
            offsets = [0.0] * 4
            offsets[sampler] = 1000.0
            lm = lane_model.LaneModel(self.params, noise=False, jitter=False, offsets_mv=offsets)
            bits = run(lm, 4)[stream]
            self.assertTrue(np.all(bits[parity::2] == 1), f"sampler {sampler}")
            if stream == 0:
                np.testing.assert_array_equal(bits[1 - parity::2], lm.sent[1 - parity::2])
        # trims in the same order: D0 at 127 adds 63 LSB (126 mV) and decides 1 throughout
        lm = lane_model.LaneModel(self.params, noise=False, jitter=False)
        data = run(lm, 4, trims=[127, 64, 64, 64])[0]
        self.assertTrue(np.all(data[1::2] == 1))
        np.testing.assert_array_equal(data[0::2], lm.sent[0::2])

    def test_mute_leaves_noise_and_offset(self):
        lm = lane_model.LaneModel(self.params, noise=False, jitter=False, offsets_mv=[1.0, -1.0, 1.0, -1.0])
        data, edge = run(lm, 4, mute=1)
        self.assertTrue(np.all(data == 1) and np.all(edge == 0))
        lm = lane_model.LaneModel(self.params, seed=5)
        data, _ = run(lm, 200, mute=1)
        self.assertAlmostEqual(float(data.mean()), 0.5, delta=0.03)
        # a trim of one LSB against a 0.5 mV offset: 2 mV (trim 65) wins over -0.5 mV + noise of 1.1 mV
        lm = lane_model.LaneModel(self.params, seed=5, offsets_mv=[-0.5] * 4)
        low = run(lm, 200, trims=[64] * 4, mute=1)[0].mean()
        high = run(lm, 200, trims=[66] * 4, mute=1)[0].mean()
        self.assertLess(low, 0.45)
        self.assertGreater(high, 0.9)

    def test_idle_restarts_on_ckib_and_the_front_end_wakes(self):
        lm = lane_model.LaneModel(self.params, noise=False, jitter=False, offsets_mv=[0, 0, 1000.0, 0])
        run(lm, 2)
        before = lm.sent_index[-1]
        lm.idle(1e-6 + 30e-12)
        data, _ = run(lm, 3)
        self.assertTrue(np.all(data[0::2] == 1))             # a word still begins with D1
        jump = lm.sent_index[64] - before
        self.assertAlmostEqual(jump, (1e-6 + 30e-12) / UI, delta=3)
        # with the wake time of 1 ns, the first ~16 bits see no data: D0 decides 0
        odd = data[1::2]
        sent = lm.sent[64:][1::2]
        self.assertTrue(np.all(odd[:7] == 0))
        np.testing.assert_array_equal(odd[9:], sent[9:])

    def test_trims_return_after_an_idle_as_the_tables_give(self):
        # trim 0's tp - tn starts 64 LSB from its value and returns linearly over 8 ns; bit 6 alone
        # strays 4 LSB while waking, which trim 0 does not see
        grid = np.arange(33) * 0.25e-9
        zero = list(64 * (1 - grid / grid[-1]))
        bit6 = -64 * (1 - grid / grid[-1]) + 4 * np.sin(np.pi * grid / grid[-1])
        bits = [[0.0] * 33 for _ in range(6)] + [list(bit6)]
        params = copy.deepcopy(self.params)
        params["trim_wake"] = {"dt_s": 0.25e-9, "zero_lsb": zero, "bit_lsb": bits}
        params["bias"]["wake_s"] = 0.0
        # D0's offset of +64 LSB (128 mV) is cancelled by trim 0 once settled
        lm = lane_model.LaneModel(params, noise=False, jitter=False, offsets_mv=[128.0, 0, 0, 0])
        trims = [0, 64, 64, 64]
        data = run(lm, 2, trims=trims)[0]
        np.testing.assert_array_equal(data, lm.sent)
        # the code turned 16 times forward (2 ns of clock) before the idle: the trims' return still
        # counts from the first word after it
        code = RIGHT
        for _ in range(33):
            code += 31
            lm.word(code % 64, trims, 0)
        lm.word(RIGHT, trims, 0)
        self.assertEqual(lm.code, RIGHT + 16 * 64)
        lm.idle(1e-6)
        data = run(lm, 6, trims=trims)[0]
        sent = lm.sent[-len(data):]
        odd = data[1::2]
        since = np.arange(len(odd)) * 2 * UI
        # D0 decides 1 while the trim's error keeps its threshold above the zero level's 0.1 V (the
        # first 1.75 ns); settled, every bit is right
        self.assertTrue(np.all(odd[since < 1.2e-9] == 1))
        self.assertFalse(np.all(odd[since > 2.5e-9] == 1))
        np.testing.assert_array_equal(odd[since > 8.5e-9], sent[1::2][since > 8.5e-9])
        np.testing.assert_array_equal(data[0::2], sent[0::2])
        # the mid-scale samplers see bit 6's own error: 4 LSB (8 mV) at most, within the eye
        self.assertAlmostEqual(float(np.max(np.abs(lm.trim_error[2]))), 4.0, delta=0.01)
        self.assertAlmostEqual(float(lm.trim_error[0][0]), 64.0)

    def test_frequency_offset_sign(self):
        # ppm > 0: the transmitter is faster, so the sampled index skips a bit now and then
        for ppm, step in ((2000.0, 2), (-2000.0, 0)):
            lm = lane_model.LaneModel(self.params, ppm=ppm, noise=False, jitter=False)
            run(lm, 100)
            steps = set(np.diff(lm.sent_index).tolist())
            self.assertEqual(steps, {1, step})

    def test_prbs31(self):
        ref = [1] * 31
        for n in range(31, 2000):
            ref.append(ref[n - 31] ^ ref[n - 28])
        src = lane_model.Prbs31()
        np.testing.assert_array_equal(src(src.FIRST, 2000), ref)
        np.testing.assert_array_equal(src.at(np.array([src.FIRST + 1500, src.FIRST + 7])), [ref[1500], ref[7]])

    def test_lock_codes_of_the_rectangle(self):
        locks, balance = lane_model.lock_codes(self.params, words=6)
        # the crossing sits on the edge clock at code RIGHT, and once more 32 codes (one UI) on: the loop
        # dithers about it, between RIGHT - 1 and RIGHT or between RIGHT and RIGHT + 1
        self.assertEqual(len(locks), 2)
        self.assertEqual(locks[1] - locks[0], 32)
        self.assertIn(locks[0], (RIGHT - 1, RIGHT))
        self.assertGreater(balance[RIGHT - 4], 0)
        self.assertLess(balance[RIGHT + 4], 0)

    def test_garbled_parameters_and_arguments_raise(self):
        for mutate in (lambda p: p.pop("clock"), lambda p: p["pulse"].__setitem__("h_v", [float("nan")] * 50),
                       lambda p: p["clock"]["delay_s"].pop("ckqb"), lambda p: p.pop("trim_wake"),
                       lambda p: p["trim_wake"]["bit_lsb"].pop(),
                       lambda p: p["trim_wake"].__setitem__("zero_lsb", [0.0, 1.0]),
                       lambda p: p["trim_wake"].__setitem__("dt_s", 0.0)):
            p = copy.deepcopy(self.params)
            mutate(p)
            with self.assertRaises(pulse.ParamsError):
                lane_model.LaneModel(p)
        with self.assertRaises(pulse.ParamsError):
            lane_model.LaneModel({})
        lm = lane_model.LaneModel(self.params)
        for code, trims in ((64, MID), (-1, MID), (3, [64] * 3), (3, [64, 64, 64, 128])):
            with self.assertRaises(ValueError):
                lm.word(code, trims, 0)
        with self.assertRaises(ValueError):
            lane_model.LaneModel(self.params, offsets_mv=[1.0, 2.0])
        with self.assertRaises(ValueError):
            lane_model.LaneModel(self.params, pattern="prbs9")


if __name__ == "__main__":
    unittest.main()
