#!/usr/bin/env python3
"""Bench `sampler`: the residual offset of the four samplers after the logic's calibration, over
mismatch seeds, and the over-range flag.

The logic's calibration counts 32 decisions of every sampler a measurement over at least 9 measurements,
each after CAL_SETTLE words for the trim DAC, which would cost about 15 CPU-minutes a seed on the
transistors. We therefore close the loop in d_cosim on each seed's transistor-measured thresholds and
DAC steps, measure the thresholds on the transistors at the trims that the logic found, close the loop
again on a model through both measured points of each sampler, and measure the residual on the
transistors at the trims found then (where they differ from the first).

The deck is the bias, the two CTLE stages at code 6 and the four samplers on sp/sn as rx_afe joins
them, every ctle_stage and sampler instance with mm=1, so each transistor's threshold is offset by a
draw of sigma 30 mV/sqrt(nfin) that the cells carry, under `.option seed`. The ramps and the
over-range case run with mute off. A decision's instant is its clock pin's rising crossing of vdd/2.
The thresholds at trim 64 come from a ramp of RAMP_A_PERIODS decisions a sampler over about +-42 mV
at the CTLE output, so they are resolved to about 5 mV (the middle of a step, so within 2.5 mV); a
threshold beyond it comes from a second ramp of the same slope that overlaps the first. The residual comes
from a ramp of RAMP_C_PERIODS decisions from 5 mV below the lowest of the predicted thresholds and
V_on to 5 mV above the highest (10 or 20 mV where that misses one), about 1.5 mV a decision, so
each residual is within about 0.8 mV (2 or 3 mV on a widened ramp).

    python3 benches/sampler.py --corner typical --dir /tmp/run [--seeds N] [--cwire 3e-16]
"""
import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the logic's calibration and sequencer as the sampler bench co-simulates them
COSIM_SOURCES = [os.path.join(ROOT, "benches", "sampler_cosim.sv")] + [
    os.path.join(ROOT, "rtl", f) for f in ("offset_cal.sv", "ones_count.sv", "sequencer.sv")]
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import lane  # noqa: E402
import model_runs  # noqa: E402
import spicewave as wave  # noqa: E402

SEEDS = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 157, 163)
T8 = model_runs.T8
CTLE_CODE = 6
TRIM_MID = 64
NAMES = ("D0", "E0", "D1", "E1")
PINS = ("cki", "ckq", "ckib", "ckqb")
INSTANCES = ("xsd0", "xse0", "xsd1", "xse1")
TRIM_NODES = ("td0_", "te0_", "td1_", "te1_")
BLOCKS = ("term", "bias", "ctle_stage", "sampler", "clkbuf", "clkdummy")
TMAXES = (3e-12, 2e-12, 1e-12)   # largest time step; a run that ngspice aborts is repeated finer
JOBS = 2

# transistor runs, in clock periods
SETTLE_PERIODS = 2          # after the operating point, before a level is read
LEVEL_PERIODS = 1           # instants averaged for V_on and V_off
START_PERIODS = 1           # the input moves to the ramp's start
RAMP_A_PERIODS = 18
RAMP_A_IN_MV = 90.0         # half span at the CTLE input, about +-42 mV at its output
RAMP_C_PERIODS = 12
RAMP_C_MARGIN_MV = 5.0      # beyond the predicted thresholds and V_on, at the CTLE output
OVERRANGE_PERIODS = 3
OVERRANGE_IN_MV = 500.0     # DC input offset of the over-range case
SIGN_CHECK_MV = 10.0        # a DAC step this large must move the threshold its own way

# co-simulation
WORD_PERIOD = 2e-9
COSIM_MARGIN_WORDS = 400


class BenchError(Exception):
    pass


class NoCrossing(BenchError):
    pass


# ---- measurement --------------------------------------------------------------------------------

