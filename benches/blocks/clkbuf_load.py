#!/usr/bin/env python3
"""clkbuf bench: delay, duty and power against last-stage size n and load, at one corner.

    python3 benches/blocks/clkbuf_load.py CORNER RUNDIR

Each instance is driven at 8 GHz, 50 % duty, by an inverter of 3+3 fins (the c2mos output stage)
from an ideal 15 ps pulse, and loads its y with k modelled flop clock pins (k = 1..4; a pin is an
inverter input of PIN+PIN fins lvt, with its wire) for n in NS. Measured over the last 1 ns of 2:
  delay (mean of rise and fall, a to y at vdd/2), rise - fall delay difference, the duty change
  from a to y, and supply power a branch. Prints a sizing table and, for each k, the n whose delay
  is nearest the k = 4, n = 4 branch (the reference for balanced sampler branches).
Exits non-zero when the simulation fails or any branch moves the duty by more than 1 %.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import spicewave as wave  # noqa: E402

T = 125e-12
NS = (2, 3, 4, 6, 8)      # n = 1 is not offered: its 1-fin first stage moves the duty > 1 % at 3 pins
KS = (1, 2, 3, 4)
PIN = 3          # fins of each device of a modelled flop clock pin (3 n + 3 p, ~0.33 fF of gate)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, rundir = sys.argv[1], sys.argv[2]
    os.makedirs(rundir, exist_ok=True)
    vdd = corner_header.write_run(corner, rundir)
    d = ["* clkbuf load bench", ".include header.spice", f".include {ROOT}/cells/clkbuf.sp",
         "Vdd vdd 0 {vdd}",
         "Vin src 0 PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)",
         "Cw_src src 0 {cwire}"]
    vecs = []
    for n in NS:
        for k in KS:
            tag = f"n{n}k{k}"
            d.append(f"Ndp{tag} a{tag} src vdd vdd pmos_lvt nfin=3")
            d.append(f"Ndn{tag} a{tag} src 0 0 nmos_lvt nfin=3")
            d.append(f"Cw_a{tag} a{tag} 0 {{cwire}}")
            d.append(f"Vm{tag} vdd vd{tag} 0")
            d.append(f"X{tag} a{tag} y{tag} vd{tag} 0 clkbuf n={n}")
            d.append(f"Cw_y{tag} y{tag} 0 {{cwire}}")
            for p in range(k):
                d.append(f"NL{tag}p{p} l{tag}_{p} y{tag} vdd vdd pmos_lvt nfin={PIN}")
                d.append(f"NL{tag}n{p} l{tag}_{p} y{tag} 0 0 nmos_lvt nfin={PIN}")
                d.append(f"Cw_l{tag}_{p} l{tag}_{p} 0 {{cwire}}")
            vecs += [f"v(a{tag})", f"v(y{tag})", f"i(Vm{tag})"]
    d += [".tran 1p 2n", ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata clkbuf.dat " + " ".join(vecs), "quit", ".endc", ".end"]
    dat = os.path.join(rundir, "clkbuf.dat")
    if os.path.exists(dat):
        os.remove(dat)
    try:
        wave.run_deck(rundir, "clkbuf", "\n".join(d) + "\n")
        if not os.path.exists(dat):
            raise wave.WaveError("no table")
    except wave.WaveError:
        print("clkbuf: simulation failed")
        sys.exit(2)
    data = np.loadtxt(dat, skiprows=1)
    t = data[:, 0]
    if t[-1] < 1.99e-9:
        print("clkbuf: simulation stopped early")
        sys.exit(2)
    col = {v: data[:, i + 1] for i, v in enumerate(vecs)}
    w0 = 1e-9
    res = {}
    for n in NS:
        for k in KS:
            tag = f"n{n}k{k}"
            au = wave.crossings(t, col[f"v(a{tag})"], vdd / 2, True)
            ad = wave.crossings(t, col[f"v(a{tag})"], vdd / 2, False)
            yu = wave.crossings(t, col[f"v(y{tag})"], vdd / 2, True)
            yd = wave.crossings(t, col[f"v(y{tag})"], vdd / 2, False)
            au, ad = au[au > w0], ad[ad > w0]
            dr = np.mean([yu[yu > x][0] - x for x in au if np.any(yu > x)])
            df = np.mean([yd[yd > x][0] - x for x in ad if np.any(yd > x)])
            pw = vdd * np.mean(col[f"i(Vm{tag})"][t > w0]) * 1e3
            res[(n, k)] = ((dr + df) / 2, dr - df, (dr - df) / T * 100, pw)
    print(f"# clkbuf bench, corner {corner}; load k pins of {PIN}+{PIN} fins (+ wire) each")
    print("#  n  k  delay_ps  rise-fall_ps  duty_change_%  power_uW(8 GHz)")
    fails = []
    for (n, k), (dl, sk, dc, pw) in res.items():
        print(f"{n:4d} {k:2d} {dl * 1e12:8.2f} {sk * 1e12:10.2f} {-dc:12.3f} {pw * 1e3:10.2f}")
        if abs(dc) > 1:
            fails.append(f"n={n} k={k} moves the duty by {-dc:.2f} %")
    ref = res[(4, 4)][0]
    print(f"# branches matched to n=4, k=4 ({ref * 1e12:.2f} ps):")
    for k in KS:
        best = min(NS, key=lambda n: abs(res[(n, k)][0] - ref))
        print(f"clkbuf.match_k{k}: n = {best}, delay {res[(best, k)][0] * 1e12:.2f} ps "
              f"({(res[(best, k)][0] - ref) * 1e12:+.2f} ps)")
    for f in fails:
        print("FAIL", f)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
