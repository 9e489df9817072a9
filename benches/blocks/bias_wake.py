#!/usr/bin/env python3
"""Bias bench: nbias, its current a fin, run and idle power, and the wake time from idle.

    python3 benches/blocks/bias_wake.py CORNER RUNDIR [--load-fins 600,2400]

The bench's reference: 20 uA into iref from a source of 1 Mohm and 1 pF,
from ground as in the lane deck, so the vdd meter holds the bias cell's own current (the reference's
20 uA x vdd is reported beside it). Load: N fins of nmos_lvt mirror gates on nbias (tails with their
drains at 0.25 V); a 10-fin probe tail at 0.25 V gives the current a fin that a tail sees.
Wake: pd held high for 20 ns, falls at 20 ns (20 ps edge); wake time = pd falling to the probe tail's
current within 1 % of its final value. Exits non-zero on a failed run, a wake over 40 ns, run power over
0.2 mW (reference included), or a probe current outside 8 to 12 uA a fin.
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import spicewave as wave  # noqa: E402

T_WAKE = 20e-9


def deck(fins, analysis):
    return f"""* bias: {fins} fins of mirror gates on nbias
.include header.spice
.include {ROOT}/cells/bias.sp
Vdd vdd 0 {{vdd}}
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
Xb iref pd nbias vdd 0 bias
.nodeset v(nbias)=0.4 v(iref)=0.4
Vld ld 0 0.25
Nld ld nbias 0 0 nmos_lvt nfin={fins}
Vpr pr 0 0.25
Npr pr nbias 0 0 nmos_lvt nfin=10
{analysis}
.end
"""


OP = """Vpd pd 0 {pdv}
.control
op
print v(nbias) v(iref)
print i(Vdd) i(Vpr)
.endc
"""

TRAN = f"""Vpd pd 0 pwl(0 {{{{vdd}}}} {T_WAKE:.4e} {{{{vdd}}}} {T_WAKE + 20e-12:.4e} 0)
.tran 10p 80n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(nbias) i(Vpr) v(pd)
quit
.endc
"""


def run(d, name, text):
    return wave.log_values(wave.run_deck(d, name, text))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--load-fins", default="600")
    a = ap.parse_args()
    d = os.path.abspath(a.rundir)
    os.makedirs(d, exist_ok=True)
    vdd = corner_header.write_run(a.corner, d)
    fails = []
    try:
        for fins in [int(x) for x in a.load_fins.split(",")]:
            tag = f"[load={fins}]"
            on = run(d, f"op_run_{fins}", deck(fins, OP.replace("{pdv}", "0")))
            off = run(d, f"op_idle_{fins}", deck(fins, OP.replace("{pdv}", "{vdd}")))
            for k in ("v(nbias)", "i(vdd)", "i(vpr)"):
                if k not in on or k not in off:
                    raise wave.WaveError(f"no figure {k}")
            ifin = -on["i(vpr)"] / 10
            p_run = -on["i(vdd)"] * vdd
            p_idle = -off["i(vdd)"] * vdd
            p_ref = 20e-6 * vdd
            print(f"bias.nbias_v{tag} = {on['v(nbias)']:.4f}")
            print(f"bias.iref_node_v{tag} = {on['v(iref)']:.4f}")
            print(f"bias.tail_ua_per_fin{tag} = {ifin*1e6:.3f}  (10-fin probe, drain 0.25 V)")
            print(f"bias.power_run_mw{tag} = {(p_run + p_ref)*1e3:.4f}  (cell {p_run*1e3:.4f} + reference {p_ref*1e3:.4f})")
            print(f"bias.power_idle_uw{tag} = {(p_idle + p_ref)*1e6:.2f}  (cell {p_idle*1e6:.3f} + reference {p_ref*1e6:.2f})")
            print(f"bias.nbias_idle_v{tag} = {off['v(nbias)']:.4f}")
            run(d, f"wake_{fins}", deck(fins, TRAN))
            w = {k.lower(): v for k, v in wave.read_wrdata(os.path.join(d, "wake.dat")).items()}
            os.replace(os.path.join(d, "wake.dat"), os.path.join(d, f"wake_{fins}.dat"))
            t, ip = w["time"], -w["i(vpr)"]
            final = ip[-1]
            if abs(final / 10 - ifin) > 0.01 * ifin:
                raise wave.WaveError(f"wake run ends at {final/10*1e6:.3f} uA a fin, op gives {ifin*1e6:.3f}")
            bad = np.nonzero(np.abs(ip - final) > 0.01 * final)[0]
            bad = bad[t[bad] >= T_WAKE]
            tw = (t[bad[-1] + 1] - T_WAKE) if len(bad) else 0.0
            print(f"bias.wake_ns{tag} = {tw*1e9:.2f}  (pd falling to the probe tail within 1 %)")
            if tw > 40e-9:
                fails.append(f"wake {tw*1e9:.1f} ns with {fins} fins")
            if p_run + p_ref > 0.2e-3:
                fails.append(f"run power {(p_run+p_ref)*1e3:.3f} mW")
            if not 8e-6 <= ifin <= 12e-6:
                fails.append(f"tail current {ifin*1e6:.2f} uA a fin")
    except wave.WaveError as e:
        print(f"bias_wake: {e}", file=sys.stderr)
        return 1
    for f in fails:
        print(f"bias_wake: FAIL {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
