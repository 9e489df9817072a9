#!/usr/bin/env python3
"""Benches `model` and `lane`: the link model at the corner, the logic on it, then the transistor lane."""
import argparse
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import clockpins  # noqa: E402
import ctle_response  # noqa: E402
import model_runs  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402
import model_loop  # noqa: E402
from run_setup import SetupError, doubled_wire, setup  # noqa: E402
from model import lane_model, pulse, stateye  # noqa: E402

UI = 62.5e-12               # 16 Gb/s
T8 = 2 * UI                 # 8 GHz clock period
# The dividers are released just after the latch supplies' 150 ps ramp, because the loop's first vote,
# where the counted window opens, comes a fixed 8.3 ns after the release. The code lines hold the start
# code from 0.11 ns at every corner, before the release.
T_RELEASE = 0.25e-9         # divider reset released, two 8 GHz periods in
T_SETTLE = 3.0e-9           # first 1 GHz capture read: the 8 GHz pins settle by 2.7 ns
TMAXES = (3e-12, 2e-12, 1e-12)   # largest time step; a run that ngspice aborts is repeated finer
# fast_cold's deck stalls at 3 ps as the logic's first line change lands (0.55 ns after the loop's first
# update), so it starts at 2 ps rather than spend half a run finding that again
FIRST_TMAX = {"fast_cold": 2e-12}
LANE_BITS = 300             # bits a transistor run: see LOOP_UPDATES
MAX_BITS = 1024             # working runs: make lane-long takes 800
LOOP_UPDATES = 3            # loop updates the counted window must hold. The first comes two word clocks
                            # after the deser's first valid word, 8.3 ns after the release; one follows
                            # every two words (4 ns), and the last decision that reaches the outputs
                            # comes about 1.25 ns before the run ends (19.05 ns)
HOLD_CODES = 2              # the loop holds when its code stays this near its mean over the window
WORD = 2e-9                 # word clock period
VOTE_WORDS = 2              # words a loop update sums (update_period in lane_cosim.sv)
CTLE_CODE = 6               # the one code that holds every corner (CTLE bench)
LOGIC_OUT_PS = round(model_runs.LOGIC_OUT * 1e12)   # the logic's clock to output into the lines
RTL_COSIM = ["deser.sv", "cdr.sv", "ones_count.sv", "pi_code.sv"]
BLOCKS = ["term", "bias", "ctle_stage", "sampler", "pi_latch", "pi_mixer", "c2mos", "clkbuf",
          "clkdummy", "align", "div2", "demux12"]
METERS = ["term", "bias", "ctle", "samp", "pi", "c2mos", "clk", "align", "div", "demux"]
RAMPED = ("samp", "align", "div", "demux")
TRIM_NAMES = ("td0_", "te0_", "td1_", "te1_")      # trims in the order (D0, E0, D1, E1)
SDC = os.path.join(ROOT, "flow", "lahar_logic.sdc")
CAPTURE_HALF_PS = 500                              # the 1:8 outputs change every 500 ps, both clk_1g edges
LOGIC_CAPTURE = "2 GHz->logic 1 GHz"
CROSSINGS_LEAST = 20                               # zero crossings that a crossing error is taken over
CROSSING_BITS = 127                                # the model bench's span: one PRBS7 period from T_SETTLE


class BenchError(Exception):
    pass


def logic_lines(vvp, vdd):
    """The logic's clock recovery in d_cosim: the lane's 1:8 outputs and clocks in, the 32 lines, the
    code and the update toggle out (bridges at vdd/2, 20 ps edges out). d_cosim's own output delay
    defaults to 1 ns, so it is set to the logic's clock to output."""
    ins = ["ck1g", "ckword"] + [f"d{i}" for i in range(7, -1, -1)] + [f"e{i}" for i in range(7, -1, -1)]
    sels = [f"lsel{i}" for i in range(31, -1, -1)]
    codes = [f"lcode{i}" for i in range(5, -1, -1)] + ["lupdate"]
    return "\n".join([
        "* the logic's clock recovery (deser, cdr, pi_code) on the lane's own outputs and clocks",
        f"Ato_logic [{' '.join(ins)}] [{' '.join('l' + n for n in ins)}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"Alogic [{' '.join('l' + n for n in ins)}] [{' '.join(sels + codes)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_OUT_PS}p',
        f"Afrom_logic [{' '.join(sels + codes)}] [{' '.join(s[1:] for s in sels + codes)}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p",
    ])


def deck_text(name, title, bits, trims, header, cells, tstop, channel, tmax, vdd, code=None, vvp=None):
    """The whole lane at the corner: the bench transmitter through the channel, the 8 GHz clocks,
    the trims as static lines, and the interpolator's lines either from the logic (vvp) or static."""
    p, n = model_runs.nrz(bits), model_runs.nrz(bits, invert=True)
    statics = [f"Vc{i} c{i} 0 {{vdd*{(CTLE_CODE >> i) & 1}}}" for i in range(4)]
    for s, trim in zip(TRIM_NAMES, trims):
        statics += [f"V{s}{i} {s}{i} 0 {{vdd*{(trim >> i) & 1}}}" for i in range(7)]
    if vvp:
        lines = logic_lines(vvp, vdd)
    else:
        lines = "\n".join(f"Vsel{i} sel{i} 0 {{vdd*{v}}}" for i, v in enumerate(pi_code.lines(code)))
    t = lambda pre: " ".join(f"{pre}{i}" for i in range(7))
    sels = " ".join(f"sel{i}" for i in range(32))
    meters = "\n".join(f"Vm_{m} {'vdd_ramp' if m in RAMPED else 'vdd'} vdd_{m} 0" for m in METERS)
    probes = (["v(x1.sp)", "v(x1.sn)", "v(x1.cki)", "v(x1.ckib)", "v(x1.ckq)", "v(x1.ckqb)",
               "v(x1.qd0)", "v(x1.qe0)", "v(x1.qd1)", "v(x1.qe1)",
               "v(x1.xal.d0_h)", "v(x1.xal.d1_h)",
               "v(x1.a0)", "v(x1.a1)", "v(x1.a2)", "v(x1.a3)", "v(x1.c4g)", "v(x1.c2g)"]
              + [f"v(x1.h{s}{q})" for s in range(4) for q in range(2)]
              + [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)]
              + ["v(ck1g)", "v(ckword)"] + [f"i(vm_{m})" for m in METERS]
              + ([f"v(code{i})" for i in range(6)] + ["v(update)"] + [f"v(x1.l{i})" for i in range(32)]
                 if vvp else []))
    return f"""* {title}
.include {header}
.include {cells}
.include {channel}
.include {ROOT}/cells/rx_afe.sp
* the analog groups on a steady supply; the groups with latches ramp up over 150 ps so that their
* operating point is trivial (a full ramp held the c2mos back until 3.7 ns at slow_cold)
Vdd vdd 0 {{vdd}}
Vdr vdd_ramp 0 pwl(0 0 150p {{vdd}})
{meters}
* bench transmitter: 0.4 Vppd into 100 ohm, 50 ohm a side, 15 ps edges, CM equal to the termination's
Btxp txp_s 0 V={p}
Btxn txn_s 0 V={n}
Rtxp txp_s txp 50
Rtxn txn_s txn 50
Xch txp txn padp padn channel
* bench clocks: I and Q at 8 GHz, 0.5 Vppd, CM 0.45 V, 50 ohm a side, Q a quarter period after I;
* every side starts at the common mode, near the c2mos inputs' running charge
{model_runs.bench_iq()}
* reference current: 20 uA from a source of 1 Mohm and 1 pF
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
* CTLE code {CTLE_CODE} and the trims (D0, E0, D1, E1) {' '.join(map(str, trims))}; mute and power-down off
{chr(10).join(statics)}
{lines}
Vmute mute 0 0
Vpd pd 0 0
Vrstb rstb 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 20e-12:.4e} {{vdd}})
X1 padp padn ckip ckin ckqp ckqn iref c0 c1 c2 c3 mute pd rstb
+ {t('td0_')} {t('te0_')} {t('td1_')} {t('te1_')}
+ {sels}
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck1g ckword
+ vdd_term vdd_bias vdd_ctle vdd_samp vdd_pi vdd_c2mos vdd_clk vdd_align vdd_div vdd_demux 0 rx_afe
* only the vectors written are kept: the same waveforms for about 5 % less CPU
.options klu
{model_runs.tran_tail(name, ' '.join(probes), tstop, tmax, digits=6)}.end
"""


