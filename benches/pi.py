#!/usr/bin/env python3
"""Bench `pi`: both interpolators stepped through their 64 codes both ways, read at the sampler clock pins.

Held one period, a code's CKI phase stood up to 6.8 deg off its phase one period later, and its second and
fourth periods agreed within 0.06 deg at the mixer (typical), so the forward pass holds each code two periods.
"""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import clock_tree  # noqa: E402
import model_runs  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402
from run_setup import SetupError, doubled_wire, setup  # noqa: E402

T8 = model_runs.T8
I_CROSS = model_runs.I_CROSS
STEP = T8 / 64                  # 1.95 ps, the ideal move of one code
STEP_DEG = 360 / 64
SETTLE = 6                      # periods at code 0 before the first change
T_RELEASE = 0.3e-9              # dividers released, well before the first change
TMAX = 3e-12
RAMPED = ("vdd_samp", "vdd_align", "vdd_div")
PINS = ("cki", "ckq", "ckib", "ckqb")
NEEDED = ("bias", "pi_latch", "pi_mixer", "c2mos", "clkbuf", "clkdummy", "sampler", "align", "div2")

# glitch tolerances: a step moves an edge by STEP, and the first crossing after a line change lands up
# to about one more step off, so a period or a high or low time more than eight steps (an eighth of
# T8) off is not a step's work; a clean swing crosses 10 % and 90 % of vdd once each way a period
PERIOD_TOL = 8 * STEP
HALF_TOL = 8 * STEP
LOW_LEVEL, HIGH_LEVEL = 0.1, 0.9


class BenchError(Exception):
    pass


# ---- stimulus -------------------------------------------------------------------------------------------

def sequence(hold=2, upto=63, backward=True):
    """The code of every period: SETTLE at 0, then forward to upto, each code held `hold` periods, and
    when upto is 63 the wrap to 0 and (unless left out) the backward pass, one period a code."""
    forward = list(range(1, upto + 1)) + ([0] if upto == 63 else [])
    seq = [0] * SETTLE
    for c in forward:
        seq += [c] * hold
    if upto == 63 and backward:
        seq += list(range(63, -1, -1))
    return seq



def ideal_edges(seq):
    """Each period's rising crossing for a mixer with no delay: the I crossing of its period moved by
    its code, the code unwrapped so that a wrap moves one step and not a whole turn."""
    steps = [0] + [(b - a + 32) % 64 - 32 for a, b in zip(seq[:-1], seq[1:])]
    turned = np.cumsum(steps)
    return I_CROSS + (np.arange(len(seq)) + 1) * T8 + turned * STEP


def clock_instances(afe):
    """rx_afe's clock section, its dividers cut after the first, the latch clock brought out as ckc. The
    first divider drives the gates that the lane hangs on it (the second divider's clock pins on both
    outputs, the 4 GHz buffer's input on qb), as clkdummy loads a clock: half the fins with the channel
    at each rail."""
    inst, _, _ = clock_tree.clock_section(afe)
    divided = set()
    for ln in inst:
        words = [x for x in ln.split() if "=" not in x]
        if words[-1] == "div2":
            divided.update(words[3:5])
    kept = []
    for ln in inst:
        words = ln.split()
        cell = [x for x in words if "=" not in x][-1]
        if cell == "pi_latch":
            words[1] = "ckc"
        elif words[1] in divided:
            continue
        kept.append(" ".join(words))
        if cell == "div2" and words[1] not in divided:
            q, qb, supply = words[3], words[4], words[6]
            kept += next_stage(q, qb, supply)
    if sum(ln.split()[-1] == "pi_latch" for ln in kept) != 1:
        raise BenchError(f"{afe}: not exactly one pi_latch in the clock section")
    nets = set()
    for ln in kept:
        nets.update(x for x in ln.split()[1:-1] if "=" not in x)
    ports = sorted(n for n in nets if n in clock_tree.OUTSIDE or n == "ckc"
                   or re.fullmatch(r"(sel\d+|t[de][01]_\d)", n))
    return kept, ports


