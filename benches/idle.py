#!/usr/bin/env python3
"""Bench `idle`: the whole transistor lane in the state of a long idle and its wake, and the trims'
return at every corner."""
import argparse
import os
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import corner_header  # noqa: E402
import lane  # noqa: E402
import model_runs  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402
from run_setup import SetupError, setup  # noqa: E402
from demux_common import read_raw  # noqa: E402

T8 = lane.T8
EDGE = 20e-12               # pd and rstb ramps, as the logic's bridges drive them
TMAX = 3e-12
PI_CODE = 0
IREF = 20e-6
PINS = ("cki", "ckq", "ckib", "ckqb")
# Trims (D0, E0, D1, E1): D0 64 codes below mid-scale, the slowest return, E0 at the other rail, D1 at
# mid-scale and E1 between. The lane's wake and the trim DAC decks at every corner take the same.
TRIMS = (0, 127, 64, 32)
SAMPLERS = ("xsd0", "xse0", "xsd1", "xse1")

# phases of the transient, in 8 GHz periods
WAKE_AT_PERIODS = 2         # pd falls once the bench clocks have started
# rstb rises well inside the sequencer's WAKE_TIME, because 40 ns would cost over 1000 CPU-s to
# simulate. The bench checks instead that every analog block has woken before it.
WAKE_PERIODS = 40
AFTER_PERIODS = 10          # after rstb: 90 % of the first ckword high phase of 1 ns
REFERENCE_PERIODS = 8       # the run's last periods, all after rstb, give the running values

# the sequencer, in clk_ref cycles of 2 ns
CLK_REF = 2e-9
WAKE_TIME = 20
QUALIFY_WINDOW = 16

SETTLE_TOL = 0.01
# A running value whose two half-window means differ by more than a fifth of the settling tolerance
# is still moving, and a wake time measured against it would mean little.
DRIFT_TOL = SETTLE_TOL / 5
START_TOL = 1e-3            # V: the transient's first point against the idle operating point
# LSB: the trim deck's tp - tn against the lane's over the lane's run. The lane's running clocks kick
# the nodes by up to 4 mV at typical, nearly alike on tp and tn, which the deck's stopped clock leaves out.
TRIM_LANE_TOL = 1.0
RAIL_TOL = 0.05
DUTY_TOL = 2.0              # percent
SPACING_TOL = 2e-12
HALF_PERIOD_TOL = 0.10
MIN_GOOD_CYCLES = 4

# A logic or clock node is every net of the deck that drives a transistor gate. In the idle operating
# point it must sit within 10 % of vdd of a rail, or its gates conduct part-way.
FLOAT_LOW, FLOAT_HIGH = 0.10, 0.90
# Nets that drive gates and are analog by design, by cell and net name, with the reason. The bench
# refuses an entry that names no gate net of the deck.
ANALOG = {
    ("deck", "ckip"): "bench I clock into the interpolators, CML",
    ("deck", "ckin"): "bench I clock into the interpolators, CML",
    ("deck", "ckqp"): "bench Q clock into the interpolators, CML",
    ("deck", "ckqn"): "bench Q clock into the interpolators, CML",
    ("deck", "iref"): "reference diode, on in idle",
    ("rx_afe", "nbias"): "bias line of every tail",
    ("rx_afe", "sp"): "CTLE output into the samplers, CML",
    ("rx_afe", "sn"): "CTLE output into the samplers, CML",
    ("bias", "ng"): "mirror gate, a bias line",
    ("bias", "xp"): "pmos mirror diode, a bias line",
    ("ctle_stage", "gp"): "input pair gate, at the input's common mode",
    ("ctle_stage", "gn"): "input pair gate, at the input's common mode",
    ("ctle_stage", "ng"): "tail gate, a bias line",
    ("ctle_stage", "ncm"): "common-mode loop's tail gate",
    ("ctle_stage", "cms"): "common-mode loop's sense",
    ("ctle_stage", "vref"): "common-mode loop's reference divider",
    ("ctle_stage", "xa"): "common-mode loop's mirror diode",
    ("pi_mixer", "nb"): "tail gate, a bias line",
    ("c2mos", "vm"): "replica inverter's trip point, the bias of stage 1",
    ("c2mos", "a"): "AC-coupled stage-1 input, biased at vm",
    ("c2mos", "b"): "AC-coupled stage-1 input, biased at vm",
    ("sampler", "tp"): "trim DAC output",
    ("sampler", "tn"): "trim DAC output",
}


