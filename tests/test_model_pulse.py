import copy
import json
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pulse  # noqa: E402
import spicewave  # noqa: E402

UI = 62.5e-12
T8 = 2 * UI
DT = 0.5e-12
START = 1.0e-9
SPAN = 40 * UI


def synthetic(shape, v0, ctle_noise=1e-3, sampler_noise=0.5e-3, cki0=60e-12, wake=1e-9, lsb=2e-3,
              offset=0.0, trim_wake=None):
    """Model parameters around a pulse h(tau) = shape(tau) on the measurement grid, with ideal clocks:
    CKI at cki0 + c T/64 after the I clock's crossing, the other pins a quarter period apart. The trims
    return at once after an idle unless trim_wake gives the DAC's tables."""
    tau = START + np.arange(int(round(SPAN / DT))) * DT
    h = np.asarray(shape(tau), dtype=float)
    cki = cki0 + np.arange(64) * T8 / 64
    return {
        "corner": "synthetic", "vdd": 0.7, "ui_s": UI, "t0_s": 0.2e-9,
        "pulse": {"tau_start_s": START, "dt_s": DT, "h_v": list(h), "v0_v": v0,
                  "tau_peak_s": float(tau[np.argmax(h)])},
        "noise": {"ctle_rms_v": ctle_noise, "sampler_rms_v": sampler_noise},
        "sampler": {"offset_v": offset, "lsb_v": lsb, "aperture_s": 0.0},
        "clock": {"period_s": T8, "i_cross_s": 12.5e-12,
                  "delay_s": {"cki": list(cki), "ckq": list(cki + T8 / 4), "ckib": list(cki + T8 / 2),
                              "ckqb": list(cki + 3 * T8 / 4)}},
        "bias": {"wake_s": wake},
        "trim_wake": trim_wake or {"dt_s": 0.25e-9, "zero_lsb": [0.0], "bit_lsb": [[0.0]] * 7},
    }


def staircase(cursors, centre):
    """A pulse whose cursors at `centre` are the given {k: c_k}: c_k over [centre + (k - 1/2) UI,
    centre + (k + 1/2) UI)."""
    def shape(tau):
        out = np.zeros_like(tau)
        for k, c in cursors.items():
            lo = centre + (k - 0.5) * UI
            out[(tau >= lo) & (tau < lo + UI)] = c
        return out
    return shape


class PulseTest(unittest.TestCase):
    def setUp(self):
        # a 1 UI rectangle of 0.2 V whose edges lie between grid points, at 1.3 ns
        self.edge = START + (600 + 0.5) * DT
        self.params = synthetic(lambda tau: np.where((tau > self.edge) & (tau < self.edge + UI), 0.2, 0.0),
                                v0=-0.1)

    def test_waveform_of_a_pattern(self):
        bits = [0, 1, 1, 0, 1, 0, 0]
        centre = self.edge + UI / 2
        t = 0.2e-9 + np.arange(len(bits)) * UI + centre
        v = pulse.waveform(self.params, bits, t)
        np.testing.assert_allclose(v, np.where(np.array(bits) == 1, 0.1, -0.1), atol=1e-12)
        # before bit 0 and after the last bit the line holds their levels
        early = pulse.waveform(self.params, [1, 0], [0.2e-9 - 3 * UI + centre])
        late = pulse.waveform(self.params, [0, 1], [0.2e-9 + 5 * UI + centre])
        np.testing.assert_allclose([early[0], late[0]], [0.1, 0.1], atol=1e-12)

    def test_waveform_follows_the_bit_timing(self):
        # the lone 1's response sits exactly one UI later when the 1 moves one bit later
        t = 0.2e-9 + self.edge + np.linspace(-20e-12, UI + 20e-12, 57)
        a = pulse.waveform(self.params, [0, 1, 0, 0], t + UI)
        b = pulse.waveform(self.params, [0, 0, 1, 0], t + 2 * UI)
        np.testing.assert_allclose(a, b, atol=1e-12)

    def test_cursors(self):
        params = synthetic(staircase({-1: 0.02, 0: 0.2, 1: -0.05, 2: 0.03}, 1.3e-9), v0=-0.1)
        k, c = pulse.cursors(params, 1.3e-9)
        found = dict(zip(k.tolist(), c.tolist()))
        self.assertAlmostEqual(found[0], 0.2)
        self.assertAlmostEqual(found[1], -0.05)
        self.assertAlmostEqual(found[2], 0.03)
        self.assertAlmostEqual(found[-1], 0.02)
        self.assertAlmostEqual(found[5], 0.0)
        self.assertTrue(np.all((1.3e-9 + k * UI >= START) & (1.3e-9 + k * UI < START + SPAN)))

    def test_prbs7_is_the_bench_sequence(self):
        np.testing.assert_array_equal(pulse.prbs7(300), spicewave.prbs7(300))
        seq = pulse.prbs7(254)
        np.testing.assert_array_equal(seq[:127], seq[127:])
        self.assertEqual(int(seq[:127].sum()), 64)

    def test_missing_or_garbled_parameters_raise(self):
        bad = []
        for path, value in ((("pulse", "v0_v"), None), (("pulse", "v0_v"), float("nan")),
                            (("noise", "ctle_rms_v"), -1.0), (("pulse", "h_v"), ["x"] * 100),
                            (("pulse", "h_v"), [0.1] * 5), (("clock", "delay_s", "ckq"), [1e-12] * 63),
                            (("sampler", "lsb_v"), "2e-3"), (("pulse", "tau_peak_s"), 9e-9)):
            p = copy.deepcopy(self.params)
            node = p
            for key in path[:-1]:
                node = node[key]
            if value is None:
                del node[path[-1]]
            else:
                node[path[-1]] = value
            bad.append(p)
        bad += [{}, [], "params", None]
        for p in bad:
            with self.assertRaises(pulse.ParamsError):
                pulse.check(p)
        pulse.check(self.params)

    def test_load_rejects_a_garbled_file(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "model_params.json")
            with open(path, "w") as f:
                f.write(json.dumps(self.params)[:-40])
            with self.assertRaises(pulse.ParamsError):
                pulse.load(path)
            with self.assertRaises(OSError):
                pulse.load(os.path.join(d, "none.json"))


if __name__ == "__main__":
    unittest.main()
