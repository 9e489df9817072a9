#!/usr/bin/env python3
"""Bench of the divider chain and the 1:8 demultiplexer tree, wired as the lane wires them.

    python3 benches/blocks/demux_tree.py CORNER RUNDIR [--tdat PS] [--ns NS] [--buf4 N] [--buf2 N]

Ideal 8 GHz CMOS pair CKI/CKIb (20 ps edges) -> div2 x4 (ck=CKIb, ckb=CKI; then q/qb of each into the
next): 4 GHz, 2 GHz, 1 GHz, 500 MHz. Four PRBS7 streams a0..a3 at 8 Gb/s, CMOS, 20 ps edges, crossing
mid-rail TDAT ps after CKI crosses rising (align's outputs), into four demux12 nf=2 on the 4 GHz clock
(div2 #1 qb through a two-inverter buffer), whose eight outputs feed eight demux12 nf=1 on the 2 GHz
clock (div2 #2 qb through a two-inverter buffer). Each of the 16 outputs drives a 1-fin inverter (the
RTL capture flop's input); the 1 GHz clock (div2 #3 q) drives the 500 MHz divider and a 2-fin inverter
(the RTL clock root).

Checks and figures (printed "name = value"):
- every 2 Gb/s output bit, captured on both edges of the 1 GHz clock, against the input streams in the
  documented bit order (one start offset common to all four streams, no error allowed);
- least setup and hold distance (clock pin crossing to the nearest data crossing on each side) at
  align -> 4G cells, 4G -> 2G cells, 2G outputs -> 1 GHz capture (both edges of every capture clock);
- the dividers: q=0 while rstb=0 with the clock running, first rise of each q after the release and
  the CKIb edge it follows, periods;
- power from separate supplies: dividers, 4G cells, 2G cells, bench clock buffers.
Exit status 1 on a failed simulation or any failed check (margins below 15 ps included).
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from demux_common import (  # noqa: E402
    BENCH_BUFFERS, WaveError, bench_args, crossings, margins,
    prbs7, run_folder, run_raw, verdict)

T8 = 125e-12          # 8 GHz period
T0 = 300e-12          # first CKI rising crossing (the supplies ramp from 0 over the first 150 ps)
TREL = 1.037e-9       # rstb release (mid-rail), not aligned to any clock edge
MIN_MARGIN = 15e-12   # design review R1, R2


def deck(tdat, tstop, buf4, buf2):
    vdd = "{vdd}"
    L = ["* demux tree bench: div2 x4, demux12 4 @ 4 GHz (nf=2) + 8 @ 2 GHz (nf=1)",
         ".include header.spice",
         f".include {ROOT}/cells/div2.sp",
         f".include {ROOT}/cells/demux12.sp",
         "* bench inverter and two-inverter clock buffer (stand-in for the lane's clkbuf, n = last-stage fins)",
         *BENCH_BUFFERS,
         "* supplies ramp from 0: the operating point of the latches with a flat supply fails at slow_cold",
         "Vdiv vdd_div 0 pwl(0 0 150p {vdd})",
         "Vdm4 vdd_dm4 0 pwl(0 0 150p {vdd})",
         "Vdm2 vdd_dm2 0 pwl(0 0 150p {vdd})",
         "Vbuf vdd_buf 0 pwl(0 0 150p {vdd})",
         "Vld  vdd_ld 0 pwl(0 0 150p {vdd})",
         # ideal 8 GHz pair: 20 ps edges, 50 % duty at mid-rail
         f"Vcki  cki  0 pulse(0 {vdd} {T0 - 10e-12:.4g} 20p 20p {T8 / 2 - 20e-12:.4g} {T8:.4g})",
         f"Vckib ckib 0 pulse({vdd} 0 {T0 - 10e-12:.4g} 20p 20p {T8 / 2 - 20e-12:.4g} {T8:.4g})",
         f"Vrst rstb 0 pwl(0 0 {TREL - 10e-12:.5g} 0 {TREL + 10e-12:.5g} {vdd})",
         ]
    nbits = int(tstop / T8) + 2
    streams = []
    for k in range(4):
        bits = prbs7(nbits, seed=[0x5A, 0x13, 0x71, 0x2C][k])
        streams.append(bits)
        pts = []
        v = lambda b: vdd if b else "0"
        pts.append(f"0 {v(bits[0])}")
        for n in range(1, nbits):
            tc = T0 + (n - 1) * T8 + tdat   # bit n is launched by CKI rising n-1 (bit 0 is the start value)
            pts.append(f"{tc - 10e-12:.5g} {v(bits[n - 1])}")
            pts.append(f"{tc + 10e-12:.5g} {v(bits[n])}")
        L.append(f"Va{k} a{k} 0 pwl(" + " ".join(pts) + ")")
    L += ["* divider chain from CKIb",
          "Xd1 ckib cki q1 qb1 rstb vdd_div 0 div2",
          "Xd2 q1 qb1 q2 qb2 rstb vdd_div 0 div2",
          "Xd3 q2 qb2 q3 qb3 rstb vdd_div 0 div2",
          "Xd4 q3 qb3 q4 qb4 rstb vdd_div 0 div2",
          "* clock buffers: 4 GHz cells launch on qb1 rising (= q1 falling), the 2 GHz divider toggles on q1",
          "* rising; 2 GHz cells launch on qb2 rising, the 1 GHz divider toggles on q2 rising",
          f"Xb4 qb1 ck4 vdd_buf 0 bbuf n={buf4}",
          f"Xb2 qb2 ck2 vdd_buf 0 bbuf n={buf2}",
          "Xbr q3 ck1r vdd_buf 0 binv nf=2",
          "Cw1 ck4 0 {cwire}", "Cw2 ck2 0 {cwire}"]
    for k in range(4):
        L.append(f"XA{k} a{k} ck4 A{k}q0 A{k}q1 vdd_dm4 0 demux12 nf=2")
    for k in range(4):
        for p in range(2):
            L.append(f"XB{k}{p} A{k}q{p} ck2 B{k}{p}q0 B{k}{p}q1 vdd_dm2 0 demux12 nf=1")
            for r in range(2):
                L.append(f"XL{k}{p}{r} B{k}{p}q{r} L{k}{p}{r} vdd_ld 0 binv nf=1")
    vecs = ["cki", "ckib", "rstb", "q1", "qb1", "q2", "qb2", "q3", "qb3", "q4", "qb4", "ck4", "ck2"]
    vecs += [f"a{k}" for k in range(4)]
    vecs += [f"A{k}q{p}" for k in range(4) for p in range(2)]
    vecs += [f"B{k}{p}q{r}" for k in range(4) for p in range(2) for r in range(2)]
    L += [f".tran 0.5p {tstop:.5g} 0 1p",
          ".control",
          "run",
          "write out.raw " + " ".join(f"v({x})" for x in vecs)
          + " i(Vdiv) i(Vdm4) i(Vdm2) i(Vbuf) i(Vcki) i(Vckib)",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n", streams


def main():
    ap = bench_args()
    ap.add_argument("--tdat", type=float, default=20.0, help="align output crossing after CKI rising, ps")
    ap.add_argument("--ns", type=float, default=12.0, help="simulated time, ns")
    ap.add_argument("--buf4", type=int, default=4, help="last-stage fins of the 4 GHz clock buffer")
    ap.add_argument("--buf2", type=int, default=4, help="last-stage fins of the 2 GHz clock buffer")
    a = ap.parse_args()
    rd = run_folder(a)
    tstop = a.ns * 1e-9
    text, streams = deck(a.tdat * 1e-12, tstop, a.buf4, a.buf2)
    log = os.path.join(rd, "deck.log")
    fails = []
    try:
        d = run_raw(rd, "deck", text, "out.raw")
    except WaveError as e:
        print(f"demux_tree: ngspice failed ({e}), see {log}")
        return 1
    t = d["time"]
    if t[-1] < 0.999 * tstop:
        print(f"demux_tree: simulation stopped at {t[-1]:.4g} s of {tstop:.4g} s, see {log}")
        return 1
    vdd = float(np.max(d["v(cki)"]))
    X = lambda n: crossings(t, d[f"v({n.lower()})"], vdd / 2)
    print(f"corner = {a.corner}")
    print(f"tdat_ps = {a.tdat:.1f}")

    # ---- dividers: parked, first rise after release, periods
    ckib_r = X("ckib")[0]
    prev_first = None
    edge = np.nan
    for i in range(1, 5):
        q = d[f"v(q{i})"]
        m = (t > 0.3e-9) & (t < TREL - 20e-12)
        qmax = float(np.max(q[m]))
        if qmax > 0.1 * vdd:
            fails.append(f"div{i} q not parked low during reset (max {qmax:.3f} V)")
        rr, ff = X(f"q{i}")
        rr = rr[rr > TREL]
        if len(rr) < 3:
            fails.append(f"div{i} q does not toggle after release")
            continue
        first = rr[0]
        if i == 1:
            edge = ckib_r[ckib_r < first][-1]
            k = int(np.sum((ckib_r > TREL) & (ckib_r <= edge)))
            print(f"div.first_ckib_edge_after_release = {k}")
            print(f"div.release_to_that_edge_ps = {(edge - TREL) * 1e12:.1f}")
            ok = first - edge < T8 / 2
        else:
            ok = prev_first is not None and prev_first < first < prev_first + T8
        if not ok:
            fails.append(f"div{i}: first rise after release not caused by the first rise of the stage before")
        prev_first = first
        print(f"div{i}.first_rise_after_ckib_ps = {(first - edge) * 1e12:.1f}")
        per = np.diff(rr[1:])
        exp = T8 * 2 ** i
        if np.max(np.abs(per - exp)) > 2e-12:
            fails.append(f"div{i}: period {np.min(per) * 1e12:.1f}..{np.max(per) * 1e12:.1f} ps, expected {exp * 1e12:.0f}")
        hi = np.mean(ff[ff > rr[1]][:len(per)] - rr[1:1 + len(per)]) if len(ff[ff > rr[1]]) >= len(per) else np.nan
        print(f"div{i}.duty_pct = {100 * hi / exp:.2f}")

    # ---- bits at the 1 GHz capture (both edges of q3)
    r1, f1 = X("q3")
    tstart = TREL + 3e-9
    edges = np.sort(np.concatenate([r1, f1]))
    edges = edges[(edges > tstart) & (edges < t[-1] - 50e-12)]
    outs = {}
    for k in range(4):
        for p in range(2):
            for rr_ in range(2):
                outs[(k, p, rr_)] = np.interp(edges, t, d[f"v(b{k}{p}q{rr_})"]) > vdd / 2
    best = None
    for n0 in range(0, 40):
        err = 0
        nb = 0
        for (k, p, rr_), val in outs.items():
            idx = n0 + 4 * np.arange(len(edges)) + p + 2 * rr_
            ok = idx < len(streams[k])
            exp = np.array(streams[k])[idx[ok]].astype(bool)
            err += int(np.sum(exp != val[ok]))
            nb += int(np.sum(ok))
        if best is None or err < best[0]:
            best = (err, n0, nb)
    err, n0, nb = best
    # latency: the latest bit of the first checked word, a(k)[n0+3], launched at CKI rising n0+2
    t_launch = T0 + (n0 + 3 - 1) * T8
    print(f"tree.bits_checked = {nb}")
    print(f"tree.bit_errors = {err}")
    print(f"tree.latency_ps = {(edges[0] - t_launch) * 1e12:.1f}")
    if err:
        fails.append(f"{err} bit errors in {nb} at the 1 GHz capture")

    # ---- handoff margins (distance at the capturing pin, both clock edges)
    res = {}
    ck4 = np.sort(np.concatenate(X("ck4")))
    ck4 = ck4[(ck4 > tstart) & (ck4 < t[-1] - 200e-12)]
    dat = [np.sort(np.concatenate(X(f"a{k}"))) for k in range(4)]
    res["align_to_4g"] = margins(ck4, dat)
    ck2 = np.sort(np.concatenate(X("ck2")))
    ck2 = ck2[(ck2 > tstart) & (ck2 < t[-1] - 300e-12)]
    dat = [np.sort(np.concatenate(X(f"A{k}q{p}"))) for k in range(4) for p in range(2)]
    res["4g_to_2g"] = margins(ck2, dat)
    e1 = edges[edges < t[-1] - 600e-12]
    dat = [np.sort(np.concatenate(X(f"B{k}{p}q{r}")))
           for k in range(4) for p in range(2) for r in range(2)]
    res["2g_to_1g"] = margins(e1, dat)
    for name, (su, ho) in res.items():
        print(f"handoff.{name}.setup_ps = {su * 1e12:.1f}")
        print(f"handoff.{name}.hold_ps = {ho * 1e12:.1f}")
        if su < MIN_MARGIN or ho < MIN_MARGIN:
            fails.append(f"handoff {name}: setup {su * 1e12:.1f} / hold {ho * 1e12:.1f} ps < 15 ps")
    print(f"handoff.least_ps = {min(min(v) for v in res.values()) * 1e12:.1f}")

    # clock arrival (mid-rail) at the cell pins, after the CKIb edge that makes it
    ckr = X("ckib")[0]
    c4r, c4f = X("ck4")
    c4 = np.concatenate([c4r, c4f])
    c4 = c4[c4 > tstart]
    lag = [c - ckr[ckr < c][-1] for c in c4]
    print(f"clk.ck4_after_ckib_ps = {np.min(lag) * 1e12:.1f} .. {np.max(lag) * 1e12:.1f}")

    # ---- power over whole 500 MHz periods
    r4 = X("q4")[0]
    r4 = r4[r4 > tstart]
    ta, tb = r4[0], r4[-1]
    m = (t >= ta) & (t <= tb)
    def pw(name):
        return -vdd * np.trapezoid(d[f"i({name.lower()})"][m], t[m]) / (tb - ta)
    p = {"div": pw("Vdiv"), "demux_4g": pw("Vdm4"), "demux_2g": pw("Vdm2"), "clkbuf_bench": pw("Vbuf")}
    for k, v in p.items():
        print(f"power.{k}_mw = {v * 1e3:.4f}")
    print(f"power.demux_all_mw = {(p['demux_4g'] + p['demux_2g']) * 1e3:.4f}")
    # CKIb/CKI pin load of div2 #1 (the ideal sources' reactive power means nothing): charge per cycle
    nper = (tb - ta) / T8
    for nm in ["vckib", "vcki"]:
        q = np.trapezoid(np.abs(d[f"i({nm})"][m]), t[m]) / 2 / nper
        print(f"div1.{nm[1:]}_pin_cap_ff = {q / vdd * 1e15:.3f}")
    if p["div"] > 0.8e-3:
        fails.append(f"divider power {p['div'] * 1e3:.3f} mW > 0.8 mW")
    if p["demux_4g"] + p["demux_2g"] > 2.2e-3:
        fails.append("demux power > 2.2 mW")

    return verdict(fails)


if __name__ == "__main__":
    sys.exit(main())
