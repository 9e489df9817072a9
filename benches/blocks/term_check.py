#!/usr/bin/env python3
"""Termination bench: resistance a side, the centre tap when nothing drives it, the leg's power, and the
differential and common-mode impedance at 8 GHz, in run (pd = 0) and idle (pd = 1).

    python3 benches/blocks/term_check.py CORNER RUNDIR

Exits non-zero on a failed run, a side outside 50 ohm +-15 %, an undriven vcm outside 0.45 to 0.55 V,
a leg under 25 kohm, or a termination that changes in idle.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import spicewave as wave  # noqa: E402


def deck(pd):
    return f"""* term: pd = {pd}
.include header.spice
.include {ROOT}/cells/term.sp
Vdd vdd 0 {{vdd}}
Vpd pd 0 {{vdd*{pd}}}
Itp 0 inp dc 1m ac 1
Itn 0 inn dc 0 ac -1
Xt inp inn vcm pd vdd 0 term
Vddu vddu 0 {{vdd}}
Xu up un ucm pd vddu 0 term
.control
op
let rp = (v(inp)-v(vcm))/1e-3
print rp v(ucm) i(Vddu)
ac lin 1 8e9 8e9
let zd = mag(v(inp,inn))/2
print zd
alter Itn ac = 1
ac lin 1 8e9 8e9
let zc = mag(v(inp))/2
print zc
.endc
.end
"""


def run(d, name, text):
    vals = wave.log_values(wave.run_deck(d, name, text))
    for k in ("rp", "v(ucm)", "i(vddu)", "zd", "zc"):
        if k not in vals:
            raise wave.WaveError(f"{name}: no figure {k}")
    return vals


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    a = ap.parse_args()
    d = os.path.abspath(a.rundir)
    os.makedirs(d, exist_ok=True)
    vdd = corner_header.write_run(a.corner, d)
    fails = []
    try:
        res = {}
        for pd in (0, 1):
            v = run(d, f"term_pd{pd}", deck(pd))
            res[pd] = v
            tag = "run" if pd == 0 else "idle"
            # the deck holds two terminations: the driven one and the undriven one (ucm, own supply)
            leg_w = -v["i(vddu)"] * vdd
            print(f"term.r_side_ohm[{tag}] = {v['rp']:.2f}")
            print(f"term.vcm_undriven_v[{tag}] = {v['v(ucm)']:.4f}")
            print(f"term.leg_power_uw[{tag}] = {leg_w*1e6:.2f}  (undriven, a termination)")
            print(f"term.z_diff_half_ohm_8g[{tag}] = {v['zd']:.2f}")
            print(f"term.z_cm_ohm_8g[{tag}] = {v['zc']:.3f}  (both pads together)")
            if not 42.5 <= v["rp"] <= 57.5:
                fails.append(f"{tag}: {v['rp']:.2f} ohm a side")
            if not 0.45 <= v["v(ucm)"] <= 0.55:
                fails.append(f"{tag}: undriven vcm {v['v(ucm)']:.4f} V")
            leg_r = vdd ** 2 / max(leg_w, 1e-12)
            print(f"term.leg_kohm[{tag}] = {leg_r/1e3:.2f}")
            if leg_r < 25e3:
                fails.append(f"{tag}: leg {leg_r/1e3:.1f} kohm")
        if abs(res[0]["rp"] - res[1]["rp"]) > 0.01:
            fails.append("the termination changes in idle")
    except wave.WaveError as e:
        print(f"term_check: {e}", file=sys.stderr)
        return 1
    for f in fails:
        print(f"term_check: FAIL {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
