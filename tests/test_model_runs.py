import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_runs as mr  # noqa: E402

VDD = 0.7
T8 = mr.T8


def square(t, rises, duty=0.5, edge=8e-12, low=0.0, high=VDD):
    """A clock crossing VDD/2 rising at each time of `rises` and falling duty x T8 later."""
    pts_t, pts_v = [], []
    for r in rises:
        f = r + duty * T8
        pts_t += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        pts_v += [low, high, high, low]
    return np.interp(t, pts_t, pts_v, left=low, right=low)


def gaussian_pulse(peak, centre, width=25e-12):
    return lambda tau: peak * np.exp(-0.5 * ((tau - centre) / width) ** 2)


class PulseRunTest(unittest.TestCase):
    def waves(self, pair_gain=1.0, peak=0.25):
        t = np.arange(0, mr.T0 + mr.PAIR_BIT * mr.UI + mr.H_START + mr.PAIR_SPAN + 20e-12, 0.25e-12)
        h = gaussian_pulse(peak, 1.3e-9)
        v0 = -0.137
        ripple = 0.01 * np.sin(2 * np.pi * t / (T8 / 4) + 0.3)
        v = (v0 + ripple + h(t - mr.T0 - mr.PULSE_BIT * mr.UI)
             + pair_gain * (h(t - mr.T0 - mr.PAIR_BIT * mr.UI) + h(t - mr.T0 - (mr.PAIR_BIT + 1) * mr.UI)))
        w = {"time": t, "v(sp)": 0.5 + v / 2, "v(sn)": 0.5 - v / 2}
        for k in range(4):
            w[f"v(ck{k})"] = square(t, 40e-12 + k * T8 / 4 + np.arange(60) * T8)
        return w, h, v0

    def test_pulse_and_zero_level(self):
        w, h, v0 = self.waves()
        p = mr.pulse_params(w, VDD)
        tau = p["tau_start_s"] + np.arange(len(p["h_v"])) * p["dt_s"]
        np.testing.assert_allclose(p["h_v"], h(tau), atol=0.004 * 0.25)
        self.assertAlmostEqual(p["tau_peak_s"], 1.3e-9, delta=0.6e-12)
        self.assertAlmostEqual(p["v0_v"], v0, delta=1e-5)
        self.assertAlmostEqual(p["kick_ripple_pp_v"], 0.02, delta=0.0005)
        # the level sum of a Gaussian of 25 ps: its area over a UI
        self.assertAlmostEqual(p["level_sum_v"], 0.25 * 25e-12 * np.sqrt(2 * np.pi) / mr.UI, delta=0.001)
        self.assertLess(p["pair_error_pct"], 0.5)
        self.assertAlmostEqual(p["pair_peak_ratio"], 1.0, delta=0.005)
        # the ripple at each pin against v0
        t_pin = 40e-12 + np.arange(4) * T8 / 4
        np.testing.assert_allclose(p["kick_at_pins_v"], 0.01 * np.sin(2 * np.pi * t_pin / (T8 / 4) + 0.3),
                                   atol=0.0015)

    def test_pair_off_the_sum(self):
        w, _, _ = self.waves(pair_gain=1.2)
        p = mr.pulse_params(w, VDD)
        self.assertAlmostEqual(p["pair_peak_ratio"], 1.2, delta=0.01)
        self.assertGreater(p["pair_error_pct"], 15)

    def test_an_inverted_or_dead_pulse_fails(self):
        for peak in (-0.25, 0.0):
            w, _, _ = self.waves(peak=peak)
            with self.assertRaises(mr.RunError):
                mr.pulse_params(w, VDD)

    def test_missing_vector_fails(self):
        w, _, _ = self.waves()
        del w["v(ck2)"]
        with self.assertRaises(KeyError):
            mr.pulse_params(w, VDD)

    def test_lowpass_keeps_slow_and_removes_fast(self):
        t = np.arange(4000) * mr.DT
        slow = np.sin(2 * np.pi * 5e9 * t)
        fast = np.sin(2 * np.pi * 32e9 * t)
        middle = slice(500, 3500)
        np.testing.assert_allclose(mr.lowpass(slow, mr.DT, 18e9, 26e9)[middle], slow[middle], atol=0.002)
        self.assertLess(np.abs(mr.lowpass(fast, mr.DT, 18e9, 26e9)[middle]).max(), 0.002)