def next_stage(q, qb, supply):
    """Gate fins of div2's clock pins (3 n and 3 p on each) and of a clkbuf n=4 input (2 and 2, on qb)."""
    out = []
    for node, fins in ((q, 3), (qb, 5)):
        for kind, model, rail, other in (("n", "nmos_lvt", "vss", supply), ("p", "pmos_lvt", supply, "vss")):
            body = "vss" if kind == "n" else supply
            out += [f"Nload_{node}_{kind}0 {rail} {node} {rail} {body} {model} nfin={(fins + 1) // 2}",
                    f"Nload_{node}_{kind}1 {other} {node} {other} {body} {model} nfin={fins // 2}"]
    return out


def section_deck(title, header, cells, inst, ports, vdd, ramped, release, stimulus, tail):
    """The clock section (instances and ports from clock_instances or clock_tree.clock_section) as the
    pi and word-clock benches drive it: the bench's I/Q clocks, nbias, the dividers' reset released at
    `release`, the groups in `ramped` on a supply ramp, the samplers' inputs and trims, and the bench's
    own stimulus (code lines, latch clock) and transient tail."""
    cm = 0.714 * vdd
    hi, lo = cm + clock_tree.DATA_SWING / 2, cm - clock_tree.DATA_SWING / 2
    trims = "\n".join(model_runs.levels(p, 64, 7) for p in ("td0_", "te0_", "td1_", "te1_"))
    supplies = "\n".join(f"Vs_{s[4:]} {s} {'vdd_ramp' if s in ramped else 'vdd'} 0"
                         for s in clock_tree.SUPPLIES)
    body = "\n".join(inst)
    return f"""* {title}
.include {header}
.include {cells}
.subckt clock_section {' '.join(ports)}
{body}
.ends clock_section
Vdd vdd 0 {{vdd}}
* the loads' latches come up with their supply: their clocks start at mid-rail, where the flops of
* align have no operating point
Vdd_ramp vdd_ramp 0 pwl(0 0 150p {{vdd}})
{supplies}
{model_runs.bench_iq()}{model_runs.bias_lines()}Vpd pd 0 0
Vrstb rstb 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})
{stimulus}* the samplers' inputs: a fixed difference through the CTLE's loads at its common mode. Each sampler
* still resets and decides every cycle, so its clock pin carries its whole load.
Vsp sp_s 0 {hi:.4f}
Vsn sn_s 0 {lo:.4f}
Rsp sp_s sp {{650*res_scale}}
Rsn sn_s sn {{650*res_scale}}
{trims}
X1 {' '.join('0' if p == 'vss' else p for p in ports)} clock_section
.options klu
{tail}.end
"""


def deck(header, cells, afe, seq, vdd, fall):
    inst, ports = clock_instances(afe)
    edges = ideal_edges(seq)
    code_path, moves = model_runs.code_path(seq, edges, fall)
    tstop = edges[-1] + 2.5 * T8
    # Against PRBS7 at the samplers' inputs the INL moved 0.02 deg at typical, and the run took 372
    # CPU-s against 467 (a shared machine), so the inputs are held.
    stimulus = ("* the lines move as the lane's logic moves them after the word clock's falling edge, and the latch\n"
                "* clock, timed to the same edge, comes through a real buffer\n" + code_path)
    probes = "v(x1.pap)-v(x1.pan) v(ckc) " + " ".join(f"v(x1.{p})" for p in PINS)
    text = section_deck("pi bench: the clock section of rx_afe stepped through the interpolator codes", header,
                        cells, inst, ports, vdd, RAMPED, T_RELEASE, stimulus,
                        model_runs.tran_tail("pi", probes, tstop, TMAX))
    return text, tstop, moves


# ---- measurement ----------------------------------------------------------------------------------------