def decisions(t, vd, clk, q, vdd, t_from, t_to):
    """Each decision whose instant lies in [t_from, t_to): (instants, differential there, decisions).
    The decision of an edge is q just before the next edge."""
    edges = wave.crossings(t, clk, vdd / 2, rising=True)
    if len(edges) < 2:
        raise BenchError("fewer than two clock edges")
    inst = edges[:-1]
    keep = (inst >= t_from) & (inst < t_to)
    dec = np.interp(edges[1:][keep] - 2e-12, t, q) > vdd / 2
    return inst[keep], np.interp(inst[keep], t, vd), dec.astype(int)


def level(values):
    """The mean of the differential at a sampler's instants in a level window."""
    if len(values) == 0:
        raise BenchError("no decision instant in the level window")
    return float(np.mean(values))


def threshold(values, dec):
    """The differential where the decisions of a rising ramp change from 0 to 1: the middle between
    the last 0 and the first 1. A ramp that does not start at 0 and end at 1 has no threshold."""
    values, dec = np.asarray(values, dtype=float), np.asarray(dec, dtype=int)
    if len(dec) < 2 or len(values) != len(dec):
        raise BenchError("too few decisions on the ramp")
    # the other samplers' kickback moves the level by a few mV where their decisions change, so only
    # the ramp's overall sense is checked
    if values[-1] <= values[0]:
        raise BenchError("the ramp does not rise at the sampler's instants")
    ones, zeros = np.nonzero(dec == 1)[0], np.nonzero(dec == 0)[0]
    if not len(ones) or not len(zeros) or ones[0] == 0 or zeros[-1] == len(dec) - 1:
        raise NoCrossing("no change of decision inside the ramp ("
                         + "".join(str(x) for x in dec) + f" over {values[0] * 1e3:.1f} to "
                         f"{values[-1] * 1e3:.1f} mV)")
    return float((values[zeros[-1]] + values[ones[0]]) / 2)


def threshold_steps(dac):
    """Threshold change from trim 64 at every code, from the DAC's differential tp - tn (V, codes 0
    to 127). The trim pair copies the input pair with tp on the inp side, so a higher tp - tn makes a
    1 easier and lowers the threshold."""
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (128,):
        raise BenchError(f"{dac.shape} DAC values for 128 codes")
    if np.any(np.diff(dac) <= 0):
        raise BenchError("the trim DAC is not monotonic")
    return -(dac - dac[TRIM_MID])


def worst(residuals):
    """The largest |residual| over every sampler and seed."""
    flat = [abs(r) for rs in residuals for r in rs]
    if not flat:
        raise BenchError("no residual measured")
    return max(flat)


def hex_words(values_uv, width=32):
    """Signed microvolt integers as one packed hex constant, element 0 in the low bits."""
    total = 0
    for k, v in enumerate(values_uv):
        v = int(round(v))
        if not -(1 << (width - 1)) <= v < (1 << (width - 1)):
            raise BenchError(f"{v} uV does not fit {width} bits")
        total |= (v & ((1 << width) - 1)) << (width * k)
    n = width * len(values_uv)
    return f"{n}'h{total:0{n // 4}x}"


def register_reset(name, regs_text):
    """A register's reset value from the logic's own source, e.g. cal_timeout <= 20'd4096."""
    m = re.search(rf"^\s*{name}\s*<=\s*\d+'d(\d+)\s*;", regs_text, re.M)
    if not m:
        raise BenchError(f"no reset value of {name} in the register file")
    return int(m.group(1))


def cosim_result(w):
    """The co-simulation's trims, done, time-out and over-range flags at its end, from its bridges."""
    out = {}
    for s in range(4):
        bits = [w[f"v(trim{s}_{i})"][-1] > 0.5 for i in range(7)]
        out.setdefault("trims", []).append(sum(int(b) << i for i, b in enumerate(bits)))
    for name in ("done", "timed_out", "overrange"):
        out[name] = int(w[f"v({name})"][-1] > 0.5)
    return out