class BenchError(Exception):
    pass


def timeline():
    """Times of the transient: wake, rstb, stop."""
    wake = WAKE_AT_PERIODS * T8
    rstb = wake + WAKE_PERIODS * T8
    stop = rstb + AFTER_PERIODS * T8
    return {"wake": wake, "rstb": rstb, "stop": stop}


def deck_text(title, header, cells, pd, rstb, tail):
    """The whole lane in one deck: steady supplies, pads at the termination's common mode, the bench
    clocks, the reference current, static trims, codes and lines, and the sources pd and rstb."""
    statics = [f"Vc{i} c{i} 0 {{vdd*{(lane.CTLE_CODE >> i) & 1}}}" for i in range(4)]
    for prefix, trim in zip(lane.TRIM_NAMES, TRIMS):
        statics += [f"V{prefix}{i} {prefix}{i} 0 {{vdd*{(trim >> i) & 1}}}" for i in range(7)]
    statics += [f"Vsel{i} sel{i} 0 {{vdd*{v}}}" for i, v in enumerate(pi_code.lines(PI_CODE))]
    meters = [f"Vm_{m} vdd vdd_{m} 0" for m in lane.METERS]
    trims = " ".join(" ".join(f"{p}{i}" for i in range(7)) for p in lane.TRIM_NAMES)
    sels = " ".join(f"sel{i}" for i in range(32))
    outs = " ".join([f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)])
    supplies = " ".join(f"vdd_{m}" for m in lane.METERS)
    return f"""* {title}
.include {header}
.include {cells}
.include {ROOT}/cells/rx_afe.sp
Vdd vdd 0 {{vdd}}
{chr(10).join(meters)}
* pads at the termination's common mode, 50 ohm a side
Vpadp padp_s 0 {model_runs.TX_CM}
Vpadn padn_s 0 {model_runs.TX_CM}
Rpadp padp_s padp 50
Rpadn padn_s padn 50
* bench clocks: I and Q at 8 GHz, 0.5 Vppd, CM 0.45 V, 50 ohm a side, from the common mode
{model_runs.bench_iq()}
* reference current
Iref 0 iref {IREF:.3e}
Rref iref 0 1Meg
Cref iref 0 1p
* CTLE code {lane.CTLE_CODE}, trims (D0, E0, D1, E1) {' '.join(map(str, TRIMS))}, interpolator code {PI_CODE}, mute off
{chr(10).join(statics)}
Vmute mute 0 0
Vpd pd 0 {pd}
Vrstb rstb 0 {rstb}
X1 padp padn ckip ckin ckqp ckqn iref c0 c1 c2 c3 mute pd rstb
+ {trims}
+ {sels}
+ {outs} ck1g ckword
+ {supplies} 0 rx_afe
{tail}.end
"""


def op_deck(name, header, cells):
    """The lane held in idle (pd = 1, rstb = 0): its operating point is the state after a long idle."""
    tail = f".option klu\n.control\nop\nwrite {name}.raw\nquit\n.endc\n"
    return deck_text("lahar idle: the whole transistor lane held in idle", header, cells, "{vdd}", "0", tail)


def wake_deck(name, header, cells, times):
    """The lane from the idle operating point: pd falls at the wake, rstb rises later."""
    t_wake, t_rstb = times["wake"], times["rstb"]
    pd = f"pwl(0 {{vdd}} {t_wake:.4e} {{vdd}} {t_wake + EDGE:.4e} 0)"
    rstb = f"pwl(0 0 {t_rstb:.4e} 0 {t_rstb + EDGE:.4e} {{vdd}})"
    probes = (["v(pd)", "v(rstb)", "v(vdd)", "v(x1.nbias)", "v(x1.m1p)", "v(x1.m1n)", "v(x1.sp)",
               "v(x1.sn)"] + [f"v(x1.{p})" for p in PINS] + ["v(ck1g)", "v(ckword)"]
              + [f"v(x1.{s}.{side})" for s in SAMPLERS for side in ("tp", "tn")])
    tail = ".option klu\n" + model_runs.tran_tail(name, " ".join(probes), times["stop"], TMAX, digits=6)
    return deck_text("lahar idle: the whole transistor lane waking from idle", header, cells, pd, rstb, tail)