def pin_lag(edges, ideal):
    """The pin's delay (s) behind the ideal crossings, taken modulo T8 as a circular mean."""
    if len(edges) == 0:
        raise BenchError("a pin never rises")
    i = np.searchsorted(edges, ideal)
    ok = i < len(edges)
    if np.sum(ok) < 2:
        raise BenchError("a pin rises after too few of the settling periods")
    z = np.exp(2j * np.pi * (edges[i[ok]] - ideal[ok]) / T8)
    return float(np.angle(z.mean()) % (2 * np.pi) / (2 * np.pi) * T8)


def match_edges(edges, targets):
    """The edge nearest each target; raises when one is missing (none within a quarter period)."""
    if len(edges) == 0:
        raise BenchError("no edges to match")
    found = edges[np.abs(edges[None, :] - targets[:, None]).argmin(axis=1)]
    bad = np.nonzero(np.abs(found - targets) > T8 / 4)[0]
    if len(bad):
        raise BenchError(f"no edge within {T8 / 4 * 1e12:.1f} ps of {targets[bad[0]]:.5e} s")
    return found


def phase_deg(edges):
    """Degrees of T8 after the bench I clock's rising zero crossing."""
    return (edges - I_CROSS) % T8 / T8 * 360


def static(phases):
    """Reversals, INL and DNL (deg) of the 65 forward phases: codes 0..63, then 0 after the wrap.
    INL(c) is the unwrapped phase less the ideal line of 5.625 deg a code through the mean, that is
    phase(c) - 5.625 c - mean(phase - 5.625 c). DNL is each of the 64 advances less 5.625 deg."""
    p = np.asarray(phases, dtype=float)
    if p.shape != (65,) or not np.all(np.isfinite(p)):
        raise BenchError(f"{p.size} forward phases, not 65 finite ones")
    advance = (np.diff(p) + 180) % 360 - 180
    unwrapped = p[0] + np.r_[0, np.cumsum(advance[:-1])]
    error = unwrapped - STEP_DEG * np.arange(64)
    inl = error - error.mean()
    dnl = advance - STEP_DEG
    return {"reversals": int(np.sum(advance <= 0)), "advance": advance, "inl": inl, "dnl": dnl,
            "inl_deg": float(np.abs(inl).max()), "dnl_deg": float(np.abs(dnl).max())}


def glitches(t, v, vdd, t0, t1):
    """Bad periods of a CMOS clock between t0 and t1: each period (rising vdd/2 crossing to the next)
    counts one when it is off T8 by more than PERIOD_TOL, its high or low time is off T8/2 by more than
    HALF_TOL, it falls through vdd/2 other than once, or it crosses the 10 % and 90 % levels other than
    once each way. A gap of n missing periods, at the ends too, counts n.
    Returns (count, worst period error s, worst high or low time error s)."""
    rise = wave.crossings(t, v, vdd / 2, True)
    fall = wave.crossings(t, v, vdd / 2, False)
    hi_x = wave.crossings(t, v, HIGH_LEVEL * vdd)
    lo_x = wave.crossings(t, v, LOW_LEVEL * vdd)
    rise = rise[(rise >= t0) & (rise <= t1)]
    if len(rise) < 2:
        return max(1, int(round((t1 - t0) / T8))), np.inf, np.inf
    count = 0
    for gap in (rise[0] - t0, t1 - rise[-1]):
        if gap > T8 + PERIOD_TOL:
            count += int(round(gap / T8)) - 1 or 1
    worst_period = worst_half = 0.0
    for a, b in zip(rise[:-1], rise[1:]):
        f = fall[(fall > a) & (fall < b)]
        nh = np.sum((hi_x > a) & (hi_x < b))
        nl = np.sum((lo_x > a) & (lo_x < b))
        period_error = abs(b - a - T8)
        worst_period = max(worst_period, period_error)
        bad = period_error > PERIOD_TOL or len(f) != 1 or nh != 2 or nl != 2
        if len(f) == 1:
            half_error = max(abs(f[0] - a - T8 / 2), abs(b - f[0] - T8 / 2))
            worst_half = max(worst_half, half_error)
            bad = bad or half_error > HALF_TOL
        if bad:
            missing = int(round((b - a) / T8)) - 1
            count += max(1, missing)
    return count, worst_period, worst_half


