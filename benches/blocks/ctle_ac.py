#!/usr/bin/env python3
"""CTLE small-signal bench: operating point, .ac and .noise of term + two ctle_stage into the sampler
load, at codes 0, 7 and 15, then the mute and power-down checks.

    python3 benches/blocks/ctle_ac.py CORNER RUNDIR [--codes 0,7,15] [--seeds N]

Source: 50 ohm a side at CM 0.50 V with 150 fF pads (the channel's pads without the line). Each stage has
its own supply source, so its current is its own. Load: four samplers, 4 x 3 fF a side plus cwire.
Figures a stage and code: DC gain, peak gain and its frequency, gain at 8 GHz, peaking (peak - DC).
Also: output CM of each stage, current of each stage, input capacitance of stage 1 a side, output noise
at the sampler input (rms, 1 MHz to 40 GHz) and the density at 8 GHz referred to the pads (output density
over the pad-to-output gain); with mute = 1 the
gain pad to stage-1 output at DC and 8 GHz and the CM; with pd = 1 the current of both stages.
Exits non-zero on a failed run or a figure outside its limit (CM 0.45 to 0.55 V, power <= 1.5 mW a
stage, mute rejection >= 20 dB, code 15 peaking above code 0).

With --seeds N the bench runs instead an operating point of the same deck at the first code of --codes
for each of the first N of the sampler bench's named seeds, both stages with mm=1, and prints each
seed's output CM of both stages, its offset from the stage's own reference (vref), and the lowest and
highest of each stage. It exits non-zero on a seed whose output CM is outside 0.45 to 0.55 V.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import spicewave as wave  # noqa: E402
from sampler import SEEDS  # noqa: E402

SAMPLER_C = 4 * 3e-15


def deck(code, mute, pd, analysis, seed=None):
    cb = [(code >> i) & 1 for i in range(4)]
    mm = 0 if seed is None else 1
    drawn = "" if seed is None else f", seed {seed}, mm=1\n.option seed={seed}"
    return f"""* ctle ac: code {code}, mute {mute}, pd {pd}{drawn}