# ---- the netlist's gate nets ------------------------------------------------------------------------

def cards(text):
    """The cards of a SPICE text as lists of lower-case tokens, continuations joined, comments and
    control blocks dropped."""
    out, control = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError("a continuation line opens the netlist")
            out[-1].extend(line[1:].split())
        else:
            out.append(line.split())
    return out


def subcircuits(texts):
    """The top-level cards and the subcircuits {name: (ports, cards)} of the given texts."""
    top, subs, body = [], {}, None
    for text in texts:
        for c in cards(text):
            if c[0] == ".subckt":
                if body is not None:
                    raise BenchError(f"subcircuit {c[1]} opens inside another")
                body = []
                subs[c[1]] = ([t for t in c[2:] if "=" not in t], body)
            elif c[0] == ".ends":
                body = None
            elif body is not None:
                body.append(c)
            else:
                top.append(c)
    return top, subs


def gate_nets(texts):
    """Every net of the deck that drives a transistor gate, by the hierarchical name that the
    operating point gives it: {name: (cell, net)}, with the cell in which the net is made and its name
    there ("deck" for the top level). Ground is left out."""
    top, subs = subcircuits(texts)
    found = {}

    def walk(body, path, cell, ports):
        def net(n):
            return ports.get(n, (path + n, cell, n))

        for c in body:
            if c[0].startswith("n"):
                if len(c) < 5:
                    raise BenchError(f"transistor {path}{c[0]} has fewer than four terminals")
                name, home, local = net(c[2])
                if name != "0":
                    found[name] = (home, local)
            elif c[0].startswith("x"):
                nets = [t for t in c[1:] if "=" not in t]
                if not nets or nets[-1] not in subs:
                    raise BenchError(f"instance {path}{c[0]} of an unknown subcircuit")
                pins, inner = subs[nets[-1]]
                if len(pins) != len(nets) - 1:
                    raise BenchError(f"instance {path}{c[0]} has {len(nets) - 1} nets for the "
                                     f"{len(pins)} ports of {nets[-1]}")
                walk(inner, f"{path}{c[0]}.", nets[-1], dict(zip(pins, (net(n) for n in nets[:-1]))))

    walk(top, "", "deck", {"0": ("0", "deck", "0")})
    return found


def floating_nodes(op, gates, vdd, analog=ANALOG):
    """The logic and clock nodes (gate nets not listed as analog) that sit between 10 and 90 % of vdd
    in the operating point op: [(name, volts)], by name."""
    unused = set(analog) - set(gates.values())
    if unused:
        raise BenchError("analog nets listed that drive no gate: "
                         + ", ".join(f"{c}.{n}" for c, n in sorted(unused)))
    out = []
    for name, home in sorted(gates.items()):
        if home in analog:
            continue
        key = f"v({name})"
        if key not in op:
            raise BenchError(f"the operating point has no voltage for {name}")
        v = float(np.asarray(op[key]).ravel()[-1])
        if not np.isfinite(v):
            raise BenchError(f"{name} is not finite in the operating point")
        if FLOAT_LOW * vdd < v < FLOAT_HIGH * vdd:
            out.append((name, v))
    return out


def op_power(op, vdd):
    """Each group's supply power at the operating point from its meter (W), and the reference's."""
    out = {}
    for m in lane.METERS:
        key = f"i(vm_{m})"
        if key not in op:
            raise BenchError(f"the operating point has no current for the meter {m}")
        i = float(np.asarray(op[key]).ravel()[-1])
        if not np.isfinite(i) or i < 0:
            raise BenchError(f"the meter {m} reads {i:.4g} A in idle")
        out[m] = vdd * i
    return out, IREF * vdd


