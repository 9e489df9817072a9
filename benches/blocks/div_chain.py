#!/usr/bin/env python3
"""Bench of div2: the chain of four from an ideal 8 GHz pair, its reset, its restart phase and its speed.

    python3 benches/blocks/div_chain.py CORNER RUNDIR

Three decks, one ngspice run each, all in RUNDIR:
1. chain.sp: CKIb/CKI (ideal, 20 ps edges) -> div2 x4, loaded as in the lane (the next divider, a
   two-inverter clock buffer on qb of stages 1 and 2, a 2-fin inverter on q of stage 3). rstb is
   released, asserted again with the clock running and released, then asserted and released while
   the clock is stopped high, and again while it is stopped low. Checks: q = 0 (q < 10 % vdd) whenever rstb = 0 (after 100 ps),
   each stage's period and duty, every stage's first rise after a release caused by the same CKIb
   edge; power of the four dividers over whole 500 MHz periods.
2. rstb.sp: 13 copies of stage 1, each released at a different time (10 ps apart) across one CKIb
   period: the rstb-to-CKIb setup, i.e. which edge gives the first q rise.
3. fmax.sp: stage 1 (loaded by a stage 2 and a buffer) at 8, 10, 12, 14, 16 and 18 GHz: the highest
   input frequency at which it still divides by two (the speed margin over 8 GHz).
Exit status 1 on a failed simulation or a failed check (8 GHz must work, q parked, phase known).
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from demux_common import (  # noqa: E402
    BENCH_BUFFERS, WaveError, bench_args, crossings,
    run_folder, run_raw, verdict)

T8 = 125e-12
HEAD = [".include header.spice",
        f".include {ROOT}/cells/div2.sp",
        *BENCH_BUFFERS]


def run(rd, name, lines):
    text = "\n".join([f"* div2 bench: {name}"] + HEAD + lines + [".end"]) + "\n"
    try:
        return run_raw(rd, name, text, name + ".raw")
    except WaveError as e:
        raise RuntimeError(f"ngspice failed on {name}: {e}")


def main():
    a = bench_args().parse_args()
    rd = run_folder(a)
    fails = []
    print(f"corner = {a.corner}")

    # ---------------- 1. the chain: reset with clock running and stopped, restart phase, power
    # clock: 8 GHz from 100 ps; stopped high (CKIb = 1) over [S1, S1+1 ns], stopped low over [S2, S2+1 ns]
    # rstb: low to R1; low R2..R3 (clock running); low R4..R5 inside the stop-high window;
    #       low R6..R7 inside the stop-low window
    t0 = 300e-12                                  # supplies ramp from 0 over the first 150 ps
    ncyc = 200
    S1, S2 = t0 + 72 * T8, t0 + 128 * T8          # on a CKIb rising (CKIb stays high) / falling + T/2
    ckb_pts, ck_pts = [], []
    v = "{vdd}"
    t = 0.0
    stopped = [(S1, S1 + 8 * T8, 1), (S2 + T8 / 2, S2 + T8 / 2 + 8 * T8, 0)]
    # CKIb rising crossings at t0 + n*T8, falling at t0 + (n+0.5)*T8 unless stopped
    lvl = 0
    ckb_pts.append("0 0")
    for n in range(ncyc):
        for half in (0, 1):
            te = t0 + (n + 0.5 * half) * T8
            new = 1 - half
            hold = [s for s in stopped if s[0] <= te < s[1]]
            if hold:
                new = hold[0][2]
            if new != lvl:
                ckb_pts.append(f"{te - 10e-12:.5g} {v if lvl else 0}")
                ckb_pts.append(f"{te + 10e-12:.5g} {v if new else 0}")
                lvl = new
    ck_pts = [p.split()[0] + " " + ("0" if p.split()[1] != "0" else v) for p in ckb_pts]
    tstop = t0 + (ncyc - 1) * T8
    R1 = 1.037e-9
    R2, R3 = 4.013e-9, 5.071e-9                   # clock running
    R4, R5 = S1 + 0.2e-9, S1 + 0.8e-9             # asserted and released while CKIb is stopped high
    R6, R7 = S2 + T8 / 2 + 0.2e-9, S2 + T8 / 2 + 0.8e-9   # the same while CKIb is stopped low
    rel = [R1, R3, R5, R7]
    rp = ["0 0"]
    for lo, hi in [(None, R1), (R2, R3), (R4, R5), (R6, R7)]:
        if lo is not None:
            rp += [f"{lo - 10e-12:.5g} {v}", f"{lo + 10e-12:.5g} 0"]
        rp += [f"{hi - 10e-12:.5g} 0", f"{hi + 10e-12:.5g} {v}"]
    L = ["Vdiv vdd_div 0 pwl(0 0 150p {vdd})", "Vbuf vdd_buf 0 pwl(0 0 150p {vdd})",
         "Vckib ckib 0 pwl(" + " ".join(ckb_pts) + ")",
         "Vcki cki 0 pwl(" + " ".join(ck_pts) + ")",
         "Vrst rstb 0 pwl(" + " ".join(rp) + ")",
         "Xd1 ckib cki q1 qb1 rstb vdd_div 0 div2",
         "Xd2 q1 qb1 q2 qb2 rstb vdd_div 0 div2",
         "Xd3 q2 qb2 q3 qb3 rstb vdd_div 0 div2",
         "Xd4 q3 qb3 q4 qb4 rstb vdd_div 0 div2",
         "Xb4 qb1 ck4 vdd_buf 0 bbuf n=4",
         "Xb2 qb2 ck2 vdd_buf 0 bbuf n=4",
         "Xbr q3 ck1r vdd_buf 0 binv nf=2",
         f".tran 0.5p {tstop:.5g} 0 1p",
         ".control", "run",
         "write chain.raw v(ckib) v(cki) v(rstb) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) i(Vdiv) i(Vckib)",
         ".endc"]
    d = run(rd, "chain", L)
    tt = d["time"]
    vdd = float(np.max(d["v(cki)"]))
    X = lambda n: crossings(tt, d[f"v({n})"], vdd / 2)
    rst_lo = d["v(rstb)"] < vdd / 2
    # q parked: every sample where rstb has been low for > 100 ps
    rr_, rf_ = X("rstb")
    lows = [(0.2e-9, rr_[0])] + [(rf_[i], rr_[i + 1]) for i in range(len(rf_))]
    worst = 0.0
    for lo, hi in lows:
        m = (tt > lo + 100e-12) & (tt < hi)
        for i in range(1, 5):
            worst = max(worst, float(np.max(d[f"v(q{i})"][m])))
    print(f"div.parked_q_max_v = {worst:.4f}")
    if worst > 0.1 * vdd:
        fails.append(f"q not parked low during reset (max {worst:.3f} V)")
    ckr = X("ckib")[0]
    for j, R in enumerate(rel):
        prev = None
        for i in range(1, 5):
            r = X(f"q{i}")[0]
            r = r[r > R]
            if len(r) == 0:
                fails.append(f"release {j}: div{i} never rises")
                break
            if i == 1:
                edge = ckr[ckr < r[0]][-1]
                ok = r[0] - edge < T8 / 2
                print(f"div.release{j}.to_edge_ps = {(edge - R) * 1e12:.1f}")
            else:
                ok = prev < r[0] < prev + T8
            if not ok:
                fails.append(f"release {j}: div{i} first rise not caused by the stage before")
            print(f"div.release{j}.q{i}_first_rise_after_edge_ps = {(r[0] - edge) * 1e12:.1f}")
            prev = r[0]
    # periods and duty in the last running stretch (after the last release + 300 ps)
    ta = rel[-1] + 1.0e-9
    for i in range(1, 5):
        r, f = X(f"q{i}")
        r = r[r > ta]
        f = f[f > r[0]] if len(r) else f
        if len(r) < 2:
            print(f"div{i}: too few periods after the last release")
            continue
        per = np.diff(r)
        n = min(len(r) - 1, len(f))
        duty = np.mean(f[:n] - r[:n]) / np.mean(per)
        print(f"div{i}.period_ps = {np.mean(per) * 1e12:.2f}")
        print(f"div{i}.duty_pct = {100 * duty:.2f}")
        if abs(np.mean(per) - T8 * 2 ** i) > 1e-12 or np.ptp(per) > 3e-12:
            fails.append(f"div{i}: period {np.mean(per) * 1e12:.1f} ps (spread {np.ptp(per) * 1e12:.1f})")
    # clock to output at stage 1
    r1, f1 = X("q1")
    qb_r, qb_f = X("qb1")
    def lag(xs):
        xs = xs[xs > ta]
        return np.mean([x - ckr[ckr < x][-1] for x in xs])
    print(f"div1.ck_to_q_rise_ps = {lag(r1) * 1e12:.1f}")
    print(f"div1.ck_to_q_fall_ps = {lag(f1) * 1e12:.1f}")
    print(f"div1.ck_to_qb_rise_ps = {lag(qb_r) * 1e12:.1f}")
    print(f"div1.ck_to_qb_fall_ps = {lag(qb_f) * 1e12:.1f}")
    r4 = X("q4")[0]
    r4 = r4[r4 > ta]
    if len(r4) >= 2:
        m = (tt >= r4[0]) & (tt <= r4[-1])
        p = -vdd * np.trapezoid(d["i(vdiv)"][m], tt[m]) / (r4[-1] - r4[0])
        print(f"power.div_all_mw = {p * 1e3:.4f}")
        if p > 0.8e-3:
            fails.append(f"divider power {p * 1e3:.3f} mW > 0.8 mW")
    if len(r4) >= 2:
        q = np.trapezoid(np.abs(d["i(vckib)"][m]), tt[m]) / 2 / ((r4[-1] - r4[0]) / T8)
        print(f"div1.ck_pin_cap_ff = {q / vdd * 1e15:.3f}")
    m = rst_lo & (tt > 0.3e-9) & (tt < R1 - 50e-12)
    p_park = -vdd * np.mean(d["i(vdiv)"][m])
    print(f"power.div_parked_clock_running_uw = {p_park * 1e6:.2f}")

    # ---------------- 2. rstb to CKIb: which edge gives the first rise
    offs = np.arange(-60, 61, 10) * 1e-12
    E = t0 + 8 * T8                                 # reference CKIb rising crossing
    L = ["Vdiv vdd_div 0 pwl(0 0 150p {vdd})",
         f"Vckib ckib 0 pulse(0 {{vdd}} {t0 - 10e-12:.4g} 20p 20p {T8 / 2 - 20e-12:.4g} {T8:.4g})",
         f"Vcki cki 0 pulse({{vdd}} 0 {t0 - 10e-12:.4g} 20p 20p {T8 / 2 - 20e-12:.4g} {T8:.4g})"]
    for j, o in enumerate(offs):
        R = E + o
        L += [f"Vr{j} r{j} 0 pwl(0 0 {R - 10e-12:.5g} 0 {R + 10e-12:.5g} {{vdd}})",
              f"Xs{j} ckib cki q{j} qb{j} r{j} vdd_div 0 div2",
              f"Xl{j} q{j} qb{j} l{j} lb{j} r{j} vdd_div 0 div2"]
    L += [f".tran 0.5p {E + 5 * T8:.5g} 0 1p", ".control", "run",
          "write rstb.raw v(ckib) " + " ".join(f"v(q{j})" for j in range(len(offs))), ".endc"]
    d = run(rd, "rstb", L)
    tt = d["time"]
    ckr = crossings(tt, d["v(ckib)"], vdd / 2)[0]
    taken, skipped = [], []
    for j, o in enumerate(offs):
        r = crossings(tt, d[f"v(q{j})"], vdd / 2)[0]
        r = r[r > E + o]
        edge = ckr[ckr < r[0]][-1]
        first = ckr[ckr > E + o][0]             # the first CKIb rising crossing after the release
        dt = edge - (E + o)
        print(f"div.rstb_release_at_{o * 1e12:+.0f}ps.first_rise_on_edge_after_release_ps = {dt * 1e12:.1f}")
        if abs(edge - first) < 1e-12:
            taken.append(first - (E + o))
        elif abs(edge - first - T8) < 1e-12:
            skipped.append(first - (E + o))
        else:
            fails.append(f"release at {o * 1e12:+.0f} ps: first rise not on one of the first two CKIb edges")
    # one threshold must separate the edges taken from the edges skipped
    lo = max(skipped) if skipped else 0.0
    hi = min(taken) if taken else np.inf
    print(f"div.rstb_setup_skipped_max_ps = {lo * 1e12:.1f}")
    print(f"div.rstb_setup_taken_min_ps = {hi * 1e12:.1f}")
    if not lo < hi:
        fails.append("no single rstb-to-CKIb setup separates the edges taken from those skipped")

    # ---------------- 3. speed: stage 1 at higher input frequencies
    freqs = [8e9, 10e9, 12e9, 14e9, 16e9, 18e9]
    L = ["Vdiv vdd_div 0 pwl(0 0 150p {vdd})", "Vbuf vdd_buf 0 pwl(0 0 150p {vdd})", "Vr rstb 0 pwl(0 0 0.25n 0 0.27n {vdd})"]
    for j, fr in enumerate(freqs):
        T = 1 / fr
        L += [f"Vp{j} cp{j} 0 pulse(0 {{vdd}} 0.3n 20p 20p {T / 2 - 20e-12:.4g} {T:.4g})",
              f"Vn{j} cn{j} 0 pulse({{vdd}} 0 0.3n 20p 20p {T / 2 - 20e-12:.4g} {T:.4g})",
              f"Xf{j} cp{j} cn{j} q{j} qb{j} rstb vdd_div 0 div2",
              f"Xg{j} q{j} qb{j} g{j} gb{j} rstb vdd_div 0 div2",
              f"Xb{j} qb{j} k{j} vdd_buf 0 bbuf n=4"]
    L += [".tran 0.5p 4n 0 1p", ".control", "run",
          "write fmax.raw " + " ".join(f"v(q{j})" for j in range(len(freqs))), ".endc"]
    d = run(rd, "fmax", L)
    tt = d["time"]
    fok = 0
    for j, fr in enumerate(freqs):
        r = crossings(tt, d[f"v(q{j})"], vdd / 2)[0]
        r = r[r > 1.5e-9]
        qq = d[f"v(q{j})"][tt > 1.5e-9]
        ok = len(r) >= 3 and np.max(np.abs(np.diff(r) - 2 / fr)) < 2e-12 and qq.max() > 0.9 * vdd \
            and qq.min() < 0.1 * vdd
        print(f"div.divides_at_{fr / 1e9:.0f}ghz = {int(ok)}")
        if ok and fok == fr - 2e9 or (ok and j == 0):
            fok = fr
    print(f"div.fmax_checked_ghz = {fok / 1e9:.0f}")
    if fok < 8e9:
        fails.append("stage 1 does not divide 8 GHz")

    return verdict(fails)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        print("FAIL:", e)
        sys.exit(1)
