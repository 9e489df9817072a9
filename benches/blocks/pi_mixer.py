#!/usr/bin/env python3
"""Interpolator bench: both mixers, their c2mos and four clkbuf branches, at one corner.

    python3 benches/blocks/pi_mixer.py CORNER RUNDIR [--hold NS] [--codes up|live|LIST] [--mixers AB|A]

The bench's 8 GHz I and Q clocks (0.5 Vppd, CM 0.45 V, 20 ps edges, 50 ohm a side) feed mixer A on
(I, Q) and mixer B on (Q, Ib), both on the lines of one pi_latch. nbias is a 2-fin nmos_lvt diode fed
20 uA, as the bias block makes it. The 32 lines come from tools/pi_code.py and change 50 ps after each
ckc rising edge (ckc: one period a code, so a code change every ckc cycle); the latch passes them at
ckc falling. Each c2mos output drives a clkbuf branch sized as rx_afe's (Xbi), loaded as in the lane:
a sampler clock pin (inputs at the CTLE common mode, 20 mV apart) and one side of a clkdummy on each
pair of phases (CKI, CKIb and CKQ, CKQb), which stands for align and the first divider.

The default sequence, "live", is 0, 1, .., 63, 0, 63, 62, .., 1, 0: every step up, the wrap
63 -> 0 included, then every step down, the wrap 0 -> 63 included (128 transitions). Each code is
held --hold ns (default 1.0 = 8 clock periods); its phase is the mean of the rising edges in the
second half of its hold, the first half left to settle. The static table of the 64 codes is the
up pass, and the down pass is printed against it.

Phase of a clock: its rising crossing of vdd/2 (CMOS) against the rising zero crossing of the bench's
I clock (ip - in), in degrees of 125 ps. Measured at the PI output (differential zero crossing), at
the c2mos outputs and at the four clkbuf outputs (the sampler pins). Figures:
  pi.reversals   steps of the 64 (wrap included) whose advance at the sampler pins is not positive
  pi.inl_deg     INL over the 64 codes against the ideal 5.625 deg step, offset-only fit:
                 (max - min)/2 of phase(c) - 5.625 c
  pi.glitches    clock periods at any of the four sampler pins outside 125 ps +-8 ps, or high or
                 low times under 40 ps, over the whole run (all 128 transitions)
  pi.ab_spacing_deg_min/max  CKQ - CKI over the codes, at the sampler pins (--mixers AB only)
  plus duty at the c2mos outputs and at the sampler pins, skew of the four pins against the ideal
  quarter-period positions, and the supply power of each block (mean over the settled windows; the
  latch is counted with mixer A).
--mixers A drops mixer B and its branches (half the cost, for corner runs): the spacing is then not
measured.
Exits non-zero when the simulation fails or a figure misses its limit.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from pi_code import lines  # noqa: E402
import spicewave as wave  # noqa: E402

T = 125e-12          # 8 GHz
TR = 20e-12          # bench clock edges
VCM, VSW = 0.45, 0.25   # CM and single-ended swing (0.5 Vppd)
T0 = 1.5e-9          # first ckc rising edge: the c2mos AC coupling settles before it
SAMPLER_CM = 0.714   # of vdd: the CTLE's output common mode


def sequence(kind):
    if kind == "live":
        return list(range(64)) + [0] + list(range(63, 0, -1)) + [0]
    if kind == "up":
        return list(range(64)) + [0]
    return [int(c) for c in kind.split(",")]


def branch_size(cells):
    """The size parameters of rx_afe's 8 GHz clock buffer (instance Xbi)."""
    with open(os.path.join(cells, "rx_afe.sp")) as f:
        m = re.search(r"^Xbi\s.*\bclkbuf\b(.*)$", f.read(), re.M)
    if not m:
        raise SystemExit("pi: rx_afe.sp has no clkbuf instance Xbi")
    return m.group(1).strip()