def column(w, key):
    if key not in w:
        raise BenchError(f"the run wrote no vector {key}")
    v = np.asarray(w[key], dtype=float)
    if v.shape != np.shape(w["time"]) or not np.all(np.isfinite(v)):
        raise BenchError(f"{key} is not a finite series as long as time")
    return v


def edge_time(t, v, level, rising, t_from, t_to):
    """The one crossing of `level` in the given sense between t_from and t_to."""
    x = wave.crossings(t, v, level, rising=rising)
    x = x[(x > t_from) & (x < t_to)]
    if len(x) != 1:
        raise BenchError(f"{len(x)} crossings where one edge was driven ({t_from:.4g} to {t_to:.4g} s)")
    return float(x[0])


def period_means(t, v, t0, t1, period):
    """Means of v over the whole periods from t0 to t1: (starts, means)."""
    n = int(np.floor((t1 - t0) / period + 1e-9))
    if n < 1:
        raise BenchError(f"no whole period between {t0:.4g} and {t1:.4g} s")
    starts = t0 + period * np.arange(n)
    grid = np.linspace(0, period, 33)
    means = np.array([np.trapezoid(np.interp(s + grid, t, v), grid) / period for s in starts])
    return starts, means


def settle_time(t, v, ref, t_from, t_to, period=T8, tol=SETTLE_TOL):
    """Time from t_from to the start of the first period after which every period mean of v up to t_to
    is within tol of ref. Period means keep the 8 GHz ripple out of the verdict."""
    if ref == 0:
        raise BenchError("a running value of zero")
    starts, means = period_means(t, v, t_from, t_to, period)
    bad = np.nonzero(np.abs(means - ref) > tol * abs(ref))[0]
    if len(bad) == 0:
        return 0.0
    if bad[-1] == len(means) - 1:
        raise BenchError(f"still {means[-1]:.4g} against {ref:.4g} in the last period before {t_to:.4g} s")
    return float(starts[bad[-1] + 1] - t_from)


def pin_cycles(t, v, vdd):
    """Each cycle of a pin, rising crossing to rising crossing: (start, end, low, high, duty %)."""
    up = wave.crossings(t, v, vdd / 2, rising=True)
    down = wave.crossings(t, v, vdd / 2, rising=False)
    cycles = []
    for r0, r1 in zip(up[:-1], up[1:]):
        f = down[(down > r0) & (down < r1)]
        span = (t >= r0) & (t <= r1)
        duty = (f[0] - r0) / (r1 - r0) * 100 if len(f) == 1 else np.nan
        cycles.append((r0, r1, v[span].min(), v[span].max(), duty))
    return cycles


def clock_wake(w, vdd, t_from, t_to):
    """Time from t_from to the start of the first CKI cycle from which, up to t_to, all four sampler
    pins swing rail to rail with duty 50 +-2 % and rise 31.25 +-2 ps apart in the order CKI, CKQ,
    CKIb, CKQb. Returns (wake time, good cycles counted)."""
    t = w["time"]
    cycles = {p: [c for c in pin_cycles(t, column(w, f"v(x1.{p})"), vdd) if c[0] > t_from and c[1] < t_to]
              for p in PINS}
    rises = {p: np.array([c[0] for c in cycles[p]]) for p in PINS}
    # the other pins' cycles of the last CKI cycle judged must also end before t_to
    judged = [c for c in cycles["cki"] if c[1] < t_to - T8]

    def good(c):
        return (c[2] <= RAIL_TOL * vdd and c[3] >= (1 - RAIL_TOL) * vdd
                and abs(c[4] - 50) <= DUTY_TOL and abs(c[1] - c[0] - T8) <= 4 * SPACING_TOL)

    verdicts = []
    for c in judged:
        ok = good(c)
        prev = c[0]
        for p in PINS[1:]:
            i = np.searchsorted(rises[p], prev)
            if not ok or i == len(rises[p]):
                ok = False
                break
            ok = good(cycles[p][i]) and abs(rises[p][i] - prev - T8 / 4) <= SPACING_TOL
            prev = rises[p][i]
        if ok:
            nxt = rises["cki"][rises["cki"] > prev]
            ok = len(nxt) > 0 and abs(nxt[0] - prev - T8 / 4) <= SPACING_TOL
        verdicts.append(ok)
    verdicts = np.array(verdicts, dtype=bool)
    bad = np.nonzero(~verdicts)[0]
    first = bad[-1] + 1 if len(bad) else 0
    if len(verdicts) - first < MIN_GOOD_CYCLES:
        raise BenchError(f"the sampler pins run cleanly for only {len(verdicts) - first} cycles before "
                         f"{t_to:.4g} s")
    return float(judged[first][0] - t_from), int(len(verdicts) - first)


