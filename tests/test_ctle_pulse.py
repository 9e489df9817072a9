import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ctle_response  # noqa: E402
from model import channel, ctle_pulse  # noqa: E402

UI = 62.5e-12
EDGE = 25e-12
AMP = 0.8
DF = 50e6
DT = 0.5e-12


def one_pole(gain, tau_pole, f_max=1e12, codes=1):
    """An AC run's response with a matched receiver (V_pin / E = 1/2) and H = gain / (1 + j w tau_pole)."""
    f = np.arange(int(round(f_max / DF)) + 1) * DF
    pin = np.full((codes, len(f)), 0.5, dtype=complex)
    out = pin * gain / (1 + 2j * np.pi * f * tau_pole)
    return {"f": f, "pin": pin, "out": out}


def delay_line(delay):
    def sparams(f):
        s21 = np.exp(-2j * np.pi * np.asarray(f) * delay)
        return s21, np.zeros_like(s21)
    return sparams


def trapezoid_through_pole(t, amp, width, edge, tau_pole):
    """A trapezoid (rise from -edge/2, width at half height) through a one-pole low-pass, closed form: each
    edge is the difference of two ramps, and a ramp through the pole is t - tau (1 - exp(-t / tau))."""
    def ramp(x):
        x = np.maximum(x, 0)
        return x - tau_pole * (1 - np.exp(-x / tau_pole))
    rise, fall = -edge / 2, width - edge / 2
    return amp / edge * (ramp(t - rise) - ramp(t - rise - edge) - ramp(t - fall) + ramp(t - fall - edge))


class TransformTest(unittest.TestCase):
    def test_one_pole_closed_form(self):
        delay, gain, tau_pole = 1.2e-9, 2.0, 20e-12
        got = ctle_pulse.pulse(one_pole(gain, tau_pole), 0, AMP, EDGE, sparams=delay_line(delay),
                               filtered=False)
        tau = got["tau_start_s"] + np.arange(len(got["h_v"])) * got["dt_s"]
        want = gain / 2 * trapezoid_through_pole(tau - delay, AMP, UI, EDGE, tau_pole)
        self.assertLess(np.abs(np.array(got["h_v"]) - want).max(), 1e-3 * want.max())
        # a half-UI shift or a factor of 2 would miss by far more
        self.assertGreater(np.abs(gain / 2 * trapezoid_through_pole(tau - delay - UI / 2, AMP, UI, EDGE, tau_pole)
                                  - want).max(), 0.3 * want.max())
        self.assertAlmostEqual(got["v0_v"], -AMP / 2 * gain / 2, places=9)

    def test_lowpass_applied(self):
        response = one_pole(1.0, 1e-12)
        plain = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9), filtered=False)
        low = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        band = np.fft.rfftfreq(len(low["h_v"]), DT) > 27e9
        self.assertLess(np.abs(np.fft.rfft(low["h_v"]))[band].max(),
                        1e-2 * np.abs(np.fft.rfft(plain["h_v"]))[band].max())
        self.assertAlmostEqual(sum(low["h_v"]), sum(plain["h_v"]), delta=1e-3 * sum(plain["h_v"]))
        g = ctle_pulse.lowpass([0, 18e9, 22e9, 26e9, 40e9])
        np.testing.assert_allclose(g, [1, 1, 0.5, 0, 0], atol=1e-12)

    def test_code_selects_row(self):
        response = one_pole(1.0, 10e-12, codes=2)
        response["out"][1] *= 3
        h0 = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        h1 = ctle_pulse.pulse(response, 1, AMP, EDGE, sparams=delay_line(1.2e-9))
        self.assertAlmostEqual(h1["peak_v"], 3 * h0["peak_v"], places=9)
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.pulse(response, 2, AMP, EDGE)

    def test_mismatched_load(self):
        # a series resistor as the channel into a 100 ohm a side receiver: V_pin / E = RL / (50 + R + RL)
        r, rl = 20.0, 100.0
        f = np.array([0.0, 1e9])

        def sparams(f):
            s = channel.series_r(r, f).s
            return s[:, 1, 0], s[:, 1, 1]
        got = ctle_pulse.pin_response(f, np.full(2, rl / (50 + rl)), sparams=sparams)
        np.testing.assert_allclose(got, rl / (50 + r + rl), rtol=1e-12)

    def test_channel_default(self):
        # with a matched receiver and H = 1 the pulse is the channel's own, as model/channel.py gives it;
        # without the CTLE's shelf its tail outlasts the receiver's window, so the window is longer
        got = ctle_pulse.pulse(one_pole(1.0, 0.0, f_max=100e9), 0, AMP, EDGE, filtered=False, span=64 * UI)
        t, v = channel.pulse_response(AMP, df=DF, dt=DT, edge=EDGE, start=-EDGE / 2)
        tau = got["tau_start_s"] + np.arange(len(got["h_v"])) * DT
        want = np.interp(tau, t, v)
        self.assertLess(np.abs(np.array(got["h_v"]) - want).max(), 1e-3 * want.max())

    def test_bad_responses(self):
        good = one_pole(1.0, 10e-12, f_max=30e9)
        for key, value in (("pin", good["pin"][:, :-1]), ("out", good["out"] * np.nan),
                           ("f", good["f"] + 1.0), ("pin", good["pin"] * 0)):
            bad = dict(good, **{key: value})
            with self.assertRaises(ctle_pulse.ResponseError):
                ctle_pulse.pulse(bad, 0, AMP, EDGE)
        short = one_pole(1.0, 10e-12, f_max=20e9)
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.pulse(short, 0, AMP, EDGE)


