#!/usr/bin/env python3
"""The link model's parameters at one corner, from short ngspice runs of the blocks."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import corner_header  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402
from model import channel as channel_model  # noqa: E402

UI = 62.5e-12
T8 = 2 * UI
T0 = 0.2e-9                 # first bit boundary of the lane deck
TX_CM, TX_SWING, TX_EDGE = 0.50, 0.4, 15e-12 / 0.6
CK_CM, CK_SWING, CK_EDGE = 0.45, 0.125, 25e-12
I_CROSS = CK_EDGE / 2       # the bench I clock's rising zero crossing in each period, lane deck timing
CTLE_CODE = 6
TRIM_MID = 64
TMAX = 2e-12                # the sampler's own runs
# The pulse and clock runs at the lane's 3 ps ceiling. At typical, against 2 ps, the pulse's peak moved
# 0.05 %, the clock delays 0.2 ps and the interpolator's INL 0.2 deg (4.83 against 4.60, well inside
# the one-period settling error that the pi bench found), for 37 of the set's 190 CPU-s.
WIDE_TMAX = 3e-12
FINER_TMAX = (2e-12, 1e-12)  # a transient that stalls runs again at these
BLOCKS = ["term", "bias", "ctle_stage", "sampler", "pi_latch", "pi_mixer", "c2mos", "clkbuf", "clkdummy",
          "align", "div2", "demux12"]

# pulse run: a lone 1, a pair of ones one window later, zeros elsewhere (PulsePlan)
FIRST_PULSE_BIT = 2
PAIR_SPAN = 20 * UI
DT = 0.5e-12
TEMPLATE_FROM = 0.5e-9
TEMPLATE_PERIODS = 7        # clock periods of zeros at least, before the pulse reaches the pins
# The window check reads h this long before the window. Earlier, the zero level can still be settling: at
# slow_hot it moved 0.4 mV in the template's first period of the 20 dB deck.
SEEN_BEFORE = 8 * UI

# sampler staircase: (trim, centre of the sweep, half span, steps)
STAIRS = ((TRIM_MID, 0.0, 8e-3, 41), (0, 128e-3, 34e-3, 41), (127, -126e-3, 34e-3, 41))
SAMPLER_SOURCE_R = 600      # about the CTLE's output resistance
# Each interpolator line leaves the logic through a line driver. 1 kohm is the drive resistance of the
# kit's BUFx4 (its TT rising delay grows 1.0 ps a fF at the large loads).
LINE_R = 1000
LINE_EDGE = 20e-12
LOGIC_OUT = 100e-12         # the logic's clock to output into the lines, as the lane's d_cosim has it
# ckword's falling edge after the bench I clock's ideal crossing at the code of the moment, modulo T8,
# from benches/blocks/word_clock.py (the clock section with its whole divider chain, code 0), keyed by
# corner and doubled wire load. Rerun that bench and update the table when the clock section changes.
# Measuring it in each run would cost 60 to 100 CPU-s a corner (23 Newton iterations a time point
# once the whole chain runs), so the lane bench, which has the real word clock, checks the table at
# every corner and load instead and fails on a phase more than WORD_FALL_TOLERANCE off.
WORD_FALL = {("typical", False): 87.24e-12, ("slow_hot", False): 9.79e-12,
             ("slow_cold", False): 121.50e-12, ("fast_cold", False): 57.99e-12,
             ("slow_hot", True): 52.88e-12, ("slow_cold", True): 37.06e-12,
             ("typical", True): 117.31e-12, ("fast_cold", True): 78.57e-12}
WORD_FALL_TOLERANCE = 5e-12
# The latch clock leaves a bench source through a clkbuf whose output stage has the 3 fins of div2's q.
# The source leads by about the buffer's delay, and the clock stays high CKC_HIGH before each opening.
LATCH_BUFFER = "n=3"
LATCH_LEAD = 10e-12
CKC_HIGH = 60e-12
LINE_PASSED = 40e-12        # after a line's edge, before the latch may close on it

# interpolator sweep: codes 0 (settling), 1..63, the wrap to 0. The first crossing after a code change
# lands up to a code short of the settled phase at the slow corners, and the lane holds a code for two
# words, so each code is held SWEEP_HOLD periods and the last is read.
SWEEP_HOLD = 2
SWEEP = [0] * 4 + [c for c in range(1, 64) for _ in range(SWEEP_HOLD)] + [0] * SWEEP_HOLD
AFE_PERIODS = 7
AFE_MEASURED = 3            # the last periods of the run, averaged
PINS = ("cki", "ckq", "ckib", "ckqb")
WAKE_LOAD_FINS = 600        # nbias load of the bias bench, above the lane's CTLE and mixer tails
WAKE_STOP = 1.02e-6         # 1 us after pd falls: a slow wake must still settle inside the run
# trim DAC wake: 64 codes below mid-scale, the other rail, and each bit alone
TRIM_WAKE_CODES = (0, 127, 64, 32, 16, 8, 4, 2, 1)
TRIM_WAKE_AT = 2 * T8       # pd falls as in the idle bench's lane deck
TRIM_WAKE_EDGE = 20e-12
TRIM_WAKE_STOP = 45e-9
TRIM_WAKE_TMAX = 100e-12    # at slow_hot the settling moved 0.01 ns against a 20 ps step
TRIM_WAKE_HELD = 10e-9      # a settled node stays in its band at least this long before the run's end
TRIM_WAKE_DT = 0.25e-9      # the model's tables after pd falls
TRIM_IDLE_MAX = 0.05        # of vdd: the DAC's outputs in idle
TRIM_TABLE_ERROR_MAX = 1.0  # LSB: the bits' sum against every trim of the run, while waking


class RunError(Exception):
    pass


def spice(d, name, text):
    """Run one deck in d and check its log. Returns (log text, CPU seconds of the ngspice process)."""
    with open(os.path.join(d, name + ".sp"), "w") as f:
        f.write(text)
    log = os.path.join(d, name + ".log")
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        wave.check_log(log, proc.returncode)
    except wave.WaveError as e:
        e.cpu = cpu
        raise
    with open(log, errors="replace") as f:
        return f.read(), cpu


def transient(d, name, text, tstop, first_tmax=None):
    """Run a deck. Where a deck that ends in tran_tail's form stalls on a time step too small, it runs
    again at the next finer largest step of FINER_TMAX; no figure comes from a stalled run. first_tmax,
    where given, replaces the deck's own largest step from the start."""
    tran = re.compile(r"^(\.tran 1p \S+ 0 )(\S+)$", re.M)
    found = tran.findall(text)
    tmaxes = [None]
    if len(found) == 1:
        own = first_tmax or float(found[0][1])
        tmaxes = [own] + [t for t in FINER_TMAX if t < 0.99 * own]
    elif first_tmax:
        raise RunError(f"{name}: no .tran line of tran_tail's form to take a largest step of {first_tmax:g} s")
    spent = 0.0
    for tmax in tmaxes:
        try:
            log, cpu = spice(d, name, text if tmax is None else
                             tran.sub(lambda m: f"{m.group(1)}{tmax:.1e}", text))
            cpu += spent
            break
        except wave.WaveError as e:
            spent += getattr(e, "cpu", 0.0)
            with open(os.path.join(d, name + ".log"), errors="replace") as f:
                stalled = "Timestep too small" in f.read()
            if not stalled or tmax is None or tmax == tmaxes[-1]:
                raise
            print(f"# {name}: ngspice stalled at a largest step of {tmax * 1e12:g} ps; again finer")
            os.replace(os.path.join(d, name + ".log"), os.path.join(d, f"{name}.{tmax * 1e12:g}ps.log"))
    w = wave.read_wrdata(os.path.join(d, name + ".dat"))
    if w["time"][-1] < 0.999 * tstop:
        raise RunError(f"{name}: the waveform ends at {w['time'][-1]:.4e} s, short of {tstop:.4e} s")
    return w, log, cpu


def save_line(probes):
    """A .save of the vectors that the probes read: the deck keeps no others, which costs less CPU
    for the same waveforms."""
    return ".save " + " ".join(dict.fromkeys(re.findall(r"[vi]\([^()]*\)", probes))) + "\n"