# ---- decks --------------------------------------------------------------------------------------

def sampler_lines(mm):
    """The four samplers. Each SR latch holds either state with its clock low, so the operating point
    starts from q = 0, which otherwise took gmin stepping or failed at some DAC codes."""
    nodeset = " ".join(f"v(q{s})=0 v(qb{s})={{vdd}}" for s in range(4))
    return f".nodeset {nodeset}\n" + "\n".join(
        f"{inst} sp sn {pin} {' '.join(f'{tn}{i}' for i in range(7))} q{s} qb{s} pd vdd 0 sampler mm={mm}"
        for s, (inst, pin, tn) in enumerate(zip(INSTANCES, PINS, TRIM_NODES)))


def front_end(mm, trims, mute, vin, afe):
    """The four clocked samplers, the bias and the CTLE as rx_afe joins them, and the bench's sources.
    The samplers come first in every deck, so that their draws under one seed are the same in the
    DAC runs, which hold only the samplers."""
    buffer = model_runs.afe_buffer(afe)
    clocks = "".join(model_runs.cmos_clock(f"b{p}", p, k * T8 / 4, buffer) for k, p in enumerate(PINS))
    return f"""{sampler_lines(mm)}
Xctle1 padp padn m1p m1n c0 c1 c2 c3 mute pd nbias vdd 0 ctle_stage mm={mm}
Xctle2 m1p m1n sp sn c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage mm={mm}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{mute}
{model_runs.levels('c', CTLE_CODE, 4)}
{static_trims(trims)}
{model_runs.bias_lines()}* input: the differential vin about the termination's common mode, 50 ohm a side
Vin vin 0 {vin}
Ecm cm 0 vdd 0 0.714
Einp inp_s cm vin 0 0.5
Einn inn_s cm vin 0 -0.5
Rinp inp_s padp 50
Rinn inn_s padn 50
Xt padp padn vcm pd vdd 0 term
* 8 GHz phases: D0 on CKI, E0 on CKQ, D1 on CKIb, E1 on CKQb; align and the divider as dummies
{clocks}Xdi cki ckib vdd 0 clkdummy
Xdq ckq ckqb vdd 0 clkdummy
"""


def static_trims(trims):
    return "\n".join(f"V{tn}{i} {tn}{i} 0 {{vdd*{(t >> i) & 1}}}"
                     for tn, t in zip(TRIM_NODES, trims) for i in range(7))


def head(title, header, cells, seed):
    # The seed goes ahead of the corner's header: signoff's header sets a seed of its own, and ngspice
    # keeps the first, so a seed after it left every named seed with the same draws.
    return (f"* {title}\n" + (f".option seed={seed}\n" if seed is not None else "")
            + f".include {header}\n.include {cells}\n")


DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)


def dac_deck(header, cells, seed, mm, vdd):
    """tp - tn of the four samplers from an operating point at each code of DAC_CODES, clocks stopped.
    A .dc sweep of the code did not converge, nor did a transient hold of each code with a step
    ceiling that it could afford (note "sampler: trim DAC sweep"), so the deck holds the samplers
    alone, with their inputs at the CTLE's common mode, and every code starts its own .op."""
    lines = [f"V{tn}{i} {tn}{i} b{i} 0" for tn in TRIM_NODES for i in range(7)]
    lines += [f"Vb{i} b{i} 0 0" for i in range(7)]
    probes = " ".join(f"v({i}.tp) v({i}.tn)" for i in INSTANCES)
    bits = "".join(f"  let b = floor(c/{2 ** i}) - 2*floor(c/{2 ** (i + 1)})\n  alter vb{i} = {vdd}*b\n"
                   for i in range(7))
    title = f"sampler bench: trim DAC of the four samplers, seed {seed}, mm={mm}"
    return head(title, header, cells, seed) + f"""{sampler_lines(mm)}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{chr(10).join(lines)}
Vsp sp 0 {{0.714*vdd}}
Vsn sn 0 {{0.714*vdd}}
{chr(10).join(f"V{p} {p} 0 0" for p in PINS)}
.control
option numdgt=8
foreach code {' '.join(str(c) for c in DAC_CODES)}
  let c = $code
{bits}  op
  print {probes}
end
quit
.endc
.end
"""


