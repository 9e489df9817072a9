#!/usr/bin/env python3
"""align block bench: four samplers on PRBS7 at 16 Gb/s drive align; handoff margins and function.

    python3 benches/blocks/align_bench.py CORNER RUNDIR [--bits N]

Clocks: ideal CMOS, 0 to vdd, 20 ps edges, 8 GHz: CKI at 0, CKQ at 31.25, CKIb at 62.5, CKQb at
93.75 ps. Samplers (cells/sampler.sp, trim 64): D0 on CKI, E0 on CKQ, D1 on CKIb, E1 on CKQb, all on
one differential input: PRBS7 NRZ at 16 Gb/s, 40 mVppd, CM 0.5 V, 15 ps edges, bit centres at the
D instants; the bit edges sit 6 ps before the E instants, so the edge samplers see about 10 mV
(as the sampler's own clk->q spec) and decide the bit after the boundary.
align (cells/align.sp) retimes d0 e0 d1 e1 onto CKI; 1 fF on each output.

Measures, over all captures after the first two periods:
  handoff margin of each flop: from its capturing clock edge (50 %) back to the last transition of
  its D input (50 %) = setup side, and forward to the next one = hold side; the row is the least of
  both over the four sampler -> align handoffs (lane.handoff_margin_ps, >= 15 ps at every corner);
  the two internal CKIb -> CKI handoffs are printed as well;
  function: every output equals the sampler decision that it must carry, in the order of the
  block contract (doc/blocks.md: a2, a3 one CKI cycle after a0, a1: each group D1, E1, D0, E0);
  the samplers' D decisions equal the PRBS bits; align power at 8 GHz.
Exits non-zero on a failed simulation, a missing measure, a wrong bit or a margin below 15 ps.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicewave as wave  # noqa: E402

T = 125e-12
UI = T / 2
TR = 20e-12
T0 = 100e-12                     # CKI first rising edge starts (its 50 % point is T0 + TR/2)
PHASE = {"cki": 0.0, "ckq": T / 4, "ckib": T / 2, "ckqb": 3 * T / 4}
FAIL = []


def fail(msg):
    FAIL.append(msg)
    print(f"FAIL: {msg}")


def crossings(t, v, th):
    s = v - th
    idx = np.where(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    idx = idx[s[idx] != s[idx + 1]]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--bits", type=int, default=128)
    a = ap.parse_args()
    rundir = os.path.abspath(a.rundir)
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "corner_header.py"), a.corner,
                    "--dir", rundir], check=True)
    vdd = float(re.search(r"\.param vdd=([\d.]+)",
                          open(os.path.join(rundir, "header.spice")).read()).group(1))
    nb = a.bits
    bits = wave.prbs7(nb + 4).tolist()
    # bit k is centred on the D instant tc0 + k*UI; the boundary between bits k-1 and k lies 6 ps
    # before the E instant between them (tc0 + (k-1)*UI + T/4), so E decides bit k at ~10 mV
    tc0 = T0 + TR / 2
    amp, cm, te = 40e-3, 0.5, 15e-12 / 0.6         # 40 mVppd; 15 ps 20-80 = 25 ps 0-100 ramp
    lvl = [amp / 2 if b else -amp / 2 for b in bits]
    pts = [(0.0, lvl[0])]
    for k in range(1, len(bits)):
        tb = tc0 + (k - 1) * UI + T / 4 - 6e-12
        pts += [(tb - te / 2, lvl[k - 1]), (tb + te / 2, lvl[k])]
    src_p = " ".join(f"{t:.6e} {cm + v / 2:.6e}" for t, v in pts)
    src_n = " ".join(f"{t:.6e} {cm - v / 2:.6e}" for t, v in pts)
    tstop = tc0 + (nb // 2 + 1) * T
    deck = "* align bench: four samplers on PRBS7 into align\n"
    deck += ".include header.spice\n"
    deck += f".include {ROOT}/cells/sampler.sp\n.include {ROOT}/cells/align.sp\n"
    # supplies ramp up over 150 ps, as in the lane deck: at a flat supply the operating point of
    # align's hold buffers, fed by latches with no clock yet, does not converge
    deck += "Vdda vdda 0 pwl(0 0 150p {vdd})\nVpd pd 0 0\n"
    for k in range(7):
        deck += f"Vt{k} t{k} 0 {{vdd*{1 if k == 6 else 0}}}\n"
    for name, ph in PHASE.items():
        deck += f"V{name} {name} 0 pulse(0 {{vdd}} {T0 + ph:.5e} {TR} {TR} {T / 2 - TR:.5e} {T:.5e})\n"
    deck += f"Vinp inp 0 pwl({src_p})\nVinn inn 0 pwl({src_n})\n"
    tr = " ".join(f"t{k}" for k in range(7))
    for s, ck in [("d0", "cki"), ("e0", "ckq"), ("d1", "ckib"), ("e1", "ckqb")]:
        # each sampler on its own supply source, as the lane deck meters each block
        deck += f"Vdd{s} vdd{s} 0 pwl(0 0 150p {{vdd}})\nX{s} inp inn {ck} {tr} {s} {s}b pd vdd{s} 0 sampler\n"
    deck += "Vmcki cki acki 0\nVmckib ckib ackib 0\n"
    deck += "Xal d0 e0 d1 e1 acki ackib a0 a1 a2 a3 vdda 0 align\n"
    for o in ["a0", "a1", "a2", "a3"]:
        deck += f"Cl{o} {o} 0 1f\n"
    deck += f".tran 1p {tstop:.5e}\n.control\nrun\nset wr_vecnames\noption numdgt=6\n"
    deck += ("wrdata align.dat v(cki) v(ckq) v(ckib) v(ckqb) v(d0) v(e0) v(d1) v(e1) v(xal.m0) "
             "v(xal.m3) v(xal.d0_h) v(xal.d1_h) v(a0) v(a1) v(a2) v(a3) "
             "i(vdda) i(vmcki) i(vmckib)\n.endc\n.end\n")
    try:
        log = wave.run_deck(rundir, "align", deck)
    except wave.WaveError as e:
        fail(str(e))
        sys.exit(1)
    bad = [l for l in log.splitlines() if re.search(r"(?i)(error|abort|too small|could not)", l)
           and "unrecognized parameter" not in l]
    if bad or not os.path.exists(os.path.join(rundir, "align.dat")):
        fail(f"ngspice rc=0 {bad[:3]}")
        sys.exit(1)
    d = wave.wrdata_columns(os.path.join(rundir, "align.dat"))
    t = d["time"]
    th = vdd / 2
    edges = {c: wave.crossings(t, d["v" + c], th, rising=True) for c in PHASE}

    def val(sig, at):
        return int(np.interp(at, t, d["v" + sig]) > th)

    # --- margins: each flop, each capture edge after the first two periods ----------------------
    # align's data flops take the samplers' outputs through its hold buffers, its edge flops straight
    flops = [("xal.d0_h", "cki", "sampler D0 -> align (CKI)"), ("e0", "cki", "sampler E0 -> align (CKI)"),
             ("xal.d1_h", "ckib", "sampler D1 -> align (CKIb)"), ("e1", "ckib", "sampler E1 -> align (CKIb)"),
             ("xal.m0", "cki", "align CKIb -> CKI (D1)"), ("xal.m3", "cki", "align CKIb -> CKI (E1)")]
    least = None
    tmin = T0 + 2 * T
    for sig, ck, label in flops:
        tx = crossings(t, d["v" + sig], th)
        su, ho = [], []
        for e in edges[ck]:
            if e < tmin or e > t[-1] - T:
                continue
            before = tx[tx <= e]
            after = tx[tx > e]
            if len(before):
                su.append(e - before[-1])
            if len(after):
                ho.append(after[0] - e)
        if not su or not ho:
            fail(f"{label}: no transitions to measure")
            continue
        s, h = min(su), min(ho)
        key = sig.replace("xal.", "").replace("_h", "")
        print(f"align.setup_ps.{key} = {s * 1e12:.2f}")
        print(f"align.hold_ps.{key} = {h * 1e12:.2f}")
        if not sig.startswith("xal.m"):
            m = min(s, h)
            least = m if least is None else min(least, m)
        if min(s, h) < 15e-12:
            fail(f"{label}: margin {min(s, h) * 1e12:.1f} ps < 15 ps")
    if least is None:
        fail("no handoff margin measured")
    else:
        print(f"lane.handoff_margin_ps = {least * 1e12:.2f}")

    # --- sampler decisions against the bits, align outputs against the sampler decisions ----------
    errs_d, errs_a = 0, 0
    n_cki = [e for e in edges["cki"] if tmin < e < t[-1] - T / 2]
    for e in n_cki:
        k = int(round((e - (T0 + TR / 2)) / T))          # CKI edge index
        # decisions held at this edge (sampler outputs settle before the next own edge)
        prev = e - T                                        # CKI edge k-1 at time prev
        dd0 = val("d0", prev + T / 2)                       # D0 of edge k-1, read at CKIb of k-1
        de0 = val("e0", e)                                  # E0 of CKQ k-1, read at CKI k
        dd1 = val("d1", e)                                  # D1 of CKIb k-1, read at CKI k
        dd1_prev = val("d1", prev)                          # D1 of CKIb k-2, read at CKI k-1
        de1 = val("e1", prev + T / 2 + T)                   # E1 of CKQb k-1, at CKIb k (187.5)
        de1_prev = val("e1", prev + T / 2)                  # E1 of CKQb k-2, at CKIb k-1
        after = e + T - 3e-12                               # outputs settled before next CKI
        got = [val("a0", after), val("a1", after), val("a2", after), val("a3", after)]
        want = [dd0, de0, dd1_prev, de1_prev]          # a2, a3 one CKI cycle behind a0, a1
        if got != want:
            errs_a += 1
        # bits: D0 at CKI k-1 samples bit 2(k-1), D1 at CKIb k-1 samples bit 2(k-1)+1
        bk = 2 * (k - 1)
        if 0 <= bk + 2 < len(bits):
            # E0 at CKQ k-1 and E1 at CKQb k-1 decide the bit after their boundary
            de1_k1 = de1
            if [dd0, de0, dd1, de1_k1] != [bits[bk], bits[bk + 1], bits[bk + 1], bits[bk + 2]]:
                errs_d += 1
    print(f"align.cycles_checked = {len(n_cki)}")
    print(f"align.output_errors = {errs_a}")
    print(f"align.sampler_errors = {errs_d}")
    if errs_a:
        fail(f"{errs_a} CKI cycles with an align output different from its sampler decision")
    if errs_d:
        fail(f"{errs_d} CKI cycles with a sampler decision different from the PRBS bit it must see")
    if len(n_cki) < 8:
        fail("too few cycles checked")
    # --- power of align at 8 GHz over whole periods ------------------------------------------------
    ta = T0 + 2 * T
    tb = ta + int((t[-1] - ta) / T) * T
    m = (t >= ta) & (t <= tb)
    pw = -vdd * np.trapezoid(d["ivdda"][m], t[m]) / (tb - ta)
    print(f"align.power_uw = {pw * 1e6:.1f}")
    # clock pin capacitance: charge drawn from each clock source while it rises, per period / vdd
    for ck in ("cki", "ckib"):
        q = -np.trapezoid(np.clip(d["ivm" + ck][m], None, 0), t[m]) / ((tb - ta) / T)
        print(f"align.{ck}_pin_cap_ff = {q / vdd * 1e15:.2f}")
    if a.corner == "typical" and pw > 0.4e-3:
        fail(f"align power {pw * 1e3:.3f} mW > 0.4 mW")
    if FAIL:
        print(f"align bench: {len(FAIL)} failure(s)")
        sys.exit(1)
    print("align bench: pass")


if __name__ == "__main__":
    main()