def tran_tail(name, probes, tstop, tmax, digits=7):
    """A deck's end: the .save of what it writes, the transient, and the wrdata of the probes into
    NAME.dat."""
    return (f"{save_line(probes)}.tran 1p {tstop:.5e} 0 {tmax:.1e}\n.control\nset wr_singlescale\n"
            f"set wr_vecnames\noption numdgt={digits}\nrun\nwrdata {name}.dat {probes}\nquit\n.endc\n")


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pwl_of_time(points):
    """A B source's pwl of time through (t, v) points; v may be a {parameter} expression. A B source
    sets no breakpoints at the corners, and its pwl carries the last segment's slope on past the last
    point, so a point one second later holds the last value."""
    pts = list(points) + [(1.0, points[-1][1])]
    return "pwl(time," + ",".join(f"{t:.6e},{v:.6g}" if not isinstance(v, str) else f"{t:.6e},{v}"
                                  for t, v in pts) + ")"


def word_fall(corner, doubled=False):
    try:
        return WORD_FALL[corner, doubled]
    except KeyError:
        raise RunError(f"no word-clock phase for {corner}{' with doubled wire loads' if doubled else ''} "
                       "(benches/blocks/word_clock.py)") from None


def code_path(codes, edges, fall):
    """The interpolator's code path as the lane times it. codes holds the code of each period and edges
    its ideal crossing. Each change moves its line LOGIC_OUT after a word-clock falling edge, which
    lands `fall` after the ideal crossing of the period before it, so the code reaches the mixers where
    the lane's logic puts it. The latch opens on that edge; where the previous change leaves room it
    closes CKC_HIGH before, and otherwise it stays open, as in the word clock's low half.
    Returns the deck lines (code lines with their driver's resistance and wire, the latch clock
    through a clkbuf onto ckc) and the (period, time) of each line change."""
    moves = []
    for k in range(1, len(codes)):
        if codes[k] != codes[k - 1]:
            moves.append((k, edges[k - 1] + (fall + LOGIC_OUT) % T8))
    clock = [(0.0, 0)]
    last = None
    for _, t in moves:
        opens = t - LOGIC_OUT
        if last is None or opens - CKC_HIGH >= last + LINE_EDGE + LINE_PASSED:
            for edge, level in ((opens - CKC_HIGH, 1), (opens, 0)):
                start = edge - LATCH_LEAD - LINE_EDGE / 2
                clock += [(start, 1 - level), (start + LINE_EDGE, level)]
        last = t
    out = [f"Bckc ckc_s 0 V={pwl_of_time([(t, f'{{vdd*{v}}}') for t, v in clock])}",
           "Rckc ckc_s ckc_a 100", f"Xckc ckc_a ckc vdd 0 clkbuf {LATCH_BUFFER}"]
    for j in range(32):
        level = pi_code.lines(codes[0])[j]
        pts = [(0.0, level)]
        for k, t in moves:
            new = pi_code.lines(codes[k])[j]
            if new != level:
                pts += [(t, level), (t + LINE_EDGE, new)]
                level = new
        pwl = pwl_of_time([(t, f"{{vdd*{v}}}") for t, v in pts])
        out += [f"Bsel{j} sel{j}_s 0 V={pwl}", f"Rsel{j} sel{j}_s sel{j} {LINE_R}", f"Cw_sel{j} sel{j} 0 {{cwire}}"]
    return "\n".join(out) + "\n", moves


def nrz(bits, invert=False):
    """The transmitter's NRZ as the points of a B source's pwl of time, which sets no breakpoints."""
    lo, hi = TX_CM - TX_SWING / 2, TX_CM + TX_SWING / 2
    b = [1 - x if invert else x for x in bits]
    pts = [(0.0, hi if b[0] else lo)]
    for k in range(1, len(b)):
        if b[k] != b[k - 1]:
            tb = T0 + k * UI
            pts += [(tb - TX_EDGE / 2, hi if b[k - 1] else lo), (tb + TX_EDGE / 2, hi if b[k] else lo)]
    return pwl_of_time(pts)


def levels(prefix, value, nbits):
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {{vdd*{(value >> i) & 1}}}" for i in range(nbits))


def nodes(prefix, nbits):
    return " ".join(f"{prefix}{i}" for i in range(nbits))


def head(title, header, cells, *more):
    return "\n".join([f"* {title}", f".include {header}", f".include {cells}"]
                     + [f".include {m}" for m in more]) + "\n"


def bias_lines():
    return """Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
Xb iref pd nbias vdd 0 bias
"""


def afe_buffer(afe):
    """The parameters of rx_afe's CKI buffer (cia to cki), so that the benches' clocks have its edges."""
    with open(afe) as f:
        m = re.search(r"^X\S+\s+cia\s+cki\s+\S+\s+\S+\s+clkbuf\b(.*)$", f.read(), re.M)
    if not m:
        raise RunError(f"{afe}: no clkbuf from cia to cki")
    return m.group(1).strip()


def trapezoid(lo, hi, edge, delay):
    """A bench clock at 8 GHz as a function of time: ramps of `edge` up from delay + k T8 and down from
    delay + T8 / 2 + k T8. A B source of this function sets no breakpoints, where a pulse or pwl source
    sets one at every corner and ngspice restarts its step small after each (the four I/Q clocks made
    eight restarts a period); the waveform is the same."""
    phase = f"(time-{delay:.6e}-{T8:.6e}*floor((time-{delay:.6e})/{T8:.6e}))"
    return f"pwl({phase},0,{lo},{edge:.6e},{hi},{T8 / 2:.6e},{hi},{T8 / 2 + edge:.6e},{lo},{T8:.6e},{lo})"


def cmos_clock(name, node, delay, buffer):
    """A bench CMOS clock at 8 GHz (20 ps edges, 100 ohm) through a clkbuf sized as rx_afe's onto node."""
    return (f"B{name} {name}_s 0 V=time<{delay:.6e} ? 0 : {trapezoid(0, '{vdd}', 20e-12, delay)}\n"
            f"R{name} {name}_s {name}_a 100\n"
            f"X{name} {name}_a {node} vdd 0 clkbuf {buffer}\n")


def bench_iq():
    """The bench's I and Q clocks as the lane makes them (rising ramps from n T8 on ip, 0.5 Vppd, CM
    0.45 V, 50 ohm a side), except that every side starts at the common mode: the c2mos inputs' AC
    coupling then starts near its running charge and settles in a few periods."""
    out = []
    lo, hi = CK_CM - CK_SWING, CK_CM + CK_SWING
    for name, delay in (("ip", 0.0), ("in", T8 / 2), ("qp", T8 / 4), ("qn", 3 * T8 / 4)):
        # from the common mode down to the low level, joining the clock half a period before its
        # first rising ramp
        t = delay if delay >= T8 / 2 else delay + T8
        join = t - T8 / 2 + CK_EDGE
        start = pwl_of_time([(0.0, CK_CM), (join - CK_EDGE / 2, CK_CM), (join, lo)])
        out.append(f"B{name} ck{name}_s 0 V=time<{join:.6e} ? {start} : {trapezoid(lo, hi, CK_EDGE, delay)}\n"
                   f"R{name} ck{name}_s ck{name} 50")
    return "\n".join(out) + "\n"


# ---- a: the CTLE's pulse response at the data sampler input --------------------------------------------

