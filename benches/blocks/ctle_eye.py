#!/usr/bin/env python3
"""CTLE eye bench: PRBS7 at 16 Gb/s through the channel, the termination and the two CTLE stages into
the sampler load; the differential eye at the second stage's output at its best sampling instant.

    python3 benches/blocks/ctle_eye.py CORNER RUNDIR [--codes 0,7,15 | --codes all] [--bits N]

Bench transmitter (specification, The receiver): 0.4 Vppd into 100 ohm differential from 50 ohm a
side, so 0.8 Vppd open-circuit (--tx-vppd sets the voltage into 100 ohm), 15 ps 20-80 % edges, CM 0.50 V,
DC coupled. Channel: benches/channel.sp (`.subckt channel txp txn rxp rxn`, pads inside). Load: four
samplers modelled as 4 x 3 fF a side plus cwire. Bias from the bias cell on the bench's 20 uA reference
(1 Mohm, 1 pF). --mute-check adds a run at the best code with mute = 1 and prints the data left at
the output (design review R8: calibration with the transmitter running). Time step 0.5 ps (at 1 ps a
TX edge stalled the run at typical). One ngspice run a code; prints, for each code, eye height and
width (delays with an open eye), then the best code by height.
Exits non-zero on a failed run, a missing figure or a best eye under --min-eye-mv (default 60).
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

UI = 62.5e-12
TX_CM = 0.50
TX_EDGE = 15e-12 / 0.6          # 15 ps 20-80 % as a linear ramp
T0 = 0.2003e-9                  # first bit boundary; off the 1 ps grid (a breakpoint on the grid can stall ngspice)
SKIP_BITS = 40                  # bits left out of the eye while the channel and the bias settle
SAMPLER_C = 4 * 3e-15           # four samplers a side (sampler designer to report the real figure)


def pwl_nrz(bits, lo, hi):
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = T0 + k * UI
            pts.append((tb - TX_EDGE / 2, hi if bits[k - 1] else lo))
            pts.append((tb + TX_EDGE / 2, hi if bits[k] else lo))
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in pts)


def deck(code, bits, channel, vppd, tstop, mute=0, name=None):
    half = vppd  # open-circuit peak-to-peak a side = Vppd into the matched load (2:1 divider, two sides)
    p = pwl_nrz(bits, TX_CM - half / 2, TX_CM + half / 2)
    n = pwl_nrz(1 - bits, TX_CM - half / 2, TX_CM + half / 2)
    cb = [(code >> i) & 1 for i in range(4)]
    return f"""* ctle eye: PRBS7 through channel, term, two ctle stages, code {code}
