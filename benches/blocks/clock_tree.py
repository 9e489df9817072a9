#!/usr/bin/env python3
"""Clock-tree bench: the 8 GHz phases at the sampler clock pins with the lane's own loads, at one corner.

    python3 benches/blocks/clock_tree.py CORNER RUNDIR [--codes 0,21,42] [--ns 3.0] [--jobs 3] [--cells DIR]

The bench takes every interpolator, latch, c2mos, clkbuf, sampler, align and div2 instance of the
clock section of rx_afe.sp (from --cells, so a saved copy of older cells runs the same way) and wraps
them in one subcircuit, so that each phase carries exactly the lane's loads and dummies. Around it:
the bench's I/Q clocks as the lane bench makes them (0.5 Vppd, CM 0.45 V, 50 ohm a side, 20 ps
20-80 % edges), nbias from a 2-fin diode fed 20 uA, PRBS7 at 16 Gb/s (+-100 mV) into the samplers
through the CTLE's 650 ohm loads at its common mode (0.714 vdd), mid-scale trims, the dividers
released at 1 ns. One ngspice run a code (static lines), --ns long.

Over the cycles after T_MEASURE it prints, through benches/clockpins.py, the four spacings at the
sampler pins, each pin's levels and duty, the c2mos outputs' duty, the handoff from the samplers to
align (least distance from a CKI or CKIb rising edge at the pin to a transition of the data that it
captures, before and after, as the lane bench measures it), the first divider's period, and the
power of the clock buffers (vdd_clk) and of the interpolators, latch and c2mos. Exits non-zero
when a run fails or a figure misses: spacing 31.25 +-1 ps, levels within 5 % of vdd of the rails,
duty 50 +-1 %, the first divider at 250 ps.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clockpins  # noqa: E402
import corner_header  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402

UI = 62.5e-12
T8 = 2 * UI
CK_CM, CK_SWING, CK_EDGE = 0.45, 0.125, 25e-12     # as the lane bench: 20 ps 20-80 % as a linear ramp
DATA_SWING = 0.2
T_RELEASE = 1.0e-9
T_MEASURE = 1.5e-9
CLOCK_CELLS = ("pi_mixer", "pi_latch", "c2mos", "clkbuf", "clkdummy", "sampler", "align", "div2")
SUPPLIES = ("vdd_pi", "vdd_c2mos", "vdd_clk", "vdd_samp", "vdd_align", "vdd_div")
OUTSIDE = {"ckip", "ckin", "ckqp", "ckqn", "pd", "rstb", "sp", "sn", "nbias", "vss", *SUPPLIES}


class BenchError(Exception):
    pass


def clock_section(afe_path):
    """The clock-section instances of rx_afe (continuation lines joined) and the nets they share
    with the outside: the bench's clocks, controls, supplies, trims, lines, sampler inputs."""
    with open(afe_path) as f:
        text = f.read()
    logical = []
    for ln in text.splitlines():
        ln = ln.split("$")[0].rstrip()
        if ln.startswith("+") and logical:
            logical[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            logical.append(ln.strip())
    inst, cells = [], set()
    for ln in logical:
        if not ln[0] in "Xx":
            continue
        words = [x for x in ln.split() if "=" not in x]
        if words[-1] in CLOCK_CELLS:
            inst.append(ln)
            cells.add(words[-1])
    if "pi_mixer" not in cells or "sampler" not in cells:
        raise BenchError(f"{afe_path}: no interpolator or sampler instance found")
    nets = set()
    for ln in inst:
        nets.update(x for x in ln.split()[1:-1] if "=" not in x)
    ports = sorted(n for n in nets if n in OUTSIDE or re.fullmatch(r"(sel\d+|t[de][01]_\d)", n))
    return inst, sorted(cells), ports


def prbs_pwl(nbits, level_hi, level_lo, t0):
    bits = wave.prbs7(nbits)
    edge = 15e-12 / 0.6
    pts = [(0.0, level_hi if bits[0] else level_lo)]
    for k in range(1, nbits):
        if bits[k] != bits[k - 1]:
            tb = t0 + k * UI
            pts.append((tb - edge / 2, level_hi if bits[k - 1] else level_lo))
            pts.append((tb + edge / 2, level_hi if bits[k] else level_lo))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)