@dataclass(frozen=True)
class PulsePlan:
    """One pulse deck: the channel's SPICE form and stripline length, the CTLE code, and the timing that
    follows the channel. The pair's bit comes one window after the lone 1's, so the lone 1's h can be
    read on past its window until the pair reaches the pins."""
    spice: str
    length: float
    code: int
    window: channel_model.Window
    pulse_bit: int
    pair_bit: int

    @property
    def start(self):
        return self.window.start

    @property
    def span(self):
        return self.window.span

    @property
    def template(self):
        """The kickback template's stretch of zeros (s): from TEMPLATE_FROM to the lone 1's arrival at the
        pins, rounded down to 100 ps."""
        quiet = int(self.window.arrival * 1e12 // 100) * 100 / 1e12
        return (TEMPLATE_FROM, T0 + self.pulse_bit * UI + quiet)

    @property
    def tstop(self):
        return T0 + self.pair_bit * UI + self.start + PAIR_SPAN + 10e-12


def template_periods(template):
    """(first, last) clock period of the template's stretch, as pulse_params takes them."""
    return int(np.ceil(template[0] / T8)), int(template[1] / T8)


def pulse_plan(spice=os.path.join(ROOT, channel_model.SPEC.spice), length=channel_model.SPEC.length,
               code=CTLE_CODE):
    """The pulse deck's plan for the channel (SPICE form and its stripline length, m) at the CTLE code. The
    lone 1 is the first bit from FIRST_PULSE_BIT whose template holds TEMPLATE_PERIODS."""
    window = channel_model.pulse_window(length, TX_EDGE)
    bit = FIRST_PULSE_BIT
    while True:
        plan = PulsePlan(spice, length, code, window, bit, bit + round(window.span / UI))
        first, last = template_periods(plan.template)
        if last - first >= TEMPLATE_PERIODS:
            return plan
        bit += 1


def pulse_deck(header, cells, plan, afe):
    bits = np.zeros(plan.pair_bit + 24, dtype=int)
    bits[plan.pulse_bit] = 1
    bits[plan.pair_bit:plan.pair_bit + 2] = 1
    d0 = (T0 + plan.pulse_bit * UI + plan.window.peak_guess - 25e-12) % T8
    clocks = "".join(cmos_clock(f"ck{k}", f"ck{k}", (d0 + k * T8 / 4) % T8, afe_buffer(afe)) for k in range(4))
    samplers = "\n".join(f"Xs{k} sp sn ck{k} {nodes('t', 7)} q{k} qb{k} pd vdd 0 sampler" for k in range(4))
    return head(f"model run: CTLE pulse response at the data sampler input, CTLE code {plan.code}",
                header, cells, plan.spice) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vmute mute 0 0
{levels('c', plan.code, 4)}
{levels('t', TRIM_MID, 7)}
{bias_lines()}* bench transmitter: 0.4 Vppd into 100 ohm, 50 ohm a side, 15 ps edges, CM 0.50 V
Btxp txp_s 0 V={nrz(bits)}
Btxn txn_s 0 V={nrz(bits, True)}
Rtxp txp_s txp 50
Rtxn txn_s txn 50
Xch txp txn padp padn channel
Xt padp padn vcm pd vdd 0 term
X1 padp padn m1p m1n c0 c1 c2 c3 mute pd nbias vdd 0 ctle_stage
X2 m1p m1n sp sn c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage
* four samplers clocked as in the lane, D0 near the pulse's peak, E0, D1, E1 a quarter period apart,
* each clock also loaded as rx_afe's by align and the dividers or their dummy
{clocks}{samplers}
Xdi ck0 ck2 vdd 0 clkdummy
Xdq ck1 ck3 vdd 0 clkdummy
.options klu
{tran_tail("pulse", "v(sp) v(sn) v(ck0) v(ck1) v(ck2) v(ck3)", plan.tstop, WIDE_TMAX)}.end
"""


# The specification's channel at CTLE_CODE: the model's pulse and the CI budget's yardstick. Its deck has had
# this window, template and clock placement since before they followed the channel.
SPEC_PLAN = pulse_plan()
PULSE_BIT, PAIR_BIT = SPEC_PLAN.pulse_bit, SPEC_PLAN.pair_bit
H_START = SPEC_PLAN.start


def lowpass(x, dt, f_pass, f_stop):
    """x through a raised-cosine low-pass, flat to f_pass and zero from f_stop (zero-phase, by FFT)."""
    n = 4 * len(x)
    f = np.fft.rfftfreq(n, dt)
    gain = np.clip((f_stop - f) / (f_stop - f_pass), 0, 1)
    gain = 0.5 - 0.5 * np.cos(np.pi * gain)
    return np.fft.irfft(np.fft.rfft(x, n) * gain, n)[:len(x)]


def pulse_params(w, vdd, plan=None):
    """h(tau) of the lone 1 against the zero level, on the window of the plan (default SPEC_PLAN). The
    samplers' kickback is periodic in their clocks: a template of whole clock periods from the zeros
    before the pulse arrives takes out its steady part.
    What the decisions add while the pulse passes stays in h at this run's clock phase, where it does not
    belong at another code; it lies around the four phases' 32 GHz, so h is low-passed from 18 to 26 GHz,
    where the pulse itself has little left. Against PRBS7 runs of this deck with the clocks at two phases
    (typical: here and 15.6 ps later; slow_hot: 9 and 18 ps early of the best instant), the model's eye at
    the data pins came within 5 % of the transistors' at all four (the raw h at typical: within 1 % here,
    9 % off 15.6 ps later).

    The superposition holds to pair_error_pct: the response to two ones against the sum of two lone
    pulses, worst over 20 UI as a share of the peak (7 % at typical, 11 % at slow_hot, the pair standing
    5 and 10 % higher than the sum at its peak: the CTLE is not linear at these swings; the same run with
    the samplers' clocks stopped gave 8 % at typical, so the kickback is not the cause). level_sum_v, the mean over a UI of the sum of all
    the window's cursors, falls short of the all-ones less the all-zeros level, -2 v0, by what the window
    and the nonlinearity leave out: the model's levels sit about 6 mV low at typical (15 dB channel).

    The window must hold the pulse (channel_model.window_check). h is read, low-passed as in the window,
    from SEEN_BEFORE before the window (no earlier than the template's start or the bit's) to the pair's
    arrival at the pins, so after the window only until the pair arrives (190 ps on the 15 dB channel).
    outside_before_pct and outside_after_pct give the largest |h| there as a share of the peak."""
    plan = plan or SPEC_PLAN
    t = w["time"]
    v = w["v(sp)"] - w["v(sn)"]
    per = int(round(T8 / DT))
    grid = np.arange(int(t[-1] / DT)) * DT
    vg = np.interp(grid, t, v)
    phase = np.arange(len(grid)) % per
    first, last = template_periods(plan.template)
    n0, n1 = first * per, last * per
    if n1 - n0 < 4 * per:
        raise RunError("pulse run: fewer than four clock periods of zeros before the pulse")
    template = vg[n0:n1].reshape(-1, per).mean(axis=0)
    h_all = vg - template[phase]
    v0 = float(template.mean())

    tau = plan.start + np.arange(int(round(plan.span / DT))) * DT
    raw = h_all[np.rint((T0 + plan.pulse_bit * UI + tau) / DT).astype(int)]
    tau2 = plan.start + np.arange(int(round(PAIR_SPAN / DT))) * DT
    i2 = np.rint((T0 + plan.pair_bit * UI + tau2) / DT).astype(int)
    if i2[-1] >= len(grid):
        raise RunError("pulse run: the waveform ends before the pair's window")
    pair = h_all[i2]
    linear = np.interp(tau2, tau, raw, left=0, right=0) + np.interp(tau2 - UI, tau, raw, left=0, right=0)
    h = lowpass(raw, DT, 18e9, 26e9)
    peak = float(h.max())
    if peak < 0.02:
        raise RunError(f"pulse run: the pulse peaks at {peak * 1e3:.1f} mV; the front end is not working")
    level_sum = float(h.sum() * DT / UI)

    # the window check, on all that is known of the lone 1
    bit_start = T0 + plan.pulse_bit * UI
    reach = (plan.pair_bit - plan.pulse_bit) * UI + plan.window.arrival
    first_seen = max(plan.template[0] - bit_start, plan.start - SEEN_BEFORE, 0.0)
    tau_known = first_seen + np.arange(int((reach - first_seen) / DT)) * DT
    known = lowpass(h_all[np.rint((bit_start + tau_known) / DT).astype(int)], DT, 18e9, 26e9)
    try:
        found = channel_model.window_check(tau_known, known, plan.start, plan.span)
    except channel_model.WindowError as e:
        raise RunError(f"pulse run, {os.path.basename(plan.spice)} at code {plan.code}: {e}") from None

    kick = []
    for k in range(4):
        e = wave.crossings(t, w[f"v(ck{k})"], vdd / 2, rising=True)
        e = e[(e > plan.template[0]) & (e < plan.template[1])]
        kick.append(float(np.mean(template[np.rint(e / DT).astype(int) % per]) - v0))
    return {
        "tau_start_s": plan.start, "dt_s": DT, "h_v": [round(float(x), 7) for x in h],
        "v0_v": v0, "peak_v": peak, "tau_peak_s": float(tau[np.argmax(h)]),
        "level_sum_v": level_sum, "raw_peak_v": float(raw.max()),
        "kick_ripple_pp_v": float(template.max() - template.min()),
        "kick_at_pins_v": kick,
        "pair_error_pct": float(np.abs(pair - linear).max() / raw.max() * 100),
        "pair_peak_ratio": float(pair.max() / linear.max()),
        "ctle_code": plan.code, "channel": os.path.basename(plan.spice),
        "outside_before_pct": found["before_pct"], "outside_after_pct": found["after_pct"],
        "outside_after_s": found["after_s"],
        "load": "four sampler cells clocked in the lane's four phases by clkbufs sized and loaded as rx_afe's",
    }


# ---- b: the CTLE's noise at the sampler input ---------------------------------------------------------

def noise_deck(header, cells):
    samplers = "\n".join(f"Xs{k} sp sn ckoff {nodes('t', 7)} q{k} qb{k} pd vdd 0 sampler" for k in range(4))
    # .noise runs on the default (Sparse) solver: ngspice refuses it with KLU
    return head(f"model run: noise of term and two CTLE stages at code {CTLE_CODE} at the sampler input",
                header, cells) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vmute mute 0 0
{levels('c', CTLE_CODE, 4)}
{levels('t', TRIM_MID, 7)}
Vckoff ckoff 0 0
{bias_lines()}* the receiver sees the channel's 50 ohm a side and its 150 fF pads
Vsp src_p 0 dc {TX_CM} ac 0.5
Vsn src_n 0 dc {TX_CM} ac 0.5 180
Rsp src_p padp 50
Rsn src_n padn 50
Cpp padp 0 150f
Cpn padn 0 150f
Xt padp padn vcm pd vdd 0 term
X1 padp padn m1p m1n c0 c1 c2 c3 mute pd nbias vdd 0 ctle_stage
X2 m1p m1n sp sn c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage
* the four samplers' inputs, clock held low: an AC analysis cannot hold a clocked latch
{samplers}
.control
noise v(sp,sn) Vsp dec 20 1e6 1e11
setplot noise2
print onoise_total
setplot noise1
set wr_vecnames
wrdata ctle_noise.dat onoise_spectrum
.endc
.end
"""


def noise_params(log, spectrum, t_int):
    """The CTLE's output noise, rms, as the sampler sees it: the density weighted by the sampler's
    integration window, |sinc(f T)|^2, which the StrongARM's charge integration applies (the density is
    still 4 nV/sqrt(Hz) at 100 GHz, where the window has cut it). The plain total beside it."""
    values = wave.log_values(log)
    if "onoise_total" not in values:
        raise RunError("noise run: no onoise_total in the log")
    f, s = spectrum["frequency"], spectrum["onoise_spectrum"]
    if len(f) < 100 or f[-1] < 0.99e11:
        raise RunError("noise run: the spectrum does not reach 100 GHz")
    weighted = np.sqrt(np.trapezoid(s ** 2 * np.sinc(f * t_int) ** 2, f))
    return {"ctle_rms_v": float(weighted), "ctle_total_rms_v": values["onoise_total"], "band_hz": [1e6, 1e11]}


# ---- c: sampler threshold, trim LSB and noise -----------------------------------------------------------

def stair_values(centre, half, steps):
    v = centre - half + np.arange(steps) * (2 * half / (steps - 1))
    return np.concatenate([[v[0]], v])


def sampler_deck(header, cells, afe):
    nper = max(s[3] for s in STAIRS) + 1
    lines = []
    for k, (trim, centre, half, steps) in enumerate(STAIRS):
        values = stair_values(centre, half, steps)
        plus, minus = [(0.0, values[0] / 2)], [(0.0, -values[0] / 2)]
        for j in range(1, len(values)):
            change = 100e-12 + j * T8 - 15e-12
            plus += [(change, values[j - 1] / 2), (change + 5e-12, values[j] / 2)]
            minus += [(change, -values[j - 1] / 2), (change + 5e-12, -values[j] / 2)]
        lines.append(f"Vd{k}p dp{k} cm pwl({pwl(plus)})\nVd{k}n dn{k} cm pwl({pwl(minus)})\n"
                     f"R{k}p dp{k} i{k}p {SAMPLER_SOURCE_R}\nR{k}n dn{k} i{k}n {SAMPLER_SOURCE_R}\n"
                     f"{levels(f's{k}t', trim, 7)}\n" + cmos_clock(f"ck{k}", f"ck{k}", 100e-12, afe_buffer(afe))
                     + f"Xs{k} i{k}p i{k}n ck{k} {nodes(f's{k}t', 7)} q{k} qb{k} pd vdd 0 sampler")
    tstop = 100e-12 + (nper + 2) * T8
    probes = " ".join(f"v(ck{k}) v(q{k})" for k in range(len(STAIRS)))
    return head("model run: sampler thresholds at trims 64, 0 and 127 on staircases of inp-inn",
                header, cells) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
* inputs at the CTLE's output common mode through about its output resistance
Vcm cm 0 {{0.714*vdd}}
{chr(10).join(lines)}
.options klu
{tran_tail("sampler", probes + " v(xs0.ck) v(xs0.a) v(xs0.b)", tstop, TMAX)}.end
""", tstop


APERTURE_STEPS = np.arange(-5, 61) * 1e-12     # input crossing after the bench clock's edge, one a period
APERTURE_MV = 50.0                              # differential step, each side half of it
APERTURE_RAMP = 30e-12                          # about the CTLE's output edge at that swing


def aperture_deck(header, cells, afe):
    """One sampler whose input toggles once a period, its zero crossing placed APERTURE_STEPS after the
    bench clock's rising edge: the decision takes the new level while the crossing comes before the
    sampler's own instant and the old one after it."""
    t_edge = 100e-12 + np.arange(1, len(APERTURE_STEPS) + 1) * T8
    half = APERTURE_MV * 1e-3 / 2
    plus, level = [(0.0, -half / 2)], -half / 2
    for te, delta in zip(t_edge, APERTURE_STEPS):
        cross = te + delta
        plus += [(cross - APERTURE_RAMP / 2, level), (cross + APERTURE_RAMP / 2, -level)]
        level = -level
    minus = [(t, -v) for t, v in plus]
    tstop = t_edge[-1] + 2 * T8
    return head("model run: the sampler's own sampling instant against its clock pin", header, cells) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vcm cm 0 {{0.714*vdd}}
Vdp dp cm pwl({pwl(plus)})
Vdn dn cm pwl({pwl(minus)})
Rp dp ip {SAMPLER_SOURCE_R}
Rn dn in {SAMPLER_SOURCE_R}
{levels('t', TRIM_MID, 7)}
{cmos_clock("ck", "ck", 100e-12, afe_buffer(afe))}Xs ip in ck {nodes('t', 7)} q qb pd vdd 0 sampler
.options klu
{tran_tail("aperture", "v(ck) v(q) v(ip) v(in)", tstop, TMAX)}.end
""", tstop


def aperture_params(w, vdd):
    """The sampler's instant after its clock pin's crossing of vdd/2 (s): the input crossing time, from
    the pin's edge, at which the decision changes from the new level to the old one. Within a ps or two
    of that instant the sampler sees almost nothing and may decide either way, so the instant is the
    split of the sweep that the fewest decisions contradict."""
    t = w["time"]
    edges = wave.crossings(t, w["v(ck)"], vdd / 2, rising=True)
    vin = w["v(ip)"] - w["v(in)"]
    cross = wave.crossings(t, vin, 0.0)
    if len(edges) < len(APERTURE_STEPS) + 1 or len(cross) < len(APERTURE_STEPS):
        raise RunError(f"aperture run: {len(edges)} clock edges and {len(cross)} input crossings for "
                       f"{len(APERTURE_STEPS)} steps")
    offset, new = [], []
    for k in range(len(edges) - 1):
        pin = edges[k]
        after = cross[np.argmin(np.abs(cross - pin))]
        # a pin edge with no input crossing within half a period belongs to no step
        if abs(after - pin) > T8 / 2:
            continue
        level_after = vin[min(np.searchsorted(t, after + APERTURE_RAMP), len(t) - 1)] > 0
        q = np.interp(edges[k + 1] - 1e-12, t, w["v(q)"]) > vdd / 2
        offset.append(after - pin)
        new.append(q == level_after)
    if len(offset) < len(APERTURE_STEPS) - 2:
        raise RunError(f"aperture run: only {len(offset)} of {len(APERTURE_STEPS)} steps paired with a clock edge")
    offset, new = np.array(offset), np.array(new)
    order = np.argsort(offset)
    offset, new = offset[order], new[order]
    # misses of each split i: old decisions before it and new ones from it on
    misses = np.array([np.sum(~new[:i]) + np.sum(new[i:]) for i in range(1, len(new))])
    i = int(np.argmin(misses)) + 1
    if not new[:i].any() or new[i:].all() or misses[i - 1] > 2:
        raise RunError("aperture run: the sweep does not show one change from the new level to the old: "
                       + "".join("n" if x else "o" for x in new))
    return {"aperture_s": float((offset[i - 1] + offset[i]) / 2)}


def sampler_params(w, vdd):
    t = w["time"]
    out = {}
    for k, (trim, centre, half, steps) in enumerate(STAIRS):
        values = stair_values(centre, half, steps)[1:]
        edges = wave.crossings(t, w[f"v(ck{k})"], vdd / 2, rising=True)
        if len(edges) < steps + 2:
            raise RunError(f"sampler run: {len(edges)} clock edges for {steps} steps")
        # the decision on edge j + 1 is read just before edge j + 2
        q = np.array([np.interp(edges[j + 2] - 1e-12, t, w[f"v(q{k})"]) > vdd / 2 for j in range(steps)])
        ones, zeros = np.nonzero(q)[0], np.nonzero(~q)[0]
        if not len(ones) or not len(zeros) or ones[0] == 0 or zeros[-1] == steps - 1:
            raise RunError(f"sampler run: trim {trim}: no 0 to 1 change within "
                           f"{(centre - half) * 1e3:.0f}..{(centre + half) * 1e3:.0f} mV: "
                           + "".join("1" if x else "0" for x in q))
        out[trim] = (values[ones[0]] + values[zeros[-1]]) / 2
    # integration window: the internal clock's 50 % to the latch nodes' mean 5 % below vdd
    ck, ab = w["v(xs0.ck)"], (w["v(xs0.a)"] + w["v(xs0.b)"]) / 2
    starts = wave.crossings(t, ck, vdd / 2, rising=True)
    windows = []
    for s in starts[2:]:
        e = wave.crossings(t[(t > s) & (t < s + T8 / 2)], ab[(t > s) & (t < s + T8 / 2)], 0.95 * vdd, False)
        if len(e):
            windows.append(e[0] - s)
    if len(windows) < 10:
        raise RunError(f"sampler run: the latch regenerated in only {len(windows)} periods")
    return {"threshold_v": {str(k): float(v) for k, v in out.items()},
            "offset_v": float(-out[TRIM_MID]),
            "lsb_v": float((out[0] - out[127]) / 127),
            "t_integration_s": float(min(windows))}


SAMPLER_LATCH_NODES = {"a", "b", "ia", "ib", "q", "qb"}


def preamp_subckt(cells):
    """The netlist's sampler with its latch and SR latch left out and the integration nodes dip, din made
    ports: the pre-amplifier in its integration phase. Devices are kept by their nets, not their names."""
    with open(cells) as f:
        text = f.read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+sampler\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RunError(f"{cells}: no sampler subcircuit")
    ports = m.group(1).split()
    params = [p for p in ports if "=" in p]
    ports = [p for p in ports if "=" not in p]
    body = []
    for ln in m.group(2).splitlines():
        ln = ln.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        kind = ln[0].upper()
        count = {"N": 4, "M": 4, "C": 2, "R": 2}.get(kind)
        if count is None:
            raise RunError(f"sampler: element {ln.split()[0]} of a kind the noise run does not handle")
        if SAMPLER_LATCH_NODES & set(ln.split()[1:1 + count]):
            continue
        body.append(" ".join(ln.split()))
    if not any(ln.split()[1:3].count("dip") for ln in body):
        raise RunError("sampler: no device on dip; the cell's integration nodes are named otherwise")
    keep = [p for p in ports if p not in SAMPLER_LATCH_NODES]
    return (f".subckt sampler_preamp {' '.join(keep)} dip din {' '.join(params)}\n"
            + "\n".join(body) + "\n.ends sampler_preamp\n", keep)


def sampler_noise_deck(header, cells):
    sub, ports = preamp_subckt(cells)
    conn = {"inp": "inp", "inn": "inn", "clk": "vdd", "pd": "0", "vdd": "vdd", "vss": "0"}
    conn.update({f"trim{i}": f"t{i}" for i in range(7)})
    missing = [p for p in ports if p not in conn]
    if missing:
        raise RunError(f"sampler: ports {missing} unknown to the noise run")
    inst = " ".join(conn[p] for p in ports)
    # dip and din held 0.1 V below vdd (mid-window); their currents read through 1 ohm transresistances
    return (f"* model run: sampler pre-amplifier noise in its integration phase\n.include {header}\n{sub}"
            f"""Vdd vdd 0 {{vdd}}
{levels('t', TRIM_MID, 7)}
Vip inp 0 dc {{0.714*vdd}} ac 0.5
Vin inn 0 dc {{0.714*vdd}} ac 0.5 180
X1 {inst} dip din sampler_preamp
Vhp hp 0 {{vdd-0.1}}
Vhn hn 0 {{vdd-0.1}}
Vmp hp dip 0
Vmn hn din 0
Hp op 0 Vmp 1
Hn on 0 Vmn 1
.control
ac lin 1 1e6 1e6
let gm = real(v(op)-v(on))
print gm
noise v(op,on) Vip dec 20 1e6 2e12
setplot noise1
set wr_vecnames
wrdata preamp_noise.dat onoise_spectrum
.endc
.end
""")


def sampler_noise(d, log, t_int):
    values = wave.log_values(log)
    if "gm" not in values:
        raise RunError("sampler noise run: no gm in the log")
    gm = abs(values["gm"])
    cols = wave.wrdata_columns(os.path.join(d, "preamp_noise.dat"))
    f, s = cols["frequency"], cols["onoise_spectrum"] ** 2
    charge = np.trapezoid(s * t_int ** 2 * np.sinc(f * t_int) ** 2, f)
    return {"noise_rms_v": float(np.sqrt(charge) / (gm * t_int)), "preamp_gm_s": gm}


# ---- d: interpolator phase per code and the clock pins ------------------------------------------------

def sweep_edges(codes):
    """The ideal crossing of each period of the sweep, moved by its code."""
    return I_CROSS + (np.arange(len(codes)) + 1) * T8 + np.asarray(codes) * T8 / 64


def clock_deck(run, header, cells, codes, tstop, afe, fall=None):
    """The clock runs, both transient: an AC run would linearise the mixer and miss the INL that its
    switched pairs make. "sweep": the line latches, mixer A, its c2mos and the CKI and CKIb buffers as
    rx_afe sizes them, loaded by the align and divider dummy, each code held SWEEP_HOLD periods. "afe": rx_afe itself at codes[0], analog groups on a steady supply, the latches' groups
    ramped over 150 ps so that their operating point is trivial, dividers held in reset, the pads at the
    zero level through 50 ohm."""
    out = head(f"model run: clock path, {run}, codes {codes[0]}..{codes[-1]}", header, cells,
               *([afe] if run == "afe" else []))
    out += "Vdd vdd 0 {vdd}\nVpd pd 0 0\n" + bench_iq()
    if run == "sweep":
        buffer = afe_buffer(afe)
        code_lines, _ = code_path(codes, sweep_edges(codes), fall)
        out += bias_lines() + f"""* the lines move {SWEEP_HOLD} periods apart at the lane's instant after the word clock's falling
* edge, and the latch closes before each change
{code_lines}Xpl ckc {nodes('sel', 32)} {nodes('l', 32)} {nodes('lb', 32)} vdd 0 pi_latch
XA ckip ckin ckqp ckqn {nodes('l', 32)} {nodes('lb', 32)} oap oan pd nbias vdd 0 pi_mixer
XC oap oan cia ciba pd vdd 0 c2mos
Xbi cia cki vdd 0 clkbuf {buffer}
Xbib ciba ckib vdd 0 clkbuf {buffer}
* The run reads the mixer and cia, ahead of the buffers. Two samplers behind the buffers moved cia by
* 0.004 ps at most at every corner and cost 40 % of the run, so only the dummy loads the buffers.
Xdum cki ckib vdd 0 clkdummy
"""
        probes = "v(oap)-v(oan) v(cia)"
    else:
        lines = pi_code.lines(codes[0])
        out += f"""Vdr vdd_ramp 0 pwl(0 0 150p {{vdd}})
Vtxp txp 0 {TX_CM - TX_SWING / 2}
Vtxn txn 0 {TX_CM + TX_SWING / 2}
Rtxp txp padp 50
Rtxn txn padn 50
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
{levels('c', CTLE_CODE, 4)}
{chr(10).join(levels(s, TRIM_MID, 7) for s in ('td0_', 'te0_', 'td1_', 'te1_'))}
{chr(10).join(f'Vsel{i} sel{i} 0 {{vdd*{v}}}' for i, v in enumerate(lines))}
Vmute mute 0 0
Vrstb rstb 0 0
X1 padp padn ckip ckin ckqp ckqn iref c0 c1 c2 c3 mute pd rstb
+ {nodes('td0_', 7)} {nodes('te0_', 7)} {nodes('td1_', 7)} {nodes('te1_', 7)}
+ {nodes('sel', 32)}
+ {nodes('d', 8)} {nodes('e', 8)} ck1g ckword
+ vdd vdd vdd vdd_ramp vdd vdd vdd vdd_ramp vdd_ramp vdd_ramp 0 rx_afe
"""
        probes = " ".join(f"v(x1.{p})" for p in PINS)
    return out + f""".options klu
{tran_tail(run, probes, tstop, WIDE_TMAX)}.end
"""


def period_phase(edges, refs):
    """For each reference crossing, the delay (s) of the first edge after it, in [0, T8)."""
    i = np.searchsorted(edges, refs)
    ok = i < len(edges)
    d = np.full(len(refs), np.nan)
    d[ok] = edges[i[ok]] - refs[ok]
    return d


def sweep_params(w, vdd, fall):
    """Per code, the delay (s) of the mixer's rising zero crossing and of the c2mos CKI output's rising
    edge after the I clock's crossing. Only rising edges are taken: CKIb comes from the mixer's falling
    crossing, which the next code already moves, so it follows CKI by the rx_afe run's spacing."""
    t = w["time"]
    refs = I_CROSS + np.arange(1, len(SWEEP) + 1) * T8
    mixer = wave.crossings(t, w["v(oap)-v(oan)"], 0.0, rising=True)
    # the mixer crossing of step i is the first one after the instant where code_path moves the lines
    # of step i
    e = sweep_edges(SWEEP)
    changes = np.r_[e[0] - T8, e[:-1]] + (fall + LOGIC_OUT) % T8
    m = np.array([mixer[mixer > c][0] if np.any(mixer > c) else np.nan for c in changes])
    if np.any(np.isnan(m)):
        raise RunError("clock sweep: the mixer output stopped toggling")
    steps = {"mixer": m - refs}
    e = wave.crossings(t, w["v(cia)"], vdd / 2, rising=True)
    # the c2mos lag behind the mixer where the code stands still, then for each step the edge nearest
    # to its mixer crossing plus that lag: unambiguous even for a lag over a period
    lag = np.nanmedian(period_phase(e, m[1:4]))
    steps["cia"] = e[[np.argmin(np.abs(e - (x + lag))) for x in m]] - refs
    # the last period of each code held, code 0 before the sweep and after the wrap
    last = [k for k in range(len(SWEEP)) if k == len(SWEEP) - 1 or SWEEP[k + 1] != SWEEP[k]]
    if len(last) != 65:
        raise RunError(f"clock sweep: {len(last)} codes held, not 65")
    return {node: val[last[:64]] for node, val in steps.items()} | \
        {node + "_wrap": float(val[last[64]]) for node, val in steps.items()}


def afe_params(w, vdd):
    t = w["time"]
    refs = I_CROSS + np.arange(AFE_PERIODS) * T8
    out = {}
    for p in PINS:
        rise = wave.crossings(t, w[f"v(x1.{p})"], vdd / 2, rising=True)
        fall = wave.crossings(t, w[f"v(x1.{p})"], vdd / 2, rising=False)
        d = period_phase(rise, refs[-AFE_MEASURED - 1:-1])
        if np.any(np.isnan(d)):
            raise RunError(f"afe run: {p} does not toggle in the measured periods")
        edges = rise[(rise > refs[-AFE_MEASURED - 1]) & (rise < refs[-1])]
        highs = [fall[fall > e][0] - e for e in edges if np.any(fall > e)]
        out[p] = {"delay_s": float(np.mean(d)), "spread_s": float(np.ptp(d)),
                  "duty_pct": float(np.mean(highs) / T8 * 100)}
    return out


def clock_params(sweep, afe, code0):
    """Each pin's delay after the I clock's crossing at every code: the rx_afe run's delay at code0, moved
    by the sweep's change at the c2mos output. One move serves all four pins: mixer B is mixer A on
    inputs turned by 90 degrees, so at one code both move alike, and the mixer's duty (CKIb against
    CKI) held within 0.1 ps over six codes held for eight periods each at typical."""
    unwrapped = np.unwrap(sweep["cia"] / T8 * 2 * np.pi) / (2 * np.pi) * T8
    move = unwrapped - unwrapped[code0]
    cki0 = afe["cki"]["delay_s"]
    delays, spacing = {}, {}
    for pin in PINS:
        # each pin within one period after CKI, so that the four come in order
        spacing[pin] = afe[pin]["delay_s"] - cki0 - np.floor((afe[pin]["delay_s"] - cki0) / T8) * T8
        delays[pin] = cki0 + spacing[pin] + move
    error = unwrapped - np.arange(64) * T8 / 64
    wrap = (sweep["cia_wrap"] - unwrapped[63] + T8 / 2) % T8 - T8 / 2
    step = np.r_[np.diff(unwrapped), wrap]
    drift = (sweep["cia_wrap"] - sweep["cia"][0] + T8 / 2) % T8 - T8 / 2
    return {
        "period_s": T8, "i_cross_s": I_CROSS, "code0": code0,
        "delay_s": {p: [float(x) for x in v] for p, v in delays.items()},
        "spacing_s": {p: float(v) for p, v in spacing.items()},
        "duty_pct": {p: afe[p]["duty_pct"] for p in PINS},
        "afe_spread_s": max(afe[p]["spread_s"] for p in PINS),
        "mixer_delay_s": [float(x) for x in sweep["mixer"]],
        "inl_deg": float(np.ptp(error) / 2 / T8 * 360),
        "least_step_deg": float(step.min() / T8 * 360),
        "largest_step_deg": float(step.max() / T8 * 360),
        "sweep_drift_s": float(drift),
    }


# ---- e: bias wake ----------------------------------------------------------------------------------------

def wake_deck(header, cells):
    title = f"model run: bias wake from pd falling, {WAKE_LOAD_FINS} fins on nbias"
    return head(title, header, cells) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 pwl(0 {{vdd}} 20n {{vdd}} 20.02n 0)
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
Xb iref pd nbias vdd 0 bias
Vld ld 0 0.25
Nld ld nbias 0 0 nmos_lvt nfin={WAKE_LOAD_FINS}
Vpr pr 0 0.25
Npr pr nbias 0 0 nmos_lvt nfin=10
.tran 10p {WAKE_STOP * 1e9:.0f}n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat i(Vpr)
quit
.endc
.end
"""


def wake_params(w):
    w = {k.lower(): v for k, v in w.items()}
    t, i = w["time"], -w["i(vpr)"]
    final = i[-1]
    if not final > 0:
        raise RunError("wake run: no current in the probe tail at the end")
    tail = t > t[-1] - 100e-9
    if np.ptp(i[tail]) > 0.002 * final:
        raise RunError("wake run: the probe current still moves in the run's last 100 ns")
    bad = np.nonzero((np.abs(i - final) > 0.01 * final) & (t >= 20e-9))[0]
    return {"wake_s": float(t[bad[-1] + 1] - 20e-9) if len(bad) else 0.0, "load_fins": WAKE_LOAD_FINS}


# ---- f: trim DAC wake ------------------------------------------------------------------------------------

def trim_wake_deck(header, cells, trims=TRIM_WAKE_CODES, t_wake=TRIM_WAKE_AT, tstop=TRIM_WAKE_STOP):
    """One sampler a trim, from the idle state, pd falling at t_wake. The op takes each source's dc value,
    so it gives the running state before idle (pd = 0); the transient starts from the pwl's first value,
    the idle state with every DAC header off."""
    samplers = []
    for k, trim in enumerate(trims):
        samplers += [levels(f"s{k}t", trim, 7),
                     f"Xs{k} cm cm ck {nodes(f's{k}t', 7)} q{k} qb{k} pd vdd 0 sampler"]
    trim_nodes = " ".join(f"v(xs{k}.tp) v(xs{k}.tn)" for k in range(len(trims)))
    probes = f"v(pd) {trim_nodes}"
    # The clock is held low, as in the trim DAC's block bench: the reading is free of the latch's
    # kickback, and a stopped clock lets the step grow to 100 ps.
    return head(f"model run: trim DAC wake from idle at trims {' '.join(map(str, trims))}", header, cells) + f"""\
Vdd vdd 0 {{vdd}}
Vpd pd 0 dc 0 pwl(0 {{vdd}} {t_wake:.4e} {{vdd}} {t_wake + TRIM_WAKE_EDGE:.4e} 0)
Vck ck 0 0
Vcm cm 0 {{0.714*vdd}}
{chr(10).join(samplers)}
.nodeset {' '.join(f'v(q{k})=0 v(qb{k})={{vdd}}' for k in range(len(trims)))}
{save_line(probes)}.tran 1p {tstop:.5e} 0 {TRIM_WAKE_TMAX:.1e}
.control
option numdgt=8
op
print {trim_nodes}
set wr_singlescale
set wr_vecnames
run
wrdata trim_wake.dat {probes}
quit
.endc
.end
"""


def first_settled(t, v, final, band, t_from):
    """Time from t_from to the first sample after which v stays within band of final to the run's end."""
    out = np.nonzero((np.abs(v - final) > band) & (t >= t_from))[0]
    if not len(out):
        return 0.0
    if out[-1] == len(t) - 1:
        raise RunError(f"still {(v[-1] - final) * 1e3:+.3f} mV from its final value at the run's end")
    return float(max(t[out[-1] + 1] - t_from, 0.0))


def trim_wake_settle(w, log, vdd, trims):
    """The trim DAC's return after a wake, for samplers at `trims` (0 and 127 among them). The running
    values of tp and tn come from the op (pd = 0), the DAC's LSB of tp - tn from trims 0 and 127.
    settle_s runs from pd falling to the last of the nodes entering half an LSB of its running value and
    staying there; settle_diff_s is the same for each sampler's tp - tn, the trim's own offset. Also
    returns, by name, what the tables of trim_wake_params need: the time of pd falling and each
    sampler's tp - tn."""
    if trims.count(0) != 1 or trims.count(127) != 1:
        raise RunError(f"trim wake: the trims must hold 0 and 127 once each, not {trims}")
    w = {k.lower(): v for k, v in w.items()}
    values = wave.log_values(log)
    t = w["time"]
    running, diff, settled = {}, {}, {}
    for k in range(len(trims)):
        for side in ("tp", "tn"):
            key = f"v(xs{k}.{side})"
            if key not in values or key not in w:
                raise RunError(f"trim wake: no {key} in the op or the transient")
            running[k, side] = values[key]
        diff[k] = w[f"v(xs{k}.tp)"] - w[f"v(xs{k}.tn)"]
    final = {k: running[k, "tp"] - running[k, "tn"] for k in range(len(trims))}
    lsb = (final[trims.index(127)] - final[trims.index(0)]) / 127
    if not lsb > 0:
        raise RunError(f"trim wake: tp - tn does not rise with the trim ({lsb * 1e3:.3f} mV a code)")

    pd_edges = wave.crossings(t, w["v(pd)"], vdd / 2, rising=False)
    if len(pd_edges) != 1:
        raise RunError(f"trim wake: {len(pd_edges)} falls of pd where one was driven")
    t_pd = float(pd_edges[0])
    idle = max(abs(float(np.interp(t_pd, t, w[f"v(xs{k}.{side})"]))) for k, side in running)
    if idle > TRIM_IDLE_MAX * vdd:
        raise RunError(f"trim wake: a trim node sits at {idle * 1e3:.1f} mV in idle, above "
                       f"{TRIM_IDLE_MAX * 100:g} % of vdd")
    for k, side in running:
        try:
            settled[k, side] = first_settled(t, w[f"v(xs{k}.{side})"], running[k, side], lsb / 2, t_pd)
        except RunError as e:
            raise RunError(f"trim wake: {side} of trim {trims[k]} {e}") from None
    settle_diff = {}
    for k in range(len(trims)):
        try:
            settle_diff[k] = first_settled(t, diff[k], final[k], lsb / 2, t_pd)
        except RunError as e:
            raise RunError(f"trim wake: tp - tn of trim {trims[k]} {e}") from None
    settle = max(settled.values())
    if t[-1] - t_pd - settle < TRIM_WAKE_HELD:
        raise RunError(f"trim wake: the nodes settle {settle * 1e9:.2f} ns after pd falls, under "
                       f"{TRIM_WAKE_HELD * 1e9:.0f} ns before the run's end")
    out = {
        "trims": list(trims), "settle_s": settle, "settle_diff_s": max(settle_diff.values()),
        "settle_by_trim_s": {str(trims[k]): max(settled[k, "tp"], settled[k, "tn"]) for k in range(len(trims))},
        "settle_diff_by_trim_s": {str(trims[k]): settle_diff[k] for k in range(len(trims))},
        "dac_lsb_v": lsb, "idle_v": idle,
        "running_v": {f"{trims[k]}.{side}": running[k, side] for k, side in running},
    }
    return out, {"t": t, "t_pd": t_pd, "diff": diff, "final": final}


def trim_wake_params(w, log, vdd, trims=TRIM_WAKE_CODES):
    """trim_wake_settle's figures and the tables that the model takes the trims' return from.

    Each bit drives its own legs through its own path in the ladders, so tp - tn does not return as one
    waveform scaled by the code: at mid-scale (bit 6 alone) it strays several LSB while waking, though it
    starts and ends near zero. The DAC is linear, though, so the error of tp - tn after pd falls is that
    of trim 0 (zero_lsb) plus, for each bit set, that bit's own part (bit_lsb, the sampler at that bit
    alone less trim 0), in LSB on a grid of dt_s from pd falling to settle_s. Every trim of the run is
    checked against that sum."""
    if any(trims.count(1 << i) != 1 for i in range(7)):
        raise RunError(f"trim wake: the trims must hold every single bit once, not {trims}")
    out, run = trim_wake_settle(w, log, vdd, trims)
    t, diff, final = run["t"], run["diff"], run["final"]
    grid = run["t_pd"] + np.arange(int(np.ceil(out["settle_s"] / TRIM_WAKE_DT)) + 1) * TRIM_WAKE_DT

    def error(k):
        return (np.interp(grid, t, diff[k]) - final[k]) / out["dac_lsb_v"]

    zero = error(trims.index(0))
    bits = [error(trims.index(1 << i)) - zero for i in range(7)]
    table_error = 0.0
    for k, trim in enumerate(trims):
        predicted = zero + sum(bits[i] for i in range(7) if (trim >> i) & 1)
        table_error = max(table_error, float(np.max(np.abs(error(k) - predicted))))
    if table_error > TRIM_TABLE_ERROR_MAX:
        raise RunError(f"trim wake: the bits' sum misses a trim's tp - tn by {table_error:.2f} LSB while "
                       f"waking, over {TRIM_TABLE_ERROR_MAX:g}")
    out.update({"mid_excursion_lsb": float(np.max(np.abs(error(trims.index(TRIM_MID))))),
                "table_error_lsb": table_error, "dt_s": TRIM_WAKE_DT,
                "zero_lsb": [round(float(x), 5) for x in zero],
                "bit_lsb": [[round(float(x), 5) for x in b] for b in bits]})
    return out


# ---- the whole set ---------------------------------------------------------------------------------------

def pulse_run(d, header, cells, vdd, plan=None):
    """The CTLE pulse deck of the plan (default SPEC_PLAN, the 15 dB channel at CTLE_CODE): its parameters
    and its CPU seconds. SPEC_PLAN's deck at typical is also the yardstick of the CI budget."""
    plan = plan or SPEC_PLAN
    afe = os.path.join(ROOT, "cells", "rx_afe.sp")
    w, _, cpu = transient(d, "pulse", pulse_deck(header, cells, plan, afe), plan.tstop)
    return pulse_params(w, vdd, plan), cpu


def measure(run_dir, header, cells, vdd, corner, jobs=1, doubled=False):
    """Every run at the corner; the parameters as a JSON-serialisable dict, also saved as
    run_dir/model_params.json. Raises RunError (or spicewave.WaveError) when a run fails."""
    d = os.path.abspath(run_dir)
    os.makedirs(d, exist_ok=True)
    if not os.path.isfile(os.path.join(d, ".spiceinit")):
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(corner_header.spiceinit_text())
    header, cells = os.path.abspath(header), os.path.abspath(cells)
    for path in (header, cells):
        if not os.path.isfile(path):
            raise RunError(f"{path} is missing")
    channel = os.path.join(ROOT, "benches", "channel.sp")
    afe = os.path.join(ROOT, "cells", "rx_afe.sp")
    cost = {}

    def timed(name, run):
        start = time.time()
        result, cpu = run()
        cost[name] = {"cpu_s": round(cpu, 2), "wall_s": round(time.time() - start, 2)}
        return result

    def pulse():
        return pulse_run(d, header, cells, vdd)

    def noise():
        log, cpu = spice(d, "ctle_noise", noise_deck(header, cells))
        return (log, wave.wrdata_columns(os.path.join(d, "ctle_noise.dat"))), cpu

    def sampler():
        text, tstop = sampler_deck(header, cells, afe)
        w, _, cpu = transient(d, "sampler", text, tstop)
        p = sampler_params(w, vdd)
        log, cpu2 = spice(d, "preamp_noise", sampler_noise_deck(header, cells))
        p.update(sampler_noise(d, log, p["t_integration_s"]))
        return p, cpu + cpu2

    def sweep():
        tstop = I_CROSS + (len(SWEEP) + 1.9) * T8
        fall = word_fall(corner, doubled)
        w, _, cpu = transient(d, "sweep", clock_deck("sweep", header, cells, SWEEP, tstop, afe, fall), tstop)
        return sweep_params(w, vdd, fall), cpu

    def afe_run():
        tstop = I_CROSS + AFE_PERIODS * T8
        text = clock_deck("afe", header, cells, [0], tstop, afe=afe)
        w, _, cpu = transient(d, "afe", text, tstop)
        return afe_params(w, vdd), cpu

    def wake():
        w, _, cpu = transient(d, "wake", wake_deck(header, cells), WAKE_STOP)
        return wake_params(w), cpu

    def trim_wake():
        w, log, cpu = transient(d, "trim_wake", trim_wake_deck(header, cells), TRIM_WAKE_STOP)
        return trim_wake_params(w, log, vdd), cpu

    def aperture():
        text, tstop = aperture_deck(header, cells, afe)
        w, _, cpu = transient(d, "aperture", text, tstop)
        return aperture_params(w, vdd), cpu

    runs = {"pulse": pulse, "sweep": sweep, "afe": afe_run, "sampler": sampler, "noise": noise, "wake": wake,
            "trim_wake": trim_wake, "aperture": aperture}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(timed, name, run) for name, run in runs.items()}
        results = {name: f.result() for name, f in futures.items()}

    params = {
        "corner": corner, "vdd": vdd, "ui_s": UI, "t0_s": T0,
        "pulse": results["pulse"],
        "noise": dict(noise_params(*results["noise"], results["sampler"]["t_integration_s"]),
                      sampler_rms_v=results["sampler"]["noise_rms_v"]),
        "sampler": dict({k: results["sampler"][k] for k in ("offset_v", "lsb_v", "threshold_v", "t_integration_s",
                                                         "noise_rms_v", "preamp_gm_s")},
                        aperture_s=results["aperture"]["aperture_s"]),
        "clock": clock_params(results["sweep"], results["afe"], 0),
        "bias": results["wake"],
        "trim_wake": results["trim_wake"],
        "cost": cost,
    }
    params["cost"]["total_cpu_s"] = round(sum(c["cpu_s"] for c in cost.values()), 1)
    with open(os.path.join(d, "model_params.json"), "w") as f:
        json.dump(params, f, indent=1)
    return params