def deck(corner_dir, seq, hold, mixers, cells=os.path.join(ROOT, "cells")):
    n = len(seq)
    tstop = T0 + n * hold + hold / 2
    sel = " ".join(f"sel{k}" for k in range(32))
    lat = " ".join(f"l{k}" for k in range(32)) + " " + " ".join(f"lb{k}" for k in range(32))
    size = branch_size(cells)
    d = [f"* interpolator bench: {n} codes, {hold * 1e9:.3f} ns each",
         ".include header.spice"]
    for c in ("pi_latch", "pi_mixer", "c2mos", "clkbuf", "clkdummy", "sampler"):
        d.append(f".include {cells}/{c}.sp")
    d += ["Vdd vdd 0 {vdd}",
          "VmA vdd vda 0", "VmB vdd vdb 0", "VmC vdd vdc 0", "VmK vdd vdk 0"]
    # bench clocks: Thevenin sources, 50 ohm a side; Q is I delayed a quarter period
    t_first = 100e-12
    for name, inv, dly in (("ip", 0, 0.0), ("in", 1, 0.0), ("qp", 0, T / 4), ("qn", 1, T / 4)):
        lo, hi = (VCM - VSW / 2, VCM + VSW / 2) if not inv else (VCM + VSW / 2, VCM - VSW / 2)
        d.append(f"V{name} {name}o 0 PULSE({lo} {hi} {(t_first + dly) * 1e12:.4f}p "
                 f"{TR * 1e12:.1f}p {TR * 1e12:.1f}p {(T / 2 - TR) * 1e12:.2f}p {T * 1e12:.1f}p)")
        d.append(f"R{name} {name}o ck{name} 50")
    d += ["Iref vdd nbias 20u", "Nbd nbias nbias 0 0 nmos_lvt nfin=2", "Cw_nbias nbias 0 {cwire}",
          "Vpd pd 0 0", "Vhi hi 0 {vdd}",
          f"Vsp sp 0 {{{SAMPLER_CM}*vdd+0.01}}", f"Vsn sn 0 {{{SAMPLER_CM}*vdd-0.01}}",
          f"Vckc ckc 0 PULSE(0 {{vdd}} {T0 * 1e12:.1f}p 20p 20p {(hold / 2 - 20e-12) * 1e12:.1f}p "
          f"{hold * 1e12:.1f}p)"]
    # lines: change 50 ps after each ckc rising edge
    for k in range(32):
        pts = [(0.0, lines(seq[0])[k])]
        for i in range(1, n):
            v_old, v_new = lines(seq[i - 1])[k], lines(seq[i])[k]
            if v_old != v_new:
                tc = T0 + i * hold + 50e-12
                pts += [(tc, v_old), (tc + 20e-12, v_new)]
        pwl = " ".join(f"{t * 1e12:.1f}p {{{v}*vdd}}" for t, v in pts)
        d.append(f"Vs{k} sel{k} 0 PWL({pwl})")
    d.append(f"XL ckc {sel} {lat} vda 0 pi_latch")
    d.append(f"XA ckip ckin ckqp ckqn {lat} oap oan pd nbias vda 0 pi_mixer")
    d.append("XCA oap oan cki ckib pd vdc 0 c2mos")
    phases = ["cki", "ckib"]
    if mixers == "AB":
        d.append(f"XB ckqp ckqn ckin ckip {lat} obp obn pd nbias vdb 0 pi_mixer")
        d.append("XCB obp obn ckq ckqb pd vdc 0 c2mos")
        phases += ["ckq", "ckqb"]
    # trims mid-scale (64: trim6 high)
    trims = "0 0 0 0 0 0 hi"
    for p in phases:
        d.append(f"XK{p} {p} y{p} vdk 0 clkbuf {size}")
        d.append(f"XS{p} sp sn y{p} {trims} q{p} qb{p} pd vds 0 sampler")
    d.append("Vms vdd vds 0")
    d.append("XDI ycki yckib vdk 0 clkdummy")
    if mixers == "AB":
        d.append("XDQ yckq yckqb vdk 0 clkdummy")
    vecs = ["v(ckip)-v(ckin)", "v(oap)-v(oan)"] + [f"v({p})" for p in phases] + \
           [f"v(y{p})" for p in phases]
    if mixers == "AB":
        vecs.insert(2, "v(obp)-v(obn)")
    vecs += ["i(VmA)", "i(VmB)", "i(VmC)", "i(VmK)"]
    d += [f".tran 1p {tstop * 1e12:.1f}p",
          ".options klu acct",
          ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata pi.dat " + " ".join(vecs),
          "quit", ".endc", ".end"]
    return "\n".join(d) + "\n", vecs, phases, tstop


