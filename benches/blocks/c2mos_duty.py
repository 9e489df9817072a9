#!/usr/bin/env python3
"""c2mos bench: duty, delay and power at one corner, from an ideal differential 8 GHz input.

    python3 benches/blocks/c2mos_duty.py CORNER RUNDIR

Three instances, each from a differential sine at 8 GHz through 1 kohm a side (the PI's load
resistance), CM 0.55 V: 0.25, 0.35 and 0.5 Vppd (the interpolator's output spans about 0.3 to
0.5 Vppd over its codes). Each output drives a clkbuf sized as rx_afe's 8 GHz branches into the
lane's load: a sampler clock pin (inputs at the CTLE common mode, 20 mV apart) and one side of a
clkdummy across out and outb. Run 4 ns; measured over the last 2 ns:
  c2mos.duty_pct          high time of out and of outb over the period, worst over the three
  c2mos.cross_skew_ps     out rising against outb falling (vdd/2 crossings), worst
  c2mos.delay_ps          input differential zero crossing (rising) to out rising
  c2mos.power_mw          supply power of the 0.5 Vppd instance (one c2mos)
  c2mos.idd_pd_ua         its supply current with pd = 1
Exits non-zero when the simulation fails or the duty leaves 50 +-1 %.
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
AMPS = (0.25, 0.35, 0.5)
SAMPLER_CM = 0.714   # of vdd: the CTLE's output common mode


def branch_size():
    """The size parameters of rx_afe's 8 GHz clock buffer (instance Xbi)."""
    with open(os.path.join(ROOT, "cells", "rx_afe.sp")) as f:
        m = re.search(r"^Xbi\s.*\bclkbuf\b(.*)$", f.read(), re.M)
    if not m:
        sys.exit("c2mos: rx_afe.sp has no clkbuf instance Xbi")
    return m.group(1).strip()


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, rundir = sys.argv[1], sys.argv[2]
    os.makedirs(rundir, exist_ok=True)
    vdd = corner_header.write_run(corner, rundir)
    size = branch_size()
    d = ["* c2mos duty bench", ".include header.spice"]
    d += [f".include {ROOT}/cells/{c}.sp" for c in ("c2mos", "clkbuf", "clkdummy", "sampler")]
    d += ["Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vhi hi 0 {vdd}",
          f"Vsp sp 0 {{{SAMPLER_CM}*vdd+0.01}}", f"Vsn sn 0 {{{SAMPLER_CM}*vdd-0.01}}"]
    vecs = []
    for i, a in enumerate(AMPS):
        d.append(f"Vm{i} vdd vd{i} 0")
        d.append(f"Vp{i} p{i}o 0 SIN(0.55 {a / 4} 8G 0 0 0)")
        d.append(f"Vn{i} n{i}o 0 SIN(0.55 {-a / 4} 8G 0 0 0)")
        d.append(f"Rp{i} p{i}o p{i} 1k")
        d.append(f"Rn{i} n{i}o n{i} 1k")
        d.append(f"Cp{i} p{i} 0 3f")
        d.append(f"Cn{i} n{i} 0 3f")
        d.append(f"X{i} p{i} n{i} o{i} ob{i} pd vd{i} 0 c2mos")
        for o in (f"o{i}", f"ob{i}"):
            d.append(f"XK{o} {o} y{o} vdd 0 clkbuf {size}")
            d.append(f"XS{o} sp sn y{o} 0 0 0 0 0 0 hi q{o} qb{o} pd vdd 0 sampler")
        d.append(f"XD{i} yo{i} yob{i} vdd 0 clkdummy")
        vecs += [f"v(p{i})-v(n{i})", f"v(o{i})", f"v(ob{i})", f"v(yo{i})", f"v(yob{i})", f"i(Vm{i})"]
    d += [".tran 1p 4n", ".options klu", ".control", "set wr_singlescale", "set wr_vecnames",
          "run", "wrdata c2mos.dat " + " ".join(vecs),
          f"alter Vpd dc = {vdd}", "op", "print i(Vm2)", "quit", ".endc", ".end"]
    dat = os.path.join(rundir, "c2mos.dat")
    if os.path.exists(dat):
        os.remove(dat)
    try:
        log = wave.run_deck(rundir, "c2mos", "\n".join(d) + "\n")
        if not os.path.exists(dat):
            raise wave.WaveError("no table")
    except wave.WaveError:
        print("c2mos: simulation failed")
        sys.exit(2)
    data = np.loadtxt(dat, skiprows=1)
    t = data[:, 0]
    if t[-1] < 3.99e-9:
        print("c2mos: simulation stopped early")
        sys.exit(2)
    col = {v: data[:, i + 1] for i, v in enumerate(vecs)}
    w0 = 2e-9
    fails = []
    worst_duty = 0.0
    print(f"# c2mos bench, corner {corner}")
    for i, a in enumerate(AMPS):
        ref = wave.crossings(t, col[f"v(p{i})-v(n{i})"], 0.0, True)
        ref = ref[ref > w0]
        res = {}
        for node in (f"o{i}", f"ob{i}", f"yo{i}", f"yob{i}"):
            up = wave.crossings(t, col[f"v({node})"], vdd / 2, True)
            dn = wave.crossings(t, col[f"v({node})"], vdd / 2, False)
            up = up[up > w0]
            hi = [dn[dn > u][0] - u for u in up[:-1] if np.any(dn > u)]
            res[node] = (np.mean(hi) / T * 100, up, dn[dn > w0])
        up_o, dn_ob = res[f"o{i}"][1], res[f"ob{i}"][2]
        skew = max(abs(dn_ob[np.argmin(np.abs(dn_ob - u))] - u) for u in up_o)
        delay = np.mean([(u - ref[ref < u][-1]) for u in up_o if np.any(ref < u)])
        pw = vdd * np.mean(col[f"i(Vm{i})"][t > w0]) * 1e3
        for node in (f"o{i}", f"ob{i}", f"yo{i}", f"yob{i}"):
            worst_duty = max(worst_duty, abs(res[node][0] - 50))
        print(f"{a:.2f} Vppd: duty out {res[f'o{i}'][0]:.2f} %, outb {res[f'ob{i}'][0]:.2f} %, "
              f"after clkbuf {res[f'yo{i}'][0]:.2f} / {res[f'yob{i}'][0]:.2f} %, "
              f"out/outb crossing skew {skew * 1e12:.2f} ps, delay {delay * 1e12:.1f} ps, "
              f"power {pw:.4f} mW")
        if a == 0.5:
            print(f"c2mos.power_mw = {pw:.4f}")
            print(f"c2mos.delay_ps = {delay * 1e12:.2f}")
    import re
    m = re.search(r"i\(vm2\) = ([-+0-9.eE]+)", log)
    if not m:
        print("c2mos: the pd = 1 operating point did not print")
        sys.exit(2)
    print(f"c2mos.idd_pd_ua = {float(m.group(1)) * 1e6:.4f}   (pd = 1, one c2mos)")
    if float(m.group(1)) > 2e-6:
        fails.append("pd = 1 leaves more than 2 uA")
    print(f"c2mos.duty_err_pct = {worst_duty:.3f}   (worst |duty - 50| over amplitudes, out, outb, "
          f"and after clkbuf)")
    if worst_duty > 1:
        fails.append("duty outside 50 +-1 %")
    for f in fails:
        print("FAIL", f)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