def summary(p):
    pu, ck, sa = p["pulse"], p["clock"], p["sampler"]
    rows = [
        ("pulse peak (mV)", pu["peak_v"] * 1e3), ("pulse peak after its bit's start (ps)", pu["tau_peak_s"] * 1e12),
        ("zero level v0 (mV)", pu["v0_v"] * 1e3),
        ("sum of the cursors, mean over a UI (mV)", pu["level_sum_v"] * 1e3),
        ("kickback at the sampler pins, zero level (mV)", np.mean(pu["kick_at_pins_v"]) * 1e3),
        ("kickback ripple at the zero level, pp (mV)", pu["kick_ripple_pp_v"] * 1e3),
        ("pair against two pulses, worst (% of the peak)", pu["pair_error_pct"]),
        ("pair's peak against two pulses' (ratio)", pu["pair_peak_ratio"]),
        ("CTLE noise at the sampler input, rms, through its window (mV)", p["noise"]["ctle_rms_v"] * 1e3),
        ("CTLE noise at the sampler input, rms, 1 MHz to 100 GHz (mV)", p["noise"]["ctle_total_rms_v"] * 1e3),
        ("sampler noise, input-referred rms (mV)", sa["noise_rms_v"] * 1e3),
        ("sampler integration window (ps)", sa["t_integration_s"] * 1e12),
        ("sampler offset at trim 64 (mV)", sa["offset_v"] * 1e3),
        ("trim LSB (mV)", sa["lsb_v"] * 1e3),
        ("sampler's instant after its clock pin (ps)", sa["aperture_s"] * 1e12),
    ]
    rows += [(f"{pin.upper()} delay at code 0 (ps)", ck["delay_s"][pin][0] * 1e12) for pin in PINS]
    rows += [(f"{pin.upper()} after CKI (ps)", ck["spacing_s"][pin] * 1e12) for pin in PINS[1:]]
    rows += [(f"{pin.upper()} duty (%)", ck["duty_pct"][pin]) for pin in PINS]
    rows += [("interpolator INL (deg)", ck["inl_deg"]), ("least step (deg)", ck["least_step_deg"]),
             ("largest step (deg)", ck["largest_step_deg"]), ("bias wake (ns)", p["bias"]["wake_s"] * 1e9),
             ("trim DAC wake, every node within half an LSB (ns)", p["trim_wake"]["settle_s"] * 1e9),
             ("trim DAC wake, tp - tn within half an LSB (ns)", p["trim_wake"]["settle_diff_s"] * 1e9),
             ("mid-scale tp - tn while waking, largest (LSB)", p["trim_wake"]["mid_excursion_lsb"])]
    rows += [(f"cost of {k} (CPU s)", v["cpu_s"]) for k, v in p["cost"].items() if k != "total_cpu_s"]
    rows.append(("cost, all runs (CPU s)", p["cost"]["total_cpu_s"]))
    return "\n".join(f"{name:<48} {value:10.3f}" for name, value in rows)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    ap.add_argument("--pulse-only", action="store_true",
                    help="only the CTLE pulse deck, printing its CPU seconds (the CI budget's yardstick)")
    a = ap.parse_args()
    vdd = corner_header.write_run(a.corner, a.dir)
    cells = os.path.join(a.dir, "cells.spice")
    with open(cells, "w") as f:
        for b in BLOCKS:
            with open(os.path.join(ROOT, "cells", b + ".sp")) as src:
                f.write(f"* {b}\n" + src.read() + "\n")
    if a.pulse_only:
        d = os.path.abspath(a.dir)
        _, cpu = pulse_run(d, os.path.join(d, "header.spice"), os.path.abspath(cells), vdd)
        print(f"pulse_deck_cpu_s = {cpu:.2f}")
        return
    p = measure(a.dir, os.path.join(a.dir, "header.spice"), cells, vdd, a.corner, jobs=a.jobs)
    print(f"# corner {a.corner}: {os.path.join(a.dir, 'model_params.json')}")
    print(summary(p))


if __name__ == "__main__":
    try:
        main()
    except (RunError, wave.WaveError) as e:
        print(f"model_runs: {e}", file=sys.stderr)
        sys.exit(1)
