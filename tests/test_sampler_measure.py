"""Known answers for the sampler bench's measurements, its DAC table and its co-simulated logic."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sampler  # noqa: E402

VDD = 0.7
T8 = sampler.T8
DT = 1e-12


def clocked(vd_of_t, threshold, periods, delay=10e-12):
    """A clock of 8 GHz and a sampler that decides vd > threshold at each rising edge, holding q
    until the next edge, as the transistor runs give them."""
    t = np.arange(0, periods * T8, DT)
    phase = np.mod(t - delay, T8)
    ck = VDD * np.clip(phase / 10e-12, 0, 1) * (phase < T8 / 2)
    edges = delay + np.arange(periods) * T8 + 5e-12
    q = np.zeros_like(t)
    for e in edges:
        q[t >= e + 20e-12] = VDD * (vd_of_t(e) > threshold)
    return t, vd_of_t(t), ck, q


class Threshold(unittest.TestCase):
    def test_ramp_threshold(self):
        ramp = lambda t: -20e-3 + 40e-3 * t / (30 * T8)
        t, vd, ck, q = clocked(ramp, 3.3e-3, 32)
        _, values, dec = sampler.decisions(t, vd, ck, q, VDD, 0, 30 * T8)
        step = 40e-3 / 30
        thr = sampler.threshold(values, dec, step)
        self.assertLess(abs(thr - 3.3e-3), step / 2 + 1e-6)

    def test_known_crossing(self):
        # 0 at -31.4 mV and 1 at -27.2 mV on a ramp of 4.2 mV a decision
        values = [-39.8e-3, -35.6e-3, -31.4e-3, -27.2e-3, -23.0e-3, -18.8e-3]
        self.assertAlmostEqual(sampler.threshold(values, [0, 0, 0, 1, 1, 1], 4.2e-3), -29.3e-3)

    def test_middle_of_last_zero_and_first_one(self):
        self.assertAlmostEqual(sampler.threshold([1, 2, 3, 4], [0, 0, 1, 1], 1), 2.5)
        # a decision that chatters: the band from the last 0 to the first 1
        self.assertAlmostEqual(sampler.threshold([1, 2, 3, 4, 5], [0, 1, 0, 1, 1], 1), 2.5)

    def test_gap_in_both_orders(self):
        # last 0 below the first 1, and above it where decisions chatter: two steps apart is read
        self.assertAlmostEqual(sampler.threshold([1, 2, 4, 5], [0, 0, 1, 1], 1), 3.0)
        self.assertAlmostEqual(sampler.threshold([1, 2, 3, 4, 5, 6], [0, 1, 0, 0, 1, 1], 1), 3.0)
        with self.assertRaises(sampler.WideGap):
            sampler.threshold([1, 2, 5.1, 6], [0, 0, 1, 1], 1.5)
        with self.assertRaises(sampler.WideGap):
            sampler.threshold([1, 2, 3, 4, 5, 6], [0, 1, 0, 0, 0, 1], 1)

    def test_wide_gap_fails(self):
        # step A of seed 41 at slow_cold: the first decision in the CTLE's overshoot after the jump
        values = [-61.7e-3, -28.4e-3, -24.1e-3, -19.9e-3, -15.6e-3]
        with self.assertRaises(sampler.WideGap) as raised:
            sampler.threshold(values, [0, 1, 1, 1, 1], 4.2e-3)
        self.assertIn("33.30 mV apart", str(raised.exception))
        with self.assertRaises(sampler.WideGap):
            sampler.threshold([1, 2, 4.1, 5], [0, 0, 1, 1], 1)
        # a wide gap is a failure of the bench, not a ramp to be widened
        self.assertFalse(issubclass(sampler.WideGap, sampler.NoCrossing))
        with self.assertRaises(sampler.BenchError):
            sampler.threshold([1, 2, 3, 4], [0, 0, 1, 1], 0)

    def test_no_change_fails(self):
        with self.assertRaises(sampler.BenchError):
            sampler.threshold([1, 2, 3], [1, 1, 1], 1)
        with self.assertRaises(sampler.BenchError):
            sampler.threshold([1, 2, 3], [0, 0, 0], 1)
        # falling decisions on a rising ramp are no threshold either
        with self.assertRaises(sampler.BenchError):
            sampler.threshold([1, 2, 3, 4], [1, 1, 0, 0], 1)

    def test_falling_ramp_fails(self):
        with self.assertRaises(sampler.BenchError):
            sampler.threshold([4, 3, 2, 1], [0, 0, 1, 1], 1)

    def test_level_reads_the_sampler_instants(self):
        t, vd, ck, q = clocked(lambda t: 5e-3 + 0 * t, 0.0, 6)
        inst, values, dec = sampler.decisions(t, vd, ck, q, VDD, T8, 5 * T8)
        self.assertEqual(len(inst), 4)
        self.assertAlmostEqual(sampler.level(values), 5e-3)
        self.assertTrue(np.all(dec == 1))
        with self.assertRaises(sampler.BenchError):
            sampler.level([])


class FineRamp(unittest.TestCase):
    def test_widened_to_the_least_step(self):
        low, high = sampler.fine_ramp(-3e-3, 5e-3, 0.5)
        self.assertAlmostEqual((high - low) * 0.5 / sampler.RAMP_C_PERIODS, sampler.RAMP_C_STEP_MV * 1e-3)
        self.assertAlmostEqual((low + high) * 0.5 / 2, 1e-3)

    def test_wide_ramp_kept(self):
        low, high = sampler.fine_ramp(-20e-3, 10e-3, 0.5)
        self.assertAlmostEqual(low, -40e-3)
        self.assertAlmostEqual(high, 20e-3)


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_both_orders(self):
        self.assertEqual(sampler.worst([[1e-3, -4e-3], [2e-3, 3e-3]]), 4e-3)
        self.assertEqual(sampler.worst([[2e-3, 3e-3], [-4e-3, 1e-3]]), 4e-3)

    def test_nothing_measured_fails(self):
        with self.assertRaises(sampler.BenchError):
            sampler.worst([])


class Dac(unittest.TestCase):
    def test_threshold_falls_as_tp_rises(self):
        dac = (np.arange(128) - 64) * 2e-3
        steps = sampler.threshold_steps(dac)
        self.assertAlmostEqual(steps[64], 0.0)
        self.assertAlmostEqual(steps[74], -20e-3)
        self.assertAlmostEqual(steps[54], 20e-3)

    def test_table_from_bit_steps(self):
        weights = [2e-3 * (1 << i) * (1 + 0.01 * i) for i in range(7)]
        full = lambda c: -0.128 + sum(w for i, w in enumerate(weights) if (c >> i) & 1)
        table = sampler.dac_table({c: full(c) for c in sampler.DAC_CODES})
        self.assertAlmostEqual(table[37], full(37))
        self.assertAlmostEqual(table[100], full(100))

    def test_inconsistent_sum_fails(self):
        points = {c: 2e-3 * c for c in sampler.DAC_CODES}
        points[127] += 1e-3
        with self.assertRaises(sampler.BenchError):
            sampler.dac_table(points)

    def test_non_monotonic_fails(self):
        dac = np.arange(128) * 2e-3
        dac[70] = dac[68]
        with self.assertRaises(sampler.BenchError):
            sampler.threshold_steps(dac)
        with self.assertRaises(sampler.BenchError):
            sampler.threshold_steps(dac[:100])


class DacLog(unittest.TestCase):
    def log(self, skip=None):
        lines = []
        for c in sampler.DAC_CODES:
            for k, inst in enumerate(sampler.INSTANCES):
                if (c, inst) == skip:
                    continue
                lines.append(f"v({inst}.tp) = {0.5 + 1e-3 * c + 1e-4 * k:.8e}")
                lines.append(f"v({inst}.tn) = {0.5 - 1e-3 * c:.8e}")
        return "\n".join(lines)

    def test_points_in_order(self):
        points = sampler.dac_points(self.log())
        self.assertAlmostEqual(points[2][64], 0.128 + 2e-4)
        self.assertAlmostEqual(points[0][0], 0.0)

    def test_missing_code_fails(self):
        with self.assertRaises(sampler.BenchError):
            sampler.dac_points(self.log(skip=(32, "xse1")))


class Packing(unittest.TestCase):
    def test_signed_words(self):
        self.assertEqual(sampler.hex_words([-1, 2]), "64'h00000002ffffffff")
        with self.assertRaises(sampler.BenchError):
            sampler.hex_words([1 << 31])

    def test_register_reset(self):
        text = "            cal_timeout        <= 20'd4096;\n            settle_words       <= 8'd16;\n"
        self.assertEqual(sampler.register_reset("cal_timeout", text), 4096)
        self.assertEqual(sampler.register_reset("settle_words", text), 16)
        with self.assertRaises(sampler.BenchError):
            sampler.register_reset("wake_time", text)


class CosimResult(unittest.TestCase):
    def test_trims_and_flags(self):
        w = {f"v(trim{s}_{i})": np.array([0.0, float((t >> i) & 1)])
             for s, t in enumerate((5, 64, 127, 0)) for i in range(7)}
        w.update({"v(done)": np.array([0.0, 1.0]), "v(timed_out)": np.array([1.0, 0.0]),
                  "v(overrange)": np.array([0.0, 0.0])})
        w.update({f"v(crossed{s})": np.array([0.0, float(s != 2)]) for s in range(4)})
        w.update({f"v(railed{s})": np.array([1.0, float(s in (2, 3))]) for s in range(4)})
        r = sampler.cosim_result(w)
        self.assertEqual(r["trims"], [5, 64, 127, 0])
        self.assertEqual((r["done"], r["timed_out"], r["overrange"]), (1, 0, 0))
        self.assertEqual(r["crossed"], [1, 1, 0, 1])
        self.assertEqual(r["railed"], [0, 0, 1, 1])

    def test_deck_stops_at_done_unless_whole(self):
        part = sampler.cosim_deck("cosim", "/run/cosim.vvp", 9e-6, whole=False)
        self.assertIn("stop when v(done) > 0.9", part)
        self.assertIn(".tran 1n 9.0000e-06\n", part)
        whole = sampler.cosim_deck("cosim", "/run/cosim.vvp", 9e-6, whole=True)
        self.assertNotIn("stop when", whole)
        self.assertIn(".tran 1n 9.0000e-06 8.9600e-06\n", whole)
        # the bridges in the wrapper's port order: crossed and railed from their top bits
        self.assertIn("doverrange dcrossed3 dcrossed2 dcrossed1 dcrossed0 drailed3", whole)

    def test_missing_vector_fails(self):
        with self.assertRaises(KeyError):
            sampler.cosim_result({"v(done)": np.array([1.0])})


class Shift(unittest.TestCase):
    LOG = "Circuit: * bench\ndrawn = -4.10916e-03\nshifted = 1.842737e-01\nNo. of Data Rows : 900\n"

    def test_control_block(self):
        text = sampler.shift_lines("xsd0", "nin_p", 0.1883829)
        self.assertTrue(text.startswith(".control\n") and text.endswith(".endc\n"))
        self.assertIn("let drawn = @n.xsd0.nin_p[delvtrand]\n", text)
        self.assertIn("alter @n.xsd0.nin_p[delvtrand] = drawn + 1.883829e-01\n", text)
        self.assertIn("print drawn shifted\n", text)

    def test_taken(self):
        drawn, shifted = sampler.shift_taken(self.LOG, 0.1883829)
        self.assertAlmostEqual(drawn, -4.10916e-3)
        self.assertAlmostEqual(shifted, 0.1842737)

    def test_not_taken_fails(self):
        with self.assertRaises(sampler.BenchError):
            sampler.shift_taken(self.LOG.replace("1.842737e-01", "-4.10916e-03"), 0.1883829)
        with self.assertRaises(sampler.BenchError):
            sampler.shift_taken(self.LOG.replace("shifted", "other"), 0.1883829)


class Overrange(unittest.TestCase):
    def found(self, **kw):
        out = {"trims": [0, 65, 64, 66], "done": 0, "timed_out": 1, "overrange": 1,
               "crossed": [0, 1, 1, 1], "railed": [1, 0, 0, 0]}
        out.update(kw)
        return out

    def test_flagged_and_others_calibrated(self):
        residuals = [None, -1.6e-3, 1.3e-3, -11.9e-3]
        self.assertEqual(sampler.overrange_verdict(self.found(), residuals, 0, 12e-3), (1, 3))

    def test_residual_beyond_limit_or_not_crossed(self):
        self.assertEqual(sampler.overrange_verdict(self.found(), [None, 1e-3, -12.5e-3, 1e-3], 0, 12e-3), (1, 2))
        found = self.found(crossed=[0, 1, 0, 1], railed=[1, 0, 1, 0])
        self.assertEqual(sampler.overrange_verdict(found, [None, 1e-3, 1e-3, 1e-3], 0, 12e-3), (1, 2))

    def test_flag_needs_timeout_and_the_sampler_itself(self):
        residuals = [None, 1e-3, 1e-3, 1e-3]
        self.assertEqual(sampler.overrange_verdict(self.found(timed_out=0), residuals, 0, 12e-3)[0], 0)
        self.assertEqual(sampler.overrange_verdict(self.found(overrange=0), residuals, 0, 12e-3)[0], 0)
        # the flag raised by another sampler on its rail does not count for this one
        found = self.found(crossed=[1, 1, 1, 0], railed=[0, 0, 0, 1])
        self.assertEqual(sampler.overrange_verdict(found, [1e-3, 1e-3, 1e-3, None], 0, 12e-3)[0], 0)
        # a calibration that finishes flags nothing
        found = self.found(crossed=[1, 1, 1, 1], done=1, timed_out=0, overrange=0)
        self.assertEqual(sampler.overrange_verdict(found, residuals, 0, 12e-3), (0, 3))

    def test_residual_limit_from_the_locked_row(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "limits.toml")
            with open(path, "w") as f:
                f.write('[[spec]]\nname = "offset_residual"\nfigure = "sampler.residual_mv"\nmax = 7.5\n'
                        'unit = "mV"\n\n[[spec]]\nname = "offset_residual_wire2x"\nmax = 9\nunit = "mV"\n')
            self.assertAlmostEqual(sampler.residual_limit(path), 7.5e-3)
            with open(path, "w") as f:
                f.write('[[spec]]\nname = "offset_residual"\nmax = 7.5\nunit = "V"\n')
            with self.assertRaises(sampler.BenchError):
                sampler.residual_limit(path)
            with open(path, "w") as f:
                f.write('[[spec]]\nname = "offset_overrange"\nmin = 1\nunit = "flag"\n')
            with self.assertRaises(sampler.BenchError):
                sampler.residual_limit(path)


class RampSubset(unittest.TestCase):
    def test_only_the_samplers_read(self):
        run = sampler.Run.__new__(sampler.Run)
        run.vdd = VDD
        ramp = lambda t: -20e-3 + 40e-3 * t / (30 * T8)
        samplers = [clocked(ramp, thr, 32) for thr in (3e-3, -50e-3, 8e-3, 1e-3)]
        step = 40e-3 / 30
        out = run.ramp_thresholds(samplers, 0, 30 * T8, step, read=[0, 2, 3])
        self.assertIsNone(out[1])
        for got, want in zip((out[0], out[2], out[3]), (3e-3, 8e-3, 1e-3)):
            self.assertLess(abs(got - want), step / 2 + 1e-6)
        with self.assertRaises(sampler.NoCrossing):
            run.ramp_thresholds(samplers, 0, 30 * T8, step)

    def test_wide_gap_names_the_sampler(self):
        run = sampler.Run.__new__(sampler.Run)
        run.vdd = VDD
        # a jump of 12 steps to the ramp's start, with the first decision before it
        ramp = lambda t: np.where(t < T8, -40e-3, -20e-3 + 40e-3 * t / (30 * T8))
        samplers = [clocked(ramp, thr, 32) for thr in (-30e-3, 3e-3, 8e-3, 1e-3)]
        with self.assertRaises(sampler.WideGap) as raised:
            run.ramp_thresholds(samplers, 0, 30 * T8, 40e-3 / 30)
        self.assertTrue(str(raised.exception).startswith("D0: "))


class MutedData(unittest.TestCase):
    def kickback_and_data(self):
        # a kickback that repeats every period, and from 3 periods on a 2 mV sine of the data
        t = np.arange(0, 8 * T8, DT)
        kick = 1.5e-3 * np.cos(2 * np.pi * t / T8) ** 9
        data = np.where(t >= 3 * T8, 1e-3 * np.sin(2 * np.pi * t / (5 * sampler.model_runs.UI)), 0.0)
        return t, 2e-3 + kick + data

    def test_leak_pp_takes_out_the_kickback(self):
        t, vd = self.kickback_and_data()
        self.assertAlmostEqual(sampler.leak_pp(t, vd, 2 * T8, 4 * T8, 8 * T8), 2e-3, delta=2e-5)
        # no data, no leakage, whatever the kickback
        self.assertAlmostEqual(sampler.leak_pp(t, vd, 0, T8, 3 * T8), 0.0, delta=1e-9)

    def test_leak_pp_bad_input_fails(self):
        t, vd = self.kickback_and_data()
        with self.assertRaises(sampler.BenchError):
            sampler.leak_pp(t, vd[:-1], 2 * T8, 4 * T8, 8 * T8)
        with self.assertRaises(sampler.BenchError):
            sampler.leak_pp([], [], 2 * T8, 4 * T8, 8 * T8)
        # the quiet period overlaps the window, or the window runs past the waveform
        with self.assertRaises(sampler.BenchError):
            sampler.leak_pp(t, vd, 3.5 * T8, 4 * T8, 8 * T8)
        with self.assertRaises(sampler.BenchError):
            sampler.leak_pp(t, vd, 2 * T8, 4 * T8, 9 * T8)

    def test_data_window_moves_and_ends_at_zero(self):
        t = np.arange(0, 4e-9, 1e-12)
        vd = 0.1 * np.sin(2 * np.pi * t / 1e-9)
        points = sampler.data_window(t, vd, 1.25e-9, 0.5e-9, 0.4e-9, dt=2e-12, edge=10e-12)
        times = np.array([p[0] for p in points])
        values = np.array([p[1] for p in points])
        self.assertTrue(np.all(np.diff(times) > 0))
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertEqual(points[1], (0.39e-9, 0.0))
        self.assertEqual(points[-1], (0.9e-9, 0.0))
        inside = (times >= 0.4e-9) & (times <= 0.89e-9)
        want = 0.1 * np.sin(2 * np.pi * (times[inside] + 0.85e-9) / 1e-9)
        self.assertLess(np.max(np.abs(values[inside] - want)), 1e-6)

    def test_data_window_short_or_garbled_fails(self):
        t = np.arange(0, 1e-9, 1e-12)
        vd = np.zeros_like(t)
        with self.assertRaises(sampler.BenchError):
            sampler.data_window(t, vd, 0.8e-9, 0.5e-9, 0.4e-9)
        with self.assertRaises(sampler.BenchError):
            sampler.data_window(t[::-1], vd, 0.1e-9, 0.5e-9, 0.4e-9)
        with self.assertRaises(sampler.BenchError):
            sampler.data_window(t, vd[:10], 0.1e-9, 0.5e-9, 0.4e-9)

    def test_pads_gain_known_scale(self):
        t = np.arange(0, 4e-9, 1e-12)
        vd = 0.1 * np.sin(2 * np.pi * t / 1e-9)
        points = sampler.data_window(t, vd, 1.25e-9, 0.5e-9, 0.4e-9)
        # the pads carry 0.46 of the played points, then ring at the edges, which are left out
        pads = 0.46 * np.interp(t, [p[0] for p in points], [p[1] for p in points])
        pads[(t > 0.39e-9) & (t < 0.4e-9)] += 0.05
        self.assertAlmostEqual(sampler.pads_gain(t, pads, points), 0.46, places=3)

    def test_pads_gain_missing_or_outside_fails(self):
        t = np.arange(0, 4e-9, 1e-12)
        vd = 0.1 * np.sin(2 * np.pi * t / 1e-9)
        points = sampler.data_window(t, vd, 1.25e-9, 0.5e-9, 0.4e-9)
        with self.assertRaises(sampler.BenchError):
            sampler.pads_gain(t[:100], vd[:100], points)
        with self.assertRaises(sampler.BenchError):
            sampler.pads_gain(t, vd[:-1], points)
        with self.assertRaises(sampler.BenchError):
            sampler.pads_gain(t, vd, points[:3])
        zero = sampler.data_window(t, np.zeros_like(t), 1.25e-9, 0.5e-9, 0.4e-9)
        with self.assertRaises(sampler.BenchError):
            sampler.pads_gain(t, vd, zero)

    def test_received_bits_hold_the_run_of_ones(self):
        bits = "".join(str(b) for b in sampler.received_bits())
        w = sampler.WARM_BITS
        self.assertEqual(bits[w:w + 7], "1111111")
        self.assertEqual(len(bits), w + 2 * (sampler.DATA_START_PERIODS + sampler.DATA_LEVEL_PERIODS))
        self.assertEqual(bits.find("1111111"), w)


TESTBENCH = """`timescale 1ps/1ps
module tb #(parameter logic [127:0] V_ON = '0, parameter logic [127:0] THRESHOLD = '0,
            parameter logic [16383:0] STEP = '0);
    logic clk = 1'b0;
    logic [6:0] t0, t1, t2, t3;
    logic done, timed_out, overrange;
    logic [3:0] crossed, railed;
    always #1000 clk = ~clk;
    sampler_cosim #(.V_ON_UV(V_ON), .THRESHOLD_UV(THRESHOLD), .STEP_UV(STEP), .CAL_TIMEOUT(600)) dut (
        .clk, .trim0(t0), .trim1(t1), .trim2(t2), .trim3(t3), .done, .timed_out, .overrange, .crossed,
        .railed);
    initial begin
        #3000000;
        $display("result %0d %0d %0d %0d %0d %0d %0d %b %b", t0, t1, t2, t3, done, timed_out, overrange,
                 crossed, railed);
        $finish;
    end
endmodule
"""


class Logic(unittest.TestCase):
    """The wrapper around the product's calibration, in Icarus, on samplers of known thresholds: the
    threshold falls 2 mV a code, so a sampler balances where V_on meets it."""

    def calibrate(self, thresholds_mv):
        steps = [-(c - 64) * 2000 for c in range(128)] * 4
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "tb.sv"), "w") as f:
                f.write(TESTBENCH)
            vvp = os.path.join(d, "tb.vvp")
            cmd = ["iverilog", "-g2012", "-s", "tb", "-o", vvp,
                   "-Ptb.V_ON=" + sampler.hex_words([0] * 4),
                   "-Ptb.THRESHOLD=" + sampler.hex_words([t * 1000 for t in thresholds_mv]),
                   "-Ptb.STEP=" + sampler.hex_words(steps),
                   os.path.join(d, "tb.sv")] + sampler.COSIM_SOURCES
            subprocess.run(cmd, check=True, capture_output=True)
            out = subprocess.run(["vvp", vvp], check=True, capture_output=True, text=True).stdout
        line = [ln for ln in out.splitlines() if ln.startswith("result")]
        self.assertEqual(len(line), 1, out)
        return [int(x) for x in line[0].split()[1:8]] + line[0].split()[8:]

    def test_balance_within_one_code(self):
        r = self.calibrate([10.0, -21.0, 1.0, 60.0])
        for trim, balance in zip(r[:4], (69, 53.5, 64.5, 94)):
            self.assertLessEqual(abs(trim - balance), 1.0)
        self.assertEqual(r[4:], [1, 0, 0, "1111", "0000"])

    def test_overrange_times_out_and_flags(self):
        r = self.calibrate([10.0, -21.0, 1.0, 200.0])
        self.assertEqual(r[3], 127)
        # E1 (bit 3) railed and never crossed, the others crossed
        self.assertEqual(r[4:], [0, 1, 1, "0111", "1000"])

    def test_overrange_low_rail(self):
        r = self.calibrate([-200.0, -21.0, 1.0, 10.0])
        self.assertEqual(r[0], 0)
        self.assertEqual(r[4:], [0, 1, 1, "1110", "0001"])


if __name__ == "__main__":
    unittest.main()