def dac_points(log):
    """tp - tn of each sampler at each code of DAC_CODES, in the order the log prints them."""
    out = []
    for inst in INSTANCES:
        values = {}
        for node in ("tp", "tn"):
            values[node] = [float(x) for x in re.findall(rf"^v\({inst}\.{node}\)\s*=\s*(\S+)", log, re.M)]
            if len(values[node]) != len(DAC_CODES):
                raise BenchError(f"{len(values[node])} values of {inst}.{node} for {len(DAC_CODES)} codes")
        out.append(dict(zip(DAC_CODES, np.subtract(values["tp"], values["tn"]))))
    return out


def dac_table(points):
    """Every code's tp - tn from its bits' own steps: the ladders are resistors from inverters, each bit
    behind its own header, so each bit adds its own step. points maps DAC_CODES to volts; the all-ones
    code checks the sum."""
    base = points[0]
    weights = [points[1 << i] - base for i in range(7)]
    table = np.array([base + sum(w for i, w in enumerate(weights) if (c >> i) & 1) for c in range(128)])
    lsb = (points[127] - base) / 127
    if abs(table[127] - points[127]) > 0.1 * abs(lsb):
        raise BenchError(f"the bits' steps add to {table[127] * 1e3:.3f} mV at code 127, measured "
                         f"{points[127] * 1e3:.3f} mV")
    return table


def tran_deck(name, title, header, cells, afe, seed, trims, mute, vin_points, tstop, tmax):
    probes = "v(sp) v(sn) " + " ".join(f"v({p}) v(q{s})" for s, p in enumerate(PINS))
    return head(title, header, cells, seed) + front_end(
        1, trims, mute, f"pwl({model_runs.pwl(vin_points)})", afe) + f"""
{model_runs.tran_tail(name, probes, tstop, tmax)}.end
"""


def cosim_deck(name, vvp, tstop):
    # d_cosim takes the ports in their declared order, each vector from its top bit. The logic is
    # named relative to the run folder, because ngspice lowercases the model's strings.
    order = [f"trim{s}_{i}" for s in range(4) for i in range(6, -1, -1)] + ["done", "timed_out", "overrange"]
    return f"""* sampler bench: the logic's calibration in d_cosim on one seed's samplers
Vclk clk 0 pulse(0 1 1n 50p 50p {WORD_PERIOD / 2 - 50e-12:.4e} {WORD_PERIOD:.4e})
Ato [clk] [dclk] to_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.5
Alogic [dclk] [{' '.join('d' + n for n in order)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]
Afrom [{' '.join('d' + n for n in order)}] [{' '.join(order)}] from_logic
.model from_logic dac_bridge out_low=0 out_high=1
* only the end is kept: the trims and flags are read there
.tran 1n {tstop:.4e} {tstop - 20 * WORD_PERIOD:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {' '.join(f'v({n})' for n in order)}
quit
.endc
.end
"""


# ---- runs ---------------------------------------------------------------------------------------