class SamplerRunTest(unittest.TestCase):
    def waves(self, thresholds, invert=False):
        nper = max(s[3] for s in mr.STAIRS) + 2
        t = np.arange(0, 100e-12 + (nper + 1) * T8, 0.5e-12)
        w = {"time": t}
        edges = 100e-12 + 25e-12 + np.arange(nper + 1) * T8
        for k, (trim, centre, half, steps) in enumerate(mr.STAIRS):
            vals = mr.stair_values(centre, half, steps)
            w[f"v(ck{k})"] = square(t, edges)
            q = np.zeros_like(t)
            for j, e in enumerate(edges[:len(vals)]):
                decide = (vals[j] > thresholds[trim]) != invert
                q[t >= e + 30e-12] = VDD * decide
            w[f"v(q{k})"] = q
        # integration window: internal clock rises 3 ps after the pin, latch nodes fall 5 % at 11 ps
        w["v(xs0.ck)"] = square(t, edges + 3e-12)
        ab = np.full_like(t, VDD)
        for e in edges:
            m = (t > e + 3e-12) & (t < e + 3e-12 + 30e-12)
            ab[m] = VDD - 0.05 * VDD * (t[m] - e - 3e-12) / 11e-12
        w["v(xs0.a)"] = w["v(xs0.b)"] = ab
        return w

    def test_thresholds_offset_and_lsb(self):
        for thr in ({64: 0.8e-3, 0: 0.130, 127: -0.124}, {64: -2.3e-3, 0: 0.100, 127: -0.150}):
            p = mr.sampler_params(self.waves(thr), VDD)
            self.assertAlmostEqual(p["offset_v"], -thr[64], delta=0.21e-3)
            self.assertAlmostEqual(p["lsb_v"], (thr[0] - thr[127]) / 127, delta=0.015e-3)
            self.assertAlmostEqual(p["t_integration_s"], 11e-12, delta=0.6e-12)

    def test_a_sampler_that_never_flips_or_flips_backwards_fails(self):
        with self.assertRaises(mr.RunError):
            mr.sampler_params(self.waves({64: 0.02, 0: 0.130, 127: -0.124}), VDD)
        with self.assertRaises(mr.RunError):
            mr.sampler_params(self.waves({64: 0.0, 0: 0.130, 127: -0.124}, invert=True), VDD)


class ApertureRunTest(unittest.TestCase):
    def waves(self, aperture, edge_delay=20e-12):
        """The aperture deck's waveforms for an ideal sampler that decides `aperture` after its pin."""
        t = np.arange(0, 100e-12 + (len(mr.APERTURE_STEPS) + 3) * 125e-12, 0.5e-12)
        source = 100e-12 + np.arange(1, len(mr.APERTURE_STEPS) + 2) * 125e-12
        pins = source + edge_delay
        ck = np.zeros_like(t)
        for p in pins:
            ck += 0.7 * ((t >= p - 5e-12) & (t < p + 57.5e-12)) * np.clip((t - p + 5e-12) / 10e-12, 0, 1)
        crossings = source[:-1] + mr.APERTURE_STEPS
        level = np.where(np.searchsorted(crossings, t) % 2 == 0, -0.025, 0.025)
        vin = np.interp(t, t, level)
        q = np.zeros_like(t)
        for k, p in enumerate(pins[:-1]):
            decided = vin[np.searchsorted(t, p + aperture)] > 0
            q[(t >= p + 20e-12) & (t < pins[k + 1] + 20e-12)] = 0.7 * decided
        return {"time": t, "v(ck)": ck, "v(q)": q, "v(ip)": vin / 2 + 0.5, "v(in)": -vin / 2 + 0.5}

    def test_known_aperture_both_signs_of_the_edge(self):
        for aperture in (6e-12, 13e-12):
            got = mr.aperture_params(self.waves(aperture), 0.7)["aperture_s"]
            self.assertAlmostEqual(got, aperture, delta=1.0e-12)

    def test_one_contradicted_decision_at_the_instant(self):
        w = self.waves(10e-12)
        # the decision on the pin edge whose input crosses 2 ps after the instant goes the other way
        t = w["time"]
        source = 100e-12 + np.arange(1, len(mr.APERTURE_STEPS) + 2) * 125e-12
        k = int(np.argmin(np.abs(mr.APERTURE_STEPS - (10e-12 + 20e-12 + 2e-12))))
        pin = source[k] + 20e-12
        span = (t >= pin + 20e-12) & (t < pin + 125e-12 + 20e-12)
        w["v(q)"][span] = 0.7 - w["v(q)"][span]
        got = mr.aperture_params(w, 0.7)["aperture_s"]
        self.assertAlmostEqual(got, 10e-12, delta=1.0e-12)

    def test_a_sampler_that_never_flips_fails(self):
        w = self.waves(8e-12)
        w["v(q)"] = w["v(q)"] * 0
        with self.assertRaises(mr.RunError):
            mr.aperture_params(w, 0.7)