.include header.spice
.include {ROOT}/cells/term.sp
.include {ROOT}/cells/bias.sp
.include {ROOT}/cells/ctle_stage.sp
.include {channel}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vmute mute 0 {{vdd*{mute}}}
Vc0 c0 0 {{vdd*{cb[0]}}}
Vc1 c1 0 {{vdd*{cb[1]}}}
Vc2 c2 0 {{vdd*{cb[2]}}}
Vc3 c3 0 {{vdd*{cb[3]}}}
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
Xb iref pd nbias vdd 0 bias
Vtxp txp_s 0 pwl({p})
Vtxn txn_s 0 pwl({n})
Rtxp txp_s txp 50
Rtxn txn_s txn 50
Xch txp txn padp padn channel
Xt padp padn vcm pd vdd 0 term
X1 padp padn m1p m1n c0 c1 c2 c3 mute pd nbias vdd 0 ctle_stage
X2 m1p m1n op on c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage
Csp op 0 {{{SAMPLER_C}+cwire}}
Csn on 0 {{{SAMPLER_C}+cwire}}
.options interp
.tran 0.5p {tstop:.5e} 0 0.5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {name or f'eye_c{code}'}.dat v(op) v(on) v(padp) v(padn)
quit
.endc
.end
"""


def eye_of(t, v, bits):
    """Best eye over every delay: height = min of the ones - max of the zeros at one instant."""
    n = len(bits)
    ks = np.arange(SKIP_BITS, n - 2)
    best = (-np.inf, 0.0)
    heights = []
    delays = np.arange(0.0, 4e-9, 0.25e-12)
    for d in delays:
        tk = T0 + (ks - 0.5) * UI + d          # instant d after the middle of... bit k's start - UI/2
        ok = tk < t[-1]
        if ok.sum() < 128:
            heights.append(-np.inf)
            continue
        s = np.interp(tk[ok], t, v)
        b = bits[ks[ok]]
        h = s[b == 1].min() - s[b == 0].max()
        heights.append(h)
        if h > best[0]:
            best = (h, d)
    heights = np.array(heights)
    # width: the run of delays around the best with an open eye
    i = int(np.argmax(heights))
    lo = i
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = i
    while hi < len(heights) - 1 and heights[hi + 1] > 0:
        hi += 1
    width = (hi - lo) * (delays[1] - delays[0]) if heights[i] > 0 else 0.0
    return best[0], best[1], width


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--codes", default="all")
    ap.add_argument("--bits", type=int, default=200)
    ap.add_argument("--tx-vppd", type=float, default=0.4, help="differential Vpp into 100 ohm")
    ap.add_argument("--channel", default=os.path.join(ROOT, "benches", "channel.sp"))
    ap.add_argument("--min-eye-mv", type=float, default=60.0)
    ap.add_argument("--mute-check", action="store_true",
                    help="one more run at the best code with mute = 1: residual data at the output")
    a = ap.parse_args()
    if not os.path.isfile(a.channel):
        print(f"ctle_eye: no channel at {a.channel}", file=sys.stderr)
        return 2
    codes = list(range(16)) if a.codes == "all" else [int(c) for c in a.codes.split(",")]
    d = os.path.abspath(a.rundir)
    os.makedirs(d, exist_ok=True)
    corner_header.write_run(a.corner, d)
    bits = wave.prbs7(a.bits)
    tstop = T0 + a.bits * UI + 0.5e-9
    res = {}
    for c in codes:
        name = f"eye_c{c}"
        try:
            wave.run_deck(d, name, deck(c, bits, os.path.abspath(a.channel), a.tx_vppd, tstop))
            w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        except wave.WaveError as e:
            print(f"ctle_eye: {e}", file=sys.stderr)
            return 1
        t = w["time"]
        v = w["v(op)"] - w["v(on)"]
        h, dly, wid = eye_of(t, v, bits)
        if t[-1] < tstop * 0.99:
            print(f"ctle_eye: code {c}: the run stopped at {t[-1]:.3e} s", file=sys.stderr)
            return 1
        cm = 0.5 * (w["v(op)"] + w["v(on)"])[t > T0 + SKIP_BITS * UI]
        res[c] = (h, wid)
        print(f"ctle.eye_mv[code={c}] = {h*1e3:.1f}")
        print(f"ctle.eye_width_ui[code={c}] = {wid/UI:.3f}")
        print(f"ctle.eye_delay_ps[code={c}] = {dly*1e12:.1f}")
        print(f"ctle.out_cm_v[code={c}] = {cm.mean():.4f}")
        sys.stdout.flush()
    best = max(res, key=lambda c: res[c][0])
    print(f"ctle.best_code = {best}")
    print(f"ctle.eye_mv = {res[best][0]*1e3:.1f}")
    print(f"ctle.eye_width_ui = {res[best][1]/UI:.3f}")
    if a.mute_check:
        name = "mute"
        try:
            wave.run_deck(d, name, deck(best, bits, os.path.abspath(a.channel), a.tx_vppd, tstop,
                                        mute=1, name=name))
            w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        except wave.WaveError as e:
            print(f"ctle_eye: {e}", file=sys.stderr)
            return 1
        t = w["time"]
        k = t > T0 + SKIP_BITS * UI
        vd = (w["v(op)"] - w["v(on)"])[k]
        vp = (w["v(padp)"] - w["v(padn)"])[k]
        print(f"ctle.mute.residual_mvpp = {(vd.max() - vd.min())*1e3:.2f}  (data at the pads {(vp.max() - vp.min())*1e3:.0f} mVpp)")
        print(f"ctle.mute.out_diff_mean_mv = {vd.mean()*1e3:.3f}")
        print(f"ctle.mute.out_cm_v = {(0.5 * (w['v(op)'] + w['v(on)'])[k]).mean():.4f}")
    if not np.isfinite(res[best][0]) or res[best][0] * 1e3 < a.min_eye_mv:
        print(f"ctle_eye: best eye {res[best][0]*1e3:.1f} mV under {a.min_eye_mv} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
