#!/usr/bin/env python3
"""clkbuf bench: delay, duty, swing and power against size, on the lane's 8 GHz branch load, at one corner.

    python3 benches/blocks/clkbuf_load.py CORNER RUNDIR

Each instance is driven at 8 GHz, 50 % duty, by an inverter of 3+3 fins (the c2mos output stage)
from an ideal 15 ps pulse, and drives the load of one sampler-pin branch of the lane: a sampler clock
pin (inputs at the CTLE common mode, 20 mV apart, mid-scale trim) and one side of a clkdummy (its
other side on the complementary clock). Sizes (n, p) as SIZES, with rx_afe's own size (instance Xbi)
added. Measured over the last 1 ns of 2:
  delay (mean of rise and fall, a to y at vdd/2), rise - fall delay difference, the duty change from
  a to y, the low and high levels at y, and the supply power a branch.
Exits non-zero when the simulation fails or rx_afe's size moves the duty by more than 1 % or leaves
y more than 5 % of vdd from a rail.
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import spicewave as wave  # noqa: E402

T = 125e-12
SIZES = [(4, 4), (8, 8), (12, 12), (16, 16), (16, 20), (24, 24), (24, 32)]
SAMPLER_CM = 0.714


def lane_size():
    """(n, p) of rx_afe's 8 GHz clock buffer Xbi."""
    with open(os.path.join(ROOT, "cells", "rx_afe.sp")) as f:
        m = re.search(r"^Xbi\s.*\bclkbuf\b(.*)$", f.read(), re.M)
    if not m:
        sys.exit("clkbuf: rx_afe.sp has no clkbuf instance Xbi")
    par = dict(x.split("=") for x in m.group(1).split())
    n = int(par["n"])
    return n, int(par.get("p", n))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, rundir = sys.argv[1], sys.argv[2]
    os.makedirs(rundir, exist_ok=True)
    vdd = corner_header.write_run(corner, rundir)
    lane = lane_size()
    sizes = SIZES + ([lane] if lane not in SIZES else [])
    d = ["* clkbuf load bench", ".include header.spice"]
    d += [f".include {ROOT}/cells/{c}.sp" for c in ("clkbuf", "clkdummy", "sampler")]
    d += ["Vdd vdd 0 pwl(0 0 150p {vdd})",
          "Vin src 0 PULSE(0 {vdd} 300p 15p 15p 47.5p 125p)",
          "Vinb srcb 0 PULSE({vdd} 0 300p 15p 15p 47.5p 125p)",
          "Cw_src src 0 {cwire}", "Vpd pd 0 0", "Vhi hi 0 {vdd}",
          f"Vsp sp 0 {{{SAMPLER_CM}*vdd+0.01}}", f"Vsn sn 0 {{{SAMPLER_CM}*vdd-0.01}}"]
    vecs = []
    for n, p in sizes:
        tag = f"n{n}p{p}"
        d.append(f"Ndp{tag} a{tag} src vdd vdd pmos_lvt nfin=3")
        d.append(f"Ndn{tag} a{tag} src 0 0 nmos_lvt nfin=3")
        d.append(f"Cw_a{tag} a{tag} 0 {{cwire}}")
        d.append(f"Vm{tag} vdd vd{tag} 0")
        d.append(f"X{tag} a{tag} y{tag} vd{tag} 0 clkbuf n={n} p={p}")
        d.append(f"XS{tag} sp sn y{tag} 0 0 0 0 0 0 hi q{tag} qb{tag} pd vdd 0 sampler")
        d.append(f"XD{tag} y{tag} srcb vdd 0 clkdummy")
        vecs += [f"v(a{tag})", f"v(y{tag})", f"i(Vm{tag})"]
    d += [".tran 1p 2n", ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata clkbuf.dat " + " ".join(vecs), "quit", ".endc", ".end"]
    dat = os.path.join(rundir, "clkbuf.dat")
    if os.path.exists(dat):
        os.remove(dat)
    try:
        wave.run_deck(rundir, "clkbuf", "\n".join(d) + "\n")
        w = wave.read_wrdata(dat)
    except wave.WaveError as e:
        print(f"clkbuf: simulation failed ({e})")
        sys.exit(2)
    t = w["time"]
    if t[-1] < 1.99e-9:
        print("clkbuf: simulation stopped early")
        sys.exit(2)
    w0 = 1e-9
    win = t > w0
    print(f"# clkbuf bench, corner {corner}; load: a sampler clock pin and one side of a clkdummy")
    print("#  n   p  delay_ps  rise-fall_ps  duty_change_%  low_v  high_v  power_uW(8 GHz)")
    fails = []
    for n, p in sizes:
        tag = f"n{n}p{p}"
        au = wave.crossings(t, w[f"v(a{tag})"], vdd / 2, True)
        ad = wave.crossings(t, w[f"v(a{tag})"], vdd / 2, False)
        yu = wave.crossings(t, w[f"v(y{tag})"], vdd / 2, True)
        yd = wave.crossings(t, w[f"v(y{tag})"], vdd / 2, False)
        au, ad = au[au > w0], ad[ad > w0]
        rise = [yu[yu > x][0] - x for x in au if np.any(yu > x)]
        fall = [yd[yd > x][0] - x for x in ad if np.any(yd > x)]
        if len(rise) < 4 or len(fall) < 4:
            print(f"clkbuf: n={n} p={p} does not toggle")
            sys.exit(2)
        dr, df = np.mean(rise), np.mean(fall)
        dc = -(dr - df) / T * 100
        lo, hi = w[f"v(y{tag})"][win].min(), w[f"v(y{tag})"][win].max()
        pw = vdd * np.mean(w[f"i(Vm{tag})"][win]) * 1e3
        mark = "   (rx_afe)" if (n, p) == lane else ""
        print(f"{n:4d} {p:3d} {(dr + df) / 2 * 1e12:8.2f} {(dr - df) * 1e12:10.2f} {dc:12.3f} "
              f"{lo:7.3f} {hi:6.3f} {pw * 1e3:10.2f}{mark}")
        if (n, p) == lane:
            print(f"clkbuf.lane_delay_ps = {(dr + df) / 2 * 1e12:.2f}")
            print(f"clkbuf.lane_duty_change_pct = {dc:.3f}")
            print(f"clkbuf.lane_power_uw = {pw * 1e3:.2f}")
            if abs(dc) > 1:
                fails.append(f"rx_afe's size n={n} p={p} moves the duty by {dc:.2f} %")
            if abs(lo) > 0.05 * vdd or abs(vdd - hi) > 0.05 * vdd:
                fails.append(f"rx_afe's size n={n} p={p} swings {lo:.3f} to {hi:.3f} V")
    for f in fails:
        print("FAIL", f)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