def first_toggle(t, v, vdd, t_from):
    """Time from t_from to the first cycle of a pin within a quarter of the 8 GHz period, whatever
    its duty and levels, and that cycle's duty (%)."""
    for c in pin_cycles(t, v, vdd):
        if c[0] > t_from and abs(c[1] - c[0] - T8) < T8 / 4:
            return float(c[0] - t_from), float(c[4])
    raise BenchError(f"no 8 GHz cycle after {t_from:.4g} s")


def first_good_edge(t, v, vdd, t_from, half_period, tol=HALF_PERIOD_TOL):
    """The first rising crossing after t_from from a full low to a full high that stays high for
    half_period +-tol. A high phase that the run's end cuts counts when it has lasted at least
    (1 - tol) half_period. A runt or a short pulse is not counted."""
    up = wave.crossings(t, v, vdd / 2, rising=True)
    down = wave.crossings(t, v, vdd / 2, rising=False)
    last = t_from
    for r in up[up > t_from]:
        f = down[down > r]
        end = f[0] if len(f) else t[-1]
        low = v[(t >= last) & (t <= r)].min(initial=np.inf)
        high = v[(t >= r) & (t <= end)].max(initial=-np.inf)
        if len(f):
            length_ok = abs(end - r - half_period) <= tol * half_period
        else:
            length_ok = end - r >= (1 - tol) * half_period
        if low <= RAIL_TOL * vdd and high >= (1 - RAIL_TOL) * vdd and length_ok:
            return float(r)
        last = end
    raise BenchError(f"no good rising edge with a {half_period * 1e12:.0f} ps high phase after "
                     f"{t_from:.4g} s")


def running_value(t, v, t0, t1, period=T8, tol=DRIFT_TOL):
    """Mean of v over the whole periods from t0 to t1, refused when the means of the window's two
    halves differ by more than tol of it."""
    starts, means = period_means(t, v, t0, t1, period)
    if len(means) < 2:
        raise BenchError(f"fewer than two periods between {t0:.4g} and {t1:.4g} s")
    half = len(means) // 2
    mean = float(np.mean(means))
    early, late = float(np.mean(means[:half])), float(np.mean(means[half:]))
    if abs(late - early) > tol * abs(mean):
        raise BenchError(f"still moving at the run's end: {early:.4g} then {late:.4g} over "
                         f"{t0:.4g} to {t1:.4g} s")
    return mean


def check_start(w, op, keys, tol=START_TOL):
    """The transient's first point must be the idle operating point at the probed nodes."""
    for key in keys:
        if key not in op:
            raise BenchError(f"the operating point has no {key}")
        v0, v = float(column(w, key)[0]), float(np.asarray(op[key]).ravel()[-1])
        if abs(v0 - v) > tol:
            raise BenchError(f"{key} starts the transient at {v0:.4f} V, not at its idle {v:.4f} V")


