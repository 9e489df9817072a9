#!/usr/bin/env python3
"""Bench `sampler`: the residual offset of the four samplers after the logic's calibration, over
mismatch seeds, and the over-range flag of a sampler whose own offset is beyond the trim range.

The logic's calibration counts 32 decisions of every sampler a measurement over at least 9 measurements,
each after CAL_SETTLE words for the trim DAC, which would cost about 15 CPU-minutes a seed on the
transistors. We therefore close the loop in d_cosim on each seed's transistor-measured thresholds and
DAC steps, measure the thresholds on the transistors at the trims that the logic found, close the loop
again on a model through both measured points of each sampler, and measure the residual on the
transistors at the trims found then (where they differ from the first).

The deck is the bias, the two CTLE stages at code 6 and the four samplers on sp/sn as rx_afe joins
them, every ctle_stage and sampler instance with mm=1, so each transistor's threshold is offset by a
draw of sigma 30 mV/sqrt(nfin) that the cells carry, under `.option seed`. V_on is read with mute
on, as the logic calibrates, and the ramps run with mute off. A decision's instant is its clock pin's
rising crossing of vdd/2.
At bring-up the transmitter may already send PRBS7 while the logic calibrates (review R8), so the V_on
that the logic gets is read with data at the pads: the lane's transmitter through the channel, run
alone into 50 ohm a side, played back as twice that differential behind the bench's own 50 ohm a side.
We play it back rather than put the channel in the deck, because the channel's 1.2 ns delay would add
ten clock periods to every muted window. The played window holds PRBS7's run of seven ones, whose low
frequencies pass the mute's shunt most. V_on is read first without data, and the data's leakage is
the change of V_on and the peak-to-peak of the differential less its quiet period's.
The thresholds at trim 64 come from a ramp of RAMP_A_PERIODS decisions a sampler over about +-42 mV
at the CTLE output, so they are resolved to about 5 mV (the middle of a step, so within 2.5 mV); a
threshold beyond it comes from a second ramp of the same slope that overlaps the first. The residual comes
from a ramp of RAMP_C_PERIODS decisions from 5 mV below the lowest of the predicted thresholds and
V_on to 5 mV above the highest (10 or 20 mV where that misses one), at least 2 mV a decision, so
each residual is within about 1 mV (2 or 3 mV on a widened ramp). Every ramp holds its start level
until the CTLE has settled, and a threshold whose last 0 and first 1 lie more than two of the ramp's
steps apart stops the bench.

The over-range case takes the first seed's draws and adds a threshold shift of one and a half times
the trim range (the DAC's step at code 0) to D0's Nin_p, by an alter of its delvtrand ahead of each
transient. Its step A runs at the trims where the logic will leave the samplers (D0 on its rail, the
others where the seed's calibration left them), so the shifted threshold lies within reach of a
coarse ramp; the others' thresholds move with D0's kickback, so they are measured again in the same
run. The logic must end in its time-out with D0 railed and not crossed, and the other three must
cross with a residual within the offset_residual row at the trims found.

    python3 benches/sampler.py --corner typical --dir /tmp/run [--seeds N | --seed 41 ...] [--cwire 3e-16]
"""
import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the logic's calibration and sequencer as the sampler bench co-simulates them
COSIM_SOURCES = [os.path.join(ROOT, "benches", "sampler_cosim.sv")] + [
    os.path.join(ROOT, "rtl", f) for f in ("offset_cal.sv", "ones_count.sv", "sequencer.sv")]
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import model_runs  # noqa: E402
import spicewave as wave  # noqa: E402
from run_setup import SetupError, setup  # noqa: E402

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
# The CTLE overshoots a jump to a ramp's start by up to two thirds of it within the first period (D0
# read -63 mV on a level of -38 mV at slow_cold), and in the next period every sampler's instant lies
# within 1 mV of the level, so each ramp holds its start level for one period before its first counted
# decision. A decision in the overshoot leaves many ramp steps between the last 0 and the first 1.
HOLD_PERIODS = 1
DATA_START_PERIODS = 1      # muted, the data's onset settles
DATA_LEVEL_PERIODS = 4      # muted, instants averaged for V_on with data
RAMP_A_PERIODS = 18
RAMP_A_IN_MV = 90.0         # half span at the CTLE input, about +-42 mV at its output
RAMP_C_PERIODS = 12
RAMP_C_MARGIN_MV = 5.0      # beyond the predicted thresholds and V_on, at the CTLE output
# A sampler's decision kicks the shared CTLE output by up to 1.6 mV at the next sampler's instant
# (typical), so where the samplers are trimmed together, a threshold read on a finer ramp lies more
# than two steps from the last 0 to the first 1. Step C's ramp is therefore widened about its middle to
# this step at the least.
RAMP_C_STEP_MV = 2.0
FAR_PERIODS = 6             # coarse part of the over-range case's ramp
SIGN_CHECK_MV = 10.0        # a DAC step this large must move the threshold its own way
GAP_STEPS = 2.0             # widest last 0 to first 1 of a threshold, in the ramp's steps