def deck(cells_dir, code, tstop, vdd):
    inst, cells, ports = clock_section(os.path.join(cells_dir, "rx_afe.sp"))
    d = [f"* clock-tree bench: the clock section of rx_afe at interpolator code {code}",
         ".include header.spice"]
    for c in cells:
        d.append(f".include {os.path.abspath(os.path.join(cells_dir, c + '.sp'))}")
    d.append(f".subckt clock_section {' '.join(ports)}")
    d += inst
    d.append(".ends clock_section")
    d += ["Vdd vdd 0 pwl(0 0 150p {vdd})"]
    d += [f"Vm_{s[4:]} vdd {s} 0" for s in SUPPLIES]
    ck_lo, ck_hi = CK_CM - CK_SWING, CK_CM + CK_SWING
    width = T8 / 2 - CK_EDGE
    for name, delay in (("ckip", 0.0), ("ckin", T8 / 2), ("ckqp", T8 / 4), ("ckqn", 3 * T8 / 4)):
        d.append(f"V{name} {name}_s 0 pulse({ck_lo} {ck_hi} {delay:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
                 f"{width:.4e} {T8:.4e})")
        d.append(f"R{name} {name}_s {name} 50")
    d += ["Iref vdd nbias 20u", "Nbd nbias nbias 0 0 nmos_lvt nfin=2", "Cw_nbias nbias 0 {cwire}"]
    # CTLE output: its common mode and data through its load resistors
    cm = 0.714 * vdd
    nbits = int(tstop / UI) + 2
    d.append(f"Vsp sp_s 0 pwl({prbs_pwl(nbits, cm + DATA_SWING / 2, cm - DATA_SWING / 2, 0.1e-9)})")
    d.append(f"Vsn sn_s 0 pwl({prbs_pwl(nbits, cm - DATA_SWING / 2, cm + DATA_SWING / 2, 0.1e-9)})")
    d += ["Rsp sp_s sp {650*res_scale}", "Rsn sn_s sn {650*res_scale}"]
    for p in ports:
        m = re.fullmatch(r"t[de][01]_(\d)", p)
        if m:
            d.append(f"V{p} {p} 0 {{vdd*{(64 >> int(m.group(1))) & 1}}}")
    for k, v in enumerate(pi_code.lines(code)):
        if f"sel{k}" in ports:
            d.append(f"Vsel{k} sel{k} 0 {{vdd*{v}}}")
    d += ["Vpd pd 0 0",
          f"Vrstb rstb 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 20e-12:.4e} {{vdd}})",
          f"X1 {' '.join('0' if p == 'vss' else p for p in ports)} clock_section"]
    probes = ["v(x1.cki)", "v(x1.ckq)", "v(x1.ckib)", "v(x1.ckqb)", "v(x1.k4)",
              "v(x1.qd0)", "v(x1.qe0)", "v(x1.qd1)", "v(x1.qe1)"]
    c2 = [n for n in ("cia", "ciba", "cqa", "cqba") if any(f" {n} " in f" {ln} " for ln in inst)]
    probes += [f"v(x1.{n})" for n in c2] + [f"i(vm_{s[4:]})" for s in SUPPLIES]
    d += [f".tran 1p {tstop:.4e} 0 2p",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=6", "run",
          "wrdata tree.dat " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(d) + "\n", c2


def count_devices(cells_dir):
    """BSIM-CMG instances in the clock section, by cell, from the cell files."""
    inst, cells, _ = clock_section(os.path.join(cells_dir, "rx_afe.sp"))
    per = {}
    for c in cells:
        with open(os.path.join(cells_dir, c + ".sp")) as f:
            per[c] = sum(1 for ln in f if ln[:1] in "Nn")
    total = 0
    for ln in inst:
        total += per[[x for x in ln.split() if "=" not in x][-1]]
    return total


def run_code(rundir, cells_dir, code, tstop, vdd):
    d = os.path.join(rundir, f"code{code}")
    os.makedirs(d, exist_ok=True)
    for f in ("header.spice", ".spiceinit"):
        with open(os.path.join(rundir, f)) as src, open(os.path.join(d, f), "w") as dst:
            dst.write(src.read())
    text, c2 = deck(cells_dir, code, tstop, vdd)
    dat = os.path.join(d, "tree.dat")
    if os.path.exists(dat):
        os.remove(dat)
    wave.run_deck(d, "tree", text)
    w = wave.read_wrdata(dat)
    if w["time"][-1] < 0.999 * tstop:
        raise BenchError(f"code {code}: the waveform ends at {w['time'][-1]:.3e} s")
    return w, c2


def duty(t, v, level, t_from):
    up = wave.crossings(t, v, level, True)
    dn = wave.crossings(t, v, level, False)
    up = up[up > t_from]
    hi = [dn[dn > u][0] - u for u in up[:-1] if np.any(dn > u)]
    if len(hi) < 2:
        raise BenchError("a c2mos output does not toggle")
    return float(np.mean(hi) / np.mean(np.diff(up)) * 100)


def handoff(t, w, vdd, clk, datas):
    """Least setup and hold (ps) of the data vectors against the rising edges of clk after T_MEASURE."""
    ce = wave.crossings(t, w[clk], vdd / 2, rising=True)
    ce = ce[ce > T_MEASURE]
    setup = hold = np.inf
    for dn in datas:
        dx = wave.crossings(t, w[dn], vdd / 2)
        i = np.searchsorted(dx, ce)
        ok = (i > 0) & (i < len(dx))
        if np.sum(ok) < 2:
            raise BenchError(f"{dn} does not toggle around the {clk} edges")
        setup = min(setup, np.min(ce[ok] - dx[i[ok] - 1]))
        hold = min(hold, np.min(dx[i[ok]] - ce[ok]))
    return setup * 1e12, hold * 1e12


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--codes", default="0,21,42")
    ap.add_argument("--ns", type=float, default=3.0, help="simulated ns a code")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of the cells and rx_afe")
    a = ap.parse_args()
    codes = [int(c) for c in a.codes.split(",")]
    rundir = os.path.abspath(a.rundir)
    vdd = corner_header.write_run(a.corner, rundir)
    tstop = a.ns * 1e-9
    print(f"# clock-tree bench, corner {a.corner}, codes {codes}, {a.ns} ns a code, "
          f"cells {os.path.relpath(os.path.abspath(a.cells), ROOT)}")
    print(f"clock_tree.devices = {count_devices(a.cells)}")
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        runs = list(ex.map(lambda c: run_code(rundir, a.cells, c, tstop, vdd), codes))

    fails = []
    worst = {"spacing": 0.0, "duty": 0.0, "low": 0.0, "high": 0.0, "hold": np.inf}
    for code, (w, c2) in zip(codes, runs):
        t = w["time"]
        m = clockpins.measure(w, vdd, T_MEASURE)
        print(f"# code {code}")
        for ln in clockpins.report_lines(m):
            print(f"code{code}.{ln}")
        for n in c2:
            print(f"code{code}.c2mos_duty_pct_{n} = {duty(t, w[f'v(x1.{n})'], vdd / 2, T_MEASURE):.2f}")
        for clk, datas in (("cki", ("qd0", "qe0")), ("ckib", ("qd1", "qe1"))):
            su, ho = handoff(t, w, vdd, f"v(x1.{clk})", [f"v(x1.{x})" for x in datas])
            print(f"code{code}.handoff_ps_samplers_align_{clk} = setup {su:.1f}, hold {ho:.1f}")
            worst["hold"] = min(worst["hold"], ho)
        k4 = wave.crossings(t, w["v(x1.k4)"], vdd / 2, True)
        k4 = k4[k4 > T_MEASURE]
        period = float(np.mean(np.diff(k4))) * 1e12 if len(k4) > 2 else float("nan")
        print(f"code{code}.div4g_period_ps = {period:.2f}")
        if not abs(period - 2 * T8 * 1e12) < 1:
            fails.append(f"code {code}: the first divider's period is {period:.1f} ps")
        win = t > T_MEASURE
        for s in SUPPLIES:
            i = w[f"i(vm_{s[4:]})"][win]
            pw = vdd * np.trapezoid(i, t[win]) / (t[win][-1] - t[win][0])
            print(f"code{code}.power_mw_{s[4:]} = {pw * 1e3:.4f}   ({pw * UI * 1e12:.4f} pJ/bit)")
        for pair, s in m["spacing_ps"].items():
            worst["spacing"] = max(worst["spacing"], abs(s - T8 / 4 * 1e12))
        for p in clockpins.PINS:
            worst["duty"] = max(worst["duty"], abs(m["duty_pct"][p] - 50))
            worst["low"] = max(worst["low"], abs(m["low_v"][p]) / vdd * 100)
            worst["high"] = max(worst["high"], abs(vdd - m["high_v"][p]) / vdd * 100)
    print(f"clock_tree.spacing_err_ps_max = {worst['spacing']:.2f}")
    print(f"clock_tree.duty_err_pct_max = {worst['duty']:.2f}")
    print(f"clock_tree.low_pct_vdd_max = {worst['low']:.2f}")
    print(f"clock_tree.high_short_pct_vdd_max = {worst['high']:.2f}")
    print(f"clock_tree.samplers_align_hold_ps_min = {worst['hold']:.1f}")
    if worst["spacing"] > 1:
        fails.append(f"a spacing is {worst['spacing']:.2f} ps off 31.25 ps")
    if worst["duty"] > 1:
        fails.append(f"a duty is {worst['duty']:.2f} % off 50 %")
    if worst["low"] > 5 or worst["high"] > 5:
        fails.append("a pin does not swing within 5 % of the rails")
    for f in fails:
        print("FAIL", f)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError, clockpins.ClockPinError, OSError) as e:
        print(f"clock_tree: {e}", file=sys.stderr)
        sys.exit(2)
    except KeyError as e:
        print(f"clock_tree: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(2)