def compile_logic(d, name, start_code):
    """The co-simulated logic for one run, compiled by Icarus into the run folder."""
    src = [os.path.join(ROOT, "benches", "lane_cosim.sv")] + [os.path.join(ROOT, "rtl", f) for f in RTL_COSIM]
    cmd = ["iverilog", "-g2012", "-s", "lane_cosim", "-o", os.path.join(d, name),
           f"-Plane_cosim.START_CODE={start_code}"] + src
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog failed on the co-simulated logic: {r.stderr.strip()[:400]}")
    return name


def simulate(d, name, make_text, tstop, first_tmax=TMAXES[0]):
    """Run the deck that make_text(tmax) gives, from the largest step first_tmax; where ngspice aborts
    on a time step too small, run it again with a smaller largest step. No figure comes from an
    aborted run."""
    for tmax in (t for t in TMAXES if t <= first_tmax):
        try:
            wave.run_deck(d, name, make_text(tmax))
        except wave.WaveError:
            log = os.path.join(d, name + ".log")
            with open(log, errors="replace") as f:
                stalled = "Timestep too small" in f.read()
            if not stalled or tmax == TMAXES[-1]:
                raise
            print(f"# {name}: ngspice stalled at a largest step of {tmax * 1e12:g} ps; again finer")
            os.replace(log, os.path.join(d, f"{name}.{tmax * 1e12:g}ps.log"))
            continue
        w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        if w["time"][-1] < 0.999 * tstop:
            raise BenchError(f"{name}: the waveform ends at {w['time'][-1]:.3e} s, short of the stop time")
        return w


def rebuild(w, vdd, clk, names, t_from):
    """Sample the 2 Gb/s outputs at both edges of the 1 GHz clock, as the logic's deser takes them,
    at the edge itself: by design every 1 GHz edge falls mid-window of the 2 Gb/s outputs."""
    t = w["time"]
    e = np.sort(np.concatenate([wave.crossings(t, w[clk], vdd / 2, rising=True),
                                wave.crossings(t, w[clk], vdd / 2, rising=False)]))
    e = e[e > t_from]
    bits = []
    for te in e:
        bits.extend(int(np.interp(te, t, w[n]) > vdd / 2) for n in names)
    return np.array(bits, dtype=int), e


def align_prbs(rx, ref):
    """Errors of rx against the periodic reference at its best offset (a PRBS checker's lock)."""
    n = len(ref)
    best = None
    for off in range(n):
        exp = ref[(np.arange(len(rx)) + off) % n]
        err = int(np.sum(exp != rx))
        if best is None or err < best[0]:
            best = (err, off)
    return best


def handoff_margins(w, vdd, t_from=T_SETTLE, t_to=np.inf):
    """Least distance from each capturing clock edge (50 % at the cell's clock pin) between t_from and
    t_to to the nearest transition (50 %) of the data that it captures, before and after, in ps.
    align's data flops take the samplers' outputs through its hold buffers, so their data is read at
    the buffers' outputs; its edge flops take the edge samplers' outputs straight."""
    t = w["time"]
    cases = [
        ("samplers->align (CKIb)", "v(x1.ckib)", False, ["v(x1.xal.d1_h)", "v(x1.qe1)"]),
        ("samplers->align (CKI)", "v(x1.cki)", False, ["v(x1.xal.d0_h)", "v(x1.qe0)"]),
        ("align->1:2 at 4 GHz", "v(x1.c4g)", True, [f"v(x1.a{i})" for i in range(4)]),
        ("4 GHz->1:2 at 2 GHz", "v(x1.c2g)", True, [f"v(x1.h{s}{q})" for s in range(4) for q in range(2)]),
        ("2 GHz->logic 1 GHz", "v(ck1g)", True, [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)]),
    ]
    out = {}
    for label, clk, both, datas in cases:
        ce = wave.crossings(t, w[clk], vdd / 2, rising=True)
        if both:
            ce = np.concatenate([ce, wave.crossings(t, w[clk], vdd / 2, rising=False)])
        ce = np.sort(ce[(ce > t_from) & (ce < t_to)])
        if len(ce) == 0:
            raise BenchError(f"handoff {label}: no clock edge in the window")
        worst_setup = worst_hold = np.inf
        for dn in datas:
            dx = wave.crossings(t, w[dn], vdd / 2)
            if len(dx) < 2:
                raise BenchError(f"handoff {label}: {dn} has no transitions after settling")
            i = np.searchsorted(dx, ce)
            ok = (i > 0) & (i < len(dx))
            worst_setup = min(worst_setup, np.min(ce[ok] - dx[i[ok] - 1]))
            worst_hold = min(worst_hold, np.min(dx[i[ok]] - ce[ok]))
        out[label] = (worst_setup * 1e12, worst_hold * 1e12)
    return out