def wrap180(x):
    return (x + 180.0) % 360.0 - 180.0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--hold", type=float, default=1.0, help="ns a code")
    ap.add_argument("--codes", default="live")
    ap.add_argument("--mixers", default="AB", choices=["AB", "A"])
    ap.add_argument("--reuse", action="store_true", help="post-process an existing pi.dat")
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of the cells")
    a = ap.parse_args()
    hold = a.hold * 1e-9
    seq = sequence(a.codes)
    os.makedirs(a.rundir, exist_ok=True)
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "corner_header.py"), a.corner,
                    "--dir", a.rundir], check=True)
    text, vecs, phases, tstop = deck(a.rundir, seq, hold, a.mixers, a.cells)
    vdd = float([ln for ln in open(os.path.join(a.rundir, "header.spice"))
                 if ln.startswith(".param vdd=")][0].split("=")[1])
    if not a.reuse:
        if os.path.exists(os.path.join(a.rundir, "pi.dat")):
            os.remove(os.path.join(a.rundir, "pi.dat"))
        try:
            wave.run_deck(a.rundir, "pi", text)
        except wave.WaveError as e:
            print(f"pi: simulation failed ({e})")
            sys.exit(2)
    else:
        with open(os.path.join(a.rundir, "pi.sp"), "w") as f:
            f.write(text)
    data = np.loadtxt(os.path.join(a.rundir, "pi.dat"), skiprows=1)
    t = data[:, 0]
    if t[-1] < tstop * 0.999:
        print(f"pi: simulation stopped at {t[-1] * 1e9:.3f} ns of {tstop * 1e9:.3f}")
        sys.exit(2)
    col = {name: data[:, i + 1] for i, name in enumerate(vecs)}
    tref = wave.crossings(t, col["v(ckip)-v(ckin)"], 0.0, True)
    tref0 = tref[0]

    def phase_of(edges):
        return ((edges - tref0) % T) / T * 360.0

    # windows: code seq[k] is measured in [T0 + (k+1) hold, T0 + (k+1) hold + hold/2)
    win = [(T0 + (k + 1) * hold, T0 + (k + 1) * hold + hold / 2) for k in range(len(seq))]
    nodes = {"pi_A": ("v(oap)-v(oan)", 0.0)}
    if a.mixers == "AB":
        nodes["pi_B"] = ("v(obp)-v(obn)", 0.0)
    for p in phases:
        nodes[p] = (f"v({p})", vdd / 2)
        nodes["y" + p] = (f"v(y{p})", vdd / 2)
    ph = {}      # node -> array over windows of mean phase (deg, circular mean)
    duty = {}
    for node, (vec, lvl) in nodes.items():
        up = wave.crossings(t, col[vec], lvl, True)
        dn = wave.crossings(t, col[vec], lvl, False)
        pw, dw = [], []
        for (w0, w1) in win:
            e = up[(up >= w0) & (up < w1)]
            z = np.exp(1j * np.deg2rad(phase_of(e)))
            pw.append(np.rad2deg(np.angle(z.mean())) % 360.0 if len(e) else np.nan)
            hi = []
            for u in e:
                f = dn[dn > u]
                if len(f):
                    hi.append(f[0] - u)
            dw.append(np.mean(hi) / T * 100 if hi else np.nan)
        ph[node] = np.array(pw)
        duty[node] = np.array(dw)

    fails = []
    out = []
    pr = out.append
    pr(f"# pi bench, corner {a.corner}, {len(seq)} codes held {a.hold} ns, mixers {a.mixers}")
    with open(os.path.join(a.rundir, "pi_windows.txt"), "w") as f:
        f.write("# window code | phase: PI out A, c2mos CKI, pin CKI" +
                (", pin CKQ" if a.mixers == "AB" else "") + " | duty c2mos CKI, pin CKI\n")
        for k, c in enumerate(seq):
            extra = f" {ph['yckq'][k]:8.3f}" if a.mixers == "AB" else ""
            f.write(f"{k:4d} {c:3d} {ph['pi_A'][k]:8.3f} {ph['cki'][k]:8.3f} {ph['ycki'][k]:8.3f}"
                    f"{extra} {duty['cki'][k]:7.2f} {duty['ycki'][k]:7.2f}\n")
    pin = "ycki"
    first = {}
    for k, c in enumerate(seq):
        first.setdefault(c, k)
    codes = sorted(first)
    if len(codes) == 64:
        p_up = np.array([ph[pin][first[c]] for c in range(64)])
        adv = wrap180(np.roll(p_up, -1) - p_up)          # step c -> c+1, wrap included
        reversals = int(np.sum(adv <= 0))
        unwrapped = p_up[0] + np.concatenate([[0], np.cumsum(adv[:-1])])
        dev = unwrapped - 5.625 * np.arange(64)
        inl = (dev.max() - dev.min()) / 2
        dnl = adv - 5.625
        pr("# code | phase at sampler pin CKI (deg) | advance | PI out A | c2mos CKI | "
           + ("CKQ - CKI" if a.mixers == "AB" else ""))
        for c in range(64):
            k = first[c]
            extra = f" {wrap180(ph['yckq'][k] - ph['ycki'][k]):8.3f}" if a.mixers == "AB" else ""
            pr(f"{c:3d} {p_up[c]:9.3f} {adv[c]:7.3f} {ph['pi_A'][k]:9.3f} {ph['cki'][k]:9.3f}{extra}")
        # the down pass against the up pass
        later = {}
        for k, c in enumerate(seq):
            if k != first[c]:
                later[c] = k
        if later:
            diffs = [wrap180(ph[pin][later[c]] - ph[pin][first[c]]) for c in later]
            pr(f"pi.repeat_max_deg = {np.max(np.abs(diffs)):.3f}   "
               f"(same code, down pass against up pass, {len(diffs)} codes)")
        if a.mixers == "A":
            # B at code c takes A's inputs delayed a quarter period, (Q, Ib)(t) = (I, Q)(t - T/4),
            # with A's line states: its spacing from A is 90 deg by construction here. It is
            # not A's phase(c + 16) - phase(c): that moves the inactive tree branches to other
            # pair sources. Only the AB bench measures the spacing.
            pr("# A-to-B spacing: not measured with --mixers A (run --mixers AB)")
        pr(f"pi.reversals = {reversals}")
        pr(f"pi.inl_deg = {inl:.3f}")
        pr(f"pi.dnl_deg_min = {dnl.min():.3f}")
        pr(f"pi.dnl_deg_max = {dnl.max():.3f}")
        if reversals:
            fails.append(f"{reversals} reversals")
        if a.corner in ("slow_hot", "slow_cold") and inl > 12:
            fails.append(f"INL {inl:.2f} deg > 12")
    # A-to-B spacing and skew of the four pins
    if a.mixers == "AB":
        ab = np.array([wrap180(ph["yckq"][k] - ph["ycki"][k]) for k in range(len(seq))])
        pr(f"pi.ab_spacing_deg_min = {ab.min():.3f}")
        pr(f"pi.ab_spacing_deg_max = {ab.max():.3f}")
        sk = []
        for p, off in (("yckib", 180), ("yckq", 90), ("yckqb", 270)):
            sk += list(wrap180(ph[p] - ph["ycki"] - off) / 360 * T * 1e12)
        pr(f"pi.pin_skew_ps_max = {np.max(np.abs(sk)):.3f}   (CKIb, CKQ, CKQb against CKI + "
           f"180, 90, 270 deg)")
        if np.max(np.abs(ab - 90)) > 3:
            fails.append("A-to-B spacing outside 90 +-3 deg")
    if a.mixers == "A":
        sk = wrap180(ph["yckib"] - ph["ycki"] - 180) / 360 * T * 1e12
        pr(f"pi.pin_skew_ps_max = {np.max(np.abs(sk)):.3f}   (CKIb against CKI + 180 deg)")
    for p in phases:
        for node in (p, "y" + p):
            dd = duty[node]
            pr(f"duty.{node}_pct = {np.nanmin(dd):.2f} .. {np.nanmax(dd):.2f}")
            if np.nanmax(np.abs(dd - 50)) > 1:
                fails.append(f"duty at {node} outside 50 +-1 %")
    # glitches at the sampler pins over the whole run after the first code change
    glitches = 0
    worst = 0.0
    tmin_pw = 1.0
    for p in phases:
        vec = f"v(y{p})"
        up = wave.crossings(t, col[vec], vdd / 2, True)
        dn = wave.crossings(t, col[vec], vdd / 2, False)
        up = up[up > T0]
        dn = dn[dn > T0]
        per = np.diff(up)
        glitches += int(np.sum(np.abs(per - T) > 8e-12))
        worst = max(worst, np.max(np.abs(per - T)))
        edges = np.sort(np.concatenate([up, dn]))
        pw = np.diff(edges)
        glitches += int(np.sum(pw < 40e-12))
        tmin_pw = min(tmin_pw, pw.min())
        n_exp = (up[-1] - up[0]) / T
        pr(f"edges.y{p} = {len(up)} rising over {n_exp:.2f} periods")
    pr(f"pi.glitches = {glitches}")
    pr(f"pi.period_dev_ps_max = {worst * 1e12:.3f}")
    pr(f"pi.pulse_min_ps = {tmin_pw * 1e12:.2f}")
    if glitches:
        fails.append(f"{glitches} glitches")
    # power: mean over the settled windows
    mask = np.zeros_like(t, dtype=bool)
    for (w0, w1) in win:
        mask |= (t >= w0) & (t < w1)
    dt = np.gradient(t)
    for name, vec in (("pi_mixer_A", "i(VmA)"), ("pi_mixer_B", "i(VmB)"),
                      ("c2mos_" + a.mixers, "i(VmC)"), ("clkbuf_" + a.mixers, "i(VmK)")):
        if a.mixers == "A" and name == "pi_mixer_B":
            continue
        imean = np.sum(col[vec][mask] * dt[mask]) / np.sum(dt[mask])
        pr(f"power.{name}_mw = {vdd * imean * 1e3:.4f}")
    pr("# power: c2mos_X and clkbuf_X sum the c2mos and the clkbuf branches of mixers X")
    for f in fails:
        pr(f"FAIL {f}")
    text = "\n".join(out) + "\n"
    sys.stdout.write(text)
    with open(os.path.join(a.rundir, "pi_report.txt"), "w") as f:
        f.write(text)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