class Run:
    def __init__(self, d, header, cells, vdd, afe, regs):
        self.d, self.header, self.cells, self.vdd, self.afe = d, header, cells, vdd, afe
        self.settle_words = register_reset("settle_words", regs)
        self.cal_timeout = register_reset("cal_timeout", regs)
        self.wake_time = register_reset("wake_time", regs)
        self.cpu = {}
        self.seed_cpu = {}
        self.lock = threading.Lock()

    def folder(self, tag):
        d = os.path.join(self.d, tag)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(corner_header.spiceinit_text())
        return d

    def spice(self, d, name, text, kind, seed=None):
        log, cpu = model_runs.spice(d, name, text)
        with self.lock:
            self.cpu[kind] = self.cpu.get(kind, 0.0) + cpu
            if kind in ("a", "c"):
                self.seed_cpu[seed] = self.seed_cpu.get(seed, 0.0) + cpu
        return log, cpu

    def dac(self, tag, seed, mm):
        d = self.folder(tag)
        log, _ = self.spice(d, "dac", dac_deck(self.header, self.cells, seed, mm, self.vdd), "dac")
        return [dac_table(points) for points in dac_points(log)]

    def transient(self, d, name, title, seed, trims, mute, vin, tstop, kind):
        for tmax in TMAXES:
            try:
                _, cpu = self.spice(d, name, tran_deck(name, title, self.header, self.cells, self.afe, seed,
                                                       trims, mute, vin, tstop, tmax), kind, seed)
                break
            except wave.WaveError:
                log = os.path.join(d, name + ".log")
                with open(log, errors="replace") as f:
                    stalled = "Timestep too small" in f.read()
                if not stalled or tmax == TMAXES[-1]:
                    raise
                print(f"# seed {seed}, {name}: ngspice stalled at a largest step of {tmax * 1e12:g} ps; "
                      f"again finer")
                os.replace(log, os.path.join(d, f"{name}.{tmax * 1e12:g}ps.log"))
        w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        if w["time"][-1] < 0.999 * tstop:
            raise BenchError(f"{name}: the waveform ends at {w['time'][-1]:.4e} s, short of {tstop:.4e} s")
        t, vd = w["time"], w["v(sp)"] - w["v(sn)"]
        return [(t, vd, w[f"v({p})"], w[f"v(q{s})"]) for s, p in enumerate(PINS)], cpu

    def levels(self, samplers, t_from, t_to):
        return [level(decisions(t, vd, ck, q, self.vdd, t_from, t_to)[1]) for t, vd, ck, q in samplers]

    def ramp_thresholds(self, samplers, t_from, t_to):
        out = []
        for name, (t, vd, ck, q) in zip(NAMES, samplers):
            _, values, dec = decisions(t, vd, ck, q, self.vdd, t_from, t_to)
            try:
                out.append(threshold(values, dec))
            except NoCrossing as e:
                raise NoCrossing(f"{name}: {e}") from None
        return out

    def step_a(self, d, seed, vin_offset=0.0, ramp=True, shift=0):
        """Muted levels (or, with an offset, the levels with mute off), then the thresholds at 64 from
        the ramp, None where a sampler does not change with the sense (+1 above, -1 below) in which
        its threshold lies. A shifted ramp has the same slope, moved by three quarters of its span up or
        down, because the CTLE's output lags the jump to the first ramp's start by a period. The one
        above runs downward, because the CTLE's overshoot as the input jumps to the ramp's start would
        otherwise give it a first decision of the wrong value."""
        t_off = (SETTLE_PERIODS + LEVEL_PERIODS) * T8
        if not ramp:
            tstop = (SETTLE_PERIODS + OVERRANGE_PERIODS) * T8
            samplers, _ = self.transient(d, "overrange", "sampler bench: levels with a DC offset beyond the "
                                         "trim range, mute off", seed, (TRIM_MID,) * 4, "Vmute mute 0 0",
                                         [(0, vin_offset)], tstop, "overrange")
            return self.levels(samplers, SETTLE_PERIODS * T8, tstop)
        t_start = t_off + START_PERIODS * T8
        t_end = t_start + RAMP_A_PERIODS * T8
        tstop = t_end + T8
        half = RAMP_A_IN_MV * 1e-3
        mute = f"Vmute mute 0 pwl(0 {{vdd}} {t_off:.4e} {{vdd}} {t_off + 10e-12:.4e} 0)"
        ends = [(1.5 * shift - 1) * half, (1.5 * shift + 1) * half]
        if shift > 0:
            ends.reverse()
        vin = [(0, 0), (t_off, 0), (t_start, ends[0]), (t_end, ends[1])]
        name = {0: "step_a", 1: "step_a_above", -1: "step_a_below"}[shift]
        samplers, _ = self.transient(d, name, f"sampler bench: muted levels and thresholds at trim 64, "
                                     f"seed {seed}", seed, (TRIM_MID,) * 4, mute, vin, tstop, "a")
        v_on = self.levels(samplers, SETTLE_PERIODS * T8, t_off)
        thresholds, senses = [], []
        for t, vd, ck, q in samplers:
            _, values, dec = decisions(t, vd, ck, q, self.vdd, t_start, t_end)
            if shift > 0:
                values, dec = values[::-1], dec[::-1]
            try:
                thresholds.append(threshold(values, dec))
                senses.append(0)
            except NoCrossing:
                thresholds.append(None)
                senses.append(-1 if np.mean(dec) > 0.5 else 1)
        # the CTLE's gain on the ramp, for the width of step C's ramp
        t, vd, ck, q = samplers[0]
        inst, values, _ = decisions(t, vd, ck, q, self.vdd, t_start, t_end)
        gain = np.polyfit(np.interp(inst, [v[0] for v in vin], [v[1] for v in vin]), values, 1)[0]
        return v_on, thresholds, senses, float(gain)

    def step_b(self, d, v_on, thresholds, steps, name="cosim"):
        """The logic's calibration in d_cosim; its trims and flags at the end."""
        vvp = os.path.join(d, name + ".vvp")
        src = list(COSIM_SOURCES)
        params = {"V_ON_UV": hex_words([v * 1e6 for v in v_on]),
                  "THRESHOLD_UV": hex_words([v * 1e6 for v in thresholds]),
                  "STEP_UV": hex_words([x * 1e6 for s in steps for x in s]),
                  "SETTLE_WORDS": self.settle_words, "CAL_TIMEOUT": self.cal_timeout,
                  "WAKE_TIME": self.wake_time}
        cmd = ["iverilog", "-g2012", "-s", "sampler_cosim", "-o", vvp] + [
            f"-Psampler_cosim.{k}={v}" for k, v in params.items()] + src
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0:
            raise BenchError(f"iverilog failed on the co-simulated logic: {r.stderr.strip()[:400]}")
        tstop = (self.cal_timeout + COSIM_MARGIN_WORDS) * WORD_PERIOD
        self.spice(d, name, cosim_deck(name, vvp, tstop), "b")
        w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        if w["time"][-1] < 0.999 * tstop:
            raise BenchError("the co-simulation ended short of its stop time")
        return cosim_result(w)

    def step_c(self, d, seed, trims, low, high, name="step_c"):
        """Levels at zero input with mute off, then a fine ramp from low to high (V, at the input)."""
        t_start = (SETTLE_PERIODS + LEVEL_PERIODS + START_PERIODS) * T8
        t_end = t_start + RAMP_C_PERIODS * T8
        tstop = t_end + T8
        vin = [(0, 0), (t_start - START_PERIODS * T8, 0), (t_start, low), (t_end, high)]
        samplers, _ = self.transient(d, name, f"sampler bench: levels and thresholds at the trims found, "
                                     f"seed {seed}", seed, trims, "Vmute mute 0 0", vin, tstop, "c")
        v_off = self.levels(samplers, SETTLE_PERIODS * T8, (SETTLE_PERIODS + LEVEL_PERIODS) * T8)
        return v_off, self.ramp_thresholds(samplers, t_start, t_end)

    def seed(self, seed):
        d = self.folder(f"seed{seed}")
        steps = [threshold_steps(t) for t in self.dac(f"seed{seed}", seed, 1)]
        # a threshold beyond the ramp (a tail of the draws) is taken from a second ramp of the same
        # slope beyond the first, so that it keeps the resolution
        v_on, thr64, senses, gain = self.step_a(d, seed)
        for shift in sorted(set(senses) - {0}):
            print(f"# seed {seed}: " + ", ".join(NAMES[s] for s in range(4) if senses[s] == shift)
                  + f" beyond the ramp; step A again {'above' if shift > 0 else 'below'} it")
            _, more, _, _ = self.step_a(d, seed, shift=shift)
            for s in range(4):
                if senses[s] == shift:
                    if more[s] is None:
                        raise NoCrossing(f"seed {seed}: {NAMES[s]} changes on neither ramp of step A")
                    thr64[s] = more[s]
        trims, predicted, v_off, thr = self.calibrate(d, seed, v_on, thr64, steps, gain, "")
        # the DAC's sign against the transistors: a trim far from 64 must move the threshold its way
        for s in range(4):
            step = steps[s][trims[s]]
            if abs(step) > SIGN_CHECK_MV * 1e-3 and np.sign(thr[s] - thr64[s]) != np.sign(step):
                raise BenchError(f"seed {seed}: {NAMES[s]} moved from {thr64[s] * 1e3:.2f} to "
                                 f"{thr[s] * 1e3:.2f} mV at trim {trims[s]}, against the DAC's step "
                                 f"{step * 1e3:.2f} mV")

        # A threshold does not move by exactly the DAC's step (the trim pair's gain is not one), so the
        # loop is closed again on a model through both measured points, the threshold at 64 and the
        # one at the first trims, and the residual is read at the trims found then.
        scale = [(thr[s] - thr64[s]) / steps[s][trims[s]]
                 if abs(steps[s][trims[s]]) > SIGN_CHECK_MV * 1e-3 else 1.0 for s in range(4)]
        refined = [[k * x for x in steps[s]] for s, k in enumerate(scale)]
        first = {"trims": trims, "thr": thr, "predicted": predicted}
        trims2 = self.found_trims(d, seed, v_on, thr64, refined, "_refined")
        if trims2 != trims:
            trims, predicted, v_off, thr = self.calibrate(d, seed, v_on, thr64, refined, gain, "_refined",
                                                          trims2)
        return {"seed": seed, "trims": trims, "steps": steps, "v_on": v_on, "thr64": thr64, "v_off": v_off,
                "thr": thr, "predicted": predicted, "residual": [a - b for a, b in zip(thr, v_off)], "gain": gain,
                "first": first, "scale": scale}

    def found_trims(self, d, seed, v_on, thr64, steps, suffix):
        """The logic's trims on a model of the thresholds (at 64, and the step to each code)."""
        found = self.step_b(d, v_on, thr64, steps, name="cosim" + suffix)
        if not found["done"] or found["timed_out"]:
            raise BenchError(f"seed {seed}: the calibration did not finish (trims {found['trims']}, "
                             f"time-out {found['timed_out']}, over-range {found['overrange']})")
        return found["trims"]

    def calibrate(self, d, seed, v_on, thr64, steps, gain, suffix, trims=None):
        """The logic's trims (unless given), then step C at them around the thresholds that the model
        predicts there."""
        if trims is None:
            trims = self.found_trims(d, seed, v_on, thr64, steps, suffix)
        predicted = [thr64[s] + steps[s][trims[s]] for s in range(4)]
        for widen in (1, 2, 4):
            margin = widen * RAMP_C_MARGIN_MV * 1e-3
            low = (min(predicted + v_on) - margin - np.mean(v_on)) / gain
            high = (max(predicted + v_on) + margin - np.mean(v_on)) / gain
            try:
                v_off, thr = self.step_c(d, seed, trims, low, high, name="step_c" + suffix)
                return trims, predicted, v_off, thr
            except NoCrossing as e:
                if widen == 4:
                    raise NoCrossing(f"seed {seed}: {e}") from None
                print(f"# seed {seed}: {e}; step C{suffix} again with {2 * widen} times the margin")