def sdc_lane_inputs(path=SDC):
    """The max and min input delays (ps) that the logic's SDC gives the 1:8 outputs after a clk_1g edge."""
    with open(path) as f:
        text = f.read()
    found = {}
    for bound in ("max", "min"):
        values = set(re.findall(rf"^set_input_delay -clock clk_1g (?:-clock_fall )?-{bound} ([\d.]+) "
                                rf"(?:-add_delay )?\$lane_inputs\s*$", text, re.M))
        if len(values) != 1:
            raise BenchError(f"{path}: {len(values)} distinct -{bound} input delays of the lane's outputs, not one")
        found[bound] = float(values.pop())
    return found["max"], found["min"]


def logic_input_margin(setup_ps, hold_ps, max_ps, min_ps, half_ps=CAPTURE_HALF_PS):
    """How far inside the SDC's input delays the lane's last change before a capture edge and its next
    change after it land (ps): the smaller of the two, negative where the SDC is optimistic."""
    return min(setup_ps + max_ps - half_ps, hold_ps - min_ps)


def decisions(w, vdd, clk, q, t_from):
    """A sampler's own decisions: its q just before its next clock edge, with the edge's time."""
    t = w["time"]
    ce = wave.crossings(t, w[clk], vdd / 2, rising=True)
    ce = ce[ce > t_from]
    return np.array([int(np.interp(c - 2e-12, t, w[q]) > vdd / 2) for c in ce[1:]]), ce[:-1]


def loop_trace(w, vdd):
    """The logic's code over a run from the one in effect when the dividers start (the bridges hold 0
    until the logic's first output, which is the start code), and the loop's update times."""
    times, codes = code_trace(w, vdd)
    first = max(0, int(np.searchsorted(times, T_RELEASE, side="right")) - 1)
    return times[first:], codes[first:], wave.crossings(w["time"], w["v(update)"], vdd / 2)


def code_trace(w, vdd, settle=100e-12):
    """The logic's code over the run, from its six code lines: (times of change, codes). A code that
    lasts less than `settle` is a bridge's lines passing through their 20 ps edges one by one, not a
    code of the logic, and is left out."""
    levels = np.stack([w[f"v(code{i})"] > vdd / 2 for i in range(6)])
    code = np.sum(levels * (1 << np.arange(6))[:, None], axis=0)
    t = w["time"]
    change = np.r_[0, np.nonzero(np.diff(code))[0] + 1]
    ends = np.r_[t[change[1:]], t[-1] + settle]
    keep = (ends - t[change]) >= settle
    times, codes = t[change][keep], code[change][keep]
    merged = np.r_[True, np.diff(codes) != 0]
    return times[merged], codes[merged]


def word_fall_phases(w, vdd, times, codes, t_from=T_SETTLE):
    """Each falling edge of the word clock after t_from, after the bench I clock's ideal crossing at the
    code that the mixers hold (the logic's code set before the edge), modulo one 8 GHz period (s)."""
    falls = wave.crossings(w["time"], w["v(ckword)"], vdd / 2, rising=False)
    falls = falls[falls > t_from]
    if len(falls) == 0:
        raise BenchError(f"the word clock does not fall after {t_from * 1e9:.1f} ns")
    held = np.asarray(codes)[np.maximum(np.searchsorted(times, falls - 0.5 * WORD, side="right") - 1, 0)]
    return (falls - model_runs.I_CROSS - held * T8 / 64) % T8


def phase_error(phases, reference, period=T8):
    """The largest circular distance (s) of the phases from the reference."""
    return float(np.max(np.abs((np.asarray(phases) - reference + period / 2) % period - period / 2)))


def output_lag(out_offset, decision_offset, period=127):
    """Output bits ahead of the first counted decision. The 1:8 outputs carry the data samplers'
    decisions some bits later, so the difference of the two streams' PRBS offsets counts the output
    bits that were decided before the count began."""
    return (decision_offset - out_offset) % period


def held_codes(times, codes, t_open, t_close):
    """The codes in effect over [t_open, t_close] from a code trace: (lowest, highest, time-weighted
    mean, largest distance from that mean), unwrapped the short way round from the first."""
    if len(times) == 0 or t_close <= t_open:
        raise BenchError("no code trace over the counted window")
    first = max(0, int(np.searchsorted(times, t_open, side="right")) - 1)
    inside = np.nonzero(times[first:] < t_close)[0] + first
    path = unwrap(np.asarray(codes)[inside])
    starts = np.r_[t_open, times[inside[1:]]]
    ends = np.r_[times[inside[1:]], t_close]
    mean = float(np.sum(path * (ends - starts)) / (t_close - t_open))
    return int(path.min()), int(path.max()), mean, float(np.max(np.abs(path - mean)))


def vote_ends(updates, word_rises, capture_falls):
    """For each loop update, the last 1 GHz capture in the vote it took. The update at a word clock
    edge votes on the word that the previous edge loaded, whose newest pair the deser took on the last
    falling 1 GHz edge before that. Returns the capture times (NaN where the run holds no such edge)."""
    out = []
    for u in updates:
        prev = word_rises[word_rises < u - WORD / 4]
        if len(prev) == 0:
            out.append(np.nan)
            continue
        falls = capture_falls[capture_falls < prev[-1]]
        out.append(falls[-1] if len(falls) else np.nan)
    return np.array(out)