class ClockRunTest(unittest.TestCase):
    def test_phase_per_code_and_pins(self):
        inl = lambda c: 2e-12 * np.sin(2 * np.pi * np.asarray(c) / 16)
        n = len(mr.SWEEP)
        t = np.arange(0, mr.I_CROSS + (n + 2) * T8, 0.25e-12)
        refs = mr.I_CROSS + np.arange(1, n + 1) * T8
        codes = np.array(mr.SWEEP)
        mixer = refs + 14e-12 + codes * T8 / 64 + inl(codes)
        # the first period after a change lands 40 % of its move short, as a slow mixer does
        moved = (np.r_[0, np.diff(mixer - refs)] + T8 / 2) % T8 - T8 / 2
        first = np.r_[False, codes[1:] != codes[:-1]]
        mixer = mixer - np.where(first, 0.4 * moved, 0.0)
        # the last step of the wrap keeps code 0: the transition step's crossing is its own
        pts_t, pts_v = [], []
        for r in mixer:
            pts_t += [r - 10e-12, r + 10e-12, r + T8 / 2 - 10e-12, r + T8 / 2 + 10e-12]
            pts_v += [-1, 1, 1, -1]
        w = {"time": t, "v(oap)-v(oan)": np.interp(t, pts_t, pts_v, left=-1, right=-1),
             "v(cia)": square(t, mixer + 40e-12)}
        # the lines move 62 ps after each period's ideal crossing, past the mixer's crossing 14 ps after it
        sweep = mr.sweep_params(w, VDD, 87e-12)
        c = np.arange(64)
        np.testing.assert_allclose(sweep["mixer"], 14e-12 + c * T8 / 64 + inl(c), atol=0.05e-12)
        np.testing.assert_allclose(sweep["cia"], 54e-12 + c * T8 / 64 + inl(c), atol=0.05e-12)

        t2 = np.arange(0, mr.I_CROSS + mr.AFE_PERIODS * T8, 0.25e-12)
        first = {"cki": 64e-12, "ckq": 95e-12, "ckib": 126.4e-12, "ckqb": 158e-12}
        duty = {"cki": 0.5, "ckq": 0.48, "ckib": 0.52, "ckqb": 0.5}
        afe_w = {"time": t2}
        for pin in mr.PINS:
            afe_w[f"v(x1.{pin})"] = square(t2, mr.I_CROSS + first[pin] + np.arange(-1, mr.AFE_PERIODS) * T8,
                                           duty=duty[pin])
        afe = mr.afe_params(afe_w, VDD)
        for pin in mr.PINS:
            self.assertAlmostEqual(afe[pin]["delay_s"], first[pin] % T8, delta=0.05e-12)
            self.assertAlmostEqual(afe[pin]["duty_pct"], duty[pin] * 100, delta=0.1)
        clock = mr.clock_params(sweep, afe, 0)
        for pin in mr.PINS:
            want = first[pin] + c * T8 / 64 + inl(c) - inl(0)
            np.testing.assert_allclose(clock["delay_s"][pin], want, atol=0.05e-12)
        self.assertAlmostEqual(clock["spacing_s"]["ckib"], 62.4e-12, delta=0.05e-12)
        self.assertAlmostEqual(clock["inl_deg"], 2e-12 / T8 * 360, delta=0.05)
        self.assertAlmostEqual(clock["least_step_deg"], (T8 / 64 - 2e-12 * 2 * np.pi / 16) / T8 * 360, delta=0.1)
        self.assertAlmostEqual(clock["sweep_drift_s"], 0.0, delta=0.05e-12)

    def test_a_stopped_pin_fails(self):
        t = np.arange(0, mr.I_CROSS + mr.AFE_PERIODS * T8, 0.25e-12)
        w = {"time": t}
        for pin in mr.PINS:
            w[f"v(x1.{pin})"] = square(t, mr.I_CROSS + 60e-12 + np.arange(-1, mr.AFE_PERIODS) * T8)
        w["v(x1.ckq)"] = np.zeros_like(t)
        with self.assertRaises(mr.RunError):
            mr.afe_params(w, VDD)