def measure(w, vdd, times):
    """The wake from the idle state: the running values at the run's end and the wake times."""
    t = w["time"]
    if t[-1] < 0.999 * times["stop"]:
        raise BenchError(f"the waveform ends at {t[-1]:.4g} s, short of {times['stop']:.4g} s")
    pd, rstb = column(w, "v(pd)"), column(w, "v(rstb)")
    out = {}

    # running values
    ref_from = times["stop"] - REFERENCE_PERIODS * T8
    if ref_from < times["rstb"] + EDGE:
        raise BenchError("the reference window opens before rstb has risen")
    nbias = column(w, "v(x1.nbias)")
    cms = {"ctle1": (column(w, "v(x1.m1p)") + column(w, "v(x1.m1n)")) / 2,
           "ctle2": (column(w, "v(x1.sp)") + column(w, "v(x1.sn)")) / 2}
    out["nbias_run"] = running_value(t, nbias, ref_from, times["stop"])
    out["cm_run"] = {k: running_value(t, v, ref_from, times["stop"]) for k, v in cms.items()}

    # wake from pd falling
    t_wake = edge_time(t, pd, vdd / 2, False, times["wake"] - T8, times["wake"] + T8)
    t_rstb = edge_time(t, rstb, vdd / 2, True, times["rstb"] - T8, times["rstb"] + T8)
    out["nbias_idle"] = float(np.interp(t_wake, t, nbias))
    out["wake_bias"] = settle_time(t, nbias, out["nbias_run"], t_wake, times["stop"])
    out["wake_ctle_stage"] = {k: settle_time(t, cms[k], out["cm_run"][k], t_wake, times["stop"])
                              for k in cms}
    out["wake_ctle"] = max(out["wake_ctle_stage"].values())
    out["wake_clocks"], out["clock_cycles"] = clock_wake(w, vdd, t_wake, times["stop"])
    out["first_toggle"] = first_toggle(t, column(w, "v(x1.cki)"), vdd, t_wake)
    out["t_wake"], out["t_rstb"] = t_wake, t_rstb
    late_analog = {k: out[k] for k in ("wake_bias", "wake_ctle", "wake_clocks") if t_wake + out[k] >= t_rstb}
    if late_analog:
        raise BenchError(f"rstb rose {(t_rstb - t_wake) * 1e9:.2f} ns after pd fell, before "
                         + ", ".join(f"{k} ({v * 1e9:.2f} ns)" for k, v in late_analog.items()))
    out["wake_ck1g"] = first_good_edge(t, column(w, "v(ck1g)"), vdd, t_rstb, 2 * T8 * 2) - t_rstb
    out["wake_ckword"] = first_good_edge(t, column(w, "v(ckword)"), vdd, t_rstb, 2 * T8 * 4) - t_rstb
    out["wake_dividers"] = max(out["wake_ck1g"], out["wake_ckword"])
    return out


# ---- the trims' return ------------------------------------------------------------------------------

def trim_wake(d, header, cells, vdd):
    """The samplers at TRIMS from the idle state in their own small deck: (settling figures, waveform,
    CPU seconds). The whole lane's deck would cost about 40 CPU-s a simulated ns over the trims' 15 to
    30 ns, so it runs only the first 6.5 ns of them, at the bench's own corner."""
    text = model_runs.trim_wake_deck(header, cells, TRIMS)
    w, log, cpu = model_runs.transient(d, "trim_wake", text, model_runs.TRIM_WAKE_STOP)
    figures, _ = model_runs.trim_wake_settle(w, log, vdd, TRIMS)
    return figures, {k.lower(): v for k, v in w.items()}, cpu


def check_trim_start(w, op, tol=START_TOL):
    """The trim deck must start where the lane's idle operating point holds each sampler's tp and tn."""
    for k, sampler in enumerate(SAMPLERS):
        for side in ("tp", "tn"):
            key = f"v(x1.{sampler}.{side})"
            if key not in op:
                raise BenchError(f"the operating point has no {key}")
            v0 = float(column(w, f"v(xs{k}.{side})")[0])
            v = float(np.asarray(op[key]).ravel()[-1])
            if abs(v0 - v) > tol:
                raise BenchError(f"the trim deck starts {SAMPLERS[k]}'s {side} at {v0:.4f} V, not at the "
                                 f"lane's idle {v:.4f} V")


def trim_against_lane(w_lane, w_trim, lsb):
    """Largest difference of the trim deck from the lane over the lane's run: (any node, V; any tp - tn,
    LSB)."""
    t = w_lane["time"]
    node, offset = 0.0, 0.0
    for k, sampler in enumerate(SAMPLERS):
        sides = {}
        for side in ("tp", "tn"):
            mine = np.interp(t, w_trim["time"], column(w_trim, f"v(xs{k}.{side})"))
            sides[side] = mine - column(w_lane, f"v(x1.{sampler}.{side})")
            node = max(node, float(np.max(np.abs(sides[side]))))
        offset = max(offset, float(np.max(np.abs(sides["tp"] - sides["tn"]))) / lsb)
    return node, offset


