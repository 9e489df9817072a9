#!/usr/bin/env python3
"""Sampler block bench: decisions, clk->q, power, pin capacitances, trim LSB and range, noise.

    python3 benches/blocks/sampler_bench.py CORNER RUNDIR [--part tran,pd,trim,settle,noise,mismatch]

Runs plain ngspice decks in RUNDIR (header from tools/corner_header.py) on cells/sampler.sp and prints
"name = value" lines. Exits non-zero if a simulation fails, a measure is missing or a limit is missed.

tran  : three samplers (input CM 0.45, 0.50, 0.55 V), +-10 mV pattern with repeats, clk 8 GHz CMOS
        with 20 ps edges, 1 fF on q and qb. Decisions, clk->q (clk 50 % to the later of q, qb at 50 %),
        glitches on outputs that must hold, vdd power, clk pin charge, then pd = 1 with clk running:
        outputs must hold. A 10 mV, 2 GHz sine on one input of a fourth sampler gives the input
        capacitance (quadrature part of the 2 GHz input current, clocked).
pd    : (runs with tran) four decisions, then pd = 1 and the clock stopped low or high: q must be
        parked low and the supply current after 25 ns (DAC nodes decayed) must be leakage only (<= 1 uA).
trim  : samplers at codes 0, 31, 32, 63, 64, 65, 95, 96, 127 (input CM 0.50 V) and 0, 64, 127 (CM 0.45
        and 0.55 V), each on its own staircase of inp-inn (one step a clock period): a coarse pass
        (3 mV steps), then a fine pass (0.1 mV steps) around each threshold. The threshold vd* is the
        middle of the band from the last 0 to the first 1; Vtrim(code) = -vd*.
        LSB = (Vtrim(127) - Vtrim(0)) / 127 at each CM; steps at the carries 31->32, 63->64, 95->96.
mismatch (only when asked): offsets of 8 samplers with mm = 1, seed 11, code 64 (informational).
settle: trim DAC settling to 0.5 LSB after a 63-LSB code step and after pd 1 -> 0 (the DAC is
        slow by design: 15 kohm Thevenin on 200 fF for kT/C noise; calibration must wait it out).
memory: one sampler at code 64 on a slow ramp of inp-inn up and down (0.2 mV a clock period), clocked
        as in the lane (rx_afe's clkbuf on the pin, the align and div2 pin load as clkdummy). Thresholds
        on the rising and the falling ramp, and the band over which each ramp's decisions change;
        both must stay within 1 mV, or the sampler carries a memory of its last decision.
Default parts: tran, pd, trim, settle, noise, memory.
noise : .noise of the pre-amplifier (tail, input pair, trim pair and trim DAC taken verbatim from the
        cell) at its integration-phase operating point; the differential output current noise is
        integrated over the integration window T (sinc^2 weighting) and referred to the input by
        Gm*T. T is measured in the tran part: clk-internal 50 % to the latch outputs' mean falling
        5 % below vdd (start of regeneration). Conservative: the short end of the window.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = os.path.join(ROOT, "cells", "sampler.sp")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_runs  # noqa: E402
import spicewave as wave  # noqa: E402

T = 125e-12          # 8 GHz
TR = 20e-12          # clock edges
T0 = 100e-12         # first clk rising starts here
FAIL = []


def fail(msg):
    FAIL.append(msg)
    print(f"FAIL: {msg}")


def run(rundir, name, deck):
    try:
        log = wave.run_deck(rundir, name, deck)
    except wave.WaveError as e:
        fail(f"{name}: {e}")
        return None
    bad = [l for l in log.splitlines() if re.search(r"(?i)(error|abort|too small|could not)", l)
           and "unrecognized parameter" not in l]
    if bad:
        fail(f"{name}: ngspice rc=0 {bad[:3]}")
        return None
    # a transient must reach its stop time (an aborted run can exit 0)
    m = re.search(r"^\.tran\s+\S+\s+(\S+)", deck, re.M)
    w = re.search(r"^wrdata\s+(\S+)", deck, re.M)
    if m and w:
        tstop = float(m.group(1).replace("n", "e-9").replace("p", "e-12"))
        path = os.path.join(rundir, w.group(1))
        try:
            last = float(open(path).read().split("\n")[-2].split()[0])
        except (OSError, IndexError, ValueError):
            last = -1.0
        if last < 0.999 * tstop:
            fail(f"{name}: transient stopped at {last:.4g} s of {tstop:.4g} s")
            return None
    return log


def header():
    return ".include header.spice\n.include " + CELL + "\n"


def trims(code, pre, vddname="vdd"):
    return "".join(f"V{pre}t{k} {pre}t{k} 0 {{{vddname}*{(code >> k) & 1}}}\n" for k in range(7))


def inst(name, pre, code, q, qb, vddnode, clk="clk", pd="pd"):
    t = " ".join(f"{pre}t{k}" for k in range(7))
    return f"X{name} {pre}p {pre}n {clk} {t} {q} {qb} {pd} {vddnode} 0 sampler\n"


def clock_src(n_cycles):
    return f"Vclk clk 0 pulse(0 {{vdd}} {T0} {TR} {TR} {T/2 - TR} {T})\n"


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def stair(values, cm):
    """inp/inn PWL pairs: value k holds over clock period k, changing mid clk-low (before the rise)."""
    pp, pn = [(0, cm + values[0] / 2)], [(0, cm - values[0] / 2)]
    for k in range(1, len(values)):
        tc = T0 + k * T - 0.3 * T          # inside the low phase
        pp += [(tc, cm + values[k - 1] / 2), (tc + 5e-12, cm + values[k] / 2)]
        pn += [(tc, cm - values[k - 1] / 2), (tc + 5e-12, cm - values[k] / 2)]
    return pwl(pp), pwl(pn)


def cross(t, v, th, t0, t1, rise):
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m] - th
    for i in range(len(tt) - 1):
        if (vv[i] < 0 <= vv[i + 1]) if rise else (vv[i] > 0 >= vv[i + 1]):
            return tt[i] + (tt[i + 1] - tt[i]) * (-vv[i]) / (vv[i + 1] - vv[i])
    return None


def corner_vdd(rundir):
    txt = open(os.path.join(rundir, "header.spice")).read()
    return float(re.search(r"\.param vdd=([\d.]+)", txt).group(1))


# ---------------------------------------------------------------------------------------------------
def part_tran(rundir, corner, vdd):
    pattern = [+1, -1, +1, +1, -1, -1, +1, -1, -1, +1, +1, -1, +1, -1]   # 14 cycles, repeats included
    n = len(pattern)
    vd = 10e-3
    n_pd = 4                                   # then pd = 1 with clk and data running
    tot = n + n_pd
    cms = [0.45, 0.50, 0.55]
    deck = "* sampler bench: decisions, clk->q, power, pd hold, input capacitance\n" + header()
    deck += clock_src(tot)
    t_pd = T0 + n * T - 0.3 * T
    deck += f"Vpd pd 0 pwl(0 0 {t_pd:.4e} 0 {t_pd + 10e-12:.4e} {{vdd}})\n"
    deck += "Vpd0 pd0 0 0\n"
    for i, cm in enumerate(cms):
        vals = [s * vd for s in pattern] + [(-1) ** k * vd for k in range(n_pd)]
        vals[n] = -pattern[-1] * vd            # data flips at once in pd: outputs must hold
        a, b = stair(vals, cm)
        deck += f"Vs{i}p s{i}p 0 pwl({a})\nVs{i}n s{i}n 0 pwl({b})\n"
        deck += trims(64, f"s{i}")
        deck += f"Vdd{i} vdd{i} 0 {{vdd}}\n"
        deck += inst(f"s{i}", f"s{i}", 64, f"q{i}", f"qb{i}", f"vdd{i}")
        deck += f"Clq{i} q{i} 0 1f\nClqb{i} qb{i} 0 1f\n"
    # input capacitance: sampler 3, clocked, 10 mV 2 GHz sine on inp, inn at CM
    deck += "Vcp c3p 0 sin(0.5 10m 2e9 0 0 0)\nVcn c3n 0 0.5\n" + trims(64, "c3")
    deck += "Vdd3 vdd3 0 {vdd}\n" + inst("c3", "c3", 64, "q3", "qb3", "vdd3", pd="pd0")
    deck += "Clq3 q3 0 1f\nClqb3 qb3 0 1f\n"
    # clock pin charge: a separate clock source into one sampler (sampler 1 shares clk: use meter)
    deck = deck.replace("Xs1 s1p s1n clk", "Xs1 s1p s1n clk1")
    deck += "Vclkm clk clk1 0\n"
    tstop = T0 + tot * T
    deck += f".tran 0.5p {tstop:.4e}\n"
    deck += ".control\nrun\nset wr_vecnames\noption numdgt=6\n"
    deck += ("wrdata tran.dat v(clk) " + " ".join(f"v(q{i}) v(qb{i}) i(vdd{i})" for i in range(3))
             + " i(vclkm) v(xs1.ck) v(xs1.a) v(xs1.b) i(vcp) i(vdd3) v(pd)\n")
    deck += ".endc\n.end\n"
    if run(rundir, "tran", deck) is None:
        return None
    d = wave.wrdata_columns(os.path.join(rundir, "tran.dat"))
    t = d["time"]
    res = {}
    ckq_all = []
    tint = []
    for i, cm in enumerate(cms):
        q, qb = d[f"vq{i}"], d[f"vqb{i}"]
        prev = None
        worst = 0.0
        glitch = 0.0
        errors = 0
        for k in range(n):
            tc = cross(t, d["vclk"], vdd / 2, T0 + k * T - 5e-12, T0 + k * T + TR + 5e-12, True)
            want = pattern[k] > 0
            tread = T0 + (k + 1) * T - 2e-12
            got = np.interp(tread, t, q) > vdd / 2 and np.interp(tread, t, qb) < vdd / 2
            gotn = np.interp(tread, t, q) < vdd / 2 and np.interp(tread, t, qb) > vdd / 2
            if not ((want and got) or (not want and gotn)):
                errors += 1
            if prev is not None and k >= 1:
                if want != prev:
                    tq = cross(t, q, vdd / 2, tc, tc + T, want)
                    tqb = cross(t, qb, vdd / 2, tc, tc + T, not want)
                    if tq is None or tqb is None:
                        errors += 1
                    else:
                        worst = max(worst, max(tq, tqb) - tc)
                else:   # outputs must not move: largest excursion of q, qb from their rails
                    m = (t > tc) & (t < tc + T)
                    hi, lo = (q, qb) if want else (qb, q)
                    glitch = max(glitch, vdd - hi[m].min(), lo[m].max())
            prev = want
        # pd: outputs hold their last value while clk and data run
        m = t > t_pd + 20e-12
        last = pattern[-1] > 0
        hi, lo = (q, qb) if last else (qb, q)
        pd_move = max(vdd - hi[m].min(), lo[m].max())
        res[cm] = (errors, worst, glitch, pd_move)
        ckq_all.append(worst)
        print(f"sampler.cm{int(cm * 100)}.errors = {errors}")
        print(f"sampler.cm{int(cm * 100)}.clk_q_ps = {worst * 1e12:.2f}")
        print(f"sampler.cm{int(cm * 100)}.hold_glitch_mv = {glitch * 1e3:.1f}")
        print(f"sampler.cm{int(cm * 100)}.pd_output_move_mv = {pd_move * 1e3:.1f}")
        if errors:
            fail(f"CM {cm}: {errors} wrong decisions on +-10 mV")
        if glitch > 0.1 * vdd:
            fail(f"CM {cm}: output glitch {glitch * 1e3:.0f} mV on a held decision")
        if pd_move > 0.1 * vdd:
            fail(f"CM {cm}: outputs moved {pd_move * 1e3:.0f} mV with pd = 1")
    ckq = max(ckq_all)
    print(f"sampler.clk_q_ps = {ckq * 1e12:.2f}")
    if corner.startswith("slow") and ckq > 40e-12:
        fail(f"clk->q {ckq * 1e12:.1f} ps > 40 ps at {corner}")
    # integration window of sampler 1 (CM 0.5): internal clock 50 % to mean(a, b) < 0.95 vdd
    for k in range(2, n):
        tc = cross(t, d["vxs1.ck"], vdd / 2, T0 + k * T - 5e-12, T0 + k * T + TR + 15e-12, True)
        ab = (d["vxs1.a"] + d["vxs1.b"]) / 2
        te = cross(t, ab, 0.95 * vdd, tc, tc + T / 2, False) if tc else None
        if tc and te:
            tint.append(te - tc)
    tint_ps = min(tint) * 1e12 if tint else float("nan")
    print(f"sampler.t_integration_ps = {tint_ps:.2f}")
    # power at 8 GHz over whole cycles 2..n-1 (sampler 0: CM 0.45, sampler 1 CM 0.5, 2 CM 0.55)
    ta, tb = T0 + 2 * T, T0 + n * T
    m = (t >= ta) & (t <= tb)
    for i, cm in enumerate(cms):
        p = -vdd * np.trapezoid(d[f"ivdd{i}"][m], t[m]) / (tb - ta)
        print(f"sampler.cm{int(cm * 100)}.power_uw = {p * 1e6:.1f}")
        if i == 1:
            res["power"] = p
    qclk = -np.trapezoid(np.clip(d["ivclkm"][m], None, 0), t[m]) / ((tb - ta) / T)
    print(f"sampler.clk_pin_cap_ff = {qclk / vdd * 1e15:.2f}")
    print(f"sampler.clk_pin_power_uw = {qclk * vdd / T * 1e6:.1f}")
    if corner == "typical" and res["power"] > 0.3e-3:
        fail(f"power {res['power'] * 1e3:.3f} mW > 0.3 mW at typical")
    # input capacitance from the 2 GHz component of i(vcp), 4 sine periods after the first 0.3 ns
    ta, tb = 0.3e-9, 0.3e-9 + 4 / 2e9
    m = (t >= ta) & (t <= tb)
    if tb <= t[-1]:
        w = 2 * np.pi * 2e9
        ii = -d["ivcp"][m]
        cq = 2 * np.trapezoid(ii * np.cos(w * t[m]), t[m]) / (tb - ta)   # quadrature (d/dt of sin)
        cin = cq / (w * 10e-3)
        print(f"sampler.input_cap_ff = {cin * 1e15:.2f}")
    return {"tint": tint_ps * 1e-12, "power": res["power"]}


def tstop_cycles(n):
    return T0 + n * T


# ---------------------------------------------------------------------------------------------------
CODES = [0, 31, 32, 63, 64, 65, 95, 96, 127]
# (code, input CM): the nine codes at CM 0.50 V, the ends of the range at CM 0.45 and 0.55 V
INST = [(c, 0.50) for c in CODES] + [(c, cm) for cm in (0.45, 0.55) for c in (0, 64, 127)]


def thresholds(rundir, name, centres, half, step):
    """One transient: sampler k sees inp-inn stepping from centres[k]-half to centres[k]+half."""
    nst = int(round(2 * half / step)) + 1
    deck = f"* sampler trim bench: thresholds by staircase ({name})\n" + header() + clock_src(nst + 1)
    deck += "Vpd pd 0 0\n"
    for k, ((code, cm), c) in enumerate(zip(INST, centres)):
        vals = [c - half + j * step for j in range(nst)]
        vals = [vals[0]] + vals                 # one settling period first
        a, b = stair(vals, cm)
        deck += f"Vk{k}p k{k}p 0 pwl({a})\nVk{k}n k{k}n 0 pwl({b})\n" + trims(code, f"k{k}")
        deck += f"Vdd{k} vdd{k} 0 {{vdd}}\n"
        deck += inst(f"k{k}", f"k{k}", code, f"q{k}", f"qb{k}", f"vdd{k}")
        deck += f"Clq{k} q{k} 0 1f\nClqb{k} qb{k} 0 1f\n"
    deck += f".tran 1p {tstop_cycles(nst + 1):.4e}\n.control\nrun\nset wr_vecnames\noption numdgt=6\n"
    deck += "wrdata " + name + ".dat " + " ".join(f"v(q{k})" for k in range(len(INST))) + "\n.endc\n.end\n"
    if run(rundir, name, deck) is None:
        return None
    d = wave.wrdata_columns(os.path.join(rundir, name + ".dat"))
    t = d["time"]
    out = []
    bands = []
    for k, c in enumerate(centres):
        vals = [c - half + j * step for j in range(nst)]
        dec = [np.interp(T0 + (j + 2) * T - 2e-12, t, d[f"vq{k}"]) > 0.35 for j in range(nst)]
        # transition band: from the last 0 to the first 1 (a decision can flicker within ~0.1 mV:
        # the latch keeps a memory of its last decision of that size); threshold at its middle
        ones = [j for j in range(nst) if dec[j]]
        zeros = [j for j in range(nst) if not dec[j]]
        thr = None
        if ones and zeros and ones[0] > 0 and zeros[-1] < nst - 1:
            lo, hi = vals[ones[0]], vals[zeros[-1]]
            thr = (lo + hi) / 2
            bands.append(max(hi - lo, 0) + step)
        else:
            fail(f"{name}: code {INST[k][0]} CM {INST[k][1]}: no 0->1 crossing in "
                 f"[{(c - half) * 1e3:.1f}, {(c + half) * 1e3:.1f}] mV: "
                 f"{''.join('1' if x else '0' for x in dec)}")
        out.append(thr)
    if bands:
        print(f"sampler.{name}.transition_band_mv = {max(bands) * 1e3:.2f}")
    return out


def part_trim(rundir, vdd):
    nominal = [-(c - 64) * 1.9e-3 for c, _ in INST]
    coarse = thresholds(rundir, "trim_coarse", nominal, 54e-3, 3e-3)
    if coarse is None or None in coarse:
        return None
    fine = thresholds(rundir, "trim_fine", coarse, 2.4e-3, 0.1e-3)
    if fine is None or None in fine:
        return None
    vt = {ci: -v for ci, v in zip(INST, fine)}
    for (c, cm), v in vt.items():
        print(f"sampler.vtrim_mv.cm{int(round(cm * 100))}.code{c} = {v * 1e3:.2f}")
    ok = True
    for cm in (0.45, 0.50, 0.55):
        tag = f"cm{int(round(cm * 100))}"
        lsb = (vt[(127, cm)] - vt[(0, cm)]) / 127
        print(f"sampler.trim_lsb_mv.{tag} = {lsb * 1e3:.3f}")
        print(f"sampler.trim_range_mv.{tag} = {vt[(0, cm)] * 1e3:.1f} .. {vt[(127, cm)] * 1e3:.1f}")
        print(f"sampler.offset_at_code64_mv.{tag} = {vt[(64, cm)] * 1e3:.2f}")
        if not 1.5e-3 <= lsb <= 2.5e-3:
            fail(f"trim LSB {lsb * 1e3:.3f} mV outside 1.5..2.5 mV at input CM {cm}")
        if vt[(0, cm)] > -100e-3 or vt[(127, cm)] < 100e-3:
            fail(f"trim range {vt[(0, cm)] * 1e3:.1f}..{vt[(127, cm)] * 1e3:.1f} mV short of +-100 mV "
                 f"at input CM {cm}")
    v5 = {c: vt[(c, 0.50)] for c in CODES}
    lsb = (v5[127] - v5[0]) / 127
    print(f"sampler.trim_lsb_mv = {lsb * 1e3:.3f}")
    steps = {f"{a}->{b}": v5[b] - v5[a] for a, b in [(31, 32), (63, 64), (64, 65), (95, 96)]}
    for k, v in steps.items():
        print(f"sampler.trim_step_mv.{k} = {v * 1e3:.3f}")
    mono = all(v5[a] < v5[b] for a, b in zip(CODES, CODES[1:]))
    print(f"sampler.trim_monotonic = {int(mono)}")
    if not mono:
        fail("trim not monotonic")
    for k, v in steps.items():
        if not 0.5 * lsb <= v <= 1.5 * lsb:
            fail(f"trim step {k} = {v * 1e3:.2f} mV, more than half an LSB from the mean")
    return lsb


def part_pd(rundir, vdd):
    """pd = 1: supply current with the clock stopped low and high (leakage only; limit 1 uA).
    Four decisions at pd = 0 put the SR latches on a rail, then pd = 1 and the clock stops; the
    current is averaged over 25..30 ns, when the trim DAC nodes have decayed."""
    deck = "* sampler bench: static current in pd\n" + header()
    tpd = T0 + 4 * T
    deck += f"Vpd pd 0 pwl(0 0 {tpd:.4e} 0 {tpd + 10e-12:.4e} {{vdd}})\n"
    for i, last in enumerate([0, 1]):
        pts = [(0, 0)]
        for k in range(4):
            t0 = T0 + k * T
            pts += [(t0, 0), (t0 + TR, vdd), (t0 + T / 2, vdd), (t0 + T / 2 + TR, 0)]
        t0 = T0 + 4 * T + 30e-12
        if last:
            pts += [(t0, 0), (t0 + TR, vdd)]
        deck += f"Vc{i} c{i} 0 pwl({pwl(pts)})\n"
        sgn = 1 if i == 0 else -1
        deck += f"Vi{i}p i{i}p 0 {0.5 + sgn * 0.05}\nVi{i}n i{i}n 0 {0.5 - sgn * 0.05}\n"
        deck += trims(100, f"i{i}") + f"Vdd{i} vdd{i} 0 {{vdd}}\n"
        deck += inst(f"i{i}", f"i{i}", 100, f"q{i}", f"qb{i}", f"vdd{i}", clk=f"c{i}")
    deck += ".tran 1p 30n\n.control\nrun\nmeas tran i0 avg i(vdd0) from=25n to=30n\n"
    deck += "meas tran i1 avg i(vdd1) from=25n to=30n\nmeas tran q0 find v(q0) at=30n\n"
    deck += "meas tran q1 find v(q1) at=30n\n.endc\n.end\n"
    log = run(rundir, "pd", deck)
    if log is None:
        return
    for i, tag in enumerate(["clk_low", "clk_high"]):
        m = re.search(rf"^i{i}\s*=\s*([-\d.e+]+)", log, re.M)
        mq = re.search(rf"^q{i}\s*=\s*([-\d.e+]+)", log, re.M)
        if not m or not mq:
            fail(f"pd: no supply current or output ({tag})")
            continue
        ipd, q = -float(m.group(1)), float(mq.group(1))
        print(f"sampler.pd_current_na.{tag} = {ipd * 1e9:.2f}")
        # q is parked low in pd (Nqpd), whatever the last decision was
        if q > 0.1 * vdd:
            fail(f"pd: q = {q:.3f} V after 30 ns of pd ({tag}); q is not parked low")
        if ipd > 1e-6:
            fail(f"pd = 1 draws {ipd * 1e6:.2f} uA with {tag.replace('_', ' ')}")


def part_mismatch(rundir, vdd, n=8, seed=11):
    """Offsets of n samplers with mm = 1 (each draws its own delvtrand), one fixed seed, code 64,
    input CM 0.5 V: threshold on a 1 mV staircase over +-45 mV. Informational (not a row here)."""
    half, step = 45e-3, 1e-3
    nst = int(round(2 * half / step)) + 1
    deck = f"* sampler mismatch offsets, seed {seed}\n" + header() + clock_src(nst + 1)
    deck += f".option seed={seed}\nVpd pd 0 0\nVdd vdd 0 {{vdd}}\n" + trims(64, "m")
    vals = [-half + j * step for j in range(nst)]
    a, b = stair([vals[0]] + vals, 0.5)
    deck += f"Vmp mp 0 pwl({a})\nVmn mn 0 pwl({b})\n"
    tr = " ".join(f"mt{k}" for k in range(7))
    for k in range(n):
        deck += f"Xm{k} mp mn clk {tr} q{k} qb{k} pd vdd 0 sampler mm=1\nClq{k} q{k} 0 1f\n"
    deck += f".tran 1p {tstop_cycles(nst + 1):.4e}\n.control\nrun\nset wr_vecnames\noption numdgt=6\n"
    deck += "wrdata mism.dat " + " ".join(f"v(q{k})" for k in range(n)) + "\n.endc\n.end\n"
    if run(rundir, "mism", deck) is None:
        return
    d = wave.wrdata_columns(os.path.join(rundir, "mism.dat"))
    t = d["time"]
    offs = []
    for k in range(n):
        dec = [np.interp(T0 + (j + 2) * T - 2e-12, t, d[f"vq{k}"]) > vdd / 2 for j in range(nst)]
        ones = [j for j in range(nst) if dec[j]]
        zeros = [j for j in range(nst) if not dec[j]]
        if not ones or not zeros or ones[0] == 0 or zeros[-1] == nst - 1:
            fail(f"mismatch: sampler {k}: offset outside +-45 mV")
            continue
        thr = (vals[ones[0]] + vals[zeros[-1]]) / 2
        offs.append(-thr)                      # input-referred offset: q = 1 when vd + off > 0
    if offs:
        print("sampler.mismatch_offsets_mv = " + " ".join(f"{o * 1e3:.1f}" for o in offs))
        print(f"sampler.mismatch_offset_sigma_mv = {np.std(offs, ddof=1) * 1e3:.2f}")


# ---------------------------------------------------------------------------------------------------
def part_settle(rundir, vdd):
    """Trim DAC settling: code 64 -> 127 at 0.1 ns (sampler u0), and wake from pd at code 127 with
    pd 1 -> 0 at 0.1 ns (sampler u1); time until Vtp - Vtn is within 0.5 LSB of its final value."""
    deck = "* sampler bench: trim DAC settling\n" + header()
    deck += "Vc c 0 0\nVi ip 0 0.5\nVin in 0 0.5\nVdd vdd 0 {vdd}\nVp0 p0 0 0\n"
    deck += "Vp1 p1 0 pwl(0 {vdd} 0.1n {vdd} 0.11n 0)\n"
    for k in range(7):
        b = (64 >> k) & 1
        deck += f"Vu0t{k} u0t{k} 0 pwl(0 {{vdd*{b}}} 0.1n {{vdd*{b}}} 0.11n {{vdd*1}})\n" if k < 6 else \
            f"Vu0t{k} u0t{k} 0 {{vdd}}\n"
    deck += trims(127, "u1")
    t0 = " ".join(f"u0t{k}" for k in range(7))
    t1 = " ".join(f"u1t{k}" for k in range(7))
    deck += f"Xu0 ip in c {t0} q0 qb0 p0 vdd 0 sampler\nXu1 ip in c {t1} q1 qb1 p1 vdd 0 sampler\n"
    deck += ".tran 1p 40n\n.control\nrun\nset wr_vecnames\noption numdgt=6\n"
    deck += "wrdata settle.dat v(xu0.tp,xu0.tn) v(xu1.tp,xu1.tn)\n.endc\n.end\n"
    if run(rundir, "settle", deck) is None:
        return
    d = wave.wrdata_columns(os.path.join(rundir, "settle.dat"))
    t = d["time"]
    for key, tag in [("vxu0.tp,xu0.tn", "code_step"), ("vxu1.tp,xu1.tn", "pd_wake")]:
        v = d[key]
        fin = v[-1]
        lsb = fin / 63                       # 127 - 64 = 63 LSB at unit pair gain
        out = np.where(np.abs(v - fin) > 0.5 * abs(lsb))[0]
        ts = t[out[-1]] - 0.1e-9 if len(out) else 0.0
        print(f"sampler.trim_settle_ns.{tag} = {ts * 1e9:.2f}")


def part_noise(rundir, vdd, tint):
    cell = open(CELL).read()

    def section(name):
        i = cell.index("* -- " + name)
        j = cell.index("* --", i + 5)
        return cell[i:j]
    body = section("pre-amplifier") + section("trim DAC")
    ports = "inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 dip din pd vdd vss"
    # integration-phase point: tail on, integration nodes held 0.1 V below vdd (mid window)
    deck = f"""* sampler pre-amplifier in its integration phase: noise
{header().splitlines()[0]}
.subckt preamp {ports} mm=0
{body}
.ends
Vdd vdd 0 {{vdd}}
Vck ck 0 {{vdd}}
Vpd pd 0 0
Vcm cm 0 0.5
Vi inp cm dc 0 ac 0.5
Ei inn cm inp cm -1
{trims(64, '').replace('Vt', 'Vtrim').replace(' t', ' trim')}
X1 {ports.replace('vss', '0')} preamp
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
noise v(op,on) Vi dec 20 1e6 2e12
setplot noise1
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
"""
    log = run(rundir, "noise", deck)
    if log is None:
        return None
    m = re.search(r"gm = ([-\d.e+]+)", log)
    if not m:
        fail("noise: no Gm")
        return None
    gm = abs(float(m.group(1)))
    d = wave.wrdata_columns(os.path.join(rundir, "noise.dat"))
    f, so = d["frequency"], d["onoise_spectrum"] ** 2      # A^2/Hz through the 1-ohm CCVS
    var_q = np.trapezoid(so * tint ** 2 * np.sinc(f * tint) ** 2, f)
    sig = np.sqrt(var_q) / (gm * tint)
    white = np.sqrt(so[-40]) / gm
    print(f"sampler.preamp_gm_ms = {gm * 1e3:.3f}")
    print(f"sampler.noise_density_nv_rthz = {white * 1e9:.2f}")
    print(f"sampler.noise_mv_rms = {sig * 1e3:.3f}")
    if sig > 1e-3:
        fail(f"input-referred noise {sig * 1e3:.2f} mV rms > 1 mV")
    return sig


def part_memory(rundir, vdd, half=6e-3, step=0.2e-3, hold=4):
    """Thresholds on a rising and a falling ramp of one sampler: a decision that carries part of the one
    before shows as a rising threshold above the falling one (positive memory) or as a band of
    alternating decisions (negative memory). The clock's shape matters here: before the latch had its
    equalizers, the bench's ideal pulse clock gave 0.8 mV at slow_hot and rx_afe's buffer 3.0 mV."""
    n = int(round(2 * half / step))
    values = [-half] * hold + [-half + j * step for j in range(n + 1)] + [half] * hold + \
        [half - j * step for j in range(n + 1)] + [-half] * 2
    buffer = model_runs.afe_buffer(os.path.join(ROOT, "cells", "rx_afe.sp"))
    deck = "* sampler bench: memory of the last decision, ramp up and down\n" + header()
    deck += "".join(f".include {os.path.join(ROOT, 'cells', c + '.sp')}\n" for c in ("clkbuf", "clkdummy"))
    deck += model_runs.cmos_clock("c", "clk", T0, buffer)
    deck += model_runs.cmos_clock("cb", "clkb", T0 + T / 2, buffer)
    deck += "Xdummy clk clkb vdd 0 clkdummy\nVpd pd 0 0\nVdd vdd 0 {vdd}\n"
    a, b = stair(values, 0.50)
    deck += f"Vmp mp 0 pwl({a})\nVmn mn 0 pwl({b})\n" + trims(64, "m")
    deck += inst("m", "m", 64, "q", "qb", "vdd") + "Clq q 0 1f\nClqb qb 0 1f\n"
    deck += f".tran 1p {tstop_cycles(len(values)):.4e}\n.control\nrun\nset wr_vecnames\noption numdgt=6\n"
    deck += "wrdata memory.dat v(clk) v(q) v(xm.a) v(xm.b) v(xm.dip) v(xm.din)\n.endc\n.end\n"
    if run(rundir, "memory", deck) is None:
        return
    d = wave.wrdata_columns(os.path.join(rundir, "memory.dat"))
    t = d["time"]
    edges = wave.crossings(t, d["vclk"], vdd / 2, rising=True)
    # edge k samples values[k]: the input changes mid clk-low, ahead of the buffer's delay
    edges = np.array([e for e in edges if e > T0])[:len(values)]
    if len(edges) < len(values):
        fail(f"memory: {len(edges)} clock edges for {len(values)} values")
        return
    dec = np.interp(edges[1:] - 2e-12, t, d["vq"]) > vdd / 2
    top = hold + n + 1 + hold
    result = {}
    for tag, sel, want in (("rising", range(1, top), True), ("falling", range(top, len(values) - 1), False)):
        changes = [values[k - 1] / 2 + values[k] / 2 for k in sel if dec[k] == want and dec[k - 1] != want]
        if not changes:
            fail(f"memory: no change of decision on the {tag} ramp")
            return
        band = max(changes) - min(changes)
        result[tag] = (max(changes) + min(changes)) / 2
        print(f"sampler.memory.{tag}_threshold_mv = {result[tag] * 1e3:.2f}")
        print(f"sampler.memory.{tag}_band_mv = {band * 1e3:.2f}")
        if band > 1e-3:
            fail(f"memory: decisions alternate over {band * 1e3:.2f} mV of the {tag} ramp")
    hysteresis = result["rising"] - result["falling"]
    print(f"sampler.memory.hysteresis_mv = {hysteresis * 1e3:.2f}")
    if abs(hysteresis) > 1e-3:
        fail(f"memory: the rising ramp's threshold lies {hysteresis * 1e3:.2f} mV from the falling ramp's")
    # latch nodes 1 ps before each edge, by the decision before it
    last = dec[:-1]
    for pair, (x, y) in (("a_b", ("vxm.a", "vxm.b")), ("dip_din", ("vxm.dip", "vxm.din"))):
        diff = np.interp(edges[1:-1] - 1e-12, t, d[x] - d[y])
        split = (diff[last].mean() - diff[~last].mean()) / 2
        print(f"sampler.memory.{pair}_after_one_mv = {split * 1e3:.2f}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--part", default="tran,trim,settle,noise,memory")
    a = ap.parse_args()
    rundir = os.path.abspath(a.rundir)
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "corner_header.py"), a.corner,
                    "--dir", rundir], check=True)
    vdd = corner_vdd(rundir)
    parts = a.part.split(",")
    print(f"sampler.corner = {a.corner}")
    tint = None
    if "tran" in parts or "noise" in parts:
        r = part_tran(rundir, a.corner, vdd)
        tint = r["tint"] if r else None
    if "tran" in parts or "pd" in parts:
        part_pd(rundir, vdd)
    if "trim" in parts:
        part_trim(rundir, vdd)
    if "mismatch" in parts:
        part_mismatch(rundir, vdd)
    if "settle" in parts:
        part_settle(rundir, vdd)
    if "noise" in parts:
        if tint is None or not np.isfinite(tint):
            fail("noise: no integration window from the tran part")
        else:
            part_noise(rundir, vdd, tint)
    if "memory" in parts:
        part_memory(rundir, vdd)
    if FAIL:
        print(f"sampler bench: {len(FAIL)} failure(s)")
        sys.exit(1)
    print("sampler bench: pass")


if __name__ == "__main__":
    main()
