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


def straight(gain, reach=10.0):
    x = np.linspace(-reach, reach, 401)
    return np.array([x, gain * x])


def two_stages(one, two, f_max=1e12, codes=1, curves=None):
    """An AC run's response with a matched receiver (V_pin / E = 1/2) and stages one and two, each a
    function of f giving (H, V_s / V_in) for every code's row; gates follow the inputs. The curves are
    straight lines of the DC gains unless given."""
    f = np.arange(int(round(f_max / DF)) + 1) * DF
    pin = np.full((codes, len(f)), 0.5, dtype=complex)
    h1, s1 = (np.broadcast_to(a, (codes, len(f))) for a in one(f))
    h2, s2 = (np.broadcast_to(a, (codes, len(f))) for a in two(f))
    m1 = pin * h1
    response = {"f": f, "pin": pin, "gate1": pin.copy(), "source1": pin * s1, "m1": m1, "gate2": m1.copy(),
                "source2": m1 * s2, "out": m1 * h2}
    if curves is None:
        curves = straight(h1[0, 0].real), straight(h2[0, 0].real)
    response["curve1"], response["curve2"] = curves
    return response


def pole(gain, tau_pole, source=0.5):
    """H = gain / (1 + j w tau_pole), with the sources at a fixed share of the input."""
    return lambda f: (gain / (1 + 2j * np.pi * f * tau_pole), np.full(len(f), source, dtype=complex))


def peaking(gain, share, f_zero, f_pole):
    """A degenerated stage: the sources follow the input by share up to f_zero, the pair's current is
    (1 - V_s / V_in) of the input's and the load has its pole at f_pole. DC gain gain, peaking
    1 / (1 - share)."""
    def stage(f):
        s = share / (1 + 1j * f / f_zero)
        return gain / (1 - share) * (1 - s) / (1 + 1j * f / f_pole), s
    return stage