class AgreementTest(unittest.TestCase):
    def test_scaled_pulse(self):
        response = one_pole(1.0, 10e-12)
        deck = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        ours = dict(deck, h_v=[1.1 * x for x in deck["h_v"]])
        found = ctle_pulse.agreement(ours, deck)
        self.assertAlmostEqual(found["worst_pct"], 10.0, places=6)
        self.assertAlmostEqual(found["peak_pct"], 10.0, places=6)
        self.assertAlmostEqual(found["main_pct"], 10.0, places=6)
        self.assertEqual(ctle_pulse.agreement(deck, deck)["worst_pct"], 0.0)
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.agreement(dict(deck, h_v=deck["h_v"][:-1]), deck)


class TablesTest(unittest.TestCase):
    def write(self, d, rows=ctle_response.POINTS, skip=None, garble=None):
        f = np.arange(rows) * ctle_response.DF
        for code in range(ctle_pulse.CODES):
            if code == skip:
                continue
            with open(os.path.join(d, f"ctle_ac_c{code}.dat"), "w") as fh:
                fh.write(" frequency pin_re pin_im out_re out_im\n")
                for x in f:
                    fh.write(f" {x:.10e} 0.5 0.0 {0.4 + code * 0.01:.6f} 0.0\n")
                if code == garble:
                    fh.write(" 1.0e+09 0.5 nonsense 0.4 0.0\n")

    def test_good_tables(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            r = ctle_response.read(d)
            self.assertEqual(r["out"].shape, (ctle_pulse.CODES, ctle_response.POINTS))
            self.assertAlmostEqual(r["out"][3, 0].real, 0.43)

    def test_missing_short_garbled(self):
        for kwargs in ({"skip": 7}, {"rows": ctle_response.POINTS - 1}, {"garble": 2}):
            with tempfile.TemporaryDirectory() as d:
                self.write(d, **kwargs)
                with self.assertRaises(ctle_pulse.ResponseError, msg=str(kwargs)):
                    ctle_response.read(d)

    def test_empty_table(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            open(os.path.join(d, "ctle_ac_c0.dat"), "w").close()
            with self.assertRaises(ctle_pulse.ResponseError):
                ctle_response.read(d)


if __name__ == "__main__":
    unittest.main()