def per_code(t, w, vdd, cki_edges):
    """Spacings (s) and duties (%) at each code whose CKI edge is given: each pin's first rising edge
    after the previous pin's, and CKQb to the next CKI. Returns spacing (n, 4) and duty (n, 4)."""
    rise = {p: wave.crossings(t, w[f"v(x1.{p})"], vdd / 2, True) for p in PINS}
    fall = {p: wave.crossings(t, w[f"v(x1.{p})"], vdd / 2, False) for p in PINS}
    n = len(cki_edges)
    spacing, duty = np.zeros((n, 4)), np.zeros((n, 4))
    for k, edge in enumerate(cki_edges):
        for j, p in enumerate(PINS):
            nxt = rise[p][rise[p] > edge]
            down = fall[p][fall[p] > edge]
            if not len(nxt) or not len(down) or down[0] > nxt[0]:
                raise BenchError(f"{p}: no whole period from {edge:.5e} s")
            duty[k, j] = (down[0] - edge) / (nxt[0] - edge) * 100
            following = PINS[(j + 1) % 4]
            later = rise[following][rise[following] > edge]
            if not len(later):
                raise BenchError(f"{following} does not rise after {edge:.5e} s")
            spacing[k, j] = later[0] - edge
            edge = later[0]
    return spacing, duty


def write_table(path, codes, phases, st, spacing, duty):
    with open(path, "w") as f:
        f.write("code,phase_deg,advance_deg,inl_deg,dnl_deg,"
                + ",".join(f"spacing_ps_{a}_{b}" for a, b in zip(PINS, PINS[1:] + PINS[:1])) + ","
                + ",".join(f"duty_pct_{p}" for p in PINS) + "\n")
        for k, c in enumerate(codes):
            row = [f"{c}", f"{phases[k]:.4f}"]
            if st is not None:
                row += [f"{st['advance'][k]:.4f}", f"{st['inl'][k]:.4f}", f"{st['dnl'][k]:.4f}"]
            else:
                row += ["", "", ""]
            row += [f"{x * 1e12:.3f}" for x in spacing[k]] + [f"{x:.3f}" for x in duty[k]]
            f.write(",".join(row) + "\n")