class SmallRunsTest(unittest.TestCase):
    def test_wake_time(self):
        t = np.arange(0, mr.WAKE_STOP, 10e-12)
        for tau in (0.5e-9, 45e-9):
            i = np.where(t < 20e-9, 0.0, 100e-6 * (1 - np.exp(-(t - 20e-9) / tau)))
            p = mr.wake_params({"time": t, "i(Vpr)": -i})
            self.assertAlmostEqual(p["wake_s"], tau * np.log(100), delta=max(20e-12, 0.005 * tau * np.log(100)))
        with self.assertRaises(mr.RunError):
            mr.wake_params({"time": t, "i(Vpr)": np.zeros_like(t)})
        # still rising at the end of the run: no wake time can be read
        i = np.where(t < 20e-9, 0.0, 100e-6 * (1 - np.exp(-(t - 20e-9) / 200e-9)))
        with self.assertRaises(mr.RunError):
            mr.wake_params({"time": t, "i(Vpr)": -i})

    def trim_run(self, trims=mr.TRIM_WAKE_CODES, tau=4e-9, stop=45e-9, mid_stray=4e-3, extra_127=0.0,
                 spread=0.1):
        """A DAC whose tp and tn return from 0 V with tau after pd falls, each bit's legs `spread` slower
        than the last, with bit 6 adding mid_stray to tp - tn while waking and trim 127 alone adding
        extra_127 (a DAC whose bits no longer add)."""
        t = np.arange(0, stop, 50e-12)
        t_pd = mr.TRIM_WAKE_AT + mr.TRIM_WAKE_EDGE / 2
        x = np.clip(t - t_pd, 0, None)
        lsb, cm = 2e-3, 0.5
        rise = 1 - np.exp(-x / tau)
        w, ops = {"time": t, "v(pd)": np.where(t < t_pd, VDD, 0.0)}, []
        for k, trim in enumerate(trims):
            signs = [1 if (trim >> i) & 1 else -1 for i in range(7)]
            half = sum(s * (1 << i) * lsb / 4 * (1 - np.exp(-x / (tau * (1 + spread * i))))
                       for i, s in enumerate(signs))
            half = half - lsb / 4 * rise + np.exp(-x / tau) * x / tau * extra_127 / 2 * (trim == 127)
            half = half + mid_stray / 2 * np.sin(np.pi * np.clip(x / 8e-9, 0, 1)) * (signs[6] > 0)
            w[f"v(xs{k}.tp)"], w[f"v(xs{k}.tn)"] = cm * rise + half, cm * rise - half
            final = sum(s * (1 << i) * lsb / 4 for i, s in enumerate(signs)) - lsb / 4
            ops += [f"v(xs{k}.tp) = {cm + final:.9e}", f"v(xs{k}.tn) = {cm - final:.9e}"]
        return w, "\n".join(ops) + "\n", lsb, tau, t_pd

    def test_trim_wake_settling(self):
        w, log, lsb, tau, t_pd = self.trim_run()
        p = mr.trim_wake_params(w, log, VDD)
        self.assertAlmostEqual(p["dac_lsb_v"], lsb, delta=1e-6)
        # every node returns 0.5 V or so with tau, and bit 6's 32 LSB on each node with 1.6 tau
        self.assertGreater(p["settle_s"], tau * np.log(0.5 / (lsb / 2)))
        self.assertLess(p["settle_s"], 1.6 * tau * np.log(0.5 / (lsb / 2)))
        self.assertEqual(max(p["settle_by_trim_s"].values()), p["settle_s"])
        self.assertEqual(max(p["settle_diff_by_trim_s"].values()), p["settle_diff_s"])
        # trim 0's tp - tn: 64 LSB back to half an LSB, the slowest part (bit 6, 1.6 tau) half of it
        self.assertGreater(p["settle_diff_by_trim_s"]["0"], 1.6 * tau * np.log(32 / 0.5))
        self.assertLess(p["settle_diff_by_trim_s"]["0"], 1.6 * tau * np.log(64 / 0.5))
        self.assertLess(p["table_error_lsb"], 0.05)
        # trim 0's tp - tn starts 64 LSB over its value, trim 127's 63 under (pd's step falls between
        # two samples, so the tables start up to 25 ps late)
        self.assertAlmostEqual(p["zero_lsb"][0], 64.0, delta=0.5)
        self.assertAlmostEqual(p["zero_lsb"][0] + sum(b[0] for b in p["bit_lsb"]), -63.0, delta=0.5)
        self.assertEqual(len(p["bit_lsb"]), 7)
        self.assertTrue(all(len(b) == len(p["zero_lsb"]) for b in p["bit_lsb"]))
        self.assertAlmostEqual((len(p["zero_lsb"]) - 1) * p["dt_s"], p["settle_s"], delta=p["dt_s"])
        # with every bit alike, mid-scale strays by bit 6's own 4 mV alone
        w, log, *_ = self.trim_run(spread=0.0)
        self.assertAlmostEqual(mr.trim_wake_params(w, log, VDD)["mid_excursion_lsb"], 2.0, delta=0.02)

    def test_trim_wake_refusals(self):
        # a run too short for the nodes to settle and stay settled
        w, log, *_ = self.trim_run(stop=30e-9)
        with self.assertRaises(mr.RunError):
            mr.trim_wake_params(w, log, VDD)
        # a bit that does not add to the others while waking
        w, log, *_ = self.trim_run(extra_127=10e-3)
        with self.assertRaises(mr.RunError):
            mr.trim_wake_params(w, log, VDD)
        # a node missing from the op, trims without every bit, a node away from 0 V in idle
        w, log, *_ = self.trim_run()
        with self.assertRaises(mr.RunError):
            mr.trim_wake_params(w, log.replace("v(xs3.tn)", "v(xs3.tx)"), VDD)
        w, log, *_ = self.trim_run(trims=(0, 127, 64, 32))
        with self.assertRaises(mr.RunError):
            mr.trim_wake_params(w, log, VDD, trims=(0, 127, 64, 32))
        self.assertGreater(mr.trim_wake_settle(w, log, VDD, (0, 127, 64, 32))[0]["settle_s"], 0)
        w, log, *_ = self.trim_run()
        w["v(xs2.tp)"] = w["v(xs2.tp)"] + 0.05
        with self.assertRaises(mr.RunError):
            mr.trim_wake_params(w, log, VDD)

    def test_noise_through_the_window(self):
        f = np.logspace(6, 11, 401)
        flat = {"frequency": f, "onoise_spectrum": np.full_like(f, 10e-9)}
        p = mr.noise_params("onoise_total = 3.1e-03\n", flat, 10e-12)
        # a flat density through |sinc(f T)|^2 up to 100 GHz (just past its first null at 1/T)
        want = np.sqrt(np.trapezoid(1e-16 * np.sinc(f * 10e-12) ** 2, f))
        self.assertAlmostEqual(p["ctle_rms_v"], want, delta=1e-3 * want)
        self.assertAlmostEqual(p["ctle_total_rms_v"], 3.1e-3)
        self.assertLess(p["ctle_rms_v"], 10e-9 * np.sqrt(1e11))
        with self.assertRaises(mr.RunError):
            mr.noise_params("no figure here\n", flat, 10e-12)
        with self.assertRaises(mr.RunError):
            mr.noise_params("onoise_total = 3.1e-03\n", {"frequency": f[:50], "onoise_spectrum": f[:50]}, 10e-12)

    def test_preamp_keeps_the_integration_phase(self):
        cell = """* sampler
.subckt sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb pd vdd vss mm=0
Ntail s clk vss vss nmos_lvt nfin=42 $ tail
Nin_p dip inp s vss nmos_slvt nfin=54
Nin_n din inn s vss nmos_slvt
+ nfin=54
Nx a b dip vss nmos_slvt nfin=12
Nq q a vdd vdd pmos_slvt nfin=8
Cdip dip vss 21f
Cw_q q vss {cwire}
Rt tp trim0 10k
.ends sampler
"""
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "cells.spice")
            with open(path, "w") as f:
                f.write(cell)
            text, ports = mr.preamp_subckt(path)
            self.assertNotIn("q", ports)
            self.assertEqual(ports[:3], ["inp", "inn", "clk"])
            self.assertIn(".subckt sampler_preamp inp inn clk trim0", text)
            self.assertIn("dip din mm=0", text)
            for kept in ("Ntail", "Nin_p", "Nin_n din inn s vss nmos_slvt nfin=54", "Cdip", "Rt"):
                self.assertIn(kept, text)
            for dropped in ("Nx", "Nq", "Cw_q"):
                self.assertNotIn(dropped, text)
            with open(path, "w") as f:
                f.write(cell.replace("Rt tp", "Et tp"))
            with self.assertRaises(mr.RunError):
                mr.preamp_subckt(path)
            with open(path, "w") as f:
                f.write(cell.replace("dip", "dp"))
            with self.assertRaises(mr.RunError):
                mr.preamp_subckt(path)

    def test_missing_inputs_fail_before_any_run(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(mr.RunError):
                mr.measure(d, os.path.join(d, "header.spice"), os.path.join(d, "cells.spice"), VDD, "typical")


class BenchSources(unittest.TestCase):
    def test_pwl_of_time_holds_its_last_value(self):
        text = mr.pwl_of_time([(0.0, 0.3), (1e-9, 0.3), (1.02e-9, 0.7)])
        pairs = text[len("pwl(time,"):-1].split(",")
        self.assertEqual(len(pairs), 8)
        self.assertEqual((float(pairs[-2]), float(pairs[-1])), (1.0, 0.7))
        self.assertEqual((float(pairs[4]), float(pairs[5])), (1.02e-9, 0.7))

    def test_pwl_of_time_keeps_parameter_expressions(self):
        text = mr.pwl_of_time([(0.0, "{vdd*0}"), (2e-9, "{vdd*1}")])
        self.assertTrue(text.endswith("1.000000e+00,{vdd*1})"))

    def test_trapezoid_corners_within_one_period(self):
        text = mr.trapezoid(0.1, 0.6, 25e-12, 31.25e-12)
        corners = [float(x) for x in text.split("),", 1)[1].rstrip(")").split(",")]
        times, values = corners[0::2], corners[1::2]
        self.assertEqual(values, [0.1, 0.6, 0.6, 0.1, 0.1])
        np.testing.assert_allclose(times, [0, 25e-12, mr.T8 / 2, mr.T8 / 2 + 25e-12, mr.T8], rtol=1e-6)


if __name__ == "__main__":
    unittest.main()