def overrange(run, first):
    """Mute off, a DC offset at the input beyond the trim range; the logic must time out and flag it."""
    d = run.folder("overrange")
    levels = run.step_a(d, first["seed"], vin_offset=OVERRANGE_IN_MV * 1e-3, ramp=False)
    beyond = [v - t for v, t in zip(levels, first["thr64"])]
    reach = [max(abs(x) for x in s) for s in first["steps"]]
    if not all(abs(b) > r for b, r in zip(beyond, reach)):
        raise BenchError("the over-range offset is inside the trim range: "
                         + ", ".join(f"{b * 1e3:.1f} of {r * 1e3:.1f} mV" for b, r in zip(beyond, reach)))
    found = run.step_b(d, levels, first["thr64"], first["steps"])
    return levels, found


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--cwire", type=float, help="wire load a net (working runs)")
    ap.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N of the named seeds")
    a = ap.parse_args()
    if not 1 <= a.seeds <= len(SEEDS):
        raise BenchError(f"--seeds takes 1 to {len(SEEDS)}")
    d, corner, header, cells, vdd = lane.setup(a, BLOCKS)
    with open(os.path.join(ROOT, "rtl", "regs.sv")) as f:
        regs = f.read()
    run = Run(d, header, cells, vdd, os.path.join(ROOT, "cells", "rx_afe.sp"), regs)

    # the LSB with no mismatch
    nominal = run.dac("nominal", None, 0)[0]
    lsb = (nominal[127] - nominal[0]) / 127

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(run.seed, SEEDS[:a.seeds]))

    print(f"# sampler at {corner}: mute off for the ramps and the over-range case; every ctle_stage and "
          f"sampler with mm=1 (threshold draws of sigma 30 mV/sqrt(nfin))")
    print("# seed: trims (D0, E0, D1, E1); residuals (mV); thresholds at trim 64 (mV); V_on (mV); "
          "predicted less measured threshold at the trims (mV); first trims, on the DAC's steps alone; "
          "the trim's gain against the DAC's step; CTLE gain")
    for r in results:
        mv = lambda xs: " ".join(f"{x * 1e3:+.2f}" for x in xs)
        print(f"# seed {r['seed']}: trims {' '.join(str(t) for t in r['trims'])}; residual {mv(r['residual'])}; "
              f"threshold64 {mv(r['thr64'])}; v_on {mv(r['v_on'])}; "
              f"prediction {mv([p - t for p, t in zip(r['predicted'], r['thr'])])}; "
              f"first {' '.join(str(t) for t in r['first']['trims'])}; "
              f"trim gain {' '.join(f'{k:.3f}' for k in r['scale'])}; gain {r['gain']:.3f}")
    print(f"residual_mv = {worst([r['residual'] for r in results]) * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")

    levels, found = overrange(run, results[0])
    print(f"# over-range (seed {results[0]['seed']}, mute off, {OVERRANGE_IN_MV:.0f} mV at the input): levels "
          + " ".join(f"{v * 1e3:+.1f}" for v in levels) + f" mV; trims {' '.join(str(t) for t in found['trims'])}; "
          f"time-out {found['timed_out']}, done {found['done']}")
    print(f"overrange_flagged = {int(found['overrange'] and found['timed_out'])}")

    per_seed = [run.seed_cpu[r["seed"]] for r in results]
    print(f"# steps A and C: {np.mean(per_seed):.1f} CPU-s a seed, {max(per_seed):.1f} at most; co-simulation "
          f"{run.cpu.get('b', 0):.1f} CPU-s, DAC runs {run.cpu.get('dac', 0):.1f} CPU-s in all")
    print(f"# cpu_s = {sum(run.cpu.values()):.0f}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (BenchError, lane.BenchError, wave.WaveError, model_runs.RunError) as e:
        print(f"sampler: {e}", file=sys.stderr)
        sys.exit(1)
    except KeyError as e:
        print(f"sampler: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(1)