def one_pole(gain, tau_pole, f_max=1e12, codes=1):
    """Stage 1 a pole of gain, stage 2 flat at unity."""
    return two_stages(pole(gain, tau_pole), pole(1.0, 0.0), f_max, codes)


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
        for form in ctle_pulse.FORMS:
            got = ctle_pulse.pulse(one_pole(gain, tau_pole), 0, AMP, EDGE, sparams=delay_line(delay),
                                   filtered=False, form=form)
            tau = got["tau_start_s"] + np.arange(len(got["h_v"])) * got["dt_s"]
            want = gain / 2 * trapezoid_through_pole(tau - delay, AMP, UI, EDGE, tau_pole)
            self.assertLess(np.abs(np.array(got["h_v"]) - want).max(), 1e-3 * want.max(), form)
            self.assertAlmostEqual(got["v0_v"], -AMP / 2 * gain / 2, places=9)
        # a half-UI shift or a factor of 2 would miss by far more
        self.assertGreater(np.abs(gain / 2 * trapezoid_through_pole(tau - delay - UI / 2, AMP, UI, EDGE, tau_pole)
                                  - want).max(), 0.3 * want.max())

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
        delay, poles = 1.2e-9, (10e-12, 40e-12)
        response = two_stages(lambda f: (1 / (1 + 2j * np.pi * f[None, :] * np.array(poles)[:, None]),
                                         np.full((2, len(f)), 0.5, dtype=complex)),
                              pole(1.0, 0.0), codes=2)
        for code, tau_pole in enumerate(poles):
            got = ctle_pulse.pulse(response, code, AMP, EDGE, sparams=delay_line(delay), filtered=False)
            tau = got["tau_start_s"] + np.arange(len(got["h_v"])) * got["dt_s"]
            want = trapezoid_through_pole(tau - delay, AMP, UI, EDGE, tau_pole) / 2
            self.assertLess(np.abs(np.array(got["h_v"]) - want).max(), 1e-3 * want.max(), code)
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
        ctle_pulse.pulse(good, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        for key, value in (("pin", good["pin"][:, :-1]), ("out", good["out"] * np.nan),
                           ("f", good["f"] + 1.0), ("pin", good["pin"] * 0), ("source1", good["gate1"]),
                           ("m1", None), ("curve2", good["curve2"][:, :5]), ("curve1", [[0, 1], [0]])):
            bad = dict(good, **{key: value})
            if value is None:
                del bad[key]
            with self.assertRaises(ctle_pulse.ResponseError, msg=key):
                ctle_pulse.pulse(bad, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        short = one_pole(1.0, 10e-12, f_max=20e9)
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.pulse(short, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.pulse(good, 0, AMP, EDGE, sparams=delay_line(1.2e-9), form="nokit")


STAGE = peaking(1.0, 0.6, 4e9, 15e9)


class FormsTest(unittest.TestCase):
    def test_identity_curves_give_the_linear_pulse(self):
        response = two_stages(STAGE, STAGE, f_max=30e9, curves=(straight(1.0), straight(1.0)))
        linear = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9), form="linear")
        for form in ("wiener", "pair"):
            got = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9), form=form)
            self.assertLess(np.abs(np.array(got["h_v"]) - linear["h_v"]).max(), 1e-9 * linear["peak_v"], form)
            self.assertAlmostEqual(got["v0_v"], linear["v0_v"], places=12)

    def test_slow_step_settles_on_the_curves(self):
        x = np.linspace(-1, 1, 801)
        curve = np.array([x, 0.3 * np.tanh(x / 0.3)])
        response = two_stages(STAGE, STAGE, f_max=30e9, curves=(curve, curve))
        n = int(round(1 / (DF * DT)))
        t = np.arange(n) * DT
        # from -0.25 V to 0.4 V over 1 ns at 2 ns, back at 12 ns, one period of 20 ns
        rise = np.clip((t - 2e-9) / 1e-9, 0, 1) - np.clip((t - 12e-9) / 1e-9, 0, 1)
        v_pin = -0.25 + 0.65 * (0.5 - 0.5 * np.cos(np.pi * rise))
        settled = (t > 9e-9) & (t < 11e-9), (t > 19e-9)
        for form in ("wiener", "pair"):
            v = ctle_pulse.stages(v_pin, response, 0, form)
            for level, where in zip((0.4, -0.25), settled):
                want = 0.3 * np.tanh(0.3 * np.tanh(level / 0.3) / 0.3)
                np.testing.assert_allclose(v[where], want, atol=1e-5, err_msg=form)
        # the curves compress: the linear form stands far from them at 0.4 V
        linear = ctle_pulse.stages(v_pin, response, 0, "linear")
        self.assertGreater(linear[settled[0]].min() - 0.3 * np.tanh(np.tanh(0.4 / 0.3)), 0.1)

    def test_pair_compresses_edges_more(self):
        # a lone 1 from a deep zero level: the pair steers at the edge where the Wiener form's curve is
        # still near its slope at zero, so its peak stands lower
        x = np.linspace(-1, 1, 801)
        curve = np.array([x, 0.3 * np.tanh(x / 0.3)])
        response = two_stages(STAGE, STAGE, f_max=30e9, curves=(curve, curve))
        wiener = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9), form="wiener")
        pair = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9), form="pair")
        linear = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9), form="linear")
        self.assertLess(pair["peak_v"], wiener["peak_v"])
        self.assertLess(wiener["peak_v"], linear["peak_v"])

    def test_curves_checked(self):
        good = two_stages(STAGE, STAGE, f_max=30e9)
        x, y = straight(1.0)
        dip = y.copy()
        dip[250] = dip[248]
        steep = np.array([x, 1.2 * y])
        for key, curve in (("curve1", np.array([x, dip])), ("curve2", np.array([x[::-1], y[::-1]])),
                           ("curve1", steep), ("curve2", np.array([x + 20, y]))):
            with self.assertRaises(ctle_pulse.ResponseError, msg=key):
                ctle_pulse.check_response(dict(good, **{key: curve}))
        # a stage whose curve at DC is steeper than its degeneration can hold
        x = np.linspace(-1, 1, 801)
        bad = two_stages(peaking(1.0, 0.6, 4e9, 15e9), STAGE, f_max=30e9,
                         curves=(np.array([x, x + 2 * x ** 3]), straight(1.0)))
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.pulse(bad, 0, AMP, EDGE, form="pair")


class AgreementTest(unittest.TestCase):
    def test_scaled_pulse(self):
        response = one_pole(1.0, 10e-12)
        deck = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        ours = dict(deck, h_v=[1.1 * x for x in deck["h_v"]])
        found = ctle_pulse.agreement(ours, deck)
        self.assertAlmostEqual(found["worst_pct"], 10.0, places=6)
        self.assertAlmostEqual(found["peak_pct"], 10.0, places=6)
        self.assertAlmostEqual(found["main_pct"], 10.0, places=6)
        self.assertAlmostEqual(found["post2_pct"], 10.0, places=6)
        self.assertAlmostEqual(found["post2_v"][0], 1.1 * found["post2_v"][1], places=12)
        self.assertEqual(ctle_pulse.agreement(deck, deck)["worst_pct"], 0.0)
        with self.assertRaises(ctle_pulse.ResponseError):
            ctle_pulse.agreement(dict(deck, h_v=deck["h_v"][:-1]), deck)

    def test_cursors_one_ui_apart(self):
        response = one_pole(1.0, 10e-12)
        deck = ctle_pulse.pulse(response, 0, AMP, EDGE, sparams=delay_line(1.2e-9))
        found = ctle_pulse.agreement(deck, deck)
        tau = deck["tau_start_s"] + np.arange(len(deck["h_v"])) * DT
        for name, k in (("main_v", 0), ("post1_v", 1), ("post2_v", 2)):
            self.assertAlmostEqual(found[name][1], np.interp(found["tau_main_s"] + k * UI, tau, deck["h_v"]),
                                   places=12)