# ---- run ------------------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--cwire", type=float)
    ap.add_argument("--hold", type=int, default=2, help="periods a code in the forward pass")
    ap.add_argument("--upto", type=int, default=63, help="last forward code; below 63 no backward pass")
    a = ap.parse_args()
    if "SIGNOFF_DIR" in os.environ and (a.hold != 2 or a.upto != 63):
        raise BenchError("--hold and --upto are never used under signoff")
    if a.hold < 1 or not 1 <= a.upto <= 63:
        raise BenchError("--hold must be 1 or more and --upto 1 to 63")
    d, corner, header, cells, vdd = setup(a, NEEDED)
    # with doubled wire loads only the stretch row pi_inl_wire2x is judged, so the run leaves out the
    # backward pass, which serves the glitch count alone
    backward = not doubled_wire(a, corner)
    seq = sequence(a.hold, a.upto, backward)
    fall = model_runs.word_fall(corner, not backward)
    text, tstop, moves = deck(header, cells, os.path.join(ROOT, "cells", "rx_afe.sp"), seq, vdd, fall)
    dat = os.path.join(d, "pi.dat")
    if os.path.exists(dat):
        os.remove(dat)
    w, _, cpu = model_runs.transient(d, "pi", text, tstop)
    t = w["time"]
    print(f"# pi bench, corner {corner}, {len(seq)} periods, {a.hold} a code, cwire "
          f"{a.cwire if a.cwire is not None else 'of the corner'}")

    ideal = ideal_edges(seq)
    intended = np.array([c for _, c in moves]) - model_runs.LOGIC_OUT
    opens = wave.crossings(t, w["v(ckc)"], vdd / 2, False)
    if not len(opens):
        raise BenchError("the latch clock never falls")
    off = np.array([o - intended[np.argmin(np.abs(intended - o))] for o in opens])
    print(f"# the latch opens {len(opens)} times for {len(moves)} code changes, {off.min() * 1e12:+.2f} to "
          f"{off.max() * 1e12:+.2f} ps off the word clock's edge")
    for c in intended + model_runs.LOGIC_OUT:
        if np.interp([c, c + model_runs.LINE_EDGE + model_runs.LINE_PASSED], t, w["v(ckc)"]).max() > 0.1 * vdd:
            raise BenchError(f"the latch is not open while a line moves at {c:.5e} s")

    mixer = wave.crossings(t, w["v(x1.pap)-v(x1.pan)"], 0.0, True)
    before = [mixer[mixer < c][-1] for _, c in moves if np.any(mixer < c)]
    if len(before) != len(moves):
        raise BenchError("the mixer does not cross before the first code change")
    placed = np.array([c for _, c in moves]) - np.array(before)
    print(f"# code changes {placed.min() * 1e12:.1f} to {placed.max() * 1e12:.1f} ps after the mixer's "
          f"previous crossing")

    # live: every period at the four pins over both passes
    t0, t1 = moves[0][1] - T8, t[-1]
    total, worst_period, worst_half = 0, 0.0, 0.0
    for p in PINS:
        n, wp, wh = glitches(t, w[f"v(x1.{p})"], vdd, t0, t1)
        total += n
        worst_period, worst_half = max(worst_period, wp), max(worst_half, wh)
    print(f"# worst period error {worst_period * 1e12:.2f} ps, high or low time error "
          f"{worst_half * 1e12:.2f} ps (tolerances {PERIOD_TOL * 1e12:.2f}, {HALF_TOL * 1e12:.2f})")
    if backward:
        print(f"glitches = {total}")
    else:
        print(f"# {total} glitches in the forward pass; with doubled wire loads there is no backward pass, "
              "and no glitch count")

    # static: the last period of each forward code at CKI
    forward = len(seq) - (64 if a.upto == 63 and backward else 0)
    last = [SETTLE - 1] + list(range(SETTLE + a.hold - 1, forward, a.hold))
    cki = wave.crossings(t, w["v(x1.cki)"], vdd / 2, True)
    lag = pin_lag(cki, ideal[SETTLE // 2 - 1:SETTLE])
    edges = match_edges(cki, ideal[last] + lag)
    phases = phase_deg(edges)
    codes = [seq[k] for k in last]
    print(f"# CKI lag behind the ideal crossing at code 0: {lag * 1e12:.2f} ps")
    st = None
    rows = len(codes)
    if a.upto == 63:
        st = static(phases)
        rows = 64
        drift = ((phases[64] - phases[0] + 180) % 360 - 180) / 360 * T8
        print(f"# code 0 after the wrap against code 0 before the first step: {drift * 1e12:.2f} ps")
        print(f"reversals = {st['reversals']}")
        print(f"inl_deg = {st['inl_deg']:.3f}")
        print(f"dnl_deg = {st['dnl_deg']:.3f}")
    # read in each code's second period, whose CKIb and CKQb edges (the mixers' falling crossings) come
    # after the next change and carry part of it
    spacing, duty = per_code(t, w, vdd, edges[:rows])
    write_table(os.path.join(d, "pi_codes.csv"), codes[:rows], phases[:rows], st, spacing, duty)
    print(f"spacing_min_ps = {spacing.min() * 1e12:.2f}")
    print(f"spacing_max_ps = {spacing.max() * 1e12:.2f}")
    print(f"duty_min_pct = {duty.min():.2f}")
    print(f"duty_max_pct = {duty.max():.2f}")
    print(f"# cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (BenchError, SetupError, clock_tree.BenchError, model_runs.RunError, wave.WaveError,
            OSError) as e:
        print(f"pi: {e}", file=sys.stderr)
        sys.exit(2)
    except KeyError as e:
        print(f"pi: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(2)