.include header.spice
.include {ROOT}/cells/term.sp
.include {ROOT}/cells/bias.sp
.include {ROOT}/cells/ctle_stage.sp
Vdd vdd 0 {{vdd}}
Vdd1 vdd1 0 {{vdd}}
Vdd2 vdd2 0 {{vdd}}
Vpd pd 0 {{vdd*{pd}}}
Vpdb pdbias 0 0
Vmute mute 0 {{vdd*{mute}}}
Vc0 c0 0 {{vdd*{cb[0]}}}
Vc1 c1 0 {{vdd*{cb[1]}}}
Vc2 c2 0 {{vdd*{cb[2]}}}
Vc3 c3 0 {{vdd*{cb[3]}}}
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
Xb iref pdbias nbias vdd 0 bias
Vtp tp 0 dc 0.5 ac 0.5
Vtn tn 0 dc 0.5 ac -0.5
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 150f
Cpn padn 0 150f
Xt padp padn vcm pd vdd 0 term
Vip padp inp 0
Vin padn inn 0
X1 inp inn m1p m1n c0 c1 c2 c3 mute pd nbias vdd1 0 ctle_stage mm={mm}
X2 m1p m1n op on c0 c1 c2 c3 0 pd nbias vdd2 0 ctle_stage mm={mm}
Csp op 0 {{{SAMPLER_C}+cwire}}
Csn on 0 {{{SAMPLER_C}+cwire}}
.control
op
print v(m1p) v(m1n) v(op) v(on) v(padp) v(nbias)
print i(Vdd1) i(Vdd2)
{analysis}
.endc
.end
"""


AC = """ac dec 40 1e6 4e10
let g1 = v(m1p,m1n)/v(padp,padn)
let g2 = v(op,on)/v(m1p,m1n)
let gt = v(op,on)/v(padp,padn)
let yin = i(Vip)/v(padp)
let cin = imag(yin)/(2*3.14159265*frequency)
meas ac g1_dc find vdb(g1) at=1e7
meas ac g1_pk max vdb(g1)
meas ac g1_8g find vdb(g1) at=8e9
meas ac g2_dc find vdb(g2) at=1e7
meas ac g2_pk max vdb(g2)
meas ac g2_8g find vdb(g2) at=8e9
meas ac gt_dc find vdb(gt) at=1e7
meas ac gt_8g find vdb(gt) at=8e9
meas ac cin_1g find cin at=1e9
meas ac cin_8g find cin at=8e9
noise v(op,on) Vtp dec 40 1e6 4e10
print onoise_total
noise v(op,on) Vtp lin 1 8e9 8e9
let on8g = onoise_spectrum
print on8g
"""

MUTE = """ac dec 40 1e6 4e10
let g1 = v(m1p,m1n)/v(padp,padn)
meas ac m_dc find vdb(g1) at=1e7
meas ac m_8g find vdb(g1) at=8e9
meas ac m_max max vdb(g1)
"""


def run(d, name, text):
    return wave.log_values(wave.run_deck(d, name, text))


def need(vals, key, name):
    if key not in vals:
        raise wave.WaveError(f"{name}: no figure {key}")
    return vals[key]


def seeds(d, count, code):
    """Output CM of both stages over the first count named seeds; returns the failures."""
    if not 1 <= count <= len(SEEDS):
        raise wave.WaveError(f"--seeds {count}: there are {len(SEEDS)} named seeds")
    cms = {"1": [], "2": []}
    for seed in SEEDS[:count]:
        n = f"op_seed{seed}"
        v = run(d, n, deck(code, 0, 0, "print v(x1.vref) v(x2.vref)", seed))
        outs = {"1": ("v(m1p)", "v(m1n)"), "2": ("v(op)", "v(on)")}
        for s, (p, m) in outs.items():
            cm = (need(v, p, n) + need(v, m, n)) / 2
            ref = need(v, f"v(x{s}.vref)", n)
            cms[s].append((cm, seed))
            print(f"ctle.stage{s}.out_cm_v[seed={seed}] = {cm:.4f}  ({(cm - ref) * 1e3:+.1f} mV from its "
                  f"reference {ref:.4f} V)")
    fails = []
    for s, values in cms.items():
        (lo, lo_seed), (hi, hi_seed) = min(values), max(values)
        print(f"ctle.stage{s}.out_cm_v_min = {lo:.4f}  (seed {lo_seed})")
        print(f"ctle.stage{s}.out_cm_v_max = {hi:.4f}  (seed {hi_seed})")
        fails += [f"stage {s} output CM {cm:.4f} V at seed {seed}" for cm, seed in values
                  if not 0.45 <= cm <= 0.55]
    return fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--codes", default="0,7,15")
    ap.add_argument("--seeds", type=int, help="the first N of the sampler bench's named seeds, mm=1")
    a = ap.parse_args()
    d = os.path.abspath(a.rundir)
    os.makedirs(d, exist_ok=True)
    vdd = corner_header.write_run(a.corner, d)
    if a.seeds is not None:
        try:
            fails = seeds(d, a.seeds, int(a.codes.split(",")[0]))
        except wave.WaveError as e:
            print(f"ctle_ac: {e}", file=sys.stderr)
            return 1
        for f in fails:
            print(f"ctle_ac: FAIL {f}", file=sys.stderr)
        return 1 if fails else 0
    fails = []
    pk = {}
    g1pk = {}
    try:
        for c in [int(x) for x in a.codes.split(",")]:
            n = f"ac_c{c}"
            v = run(d, n, deck(c, 0, 0, AC))
            g1pk[c] = need(v, "g1_pk", n)
            for s in ("1", "2"):
                dc, p, f8 = need(v, f"g{s}_dc", n), need(v, f"g{s}_pk", n), need(v, f"g{s}_8g", n)
                print(f"ctle.stage{s}.dc_gain_db[code={c}] = {dc:.2f}")
                print(f"ctle.stage{s}.peak_gain_db[code={c}] = {p:.2f}")
                print(f"ctle.stage{s}.peak_ghz[code={c}] = {need(v, f'g{s}_pk@', n)/1e9:.2f}")
                print(f"ctle.stage{s}.gain_8g_db[code={c}] = {f8:.2f}")
                print(f"ctle.stage{s}.peaking_db[code={c}] = {p - dc:.2f}")
                pk.setdefault(c, []).append(p - dc)
            print(f"ctle.total.dc_gain_db[code={c}] = {need(v, 'gt_dc', n):.2f}")
            print(f"ctle.total.gain_8g_db[code={c}] = {need(v, 'gt_8g', n):.2f}")
            print(f"ctle.stage1.cin_ff[code={c}] = {need(v, 'cin_1g', n)*1e15:.2f}  (at 1 GHz, a side; "
                  f"{need(v, 'cin_8g', n)*1e15:.2f} at 8 GHz)")
            print(f"ctle.noise_out_mv_rms[code={c}] = {need(v, 'onoise_total', n)*1e3:.3f}")
            gt8 = 10 ** (need(v, 'gt_8g', n) / 20)
            print(f"ctle.noise_in_nv_rthz_8g[code={c}] = {need(v, 'on8g', n)/gt8*1e9:.2f}  (differential, at the pads)")
            cm1 = (need(v, "v(m1p)", n) + need(v, "v(m1n)", n)) / 2
            cm2 = (need(v, "v(op)", n) + need(v, "v(on)", n)) / 2
            i1, i2 = -need(v, "i(vdd1)", n), -need(v, "i(vdd2)", n)
            print(f"ctle.stage1.out_cm_v[code={c}] = {cm1:.4f}")
            print(f"ctle.stage2.out_cm_v[code={c}] = {cm2:.4f}")
            print(f"ctle.stage1.current_ma = {i1*1e3:.4f}")
            print(f"ctle.stage2.current_ma = {i2*1e3:.4f}")
            print(f"ctle.stage1.power_mw = {i1*vdd*1e3:.4f}")
            print(f"ctle.stage2.power_mw = {i2*vdd*1e3:.4f}")
            for cm in (cm1, cm2):
                if not 0.45 <= cm <= 0.55:
                    fails.append(f"output CM {cm:.4f} V at code {c}")
            for i in (i1, i2):
                if i * vdd > 1.5e-3:
                    fails.append(f"stage power {i*vdd*1e3:.3f} mW")
        if len(pk) > 1:
            lo, hi = min(pk), max(pk)
            if not pk[hi][0] > pk[lo][0]:
                fails.append(f"peaking at code {hi} not above code {lo}")
        v = run(d, "mute", deck(7, 1, 0, MUTE))
        print(f"ctle.mute.gain_dc_db = {need(v, 'm_dc', 'mute'):.2f}")
        print(f"ctle.mute.gain_8g_db = {need(v, 'm_8g', 'mute'):.2f}")
        print(f"ctle.mute.gain_max_db = {need(v, 'm_max', 'mute'):.2f}")
        mcm = (need(v, "v(m1p)", "mute") + need(v, "v(m1n)", "mute")) / 2
        print(f"ctle.mute.stage1_out_cm_v = {mcm:.4f}")
        # rejection against the unmuted stage 1 at the same code
        if 7 not in g1pk:
            g1pk[7] = need(run(d, "ac_c7", deck(7, 0, 0, AC)), "g1_pk", "ac_c7")
        ref = g1pk[7]
        rej = ref - need(v, "m_max", "mute")
        print(f"ctle.mute.rejection_db = {rej:.1f}")
        if rej < 20:
            fails.append(f"mute rejection {rej:.1f} dB")
        if not 0.45 <= mcm <= 0.55:
            fails.append(f"muted output CM {mcm:.4f} V")
        v = run(d, "pd", deck(7, 0, 1, "op"))
        ipd = -(need(v, "i(vdd1)", "pd") + need(v, "i(vdd2)", "pd"))
        print(f"ctle.pd.current_ua = {ipd*1e6:.3f}  (both stages)")
    except wave.WaveError as e:
        print(f"ctle_ac: {e}", file=sys.stderr)
        return 1
    for f in fails:
        print(f"ctle_ac: FAIL {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