# over-range case: D0's Nin_p shifted by one and a half trim ranges, which lowers D0's threshold and
# sends its trim to 0
OVERRANGE_SAMPLER = 0
OVERRANGE_DEVICE = "nin_p"
OVERRANGE_SHIFT = 1.5

# data while muted: the received PRBS7 from WARM_BITS after the transmitter starts, with the run of
# seven ones at the start of the read
WARM_BITS = 40
DATA_DT = 2e-12
RUN_OF_ONES = "1111111"
CHANNEL_LATENCY = 1.29e-9   # a rising edge after zeros crosses zero at the pads this long after it is sent
# The pads must follow the channel's run within the termination's spread: 50 ohm +-15 % behind the
# bench's 50 ohm gives 0.92 to 1.07 of the channel's own 50 ohm load.
PADS_GAIN = (0.85, 1.15)

# co-simulation
WORD_PERIOD = 2e-9
COSIM_MARGIN_WORDS = 400


class BenchError(Exception):
    pass


class NoCrossing(BenchError):
    pass


class WideGap(BenchError):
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


def threshold(values, dec, step):
    """The differential where the decisions of a rising ramp change from 0 to 1: the middle between
    the last 0 and the first 1. A ramp that does not start at 0 and end at 1 has no threshold, and a
    last 0 and first 1 more than GAP_STEPS of the ramp's step (V at the sampler) apart are no reading
    of it."""
    values, dec = np.asarray(values, dtype=float), np.asarray(dec, dtype=int)
    if len(dec) < 2 or len(values) != len(dec):
        raise BenchError("too few decisions on the ramp")
    if not step > 0:
        raise BenchError(f"a ramp step of {step * 1e3:.3f} mV")
    # the other samplers' kickback moves the level by a few mV where their decisions change, so only
    # the ramp's overall sense is checked
    if values[-1] <= values[0]:
        raise BenchError("the ramp does not rise at the sampler's instants")
    ones, zeros = np.nonzero(dec == 1)[0], np.nonzero(dec == 0)[0]
    if not len(ones) or not len(zeros) or ones[0] == 0 or zeros[-1] == len(dec) - 1:
        raise NoCrossing("no change of decision inside the ramp ("
                         + "".join(str(x) for x in dec) + f" over {values[0] * 1e3:.1f} to "
                         f"{values[-1] * 1e3:.1f} mV)")
    low, high = values[zeros[-1]], values[ones[0]]
    if abs(high - low) > GAP_STEPS * step:
        raise WideGap(f"the last 0 at {low * 1e3:.2f} mV and the first 1 at {high * 1e3:.2f} mV are "
                      f"{abs(high - low) * 1e3:.2f} mV apart, more than {GAP_STEPS:g} ramp steps of "
                      f"{step * 1e3:.2f} mV")
    return float((low + high) / 2)


