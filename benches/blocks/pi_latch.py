#!/usr/bin/env python3
"""pi_latch bench: the shared line latch, transparent while ckc is low and closed on ckc rising.

    python3 benches/blocks/pi_latch.py CORNER RUNDIR

One pi_latch loaded by the two mixers of the lane (clocks parked at the bench CM, nbias from a 2-fin
diode fed 20 uA). ckc is the 500 MHz word clock (low first, 20 ps edges). The 32 lines step through
the codes of STEPS, each change 20 ps long:
  0.5 ns   ckc low: the latch must pass the new code (delay from sel to l, worst line)
  1.5 ns   ckc high: every line must hold until ckc falls at 2 ns, then pass (delay from ckc falling)
  3.05 ns  50 ps after ckc rises: held until 4 ns, then passed
Checks: every l and lb at its level (within 10 % of vdd of the rail) at the end of each window, lb the
complement of l, no held line moving by more than 10 % of vdd. Exits non-zero on a failed run or check.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402

STEPS = [(0.0, 0), (0.5e-9, 21), (1.5e-9, 42), (3.05e-9, 63)]
CKC_FALLS = (2.0e-9, 4.0e-9)
TSTOP = 5.0e-9
EDGE = 20e-12


def deck():
    sel = " ".join(f"sel{k}" for k in range(32))
    lat = " ".join(f"l{k}" for k in range(32)) + " " + " ".join(f"lb{k}" for k in range(32))
    d = ["* pi_latch bench", ".include header.spice",
         f".include {ROOT}/cells/pi_latch.sp", f".include {ROOT}/cells/pi_mixer.sp",
         "Vdd vdd 0 pwl(0 0 150p {vdd})", "Vml vdd vdl 0",
         f"Vckc ckc 0 PULSE(0 {{vdd}} 1n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p 980p 2n)",
         "Vcm cm 0 0.45", "Vpd pd 0 0",
         "Iref vdd nbias 20u", "Nbd nbias nbias 0 0 nmos_lvt nfin=2", "Cw_nbias nbias 0 {cwire}"]
    for k in range(32):
        pts = [(0.0, pi_code.lines(STEPS[0][1])[k])]
        for (t0, c0), (t1, c1) in zip(STEPS[:-1], STEPS[1:]):
            a, b = pi_code.lines(c0)[k], pi_code.lines(c1)[k]
            if a != b:
                pts += [(t1, a), (t1 + EDGE, b)]
        d.append(f"Vs{k} sel{k} 0 PWL(" + " ".join(f"{t * 1e12:.1f}p {{{v}*vdd}}" for t, v in pts) + ")")
    d.append(f"XL ckc {sel} {lat} vdl 0 pi_latch")
    d.append(f"XA cm cm cm cm {lat} oap oan pd nbias vdd 0 pi_mixer")
    d.append(f"XB cm cm cm cm {lat} obp obn pd nbias vdd 0 pi_mixer")
    vecs = ["v(ckc)"] + [f"v(sel{k})" for k in range(32)] + [f"v(l{k})" for k in range(32)] + \
           [f"v(lb{k})" for k in range(32)] + ["i(Vml)"]
    d += [f".tran 1p {TSTOP * 1e12:.0f}p 0 5p", ".control", "set wr_singlescale", "set wr_vecnames",
          "run", "wrdata latch.dat " + " ".join(vecs), "quit", ".endc", ".end"]
    return "\n".join(d) + "\n"


def analyse(t, w, vdd):
    """The figures of a run as `name = value` lines, and the failed checks."""
    out, fails = [], []

    def level_check(when, code):
        want = pi_code.lines(code)
        worst = 0.0
        for k in range(32):
            vl = np.interp(when, t, w[f"v(l{k})"])
            vb = np.interp(when, t, w[f"v(lb{k})"])
            worst = max(worst, abs(vl - want[k] * vdd), abs(vb - (1 - want[k]) * vdd))
        out.append(f"pi_latch.level_err_v.code{code}_at_{when * 1e9:.2f}ns = {worst:.4f}")
        if worst > 0.1 * vdd:
            fails.append(f"code {code} not at its levels at {when * 1e9:.2f} ns")

    def moved(prev, code):
        return [k for k in range(32) if pi_code.lines(prev)[k] != pi_code.lines(code)[k]]

    # transparent: the 0.5 ns change passes at once
    delays = []
    for k in moved(0, 21):
        ts = wave.crossings(t, w[f"v(sel{k})"], vdd / 2)
        tl = wave.crossings(t, w[f"v(l{k})"], vdd / 2)
        ts, tl = ts[(ts > 0.4e-9) & (ts < 0.7e-9)], tl[(tl > 0.4e-9) & (tl < 1.0e-9)]
        if len(ts) != 1 or len(tl) != 1:
            fails.append(f"line {k}: no single pass of the change at 0.5 ns")
            continue
        delays.append(tl[0] - ts[0])
    if delays:
        out.append(f"pi_latch.transparent_delay_ps_max = {max(delays) * 1e12:.2f}")
    level_check(0.95e-9, 21)

    # held: changes while ckc is high wait for ckc falling
    for (t_change, code), prev, fall in ((STEPS[2], 21, CKC_FALLS[0]), (STEPS[3], 42, CKC_FALLS[1])):
        held = (t > t_change) & (t < fall - EDGE)
        drift = 0.0
        for k in range(32):
            drift = max(drift, abs(w[f"v(l{k})"][held] - pi_code.lines(prev)[k] * vdd).max())
        out.append(f"pi_latch.held_drift_v.code{code} = {drift:.4f}")
        if drift > 0.1 * vdd:
            fails.append(f"a line moved by {drift:.3f} V while ckc was high (code {code})")
        ckf = wave.crossings(t, w["v(ckc)"], vdd / 2, rising=False)
        ckf = ckf[np.abs(ckf - fall - EDGE / 2) < 30e-12]
        lag = []
        for k in moved(prev, code):
            tl = wave.crossings(t, w[f"v(l{k})"], vdd / 2)
            tl = tl[(tl > t_change) & (tl < fall + 0.5e-9)]
            if len(tl) != 1 or len(ckf) != 1:
                fails.append(f"line {k}: no single pass after ckc fell at {fall * 1e9:.1f} ns")
                continue
            lag.append(tl[0] - ckf[0])
        if lag:
            out.append(f"pi_latch.pass_after_ckc_fall_ps_max.code{code} = {max(lag) * 1e12:.2f}")
            if min(lag) < 0:
                fails.append(f"a line passed before ckc fell (code {code})")
        level_check(fall + 0.45e-9, code)

    return out, fails


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, rundir = sys.argv[1], sys.argv[2]
    vdd = corner_header.write_run(corner, rundir)
    dat = os.path.join(rundir, "latch.dat")
    if os.path.exists(dat):
        os.remove(dat)
    try:
        wave.run_deck(rundir, "latch", deck())
        w = wave.read_wrdata(dat)
    except wave.WaveError as e:
        print(f"pi_latch: {e}")
        sys.exit(2)
    t = w["time"]
    if t[-1] < 0.999 * TSTOP:
        print("pi_latch: the run stopped early")
        sys.exit(2)
    print(f"# pi_latch bench, corner {corner}")
    try:
        out, fails = analyse(t, w, vdd)
    except KeyError as e:
        print(f"pi_latch: the run wrote no vector {e}")
        sys.exit(2)
    print("\n".join(out))
    win = t > 4.6e-9
    print(f"pi_latch.idd_static_ua = {np.mean(w['i(Vml)'][win]) * 1e6:.3f}")
    for f in fails:
        print("FAIL", f)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