def loop_delays(ends, moves, captures, decided, lead, carried):
    """The largest delay over the updates from a vote's decisions to the first latched line that moves
    after its update, counted from the vote's newest decision and from its oldest, with the number of
    updates behind each. ends[i] is update i's last 1 GHz capture (vote_ends) and moves[i] its first
    line change, NaN where it has none. Capture c holds decided[8 c - lead .. 8 c + 7 - lead], oldest
    first. carried[i] is False for a vote whose first word's pair 0 was not usable."""
    newest, oldest = [], []
    for end, move, carry in zip(ends, moves, carried, strict=True):
        if np.isnan(end) or np.isnan(move):
            continue
        # the capture at the vote's end, within a quarter of the captures' 500 ps spacing
        near = np.nonzero(np.abs(np.asarray(captures) - end) < WORD / 16)[0]
        if len(near) == 0:
            raise BenchError(f"no 1 GHz capture at the vote's last one, {end * 1e9:.3f} ns")
        last = 8 * near[0] + 7 - lead
        if not 0 <= last < len(decided):
            continue
        newest.append(move - decided[last])

        # Pair 0 of the period's first word takes the data bit just before it, one more decision
        # than the words hold. A load clears that pair, so the first vote after it starts a bit later.
        first = last - VOTE_WORDS * 32 + (0 if carry else 1)
        if first >= 0:
            oldest.append(move - decided[first])
    return {"loop_delay_s": max(newest) if newest else None, "loop_delay_updates": len(newest),
            "loop_delay_oldest_s": max(oldest) if oldest else None, "loop_delay_oldest_updates": len(oldest)}


def line_changes(w, vdd, lines):
    """Times at which any of the latched interpolator lines crosses mid-rail, sorted."""
    t = w["time"]
    return np.sort(np.concatenate([wave.crossings(t, w[n], vdd / 2) for n in lines]))


def measure_run(w, vdd, bits, params, t_open):
    """The figures of one transistor run over its counted window, which opens at t_open and closes at
    the last decision whose bit reached the 1:8 outputs: errors at those outputs, edge bits against
    the edge samplers' own decisions, the eye at the data samplers' own instants (transistors and
    model at the same instants), handoffs, energy and the clock pins."""
    ref = wave.prbs7(127)
    aperture = params["sampler"]["aperture_s"]

    # the data samplers' own decisions from the settling time on, at their clock pins' crossings
    qd0, td0 = decisions(w, vdd, "v(x1.cki)", "v(x1.qd0)", T_SETTLE)
    qd1, td1 = decisions(w, vdd, "v(x1.ckib)", "v(x1.qd1)", T_SETTLE)
    inst = np.concatenate([td0, td1])
    dec = np.concatenate([qd0, qd1])
    order = np.argsort(inst)
    inst, dec = inst[order], dec[order]
    _, off_dec = align_prbs(dec, ref)

    # the same bits at the 1:8 outputs, which still carry decisions made before the settling time:
    # rx[k] is dec[k] once the outputs' lead is dropped
    rx_all, captures = rebuild(w, vdd, "v(ck1g)", [f"v(d{i})" for i in range(8)], T_SETTLE)
    # the last capture's bits left the samplers after the transmitter stopped
    rx = rx_all[:-8]
    _, off_out = align_prbs(rx, ref)
    lead = output_lag(off_out, off_dec)
    rx = rx[lead:]
    k = np.arange(min(len(rx), len(dec)))
    counted = k[inst[k] >= t_open]
    if len(counted) < 127:
        raise BenchError(f"only {len(counted)} bits decided after {t_open * 1e9:.2f} ns reached the 1:8 outputs")
    t_close = inst[counted[-1]]
    errors, offset = align_prbs(rx[counted], ref)
    sampler_errors, _ = align_prbs(dec[counted], ref)

    # edge bits: the edge samplers' decisions in the window, found in the edge outputs
    ex, _ = rebuild(w, vdd, "v(ck1g)", [f"v(e{i})" for i in range(8)], T_SETTLE)
    ex = ex[:-8]
    qe0, te0 = decisions(w, vdd, "v(x1.ckq)", "v(x1.qe0)", T_SETTLE)
    qe1, te1 = decisions(w, vdd, "v(x1.ckqb)", "v(x1.qe1)", T_SETTLE)
    own = sorted(list(zip(te0, qe0)) + list(zip(te1, qe1)))
    own = np.array([b for te, b in own if t_open <= te <= t_close - T8])
    if len(own) == 0 or len(own) > len(ex):
        raise BenchError(f"{len(own)} edge decisions in the window against {len(ex)} edge bits at the outputs")
    edge_errors = min(int(np.sum(own != ex[j:j + len(own)])) for j in range(len(ex) - len(own) + 1))

    # eye at the data sampler input where the samplers decide (their aperture after the pin), each
    # decision labelled by the bit sent: a wrong decision closes the eye
    t = w["time"]
    vd = (w["v(x1.sp)"] - w["v(x1.sn)"]) * 1e3
    sent = ref[(counted + off_dec) % 127]
    at = inst[counted] + aperture
    v_at = np.interp(at, t, vd)
    eye = float(np.min(v_at[sent == 1]) - np.max(v_at[sent == 0]))
    # the model's voltage at the same instants, for the same pattern, noise off
    v_model = pulse.waveform(params, bits, at) * 1e3
    eye_model = float(np.min(v_model[sent == 1]) - np.max(v_model[sent == 0]))

    t_end = t[-1] - 0.2e-9
    margins = handoff_margins(w, vdd, t_open, t_end)
    win = (t > t_open) & (t < t_end)
    nbits = (t[win][-1] - t[win][0]) / UI
    energy = {m: vdd * np.trapezoid(w[f"i(vm_{m})"][win], t[win]) / nbits * 1e12 for m in METERS}
    energy["bias"] += vdd * 20e-6 * UI * 1e12      # the bench's reference current, counted as bias
    return {"errors": errors, "bits_checked": len(counted), "prbs_offset": offset,
            "sampler_errors": sampler_errors, "edge_errors": edge_errors, "eye_mv": eye,
            "eye_model_mv": eye_model, "eye_after_pin_ps": aperture * 1e12, "margins": margins,
            "energy": energy, "pins": clockpins.measure(w, vdd, t_open), "window": (t_open, t_close),
            "captures": captures, "decided": inst, "lead": lead, "instants": at, "vd": vd, "time": t}