def curve(x):
    """A pair's DC curve that turns over near 0.85 V, slope 0.88 at zero."""
    return 0.4 * np.tanh(2.2 * x) - 0.04 * x ** 3


# the AC tables' flat values, each stage's DC gain the curve's slope at zero
FLAT = {"pin": 0.5, "gate1": 0.5, "source1": 0.3, "m1": 0.44, "gate2": 0.44, "source2": 0.26, "out": 0.3872}


class TablesTest(unittest.TestCase):
    def write(self, d, rows=ctle_response.POINTS, skip=None, garble=None):
        f = np.arange(rows) * ctle_response.DF
        for code in range(ctle_pulse.CODES):
            if code == skip:
                continue
            with open(os.path.join(d, f"ctle_ac_c{code}.dat"), "w") as fh:
                fh.write(" frequency " + " ".join(ctle_response.COLUMNS) + "\n")
                values = " ".join(f"{FLAT[name]:.6f} {-0.001 * code:.6f}" for name in ctle_response.NODES)
                for x in f:
                    fh.write(f" {x:.10e} {values}\n")
                if code == garble:
                    fh.write(" 1.0e+09 0.5 nonsense\n")

    def write_dc(self, d, rows=ctle_response.SWEEP_POINTS, garble=False, shape=curve, copy=curve):
        emf = np.linspace(-ctle_response.SWEEP, ctle_response.SWEEP, rows)
        pin = emf / 2
        m1 = shape(pin)
        columns = {"pin": pin, "m1": m1, "out": curve(m1), "in2": emf / 2, "out2": copy(emf / 2)}
        with open(os.path.join(d, "ctle_dc.dat"), "w") as fh:
            fh.write(" v-sweep " + " ".join(columns) + "\n")
            for i, v in enumerate(emf):
                fh.write(f" {v:.6e} " + " ".join(f"{columns[c][i]:.10e}" for c in columns) + "\n")
            if garble:
                fh.write(" 0.5 nonsense 0.1 0.1 0.1 0.1\n")

    def test_good_tables(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            self.write_dc(d)
            r = ctle_response.read(d)
            self.assertEqual(r["out"].shape, (ctle_pulse.CODES, ctle_response.POINTS))
            self.assertAlmostEqual(r["m1"][3, 0], 0.44 - 0.003j)
            x, y = r["curve1"]
            self.assertAlmostEqual(y.max(), curve(np.linspace(0, 1, 100001)).max(), places=4)
            self.assertLess(x[-1], 0.9)
            ctle_pulse.pulse(r, 6, AMP, EDGE)

    def test_missing_short_garbled(self):
        for kwargs in ({"skip": 7}, {"rows": ctle_response.POINTS - 1}, {"garble": 2}):
            with tempfile.TemporaryDirectory() as d:
                self.write(d, **kwargs)
                self.write_dc(d)
                with self.assertRaises(ctle_pulse.ResponseError, msg=str(kwargs)):
                    ctle_response.read(d)

    def test_empty_table(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            self.write_dc(d)
            open(os.path.join(d, "ctle_ac_c0.dat"), "w").close()
            with self.assertRaises(ctle_pulse.ResponseError):
                ctle_response.read(d)

    def test_bad_dc_tables(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            with self.assertRaises(ctle_pulse.ResponseError, msg="missing"):
                ctle_response.read(d)
        cases = (({"rows": ctle_response.SWEEP_POINTS - 1}, "rows"), ({"garble": True}, "not a table"),
                 ({"shape": lambda x: 0.4 * np.tanh(2.2 * x)}, "turned over"),
                 ({"copy": lambda x: curve(x) + 0.012 * np.sin(np.pi * x / 0.8)}, "copy"),
                 ({"shape": lambda x: curve(x) - 0.05 * np.exp(-((x - 0.2) / 0.02) ** 2)}, "not monotonic"))
        for kwargs, message in cases:
            with tempfile.TemporaryDirectory() as d:
                self.write(d)
                self.write_dc(d, **kwargs)
                with self.assertRaisesRegex(ctle_pulse.ResponseError, message):
                    ctle_response.read(d)


if __name__ == "__main__":
    unittest.main()