def report_trims(corner, r):
    by_trim = ", ".join(f"{trim} {r['settle_by_trim_s'][str(trim)] * 1e9:.2f}" for trim in TRIMS)
    diff = ", ".join(f"{trim} {r['settle_diff_by_trim_s'][str(trim)] * 1e9:.2f}" for trim in TRIMS)
    print(f"# trims at {corner}: LSB {r['dac_lsb_v'] * 1e3:.3f} mV of tp - tn, nodes at most "
          f"{r['idle_v'] * 1e3:.2f} mV in idle; each sampler's last node within half an LSB (ns after pd "
          f"fell, by trim) {by_trim}; its tp - tn {diff}")
    print(f"trim_settle_ns_{corner} = {r['settle_s'] * 1e9:.2f}")


def sign_off_corners():
    with open(os.path.join(ROOT, "signoff", "lahar.limits.toml"), "rb") as f:
        return [c["name"] for c in tomllib.load(f)["corner"]]


def idle_op(d, name, header, cells):
    """Run the idle operating point in d: (operating point, CPU seconds)."""
    text = op_deck(name, header, cells)
    raw = os.path.join(d, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    _, cpu = model_runs.spice(d, name, text)
    if not os.path.isfile(raw):
        raise BenchError(f"{name}: no operating point was written")
    return read_raw(raw), text, cpu


def report_idle(corner, vdd, floats, power, power_ref):
    print(f"floating_nodes_{corner} = {len(floats)}")
    if floats:
        print(f"# floating at {corner}: " + ", ".join(f"{n} {v:.3f} V" for n, v in floats))
    print(f"# idle power at {corner}: {(sum(power.values()) + power_ref) * 1e3:.5f} mW, "
          f"reference {power_ref * 1e6:.2f} uW of it")


def report_wake(r):
    print(f"# pd fell at {r['t_wake'] * 1e9:.3f} ns with nbias at {r['nbias_idle']:.4f} V, rstb rose at "
          f"{r['t_rstb'] * 1e9:.3f} ns")
    print(f"# running values over the run's last {REFERENCE_PERIODS} periods: nbias {r['nbias_run']:.4f} V, "
          "CTLE output CM " + ", ".join(f"{k} {v:.4f} V" for k, v in r["cm_run"].items()))
    print("# CTLE stage wakes: " + ", ".join(f"{k} {v * 1e9:.3f} ns" for k, v in r["wake_ctle_stage"].items()))
    print(f"# CKI's first 8 GHz cycle after the wake starts {r['first_toggle'][0] * 1e9:.3f} ns after pd fell "
          f"(duty {r['first_toggle'][1]:.1f} %)")
    print(f"# sampler pins clean for {r['clock_cycles']} cycles from the clocks' wake to the end")
    print(f"# dividers: first good ck1g edge {r['wake_ck1g'] * 1e9:.3f} ns and ckword edge "
          f"{r['wake_ckword'] * 1e9:.3f} ns after rstb")
    analog = WAKE_TIME * CLK_REF
    window = QUALIFY_WINDOW * CLK_REF
    checks = [("wake_bias_ns", r["wake_bias"], analog, "WAKE_TIME"),
              ("wake_ctle_ns", r["wake_ctle"], analog, "WAKE_TIME"),
              ("wake_clocks_ns", r["wake_clocks"], analog, "WAKE_TIME"),
              ("wake_dividers_ns", r["wake_dividers"], window, "the first qualifier window")]
    for name, value, limit, label in checks:
        print(f"{name} = {value * 1e9:.3f}")
        print(f"# {name}: {label} is {limit * 1e9:.0f} ns, "
              f"{'met' if value <= limit else 'NOT met'}")
    print(f"# rstb rose {(r['t_rstb'] - r['t_wake']) * 1e9:.2f} ns after pd fell, not after the "
          f"sequencer's {analog * 1e9:.0f} ns, to keep the transient short, and every analog block had woken by then")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--cwire", type=float, help="wire load a net (working runs)")
    ap.add_argument("--op-only", action="store_true", help="the idle operating points alone (working runs)")
    a = ap.parse_args()
    d, corner, header, cells, vdd = setup(argparse.Namespace(
        corner=a.corner, dir=a.dir, cwire=a.cwire, behav=[], code=None, params=None), lane.BLOCKS)
    start = time.monotonic()
    cpu = 0.0
    try:
        # the idle state at every sign-off corner, the bench's own first
        corners = [corner] + [c for c in sign_off_corners() if c != corner]
        with open(cells) as f:
            cell_text = f.read()
        with open(os.path.join(ROOT, "cells", "rx_afe.sp")) as f:
            afe_text = f.read()
        total = 0
        own = None
        trims = {}
        for c in corners:
            if c == corner:
                cd, c_header, c_vdd = d, header, vdd
            else:
                cd = os.path.join(d, f"op_{c}")
                c_vdd = corner_header.write_run(c, cd, a.cwire)
                c_header = os.path.join(cd, "header.spice")
            op, text, c_cpu = idle_op(cd, "idle_op", c_header, cells)
            cpu += c_cpu
            floats = floating_nodes(op, gate_nets([text, cell_text, afe_text]), c_vdd)
            power, power_ref = op_power(op, c_vdd)
            report_idle(c, c_vdd, floats, power, power_ref)
            total += len(floats)
            if not a.op_only:
                figures, w_trim, c_cpu = trim_wake(cd, c_header, cells, c_vdd)
                cpu += c_cpu
                check_trim_start(w_trim, op)
                report_trims(c, figures)
                trims[c] = (figures, w_trim)
            if c == corner:
                own = (op, power, power_ref)
        print(f"floating_nodes = {total}")
        if trims:
            worst = max(trims, key=lambda c: trims[c][0]["settle_s"])
            settle = trims[worst][0]["settle_s"]
            print(f"trim_settle_ns = {settle * 1e9:.2f}")
            print(f"# trim_settle_ns ({worst}): WAKE_TIME is {WAKE_TIME * CLK_REF * 1e9:.0f} ns, "
                  f"{'met' if settle <= WAKE_TIME * CLK_REF else 'NOT met'}")
        op, power, power_ref = own
        print(f"power_mw = {(sum(power.values()) + power_ref) * 1e3:.5f}")
        for m in lane.METERS:
            print(f"power_{m}_uw = {power[m] * 1e6:.4f}")
        print(f"power_ref_uw = {power_ref * 1e6:.4f}")
        if a.op_only:
            return

        # the wake from the idle state of the bench's own corner
        times = timeline()
        name = "idle"
        dat = os.path.join(d, name + ".dat")
        if os.path.exists(dat):
            os.remove(dat)
        print(f"# wake at {corner}: {times['stop'] * 1e9:.3f} ns of transient at a largest step of "
              f"{TMAX * 1e12:g} ps")
        _, t_cpu = model_runs.spice(d, name, wake_deck(name, header, cells, times))
        cpu += t_cpu
        w = wave.read_wrdata(dat)
        check_start(w, op, ["v(x1.nbias)", "v(x1.m1p)", "v(x1.sp)", "v(x1.cki)", "v(x1.ckib)", "v(ck1g)"]
                    + [f"v(x1.{s}.{side})" for s in SAMPLERS for side in ("tp", "tn")])
        report_wake(measure(w, vdd, times))
        figures, w_trim = trims[corner]
        node, offset = trim_against_lane(w, w_trim, figures["dac_lsb_v"])
        print(f"# trim deck against the lane's trim nodes over the lane's {times['stop'] * 1e9:.2f} ns: "
              f"{node * 1e3:.3f} mV at most at a node, {offset:.3f} LSB in tp - tn")
        if offset > TRIM_LANE_TOL:
            raise BenchError(f"the trim deck's tp - tn leaves the lane's by {offset:.2f} LSB, over "
                             f"{TRIM_LANE_TOL:g}: it no longer stands for the lane")
    finally:
        print(f"# wall_s = {time.monotonic() - start:.0f}")
        print(f"# cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (BenchError, SetupError, model_runs.RunError, wave.WaveError, OSError) as e:
        print(f"idle: {e}", file=sys.stderr)
        sys.exit(1)