def crossing_error(t, v, instants, t_from, t_to):
    """The median zero crossing of v between t_from and t_to less the midpoint of the two data
    instants around it (s), and the crossings counted. Negative: the crossings come before the
    midpoint, so the data samplers decide late. A crossing whose instants around it are not about a
    UI apart (a missing clock edge) is not counted."""
    keep = (t >= t_from) & (t <= t_to)
    cross = wave.crossings(t[keep], v[keep], 0.0)
    instants = np.sort(np.asarray(instants))
    i = np.searchsorted(instants, cross)
    inside = (i > 0) & (i < len(instants))
    cross, i = cross[inside], i[inside]
    before, after = instants[i - 1], instants[i]
    whole = np.abs(after - before - UI) < UI / 4
    if np.sum(whole) < CROSSINGS_LEAST:
        raise BenchError(f"only {int(np.sum(whole))} zero crossings between data instants a UI apart from "
                         f"{t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns")
    return float(np.median(cross[whole] - (before[whole] + after[whole]) / 2)), int(np.sum(whole))


def model_crossing_error(params, bits, code, t_from, t_to, step=0.1e-12):
    """crossing_error of the model's waveform at its data instants at a code held still."""
    grid = np.arange(t_from, t_to, step)
    return crossing_error(grid, pulse.waveform(params, bits, grid),
                          lane_model.data_instants(params, code, t_from - UI, t_to + UI), t_from, t_to)


def edge_balance(t, v, edges, t_from, t_to):
    """The zero crossings of v between t_from and t_to less the edge samplers' instant nearest to each
    (s). The bang-bang loop balances where their median is zero; a positive median moves it later."""
    keep = (t >= t_from) & (t <= t_to)
    cross = wave.crossings(t[keep], v[keep], 0.0)
    edges = np.sort(np.asarray(edges))
    i = np.clip(np.searchsorted(edges, cross), 1, len(edges) - 1)
    nearest = np.where(cross - edges[i - 1] < edges[i] - cross, edges[i - 1], edges[i])
    return cross - nearest


def balance_by_code(w, vdd, params, bits, times, codes, settle=0.3e-9):
    """For each code the loop held after T_SETTLE: (code, lane's median of edge_balance, the model's over
    the same stretches at its clock table, crossings), over every stretch the code was held, each from
    `settle` after the code's lines moved."""
    t = w["time"]
    vd = w["v(x1.sp)"] - w["v(x1.sn)"]
    aperture = params["sampler"]["aperture_s"]
    edges = np.concatenate([wave.crossings(t, w[f"v(x1.{pin})"], vdd / 2, rising=True) for pin in ("ckq", "ckqb")])
    edges = edges + aperture
    ends = list(times[1:]) + [t[-1] - WORD / 4]
    found = {}
    for start, end, code in zip(times, ends, codes):
        start = max(start + settle, T_SETTLE)
        if end - start < 20 * UI:
            continue
        grid = np.arange(start, end, 0.1e-12)
        model = edge_balance(grid, pulse.waveform(params, bits, grid),
                             lane_model.data_instants(params, int(code), start - UI, end + UI, ("ckq", "ckqb")),
                             start, end)
        lane_part = edge_balance(t, vd, edges, start, end)
        old = found.get(int(code), (np.zeros(0), np.zeros(0)))
        found[int(code)] = (np.r_[old[0], lane_part], np.r_[old[1], model])
    return [(code, float(np.median(a)), float(np.median(b)), len(a)) for code, (a, b) in sorted(found.items())]


def logic_build(sim, d):
    """The RTL built in Icarus for the cocotb tests, in this run's own folder. Icarus, not Verilator:
    the tests are bound by cocotb's Python, and Verilator's C++ build cost 29 CPU-s a bench against
    Icarus's 1 for the same findings (the model bench's four tests at typical gave the same JSON, 51.5
    against 40.2 CPU-s in all)."""
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    build = os.path.join(d, "logic_build")
    sim.build(sources=rtl, hdl_toplevel="lahar_logic", build_dir=build, build_args=["-g2012"],
              timescale=("1ps", "1ps"), always=True, log_file=os.path.join(d, "logic_build.log"))
    return build


def logic_on_model(d, params, tests, seed, jtol_hz=None):
    """The logic (the RTL in Icarus, through cocotb) closing its loops around the link model at
    the corner: the tests of benches/model_loop.py, whose findings come back in a JSON file."""
    import cocotb_tools.runner as runner
    from xml.etree import ElementTree
    d = os.path.abspath(d)
    param_path, result_path = os.path.join(d, "model_params.json"), os.path.join(d, "logic_on_model.json")
    with open(param_path, "w") as f:
        json.dump(params, f)
    if os.path.exists(result_path):
        os.remove(result_path)
    sim = runner.get_runner("icarus")
    build = logic_build(sim, d)
    xml = os.path.join(d, "logic_on_model.xml")
    if os.path.exists(xml):
        os.remove(xml)
    sim.test(test_module="model_loop", hdl_toplevel="lahar_logic", hdl_toplevel_lang="verilog",
             build_dir=build, testcase=tests,
             test_dir=os.path.join(d, "logic_run"), results_xml=xml, timescale=("1ps", "1ps"), seed=seed,
             extra_env={"LAHAR_PARAMS": param_path, "LAHAR_RESULT": result_path, "LAHAR_SEED": str(seed),
                        "LAHAR_JTOL_HZ": jtol_hz or model_loop.JTOL_HZ,
                        "PYTHONPATH": os.pathsep.join([os.path.join(ROOT, "benches"), ROOT])},
             log_file=os.path.join(d, "logic_on_model.log"))
    if not os.path.exists(xml):
        raise BenchError("the logic on the model wrote no results; see logic_on_model.log")
    failed = [tc.get("name") for tc in ElementTree.parse(xml).getroot().iter("testcase")
              if tc.find("failure") is not None or tc.find("error") is not None]
    if failed or not os.path.exists(result_path):
        raise BenchError(f"the logic on the model did not finish {failed or tests}; see logic_on_model.log")
    with open(result_path) as f:
        return json.load(f)


def unwrap(codes):
    """Codes 0..63 unwrapped by the shortest step between neighbours."""
    steps = (np.diff(codes) + 32) % 64 - 32
    return np.concatenate([[codes[0]], codes[0] + np.cumsum(steps)])


