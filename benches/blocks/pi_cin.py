#!/usr/bin/env python3
"""Interpolator input and bias bench: clock-pin capacitance, bias current, power-down, at one corner.

    python3 benches/blocks/pi_cin.py CORNER RUNDIR

One pi_mixer with every clock pin at the bench CM (0.45 V), nbias from a 2-fin nmos_lvt diode fed
20 uA, its latched lines and their complements static at code 0 (all units on +I) and at code 16 (all
on +Q):
  pi.cin_ff.PIN.codeC   small-signal input capacitance of each clock pin at 8 GHz
                        (Im(I)/(2 pi f) with 1 V AC on that pin alone)
  pi.idd_ua.codeC       supply current with the clocks parked at the CM (DC)
  pi.idd_pd_ua          supply current with pd = 1 (tails off)
Exits non-zero on a failed run or when pd = 1 leaves more than 5 uA.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from pi_code import lines  # noqa: E402
import corner_header  # noqa: E402
import spicewave as wave  # noqa: E402

PINS = ("ip", "in", "qp", "qn")
F = 8e9


def run(rundir, name, text):
    try:
        return wave.run_deck(rundir, name, text)
    except wave.WaveError:
        print(f"pi_cin: {name} failed")
        sys.exit(2)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, rundir = sys.argv[1], sys.argv[2]
    os.makedirs(rundir, exist_ok=True)
    vdd = corner_header.write_run(corner, rundir)
    lat = " ".join(f"l{k}" for k in range(32)) + " " + " ".join(f"lb{k}" for k in range(32))
    fails = []
    print(f"# pi_cin bench, corner {corner}")
    for code in (0, 16):
        d = ["* pi_mixer input capacitance", ".include header.spice",
             f".include {ROOT}/cells/pi_mixer.sp", "Vdd vdd 0 {vdd}", "VmA vdd vda 0",
             "Iref vdd nbias 20u", "Nbd nbias nbias 0 0 nmos_lvt nfin=2",
             "Vpd pd 0 0"]
        for p in PINS:
            d.append(f"V{p} ck{p} 0 DC 0.45 AC 0")
        for k, v in enumerate(lines(code)):
            d.append(f"Vl{k} l{k} 0 {{{v}*vdd}}")
            d.append(f"Vlb{k} lb{k} 0 {{{1 - v}*vdd}}")
        d.append(f"XA ckip ckin ckqp ckqn {lat} oap oan pd nbias vda 0 pi_mixer")
        ctl = [".control", "op", "print i(VmA)"]
        for p in PINS:
            for q in PINS:
                ctl.append(f"alter @V{q}[acmag] = {1 if q == p else 0}")
            ctl.append(f"ac lin 1 {F} {F}")
            ctl.append(f"print imag(i(V{p}))")
        ctl += [f"alter Vpd dc = {vdd}", "op", "print i(VmA)", ".endc", ".end"]
        out = run(rundir, f"cin_code{code}", "\n".join(d + ctl) + "\n")
        vals = [float(m) for m in re.findall(r"= ([-+]?[0-9.]+[eE][-+]?[0-9]+)\s*$", out, re.M)]
        if len(vals) != 6:
            print(f"pi_cin: code {code}: expected 6 results, read {len(vals)}")
            sys.exit(2)
        idd, cins, idd_pd = vals[0], vals[1:5], vals[5]
        print(f"pi.idd_ua.code{code} = {idd * 1e6:.2f}")
        for p, im in zip(PINS, cins):
            # the source's current flows out of its + node: -Im(I) / (2 pi f) is the capacitance
            print(f"pi.cin_ff.{p}.code{code} = {-im / (2 * 3.141592653589793 * F) * 1e15:.3f}")
        print(f"pi.idd_pd_ua = {idd_pd * 1e6:.3f}")
        if idd_pd > 5e-6:
            fails.append(f"pd = 1 leaves {idd_pd * 1e6:.2f} uA")
    # large signal: charge that each 50 ohm source delivers into its pin over a settled period
    for code in (0, 16):
        d = ["* pi_mixer clock-pin charge", ".include header.spice",
             f".include {ROOT}/cells/pi_mixer.sp", "Vdd vdd 0 {vdd}",
             "Iref vdd nbias 20u", "Nbd nbias nbias 0 0 nmos_lvt nfin=2",
             "Vpd pd 0 0"]
        for p, inv, dly in (("ip", 0, 0), ("in", 1, 0), ("qp", 0, 31.25), ("qn", 1, 31.25)):
            lo, hi = (0.325, 0.575) if not inv else (0.575, 0.325)
            d.append(f"V{p} {p}o 0 PULSE({lo} {hi} {100 + dly}p 20p 20p 42.5p 125p)")
            d.append(f"R{p} {p}o ck{p} 50")
        for k, v in enumerate(lines(code)):
            d.append(f"Vl{k} l{k} 0 {{{v}*vdd}}")
            d.append(f"Vlb{k} lb{k} 0 {{{1 - v}*vdd}}")
        d.append(f"XA ckip ckin ckqp ckqn {lat} oap oan pd nbias vdd 0 pi_mixer")
        d += [".tran 0.5p 0.8n", ".options klu", ".control", "run"]
        for p in PINS:
            d.append(f"let q{p} = integ(abs(v({p}o) - v(ck{p})) / 50)")
            d.append(f"meas tran qq{p} find q{p} at=0.75n")
            d.append(f"meas tran qp{p} find q{p} at=0.5n")
        d += [".endc", ".end"]
        out = run(rundir, f"qin_code{code}", "\n".join(d) + "\n")
        for p in PINS:
            q1 = float(re.search(rf"qq{p}\s*=\s*([-+0-9.eE]+)", out).group(1))
            q0 = float(re.search(rf"qp{p}\s*=\s*([-+0-9.eE]+)", out).group(1))
            # two periods, two edges each of 0.25 V: |Q| = 4 x C x 0.25 V
            print(f"pi.cin_ls_ff.{p}.code{code} = {(q1 - q0) / (4 * 0.25) * 1e15:.3f}   "
                  f"(large signal, bench clock)")
    for f in fails:
        print("FAIL", f)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