def waveform(t, v, missing):
    """(t, v) as float arrays; raises BenchError(missing) unless they are one rising time base and its
    values."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v) or np.any(np.diff(t) < 0):
        raise BenchError(missing)
    return t, v


def leak_pp(t, vd, t_quiet, t_from, t_to, dt=1e-12):
    """Peak-to-peak over [t_from, t_to) of the differential less its value at the same phase of the
    quiet clock period from t_quiet. The samplers' kickback repeats every period, so what is left is
    what the data adds."""
    t, vd = waveform(t, vd, "no waveform to read the leakage from")
    if not (t[0] <= t_quiet and t_quiet + T8 <= t_from < t_to <= t[-1]):
        raise BenchError(f"the quiet period from {t_quiet * 1e9:.3f} ns and the data window "
                         f"{t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns do not lie in order inside the run")
    grid = np.arange(t_from, t_to, dt)
    quiet = np.interp(t_quiet + np.mod(grid - t_quiet, T8), t, vd)
    added = np.interp(grid, t, vd) - quiet
    return float(added.max() - added.min())


def data_window(t, vd, t_from, span, t_at, dt=DATA_DT, edge=10e-12):
    """The received differential over [t_from, t_from + span) as (time, V) points every dt, moved to
    start at t_at, and zero outside them. It rises from zero over the `edge` before t_at and falls back
    over the last `edge` of the window."""
    t, vd = waveform(t, vd, "no received waveform")
    if not span > 2 * edge or not (t[0] <= t_from and t_from + span <= t[-1]):
        raise BenchError(f"the received waveform from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns does not "
                         f"hold the window {t_from * 1e9:.3f} ns + {span * 1e9:.3f} ns")
    grid = np.arange(0, span - edge + dt / 2, dt)
    v = np.interp(t_from + grid, t, vd)
    return ([(0.0, 0.0), (t_at - edge, 0.0)] + [(t_at + x, float(y)) for x, y in zip(grid, v)]
            + [(t_at + span, 0.0)])


def pads_gain(t, vpads, points, edge=10e-12):
    """The least-squares gain of the pads' differential against the played points, inside their
    rising and falling edges."""
    t, vpads = waveform(t, vpads, "no pads' waveform or played points to compare")
    if len(points) < 4:
        raise BenchError("no pads' waveform or played points to compare")
    played_t = np.array([p[0] for p in points[2:-1]])
    played = np.array([p[1] for p in points[2:-1]])
    keep = played_t <= played_t[-1] - edge
    if played_t[0] < t[0] or played_t[-1] > t[-1] or not np.any(played[keep] != 0):
        raise BenchError("the played window lies outside the run or is all zero")
    pads = np.interp(played_t[keep], t, vpads)
    return float(np.dot(pads, played[keep]) / np.dot(played[keep], played[keep]))


def fine_ramp(low, high, gain):
    """Step C's ramp at the CTLE input from its ends at the output (V): low to high, widened about its
    middle to RAMP_C_STEP_MV a decision where it is finer."""
    half = max(high - low, RAMP_C_PERIODS * RAMP_C_STEP_MV * 1e-3) / 2
    middle = (low + high) / 2
    return (middle - half) / gain, (middle + half) / gain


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
    """The co-simulation's trims, done, time-out and over-range flags at its end, and each sampler's
    crossed and railed bits, from its bridges."""
    out = {}
    for s in range(4):
        bits = [w[f"v(trim{s}_{i})"][-1] > 0.5 for i in range(7)]
        out.setdefault("trims", []).append(sum(int(b) << i for i, b in enumerate(bits)))
    for name in ("done", "timed_out", "overrange"):
        out[name] = int(w[f"v({name})"][-1] > 0.5)
    for name in ("crossed", "railed"):
        out[name] = [int(w[f"v({name}{s})"][-1] > 0.5) for s in range(4)]
    return out


# ---- decks --------------------------------------------------------------------------------------

def sampler_lines(mm):
    """The four samplers. Each SR latch holds either state with its clock low, so the operating point
    starts from q = 0, which otherwise took gmin stepping or failed at some DAC codes."""
    nodeset = " ".join(f"v(q{s})=0 v(qb{s})={{vdd}}" for s in range(4))
    return f".nodeset {nodeset}\n" + "\n".join(
        f"{inst} sp sn {pin} {' '.join(f'{tn}{i}' for i in range(7))} q{s} qb{s} pd vdd 0 sampler mm={mm}"
        for s, (inst, pin, tn) in enumerate(zip(INSTANCES, PINS, TRIM_NODES)))


def front_end(mm, trims, mute, vin, afe, data=None):
    """The four clocked samplers, the bias and the CTLE as rx_afe joins them, and the bench's sources.
    The samplers come first in every deck, so that their draws under one seed are the same in the
    DAC runs, which hold only the samplers. data, where given, is the (time, V) points of a
    differential added to vin."""
    buffer = model_runs.afe_buffer(afe)
    source = f"Vin vin 0 {vin}"
    if data is not None:
        source = (f"Vin vin_r 0 {vin}\n* PRBS7 as the channel delivers it, behind the same 50 ohm\n"
                  f"Bdata vin vin_r V={model_runs.pwl_of_time(data)}")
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
{source}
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


def tran_deck(name, title, header, cells, afe, seed, trims, mute, vin_points, tstop, tmax, alter="",
              data=None):
    probes = ("v(padp) v(padn) " if data is not None else "") + "v(sp) v(sn) " + " ".join(
        f"v({p}) v(q{s})" for s, p in enumerate(PINS))
    return head(title, header, cells, seed) + front_end(
        1, trims, mute, f"pwl({model_runs.pwl(vin_points)})", afe, data) + f"""
{alter}{model_runs.tran_tail(name, probes, tstop, tmax)}.end
"""


def channel_deck(header, channel, bits, tstop):
    """The lane's transmitter through the channel into 50 ohm a side."""
    return f"""* sampler bench: PRBS7 through the channel alone, for the data at the pads while muted
.include {header}
.include {channel}
Btxp txp_s 0 V={model_runs.nrz(bits)}
Btxn txn_s 0 V={model_runs.nrz(bits, invert=True)}
Rtxp txp_s txp 50
Rtxn txn_s txn 50
Xch txp txn padp padn channel
Vcm cm 0 {model_runs.TX_CM}
Rrxp padp cm 50
Rrxn padn cm 50
{model_runs.tran_tail("channel", "v(padp) v(padn)", tstop, DATA_DT)}.end
"""


def received_bits():
    """PRBS7 turned so that its run of seven ones starts WARM_BITS after the transmitter starts, up to
    one period past the read."""
    prbs = "".join(str(b) for b in wave.prbs7(127))
    first = prbs.find(RUN_OF_ONES)
    if first < 0:
        raise BenchError("PRBS7 has no run of seven ones")
    bits = np.roll(wave.prbs7(127), WARM_BITS - first)
    return bits[:WARM_BITS + 2 * (DATA_LEVEL_PERIODS + 1)]


def shift_lines(instance, device, shift):
    """A .control block, run ahead of the transient's own, that adds shift (V) to the drawn delvtrand
    of one device inside a sampler instance and prints both values. Positive delvtrand lowers the
    device's threshold voltage."""
    ref = f"@n.{instance}.{device}[delvtrand]"
    return (f".control\nlet drawn = {ref}\nalter {ref} = drawn + {shift:.6e}\nlet shifted = {ref}\n"
            f"print drawn shifted\n.endc\n")