def transistor_run(d, name, bits, trims, header, cells, channel, vdd, params, code=None, start=None):
    """One run of the whole transistor lane, with the logic's clock recovery from `start` or at the
    static `code`, and its figures. With the logic in the loop the window opens at the loop's first
    update; at a static code it opens at the settling time."""
    tstop = len(bits) * UI + model_runs.T0 + 0.1e-9
    vvp = compile_logic(d, f"{name}_logic", start) if start is not None else None
    title = (f"lahar lane: PRBS7 at 16 Gb/s through the channel, "
             + (f"the logic's CDR from code {start}" if vvp else f"interpolator code {code}"))
    w = simulate(d, name, lambda tmax: deck_text(name, title, bits, trims, header, cells, tstop, channel,
                                                 tmax, vdd, code=code, vvp=vvp), tstop,
                 FIRST_TMAX.get(params.get("corner"), TMAXES[0]))
    if not vvp:
        return measure_run(w, vdd, bits, params, T_SETTLE)

    t = w["time"]
    times, codes, updates = loop_trace(w, vdd)
    if len(updates) == 0:
        raise BenchError(f"{name}: the loop took no vote in {tstop * 1e9:.1f} ns")
    if len(codes) == 0 or codes[0] != start:
        raise BenchError(f"{name}: the code lines did not hold the start code {start} when the dividers started")
    r = measure_run(w, vdd, bits, params, updates[0])
    r["word_fall_s"] = word_fall_phases(w, vdd, times, codes)
    t_open, t_close = r["window"]
    low, high, mean, spread = held_codes(times, codes, t_open, t_close)
    inside = updates[(updates >= t_open) & (updates <= t_close)]

    # loop delay, from each vote's decisions to the first latched line that moves after its update
    word_rises = wave.crossings(t, w["v(ckword)"], vdd / 2, rising=True)
    falls = wave.crossings(t, w["v(ck1g)"], vdd / 2, rising=False)
    ends = vote_ends(inside, word_rises, falls)
    moved = line_changes(w, vdd, [f"v(x1.l{i})" for i in range(32)])
    moves = []
    for u in inside:
        later = moved[(moved > u) & (moved < u + WORD)]
        moves.append(later[0] if len(later) else np.nan)
    # the CDR is loaded until the first valid word, so only the run's first vote goes without pair 0
    carried = inside != updates[0]

    # the crossings against the data instants at the start code, before the loop's first step
    first_step = times[1] if len(times) > 1 else t[-1]
    crossing, crossings = crossing_error(t, r["vd"], r["decided"] + params["sampler"]["aperture_s"],
                                         T_SETTLE, first_step)
    model_crossing, _ = model_crossing_error(params, bits, start, T_SETTLE, first_step)

    r.update({"crossing_error_s": crossing, "crossings": crossings, "model_crossing_error_s": model_crossing,
              "first_step_s": first_step, "balance": balance_by_code(w, vdd, params, bits, times, codes)})
    r.update({"start_code": int(start), "updates": updates, "cdr_updates": len(inside),
              "code_low": low, "code_high": high, "code_mean": mean, "code_spread": spread,
              **loop_delays(ends, np.array(moves), r["captures"], r["decided"], r["lead"], carried),
              "code_times_ns": [round(x * 1e9, 3) for x in times], "codes": [int(c) for c in codes]})
    return r


def print_run(name, r):
    t_open, t_close = r["window"]
    print(f"# {name}: counted window {t_open * 1e9:.3f} to {t_close * 1e9:.3f} ns, "
          f"{r['bits_checked']} bits")
    print(f"# {name}: {r['errors']} errors in {r['bits_checked']} bits, {r['edge_errors']} edge errors, "
          f"{r['sampler_errors']} sampler decision errors, eye {r['eye_mv']:.1f} mV "
          f"(model {r['eye_model_mv']:.1f} mV at the same instants, {r['eye_after_pin_ps']:.1f} ps after "
          f"the clock pins)")
    if "codes" in r:
        trace = ", ".join(f"{c} at {t:.2f} ns" for t, c in zip(r["code_times_ns"], r["codes"]))
        print(f"# {name}: code {trace}")
        print(f"# {name}: loop updates at " + ", ".join(f"{u * 1e9:.2f}" for u in r["updates"]) + " ns")
    for label, (s, h) in r["margins"].items():
        print(f"# {name}: handoff {label}: setup {s:.1f} ps, hold {h:.1f} ps")
    for line in clockpins.report_lines(r["pins"]):
        print(f"{name}_{line}")


def print_jitter_tolerance(found, params):
    """The tolerance at each frequency run, and the row's figure at 10 MHz."""
    if "jitter_tolerance" not in found:
        return
    print(f"# jitter tolerance: sinusoidal jitter on the transmitter's edges, the logic's CDR tracking it "
          f"on the model; tolerated while the mean BER of the bathtub at every data sample's instant is "
          f"at most {stateye.BER_TARGET:g} and no bit of the run is wrong; "
          f"{stateye.assumptions(params)}; sampler thresholds at the trims found")
    by_hz = found["jitter_tolerance"]["by_hz"]
    for hz, r in by_hz.items():
        steps = r.get("steps", [])
        print(f"# jitter tolerance at {float(hz) / 1e6:g} MHz: " + "; ".join(
            f"{t['uipp']:.3f} UIpp {'pass' if t['passed'] else 'miss'} BER {t['ber']:.1e}, {t['wrong']} wrong "
            f"of {t['bits']}, tracking {t['tracking_pp_ps']:.1f} ps pp" for t in steps))
    row = by_hz.get(f"{10e6:g}")
    if row is None:
        return
    if row["uipp"] is None:
        print(f"# jitter tolerance at 10 MHz: the first step, {model_loop.JTOL_FIRST_UIPP} UIpp, missed")
        print("jtol_uipp = 0")
        return
    if not row["below_max"]:
        print(f"# jitter tolerance at 10 MHz: no miss up to {model_loop.JTOL_MAX_UIPP} UIpp, a lower bound")
    print(f"jtol_uipp = {row['uipp']:.3f}")


def print_model(found, params, code):
    """The model bench's figures: relock, lock range, the model's eye at the code the logic found."""
    trim = params["trim_wake"]
    print(f"# the trims' return in the model's own trim DAC run: every node within half an LSB "
          f"{trim['settle_s'] * 1e9:.2f} ns after pd falls, tp - tn {trim['settle_diff_s'] * 1e9:.2f} ns, mid-scale "
          f"straying {trim['mid_excursion_lsb']:.2f} LSB; the relock counts it from the first sample after the "
          f"idle, with D0 trimmed against an offset of {model_loop.RELOCK_OFFSET_LSB:g} LSB")
    print(f"trim_settle_ns = {trim['settle_s'] * 1e9:.2f}")
    relock = found.get("relock", {})
    worst = None
    for ppm, r in relock.items():
        print(f"# relock at {ppm} ppm: {r['note']}")
        clocks = r["word_clocks"] if r["word_clocks"] is not None else model_loop.RELOCK_WATCH_WORDS + 1
        worst = clocks if worst is None else max(worst, clocks)
    if worst is not None:
        if any(r["word_clocks"] is None for r in relock.values()):
            print(f"# relock: no clean word within {model_loop.RELOCK_WATCH_WORDS} word clocks, so the "
                  f"figure is a lower bound")
        print(f"relock_word_clocks = {worst:.0f}")
    if "lock_range" in found:
        lock = found["lock_range"]
        print("# lock range trials (ppm, held both ways): " + ", ".join(f"{p} {h}" for p, h in lock["trials"]))
        print(f"lock_ppm = {lock['lock_ppm']}")
        dither = {k: v for k, v in lock.get("dither_codes_pp", {}).items() if v is not None}
        if dither:
            print(f"# the code's dither over the {model_loop.HOLD_WORDS} held words at "
                  f"{', '.join(f'{k} ppm' for k in dither)}, peak to peak about its trend, in codes")
            print(f"model_dither_codes = {max(dither.values()):.1f}")
    print_jitter_tolerance(found, params)
    if code is None:
        return
    taus = lane_model.sampling_taus(params, code)
    eye = lane_model.data_clock_eye(params, code)
    height = min(stateye.eye_height(params, taus[0]), stateye.eye_height(params, taus[2]))
    t_to = T_SETTLE + CROSSING_BITS * UI
    crossing, crossings = model_crossing_error(params, wave.prbs7(LANE_BITS), code, T_SETTLE, t_to)
    print(f"# the model's zero crossings at the samplers' input less the midpoint of its data samplers' "
          f"instants around them, at code {code}: {crossings} crossings from {T_SETTLE * 1e9:.1f} to "
          f"{t_to * 1e9:.2f} ns (the lane bench takes the same figure over its own bits)")
    print(f"crossing_error_ps = {crossing * 1e12:.2f}")
    print(f"# model eye at code {code}: {stateye.assumptions(params)}")
    print(f"eye_mv = {eye * 1e3:.2f}")
    print(f"eye_1e12_mv = {height * 1e3:.2f}")
    print(f"code = {code}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--model", action="store_true", help="bench model: stop before the transistor lane")
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--cwire", type=float, help="wire load a net (working runs)")
    ap.add_argument("--behav", nargs="*", default=[], help="blocks taken from cells/behavioural (working runs)")
    ap.add_argument("--bits", type=int, default=LANE_BITS, help=f"bits a transistor run (<= {MAX_BITS})")
    ap.add_argument("--code", type=int, help="one transistor run at this static code and mid-scale "
                    "trims, no model and no logic (working runs)")
    ap.add_argument("--params", help="take the model's parameters from this file of an earlier run "
                    "instead of measuring them (working runs)")
    ap.add_argument("--start-offset", type=int, default=0, help="start the loop this many codes off the "
                    "logic's code (working runs)")
    ap.add_argument("--jtol-hz", help="bench model with the jitter tolerance alone, at these frequencies "
                    "(Hz, comma-separated; working runs)")
    a = ap.parse_args()
    a.model = a.model or bool(a.jtol_hz)
    if a.bits > MAX_BITS:
        raise BenchError(f"the lane is limited to {MAX_BITS} simulated bits a run")
    d, corner, header, cells, vdd = setup(a, BLOCKS)
    channel = os.path.join(ROOT, "benches", "channel.sp")
    bits = wave.prbs7(a.bits)

    if a.code is not None:
        params = model_runs.measure(d, header, cells, vdd, corner, doubled=doubled_wire(a, corner))
        r = transistor_run(d, "lane", bits, (64,) * 4, header, cells, channel, vdd, params, code=a.code)
        print_run("lane", r)
        return

    # the model at the corner and the logic on it
    if a.params:
        with open(a.params) as f:
            params = json.load(f)
    else:
        params = model_runs.measure(d, header, cells, vdd, corner, doubled=doubled_wire(a, corner))
        # the machine's speed: CI scales its own CPU by this deck's at typical (reference minutes)
        print(f"pulse_deck_cpu_s = {params['cost']['pulse']['cpu_s']:.2f}")
        if a.model:
            ctle_response.report(d, header, cells, vdd, params["pulse"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    if a.jtol_hz:
        tests = ["bring_up_on_model", "jitter_tolerance_on_model"]
    elif a.model:
        tests = ["bring_up_on_model", "relock_on_model", "lock_range_on_model", "jitter_tolerance_on_model"]
    else:
        tests = ["bring_up_on_model"]
    found = logic_on_model(d, params, tests, seed, a.jtol_hz)
    bring = found["bring_up"]
    trims = tuple(bring["trims"])
    if not bring["reached_run"]:
        print(f"# the logic on the model at {corner} ended its bring-up in {bring['state']} "
              f"(status {bring['status']:#06x}), trims (D0, E0, D1, E1) {trims}")
        if a.model:
            print_model(found, params, None)
        else:
            print("trained = 0")
        return
    code = bring["code"]
    print(f"# the logic on the model at {corner}: RUN with trims (D0, E0, D1, E1) {trims}, code {code} "
          f"(mean of the last 256 words), {bring['clean_words']} of {bring['words_checked']} words "
          f"clean after RUN")
    if a.model:
        print_model(found, params, code)
        return

    # the transistor lane once, from the code and trims that the logic found on the model, with its
    # loop closed through the transistors; a working run may start some codes off to watch the pull-in
    start = (code + a.start_offset) % 64
    name = "lane" if a.start_offset == 0 else f"pullin{a.start_offset:+d}"
    r = transistor_run(d, name, bits, trims, header, cells, channel, vdd, params, start=start)
    print_run(name, r)
    margins = [min(s, h) for s, h in r["margins"].values()]
    # the mean code over the window against the model's, the short way round
    offset = (r["code_mean"] - code + 32) % 64 - 32
    held = r["code_spread"] <= HOLD_CODES
    error_free = r["errors"] == 0 and r["bits_checked"] >= 127
    enough = r["cdr_updates"] >= LOOP_UPDATES

    print(f"errors = {r['errors']}")
    print(f"bits_checked = {r['bits_checked']}")
    print(f"sampler_errors = {r['sampler_errors']}")
    print(f"edge_errors = {r['edge_errors']}")
    print(f"handoff_margin_ps = {min(margins):.2f}")
    # the logic's SDC must cover this handoff, or its timing was closed on an optimistic input
    max_ps, min_ps = sdc_lane_inputs()
    into_logic = logic_input_margin(*r["margins"][LOGIC_CAPTURE], max_ps, min_ps)
    print(f"logic_input_margin_ps = {into_logic:.2f}")
    print(f"eye_mv = {r['eye_mv']:.2f}")
    print(f"eye_model_mv = {r['eye_model_mv']:.2f}")
    print(f"eye_after_pin_ps = {r['eye_after_pin_ps']:.2f}")
    print(f"eye_error_pct = {abs(r['eye_model_mv'] - r['eye_mv']) / abs(r['eye_mv']) * 100:.2f}")
    for m in METERS:
        print(f"energy_pj_bit_{m} = {r['energy'][m]:.4f}")
    print(f"energy_pj_bit = {sum(r['energy'].values()):.4f}")
    print(f"window_start_ns = {r['window'][0] * 1e9:.3f}")
    print(f"window_end_ns = {r['window'][1] * 1e9:.3f}")
    print(f"cdr_updates = {r['cdr_updates']}")
    print(f"code_low = {r['code_low'] % 64}")
    print(f"code_high = {r['code_high'] % 64}")
    print(f"code_dither = {r['code_high'] - r['code_low']}")
    print(f"code_offset = {offset:.2f}")
    print(f"# zero crossings at the samplers' input less the midpoint of the data samplers' own instants "
          f"around them, {r['crossings']} crossings from {T_SETTLE * 1e9:.1f} ns to the loop's first step at "
          f"{r['first_step_s'] * 1e9:.2f} ns, at the start code {start}; the model's figure over the same bits "
          f"at its clock table and aperture")
    path = unwrap(np.array(r["codes"]))
    turns = [int(path[k]) % 64 for k in range(1, len(path) - 1)
             if (path[k] - path[k - 1]) * (path[k + 1] - path[k]) < 0]
    print("# the loop turns at codes " + (", ".join(map(str, turns)) if turns else "none") +
          f" in {len(path) - 1} steps")
    print(f"crossing_error_ps = {r['crossing_error_s'] * 1e12:.2f}")
    print(f"model_crossing_error_ps = {r['model_crossing_error_s'] * 1e12:.2f}")
    print(f"crossing_agreement_ps = {abs(r['crossing_error_s'] - r['model_crossing_error_s']) * 1e12:.2f}")
    print("# where the loop balances: for each code held, the median zero crossing less the edge samplers' "
          "nearest instant over its stretches (from 0.3 ns after its lines moved), lane and model on the same "
          "bits; the loop balances where it changes sign")
    for held, on_lane, on_model, n in r["balance"]:
        print(f"# code {held}: lane {on_lane * 1e12:+.2f} ps, model {on_model * 1e12:+.2f} ps, {n} crossings")
    if r["loop_delay_s"] is None:
        print("# no update in the window moved a latched line, so no loop delay was seen")
    else:
        print(f"# loop_delay counts from the newest decision of each vote ({r['loop_delay_updates']} updates), "
              f"loop_delay_oldest from its oldest, the last data bit of the word before the update period, "
              f"which pair 0 takes ({r['loop_delay_oldest_updates']} updates)")
        skipped = r["loop_delay_updates"] - r["loop_delay_oldest_updates"]
        if skipped:
            print(f"# {skipped} of those votes began before the decisions rebuilt from {T_SETTLE * 1e9:.1f} ns "
                  f"and give no delay from the oldest")
        print(f"loop_delay_ps = {r['loop_delay_s'] * 1e12:.1f}")
        print(f"loop_delay_words = {r['loop_delay_s'] / WORD:.2f}")
    if r["loop_delay_oldest_s"] is not None:
        print(f"loop_delay_oldest_ps = {r['loop_delay_oldest_s'] * 1e12:.1f}")
        print(f"loop_delay_oldest_words = {r['loop_delay_oldest_s'] / WORD:.2f}")
    if a.start_offset:
        path = unwrap(np.array(r["codes"]))
        near = np.nonzero(np.abs(path - path[0] - ((code - start + 32) % 64 - 32)) <= 1)[0]
        if len(near):
            reached = r["code_times_ns"][near[0]] * 1e-9
            print(f"# pull-in: within one code of the model's {code} at {reached * 1e9:.2f} ns, after "
                  f"{int(np.sum(r['updates'] <= reached))} updates")
        else:
            print(f"# pull-in: the loop did not come within one code of the model's {code}")
    # the pi bench and the model's sweep time their code lines by a table of this phase
    table = model_runs.word_fall(corner, doubled_wire(a, corner))
    error = phase_error(r["word_fall_s"], table)
    print(f"# the word clock fell {np.median(r['word_fall_s']) * 1e12:.2f} ps after the ideal crossing at the held "
          f"code ({len(r['word_fall_s'])} edges), against {table * 1e12:.2f} ps in the table that times the "
          f"pi bench's and the model's code lines")
    print(f"word_fall_error_ps = {error * 1e12:.2f}")
    if error > model_runs.WORD_FALL_TOLERANCE:
        raise BenchError(f"the word clock fell up to {error * 1e12:.2f} ps off model_runs.WORD_FALL at {corner}: "
                         "rerun benches/blocks/word_clock.py and update the table")
    if into_logic < 0:
        raise BenchError(f"the lane's outputs reach the logic {-into_logic:.2f} ps outside the input delays of "
                         f"{SDC} (max {max_ps:g}, min {min_ps:g} ps)")
    print(f"trained = {int(a.start_offset == 0 and held and error_free and enough)}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (BenchError, SetupError, wave.WaveError, clockpins.ClockPinError,
            ctle_response.ctle_pulse.ResponseError) as e:
        print(f"lane: {e}", file=sys.stderr)
        sys.exit(1)
    except KeyError as e:
        print(f"lane: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(1)