def shift_taken(log, shift):
    """The drawn and the altered delvtrand that the log prints; fails unless they differ by shift."""
    values = []
    for name in ("drawn", "shifted"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{len(found)} values of {name} delvtrand in the log")
        values.append(float(found[0]))
    if abs(values[1] - values[0] - shift) > 1e-6 * max(1.0, abs(shift)):
        raise BenchError(f"the alter left delvtrand at {values[1]:.6e} from {values[0]:.6e}, not "
                         f"{shift:+.6e} more")
    return values[0], values[1]


def cosim_deck(name, vvp, tstop, whole):
    """The co-simulation to tstop, keeping only its end, when whole; else stopped as done rises. The
    logic leaves the calibration once done and holds the trims, so the rest of the time-out would
    only cost CPU."""
    # d_cosim takes the ports in their declared order, each vector from its top bit. The logic is
    # named relative to the run folder, because ngspice lowercases the model's strings.
    order = ([f"trim{s}_{i}" for s in range(4) for i in range(6, -1, -1)] + ["done", "timed_out", "overrange"]
             + [f"{flag}{s}" for flag in ("crossed", "railed") for s in range(3, -1, -1)])
    tran = f"{tstop:.4e} {tstop - 20 * WORD_PERIOD:.4e}" if whole else f"{tstop:.4e}"
    return f"""* sampler bench: the logic's calibration in d_cosim on one seed's samplers
Vclk clk 0 pulse(0 1 1n 50p 50p {WORD_PERIOD / 2 - 50e-12:.4e} {WORD_PERIOD:.4e})
Ato [clk] [dclk] to_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.5
Alogic [dclk] [{' '.join('d' + n for n in order)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]
Afrom [{' '.join('d' + n for n in order)}] [{' '.join(order)}] from_logic
.model from_logic dac_bridge out_low=0 out_high=1
* the trims and flags are read at the end
.tran 1n {tran}
.control
set wr_singlescale
set wr_vecnames
{"" if whole else "stop when v(done) > 0.9" + chr(10)}run
wrdata {name}.dat {' '.join(f'v({n})' for n in order)}
quit
.endc
.end
"""


# ---- runs ---------------------------------------------------------------------------------------

class Run:
    def __init__(self, d, header, cells, vdd, afe, regs, channel_sp):
        self.d, self.header, self.cells, self.vdd, self.afe = d, header, cells, vdd, afe
        self.channel_sp = channel_sp
        self.received = None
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

    def channel(self):
        """The received PRBS7 at the pads, the time of its run of seven ones and its onset window."""
        d = self.folder("channel")
        bits = received_bits()
        t_run = model_runs.T0 + WARM_BITS * model_runs.UI + CHANNEL_LATENCY
        t_from = t_run - DATA_START_PERIODS * T8
        span = (DATA_START_PERIODS + DATA_LEVEL_PERIODS) * T8
        tstop = t_from + span + T8
        self.spice(d, "channel", channel_deck(self.header, self.channel_sp, bits, tstop), "channel")
        w = wave.read_wrdata(os.path.join(d, "channel.dat"))
        self.received = (w["time"], w["v(padp)"] - w["v(padn)"], t_from, span)
        return self.received

    def data(self, t_at):
        """The received window's points from t_at in a transistor run, doubled, since the bench's own
        50 ohm a side halve them at the pads."""
        t, vd, t_from, span = self.received
        return data_window(t, 2 * vd, t_from, span, t_at)

    def transient(self, d, name, title, seed, trims, mute, vin, tstop, kind, alter="", data=None):
        for tmax in TMAXES:
            try:
                _, cpu = self.spice(d, name, tran_deck(name, title, self.header, self.cells, self.afe, seed,
                                                       trims, mute, vin, tstop, tmax, alter, data), kind,
                                    seed)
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
        return [(t, vd, w[f"v({p})"], w[f"v(q{s})"]) for s, p in enumerate(PINS)], w

    def levels(self, samplers, t_from, t_to):
        return [level(decisions(t, vd, ck, q, self.vdd, t_from, t_to)[1]) for t, vd, ck, q in samplers]

    def ramp_thresholds(self, samplers, t_from, t_to, step, read=range(4)):
        """The thresholds of the samplers in read, None for the others, on a ramp of step (V at the
        sampler) a decision."""
        out = []
        for s, (name, (t, vd, ck, q)) in enumerate(zip(NAMES, samplers)):
            if s not in read:
                out.append(None)
                continue
            _, values, dec = decisions(t, vd, ck, q, self.vdd, t_from, t_to)
            try:
                out.append(threshold(values, dec, step))
            except NoCrossing as e:
                raise NoCrossing(f"{name}: {e}") from None
            except WideGap as e:
                raise WideGap(f"{name}: {e}") from None
        return out

    def muted(self, samplers, w, data, t_data, t_off):
        """V_on without data (the period before t_data) and with it (after its onset, to t_off), the
        peak-to-peak that the data adds at the samplers' input, and the pads' gain against the channel's
        run, which must lie in PADS_GAIN. The played points (data) are the channel's run doubled."""
        t_read = t_data + DATA_START_PERIODS * T8
        t, vd = samplers[0][:2]
        gain = 2 * pads_gain(t, w["v(padp)"] - w["v(padn)"], data)
        if not PADS_GAIN[0] <= gain <= PADS_GAIN[1]:
            raise BenchError(f"the pads carry {gain:.3f} of the channel's run, outside {PADS_GAIN[0]:g} to "
                             f"{PADS_GAIN[1]:g}")
        return {"quiet": self.levels(samplers, SETTLE_PERIODS * T8, t_data),
                "data": self.levels(samplers, t_read, t_off),
                "pp": leak_pp(t, vd, t_data - T8, t_read, t_off), "pads": gain}

    def step_a(self, d, seed, shift=0):
        """Muted levels, then the thresholds at 64 from the ramp, None where a sampler does not change
        with the sense (+1 above, -1 below) in which its threshold lies. A shifted ramp has the same
        slope, moved by three quarters of its span up or down. The one above runs downward and is read
        reversed. Only the unshifted run reads V_on, with data after the quiet level."""
        t_data = (SETTLE_PERIODS + LEVEL_PERIODS) * T8
        t_off = t_data + (0 if shift else (DATA_START_PERIODS + DATA_LEVEL_PERIODS) * T8)
        t_start = t_off + (START_PERIODS + HOLD_PERIODS) * T8
        t_end = t_start + RAMP_A_PERIODS * T8
        tstop = t_end + T8
        half = RAMP_A_IN_MV * 1e-3
        mute = f"Vmute mute 0 pwl(0 {{vdd}} {t_off:.4e} {{vdd}} {t_off + 10e-12:.4e} 0)"
        ends = [(1.5 * shift - 1) * half, (1.5 * shift + 1) * half]
        if shift > 0:
            ends.reverse()
        vin = [(0, 0), (t_off, 0), (t_start - HOLD_PERIODS * T8, ends[0]), (t_start, ends[0]),
               (t_end, ends[1])]
        name = {0: "step_a", 1: "step_a_above", -1: "step_a_below"}[shift]
        data = None if shift else self.data(t_data)
        samplers, w = self.transient(d, name, f"sampler bench: muted levels and thresholds at trim 64, "
                                     f"seed {seed}", seed, (TRIM_MID,) * 4, mute, vin, tstop, "a", data=data)
        muted = None if shift else self.muted(samplers, w, data, t_data, t_off)

        # the CTLE's gain on the ramp, for the ramp's step at the samplers and the width of step C's ramp
        t, vd, ck, q = samplers[0]
        inst, values, _ = decisions(t, vd, ck, q, self.vdd, t_start, t_end)
        gain = float(np.polyfit(np.interp(inst, [v[0] for v in vin], [v[1] for v in vin]), values, 1)[0])
        step = 2 * half / RAMP_A_PERIODS * gain

        thresholds, senses = [], []
        for name_s, (t, vd, ck, q) in zip(NAMES, samplers):
            _, values, dec = decisions(t, vd, ck, q, self.vdd, t_start, t_end)
            if shift > 0:
                values, dec = values[::-1], dec[::-1]
            try:
                thresholds.append(threshold(values, dec, step))
                senses.append(0)
            except NoCrossing:
                thresholds.append(None)
                senses.append(-1 if np.mean(dec) > 0.5 else 1)
            except WideGap as e:
                raise WideGap(f"seed {seed}, {name}, {name_s}: {e}") from None
        return muted, thresholds, senses, gain

    def step_b(self, d, v_on, thresholds, steps, name="cosim", kind="b", whole=False):
        """The logic's calibration in d_cosim; its trims and flags at the end, or as done rises unless
        whole."""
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
        self.spice(d, name, cosim_deck(name, vvp, tstop, whole), kind)
        w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        found = cosim_result(w)
        if w["time"][-1] < 0.999 * tstop and not (found["done"] and not whole):
            raise BenchError("the co-simulation ended short of its stop time")
        return found

    def step_c(self, d, seed, trims, low, high, gain, name="step_c", kind="c", alter="", read=range(4)):
        """Levels at zero input with mute off, then a fine ramp from low to high (V, at the input)."""
        t_level = (SETTLE_PERIODS + LEVEL_PERIODS) * T8
        t_start = t_level + (START_PERIODS + HOLD_PERIODS) * T8
        t_end = t_start + RAMP_C_PERIODS * T8
        tstop = t_end + T8
        vin = [(0, 0), (t_level, 0), (t_start - HOLD_PERIODS * T8, low), (t_start, low), (t_end, high)]
        samplers, _ = self.transient(d, name, f"sampler bench: levels and thresholds at the trims found, "
                                     f"seed {seed}", seed, trims, "Vmute mute 0 0", vin, tstop, kind, alter)
        v_off = self.levels(samplers, SETTLE_PERIODS * T8, t_level)
        step = (high - low) / RAMP_C_PERIODS * gain
        return v_off, self.ramp_thresholds(samplers, t_start, t_end, step, read)

    def seed(self, seed):
        d = self.folder(f"seed{seed}")
        steps = [threshold_steps(t) for t in self.dac(f"seed{seed}", seed, 1)]
        # a threshold beyond the ramp (a tail of the draws) is taken from a second ramp of the same
        # slope beyond the first, so that it keeps the resolution
        muted, thr64, senses, gain = self.step_a(d, seed)
        v_on = muted["data"]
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
        return {"seed": seed, "trims": trims, "steps": steps, "v_on": v_on, "muted": muted, "thr64": thr64,
                "v_off": v_off, "thr": thr, "predicted": predicted,
                "residual": [a - b for a, b in zip(thr, v_off)], "gain": gain, "first": first, "scale": scale}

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
            low, high = fine_ramp(min(predicted + v_on) - margin - np.mean(v_on),
                                  max(predicted + v_on) + margin - np.mean(v_on), gain)
            try:
                v_off, thr = self.step_c(d, seed, trims, low, high, gain, name="step_c" + suffix)
                return trims, predicted, v_off, thr
            except WideGap as e:
                raise WideGap(f"seed {seed}, step_c{suffix}, {e}") from None
            except NoCrossing as e:
                if widen == 4:
                    raise NoCrossing(f"seed {seed}: {e}") from None
                print(f"# seed {seed}: {e}; step C{suffix} again with {2 * widen} times the margin")

    def overrange_a(self, d, seed, trims, shift, gain, widen):
        """Step A of the over-range case, with the shift applied and at the given trims: V_on with mute
        on, without data and then with it, then one rising ramp with mute off, coarse from far below and
        then with step A's slope over RAMP_C_PERIODS, each part's start level held as in steps A and C.
        The shifted sampler's threshold is read over the whole ramp, on the coarse part's step, and the
        others' over its fine part. The CTLE's output leads a steep ramp by some 10 mV and fell back
        where the ramp slowed, so the hold before the fine part lets it settle; without it the fine part
        began above its planned level. The ramp rises, as in steps A and C of the seeds, so every
        threshold of the bench is read the same way."""
        s0 = OVERRANGE_SAMPLER
        t_data = (SETTLE_PERIODS + LEVEL_PERIODS) * T8
        t_mute = t_data + (DATA_START_PERIODS + DATA_LEVEL_PERIODS) * T8
        t_start = t_mute + (START_PERIODS + HOLD_PERIODS) * T8
        t_hold = t_start + FAR_PERIODS * T8
        t_low = t_hold + HOLD_PERIODS * T8
        t_end = t_low + RAMP_C_PERIODS * T8
        tstop = t_end + T8
        half = widen * RAMP_A_IN_MV * 1e-3 * RAMP_C_PERIODS / RAMP_A_PERIODS
        far = -widen * shift / gain
        vin = [(0, 0), (t_mute, 0), (t_start - HOLD_PERIODS * T8, far), (t_start, far), (t_hold, -half),
               (t_low, -half), (t_end, half)]
        mute = f"Vmute mute 0 pwl(0 {{vdd}} {t_mute:.4e} {{vdd}} {t_mute + 10e-12:.4e} 0)"
        name = "overrange_a"
        data = self.data(t_data)
        samplers, w = self.transient(d, name, f"sampler bench: {NAMES[s0]} with its {OVERRANGE_DEVICE} shifted "
                                     f"{shift * 1e3:+.1f} mV, seed {seed}", seed, trims, mute, vin, tstop,
                                     "overrange", shift_lines(INSTANCES[s0], OVERRANGE_DEVICE, shift), data)
        with open(os.path.join(d, name + ".log"), errors="replace") as f:
            drawn, shifted = shift_taken(f.read(), shift)
        fine = 2 * half / RAMP_C_PERIODS * gain
        coarse = (-half - far) / FAR_PERIODS * gain
        thr = self.ramp_thresholds(samplers, t_low, t_end, fine, [s for s in range(4) if s != s0])
        thr[s0] = self.ramp_thresholds(samplers, t_start, t_end, max(coarse, fine), [s0])[s0]
        muted = self.muted(samplers, w, data, t_data, t_mute)
        return {"v_on": muted["data"], "muted": muted, "thr_a": thr, "drawn": drawn, "shifted": shifted}


def residual_limit(limits=os.path.join(ROOT, "signoff", "lahar.limits.toml")):
    """The residual row's limit (V), from the locked limits."""
    with open(limits, "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "offset_residual"]
    if len(rows) != 1 or rows[0].get("unit") != "mV" or "max" not in rows[0]:
        raise BenchError("the locked limits have no offset_residual row with a max in mV")
    return rows[0]["max"] * 1e-3


def overrange_verdict(found, residuals, sampler, limit):
    """Whether the logic flagged the shifted sampler (time-out and over-range raised, its trim on a rail
    and never crossed), and how many of the others calibrated (crossed, and a residual on the
    transistors within limit)."""
    flagged = bool(found["timed_out"] and found["overrange"] and found["railed"][sampler]
                   and not found["crossed"][sampler])
    calibrated = sum(1 for s in range(4) if s != sampler and found["crossed"][s]
                     and residuals[s] is not None and abs(residuals[s]) <= limit)
    return int(flagged), calibrated


def overrange(run, first):
    """The first seed's samplers with one input device of OVERRANGE_SAMPLER shifted by OVERRANGE_SHIFT
    trim ranges, calibrated with mute on as the product does: the logic must time out and flag that
    sampler, and calibrate the other three. Step A runs at the trims where the seed's calibration
    left the others and with the shifted sampler at trim 0, its rail, so that every threshold is
    measured close to where the logic leaves it; the model of each sampler goes through that point
    with the DAC's steps (the seed's trim gain for the others)."""
    s0, seed = OVERRANGE_SAMPLER, first["seed"]
    others = [s for s in range(4) if s != s0]
    d = run.folder("overrange")
    reach = first["steps"][s0][0]
    shift = OVERRANGE_SHIFT * reach
    steps = [[k * x for x in st] for st, k in zip(first["steps"], first["scale"])]
    steps[s0] = list(first["steps"][s0])
    trims_a = list(first["trims"])
    trims_a[s0] = 0
    for widen in (1, 2):
        try:
            case = run.overrange_a(d, seed, trims_a, shift, first["gain"], widen)
            break
        except WideGap as e:
            raise WideGap(f"over-range, seed {seed}, step A, {e}") from None
        except NoCrossing as e:
            if widen == 2:
                raise NoCrossing(f"over-range, seed {seed}: {e}") from None
            print(f"# over-range: {e}; step A again with twice the span")
    thr64 = [case["thr_a"][s] - steps[s][trims_a[s]] for s in range(4)]
    found = run.step_b(d, case["v_on"], thr64, steps, kind="overrange", whole=True)
    trims = found["trims"]

    # step C: the others' residuals at the trims found, the shift still applied
    spread = [thr64[s] + steps[s][trims[s]] for s in others] + [case["v_on"][s] for s in others]
    centre = np.mean(case["v_on"])
    alter = shift_lines(INSTANCES[s0], OVERRANGE_DEVICE, shift)
    for widen in (1, 2, 4):
        margin = widen * RAMP_C_MARGIN_MV * 1e-3
        low, high = fine_ramp(min(spread) - margin - centre, max(spread) + margin - centre, first["gain"])
        try:
            v_off, thr = run.step_c(d, seed, trims, low, high, first["gain"], kind="overrange", alter=alter,
                                    read=others)
            break
        except WideGap as e:
            raise WideGap(f"over-range, seed {seed}, step C, {e}") from None
        except NoCrossing as e:
            if widen == 4:
                raise NoCrossing(f"over-range, seed {seed}: {e}") from None
            print(f"# over-range: {e}; step C again with {2 * widen} times the margin")
    with open(os.path.join(d, "step_c.log"), errors="replace") as f:
        shift_taken(f.read(), shift)
    residuals = [None if s == s0 else thr[s] - v_off[s] for s in range(4)]
    return {"seed": seed, "shift": shift, "reach": reach, "range": (steps[s0][127], steps[s0][0]),
            "trims_a": trims_a, "thr64": thr64, "found": found, "v_off": v_off, "thr": thr,
            "residuals": residuals, **case}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--cwire", type=float, help="wire load a net (working runs)")
    ap.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N of the named seeds")
    ap.add_argument("--seed", type=int, action="append", help="only these named seeds (working runs)")
    a = ap.parse_args()
    if not 1 <= a.seeds <= len(SEEDS):
        raise BenchError(f"--seeds takes 1 to {len(SEEDS)}")
    if a.seed and "SIGNOFF_DIR" in os.environ:
        raise BenchError("named seeds are for working runs, never under signoff")
    unknown = [x for x in a.seed or [] if x not in SEEDS]
    if unknown:
        raise BenchError(f"seeds {unknown} are not among the named seeds")
    seeds = list(dict.fromkeys(a.seed)) if a.seed else SEEDS[:a.seeds]
    d, corner, header, cells, vdd = setup(a, BLOCKS)
    regs = ""
    for name in ("regs.sv", "logic_regs.sv"):
        with open(os.path.join(ROOT, "rtl", name)) as f:
            regs += f.read()
    run = Run(d, header, cells, vdd, os.path.join(ROOT, "cells", "rx_afe.sp"), regs,
              os.path.join(ROOT, "benches", "channel.sp"))
    t, vd, t_from, span = run.channel()
    read = (t >= t_from + DATA_START_PERIODS * T8) & (t < t_from + span)

    # the LSB with no mismatch
    nominal = run.dac("nominal", None, 0)[0]
    lsb = (nominal[127] - nominal[0]) / 127

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(run.seed, seeds))

    print(f"# sampler at {corner}: mute on for V_on, with PRBS7 at the pads, off for the ramps; every "
          f"ctle_stage and sampler with mm=1 (threshold draws of sigma 30 mV/sqrt(nfin))")
    print("# seed: trims (D0, E0, D1, E1); residuals (mV); thresholds at trim 64 (mV); V_on (mV); "
          "predicted less measured threshold at the trims (mV); first trims, on the DAC's steps alone; "
          "the trim's gain against the DAC's step; CTLE gain")
    mv = lambda xs: " ".join(f"{x * 1e3:+.2f}" for x in xs)
    for r in results:
        print(f"# seed {r['seed']}: trims {' '.join(str(t) for t in r['trims'])}; residual {mv(r['residual'])}; "
              f"threshold64 {mv(r['thr64'])}; v_on {mv(r['v_on'])}; "
              f"prediction {mv([p - t for p, t in zip(r['predicted'], r['thr'])])}; "
              f"first {' '.join(str(t) for t in r['first']['trims'])}; "
              f"trim gain {' '.join(f'{k:.3f}' for k in r['scale'])}; gain {r['gain']:.3f}")
    print(f"residual_mv = {worst([r['residual'] for r in results]) * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")

    print(f"# muted with data: PRBS7 from the lane's transmitter through the channel, played back at the "
          f"pads ({vd[read].min() * 1e3:+.1f} to {vd[read].max() * 1e3:+.1f} mV, mean "
          f"{vd[read].mean() * 1e3:+.1f} mV over the read); V_on without data, with it, and the "
          f"peak-to-peak that it adds at the samplers' input")
    for r in results:
        m = r["muted"]
        print(f"# seed {r['seed']}: v_on quiet {mv(m['quiet'])}; with data {mv(m['data'])}; change "
              f"{mv(np.subtract(m['data'], m['quiet']))}; added {m['pp'] * 1e3:.2f} mV peak-to-peak; pads at "
              f"{m['pads']:.3f} of the channel's run")

    case = overrange(run, results[0])
    s0, found, first = OVERRANGE_SAMPLER, case["found"], results[0]
    others = [s for s in range(4) if s != s0]
    limit = residual_limit()
    flagged, calibrated = overrange_verdict(found, case["residuals"], s0, limit)
    moved = case["thr64"][s0] - first["thr64"][s0]
    pick = lambda xs: [xs[s] for s in others]
    print(f"# over-range (seed {case['seed']}, mute on for V_on): {NAMES[s0]}'s {OVERRANGE_DEVICE} delvtrand "
          f"{case['drawn'] * 1e3:+.2f} mV drawn, {case['shifted'] * 1e3:+.2f} mV in the runs, a shift of "
          f"{case['shift'] * 1e3:+.1f} mV ({OVERRANGE_SHIFT:g} x the DAC's {case['reach'] * 1e3:.1f} mV at code 0)")
    print(f"# over-range: {NAMES[s0]}'s threshold at trim {case['trims_a'][s0]} "
          f"{case['thr_a'][s0] * 1e3:+.2f} mV against its V_on {case['v_on'][s0] * 1e3:+.2f} mV; at trim 64 "
          f"{case['thr64'][s0] * 1e3:+.1f} mV by the DAC's step, against the trim range "
          f"{case['range'][0] * 1e3:+.1f} to {case['range'][1] * 1e3:+.1f} mV; moved {moved * 1e3:+.1f} mV from "
          f"the seed's own, {-moved / case['shift']:.2f} of the shift")
    print(f"# over-range: trims {' '.join(str(t) for t in found['trims'])} (step A at "
          f"{' '.join(str(t) for t in case['trims_a'])}); crossed {' '.join(str(x) for x in found['crossed'])}; "
          f"railed {' '.join(str(x) for x in found['railed'])}; time-out {found['timed_out']}, over-range "
          f"{found['overrange']}, done {found['done']}")
    print(f"# over-range, {', '.join(NAMES[s] for s in others)}: residuals {mv(pick(case['residuals']))} mV "
          f"(limit {limit * 1e3:g} mV); V_on {mv(pick(case['v_on']))} (seed's {mv(pick(first['v_on']))}); "
          f"thresholds in step A {mv(pick(case['thr_a']))}; V_off {mv(pick(case['v_off']))}")
    m = case["muted"]
    print(f"# over-range: v_on quiet {mv(m['quiet'])}; with data {mv(m['data'])}; change "
          f"{mv(np.subtract(m['data'], m['quiet']))}; added {m['pp'] * 1e3:.2f} mV peak-to-peak; pads at "
          f"{m['pads']:.3f} of the channel's run")
    print(f"overrange_flagged = {flagged}")
    print(f"overrange_others_calibrated = {calibrated}")
    mutes = [r["muted"] for r in results] + [case["muted"]]
    print(f"mute_leak_pp_mv = {max(m['pp'] for m in mutes) * 1e3:.3f}")
    print(f"mute_leak_von_mv = {worst([np.subtract(m['data'], m['quiet']) for m in mutes]) * 1e3:.3f}")

    per_seed = [run.seed_cpu[r["seed"]] for r in results]
    print(f"# steps A and C: {np.mean(per_seed):.1f} CPU-s a seed, {max(per_seed):.1f} at most; co-simulation "
          f"{run.cpu.get('b', 0):.1f} CPU-s, DAC runs {run.cpu.get('dac', 0):.1f} CPU-s in all; over-range "
          f"case {run.cpu.get('overrange', 0):.1f} CPU-s; channel {run.cpu.get('channel', 0):.1f} CPU-s")
    print(f"# cpu_s = {sum(run.cpu.values()):.0f}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (BenchError, SetupError, wave.WaveError, model_runs.RunError) as e:
        print(f"sampler: {e}", file=sys.stderr)
        sys.exit(1)
    except KeyError as e:
        print(f"sampler: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(1)
