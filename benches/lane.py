#!/usr/bin/env python3
"""Bench `lane`: the corner's whole transistor lane carrying PRBS7 at 16 Gb/s through the channel.

Under signoff it runs in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (every leaf cell) and
prints its figures as "name = number". While working, `--corner C --dir D` builds the same deck from
tools/corner_header.py and cells/, and `--behav BLOCK ...` takes the named blocks from
cells/behavioural/ (never under signoff).

Two ngspice runs a corner, both on the whole deck:
  1. a placement run at interpolator code 0: the data crossings at the sampler input against the CKI
     and CKIb edges at the sampler clock pins give the code that puts the data clocks mid-eye;
  2. the lane run at that code: PRBS7 from the bench transmitter, the 1:8 outputs captured on both
     edges of the 1 GHz clock as the RTL takes them, compared with the bits sent.
The trims are mid-scale and the circuit has no mismatch: the logic's calibration and CDR are not built
yet, so `trained` is 0.
"""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402

UI = 62.5e-12               # 16 Gb/s
T8 = 2 * UI                 # 8 GHz clock period
TX_CM = 0.50                # the termination's common mode (docs/blocks.md)
TX_SWING = 0.4              # open-circuit swing a side (pp): 0.4 Vppd into 100 ohm from 50 ohm a side
TX_EDGE = 15e-12 / 0.6      # 15 ps 20-80 % as a linear ramp
CK_CM, CK_SWING, CK_EDGE = 0.45, 0.125, 25e-12   # 0.5 Vppd, 20 ps 20-80 % edges
T_RELEASE = 1.5e-9          # divider reset released
T_SETTLE = 5.0e-9           # first 1 GHz capture that counts
PLACE_BITS = 112            # placement run: 7 ns, crossings counted after T_PLACE
T_PLACE = 2.5e-9            # the channel's 1.25 ns and the CTLE's start-up are over by then
TMAXES = (2e-12, 1e-12, 0.5e-12)   # largest time step; a run that ngspice aborts is repeated finer
CTLE_CODE = 6               # register-set CTLE code: the one code that holds every corner (CTLE bench)
TRIM = 64                   # mid-scale trims: no mismatch in this run
BLOCKS = ["term", "bias", "ctle_stage", "sampler", "pi_mixer", "c2mos", "clkbuf", "align",
          "div2", "demux12"]
METERS = ["term", "bias", "ctle", "samp", "pi", "c2mos", "clk", "align", "div", "demux"]


class BenchError(Exception):
    pass


def pwl_nrz(bits, t0, ui, edge, lo, hi):
    """Piecewise-linear NRZ: each bit boundary ramps over `edge`, centred on the boundary."""
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = t0 + k * ui
            pts.append((tb - edge / 2, hi if bits[k - 1] else lo))
            pts.append((tb + edge / 2, hi if bits[k] else lo))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)


def deck_text(run, nbits, code, header, cells, tstop, channel, tmax):
    bits = wave.prbs7(nbits)
    t0 = 0.2e-9
    p = pwl_nrz(bits, t0, UI, TX_EDGE, TX_CM - TX_SWING / 2, TX_CM + TX_SWING / 2)
    n = pwl_nrz(1 - bits, t0, UI, TX_EDGE, TX_CM - TX_SWING / 2, TX_CM + TX_SWING / 2)
    lines = pi_code.lines(code)
    ck_lo, ck_hi = CK_CM - CK_SWING, CK_CM + CK_SWING
    width = T8 / 2 - CK_EDGE

    def ck(name, node, delay):
        return (f"V{name} {node}_s 0 pulse({ck_lo} {ck_hi} {delay:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
                f"{width:.4e} {T8:.4e})\nR{name} {node}_s {node} 50\n")

    statics = []
    for i in range(4):
        statics.append(f"Vc{i} c{i} 0 {{vdd*{(CTLE_CODE >> i) & 1}}}")
    for s in ("td0_", "te0_", "td1_", "te1_"):
        for i in range(7):
            statics.append(f"V{s}{i} {s}{i} 0 {{vdd*{(TRIM >> i) & 1}}}")
    for i, v in enumerate(lines):
        statics.append(f"Vsel{i} sel{i} 0 {{vdd*{v}}}")
    t = lambda pre: " ".join(f"{pre}{i}" for i in range(7))
    sels = " ".join(f"sel{i}" for i in range(32))
    meters = "\n".join(f"Vm_{m} vdd vdd_{m} 0" for m in METERS)
    probes = (["v(x1.sp)", "v(x1.sn)", "v(x1.cki)", "v(x1.ckib)", "v(x1.ckq)", "v(x1.ckqb)",
               "v(x1.qd0)", "v(x1.qe0)", "v(x1.qd1)", "v(x1.qe1)",
               "v(x1.a0)", "v(x1.a1)", "v(x1.a2)", "v(x1.a3)", "v(x1.c4g)", "v(x1.c2g)"]
              + [f"v(x1.h{s}{q})" for s in range(4) for q in range(2)]
              + [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)]
              + ["v(ck1g)", "v(ckword)"] + [f"i(vm_{m})" for m in METERS])
    return f"""* lahar lane: PRBS7 at 16 Gb/s through the channel, interpolator code {code}
.include {header}
.include {cells}
.include {channel}
.include {ROOT}/cells/rx_afe.sp
* the supply ramps up over 150 ps so that the latches and dividers find an operating point
Vdd vdd 0 pwl(0 0 150p {{vdd}})
{meters}
* bench transmitter: 0.4 Vppd into 100 ohm, 50 ohm a side, 15 ps edges, CM equal to the termination's
Vtxp txp_s 0 pwl({p})
Vtxn txn_s 0 pwl({n})
Rtxp txp_s txp 50
Rtxn txn_s txn 50
Xch txp txn padp padn channel
* bench clocks: I and Q at 8 GHz, 0.5 Vppd, CM 0.45 V, 50 ohm a side; Q a quarter period after I
{ck('ip', 'ckip', 0.0)}{ck('in', 'ckin', T8 / 2)}{ck('qp', 'ckqp', T8 / 4)}{ck('qn', 'ckqn', 3 * T8 / 4)}
* reference current: 20 uA from a source of 1 Mohm and 1 pF
Iref 0 iref 20u
Rref iref 0 1Meg
Cref iref 0 1p
* control lines: CTLE code {CTLE_CODE}, trims {TRIM}, mute and power-down off, dividers released at {T_RELEASE}
{chr(10).join(statics)}
Vmute mute 0 0
Vpd pd 0 0
Vrstb rstb 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 20e-12:.4e} {{vdd}})
X1 padp padn ckip ckin ckqp ckqn iref c0 c1 c2 c3 mute pd rstb
+ {t('td0_')} {t('te0_')} {t('td1_')} {t('te1_')}
+ {sels}
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck1g ckword
+ vdd_term vdd_bias vdd_ctle vdd_samp vdd_pi vdd_c2mos vdd_clk vdd_align vdd_div vdd_demux 0 rx_afe
.tran 1p {tstop:.4e} 0 {tmax:.1e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=6
run
wrdata {run}.dat {' '.join(probes)}
quit
.endc
.end
"""


def deck_maker(run, nbits, code, header, cells, channel):
    """The deck as a function of the largest time step, with its stop time."""
    tstop = nbits * UI + 0.3e-9

    def make(tmax):
        return deck_text(run, nbits, code, header, cells, tstop, channel, tmax)
    make.tstop = tstop
    return make


def simulate(d, name, make_text):
    """Run the deck that make_text(tmax) gives; where ngspice aborts on a time step too small, run it
    again with a smaller largest step. No figure comes from an aborted run."""
    for tmax in TMAXES:
        try:
            wave.run_deck(d, name, make_text(tmax))
        except wave.WaveError:
            log = os.path.join(d, name + ".log")
            with open(log, errors="replace") as f:
                stalled = "Timestep too small" in f.read()
            if not stalled or tmax == TMAXES[-1]:
                raise
            print(f"# {name}: ngspice stalled at a largest step of {tmax * 1e12:g} ps; again finer")
            os.replace(log, os.path.join(d, f"{name}.{tmax * 1e12:g}ps.log"))
            continue
        w = wave.read_wrdata(os.path.join(d, name + ".dat"))
        if w["time"][-1] < 0.999 * float(make_text.tstop):
            raise BenchError(f"{name}: the waveform ends at {w['time'][-1]:.3e} s, short of the stop time")
        return w


def pick_code(w, vdd):
    """Code that puts CKI and CKIb mid-way between the data crossings at the sampler input."""
    t = w["time"]
    vd = w["v(x1.sp)"] - w["v(x1.sn)"]
    xs = wave.crossings(t, vd, 0.0)
    xs = xs[xs > T_PLACE]
    edges = wave.crossings(t, w["v(x1.cki)"], vdd / 2, rising=True)
    edges = edges[edges > T_PLACE]
    if len(xs) < 20 or len(edges) < 10:
        raise BenchError(f"placement run: {len(xs)} data crossings and {len(edges)} CKI edges after "
                         f"{T_PLACE * 1e9:.1f} ns; the lane is not running")
    # phase of each data crossing against the CKI grid, folded onto one UI (CKIb is half a period on)
    ph = np.mod(xs - edges[0], UI) / UI
    mean_crossing = np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)   # in UI, -0.5..0.5
    # CKI should sit half a UI after a crossing; a larger code is a later clock, 32 codes a UI
    shift_ui = np.mod(mean_crossing + 0.5, 1.0)          # how far the clock must move later
    code = int(round(shift_ui * 32)) % 64
    return code, float(mean_crossing)


def rebuild(w, vdd, clk, names, t_from):
    """Sample the 2 Gb/s outputs at both edges of the 1 GHz clock, as the RTL's 1:2 stage takes them,
    at the edge itself: by design every 1 GHz edge falls mid-window of the 2 Gb/s outputs."""
    t = w["time"]
    e = np.sort(np.concatenate([wave.crossings(t, w[clk], vdd / 2, rising=True),
                                wave.crossings(t, w[clk], vdd / 2, rising=False)]))
    e = e[e > t_from]
    bits = []
    for te in e:
        bits.extend(int(np.interp(te, t, w[n]) > vdd / 2) for n in names)
    return np.array(bits, dtype=int), e


def align_prbs(rx, ref):
    """Errors of rx against the periodic reference at its best offset (a PRBS checker's lock)."""
    n = len(ref)
    best = None
    for off in range(n):
        exp = ref[(np.arange(len(rx)) + off) % n]
        err = int(np.sum(exp != rx))
        if best is None or err < best[0]:
            best = (err, off)
    return best


def handoff_margins(w, vdd):
    """Least distance from each capturing clock edge (50 % at the cell's clock pin) to the nearest
    transition (50 %) of the data that it captures, before and after, in ps."""
    t = w["time"]
    after = T_SETTLE
    cases = [
        ("samplers->align (CKIb)", "v(x1.ckib)", True, False, ["v(x1.qd1)", "v(x1.qe1)"]),
        ("samplers->align (CKI)", "v(x1.cki)", True, False, ["v(x1.qd0)", "v(x1.qe0)"]),
        ("align->1:2 at 4 GHz", "v(x1.c4g)", True, True, [f"v(x1.a{i})" for i in range(4)]),
        ("4 GHz->1:2 at 2 GHz", "v(x1.c2g)", True, True, [f"v(x1.h{s}{q})" for s in range(4)
                                                            for q in range(2)]),
        ("2 GHz->RTL 1 GHz", "v(ck1g)", True, True, [f"v(d{i})" for i in range(8)]
         + [f"v(e{i})" for i in range(8)]),
    ]
    out = {}
    for label, clk, rise, both, datas in cases:
        ce = wave.crossings(t, w[clk], vdd / 2, rising=True)
        if both:
            ce = np.concatenate([ce, wave.crossings(t, w[clk], vdd / 2, rising=False)])
        ce = np.sort(ce[ce > after])
        worst_setup = worst_hold = np.inf
        for dn in datas:
            dx = wave.crossings(t, w[dn], vdd / 2)
            if len(dx) < 2:
                raise BenchError(f"handoff {label}: {dn} has no transitions after settling")
            i = np.searchsorted(dx, ce)
            ok = (i > 0) & (i < len(dx))
            worst_setup = min(worst_setup, np.min(ce[ok] - dx[i[ok] - 1]))
            worst_hold = min(worst_hold, np.min(dx[i[ok]] - ce[ok]))
        out[label] = (worst_setup * 1e12, worst_hold * 1e12)
    return out


def decisions(w, vdd, clk, q, t_from):
    """A sampler's own decisions: its q just before its next clock edge."""
    t = w["time"]
    ce = wave.crossings(t, w[clk], vdd / 2, rising=True)
    ce = ce[ce > t_from]
    return np.array([int(np.interp(c - 2e-12, t, w[q]) > vdd / 2) for c in ce[1:]]), ce[:-1]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--behav", nargs="*", default=[], help="blocks taken from cells/behavioural")
    ap.add_argument("--bits", type=int, default=336, help="bits simulated in the lane run (<= 400)")
    ap.add_argument("--code", type=int, help="skip the placement run and use this code")
    ap.add_argument("--plot", help="write the eye at the sampler input to this PNG (working runs)")
    ap.add_argument("--analyse", metavar="RUNDIR",
                    help="measure a finished lane run in RUNDIR again (its lane.sp and lane.dat), "
                         "simulating nothing; with --corner, for --plot")
    ap.add_argument("--channel", default=os.path.join(ROOT, "benches", "channel.sp"),
                    help="the channel subcircuit (working runs only)")
    a = ap.parse_args()
    if a.bits > 400:
        raise BenchError("the lane is limited to 400 simulated bits a run")
    under_signoff = "SIGNOFF_DIR" in os.environ
    if a.analyse:
        if under_signoff or not a.corner:
            raise BenchError("--analyse is a working option: give --corner, outside signoff")
        analyse(a, a.analyse, a.corner, corner_header.corner(a.corner)["vdd"])
        return
    if under_signoff:
        if a.behav or a.channel != os.path.join(ROOT, "benches", "channel.sp"):
            raise BenchError("behavioural blocks and stand-in channels are never used under signoff")
        d, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(corner_header.spiceinit_text())
        with open(cells) as f:
            present = {ln.split()[1] for ln in f if ln.lower().startswith(".subckt")}
        missing = [b for b in BLOCKS if b not in present]
        if missing:
            raise BenchError(f"the netlist lacks the cells {', '.join(missing)}")
    else:
        if not (a.corner and a.dir):
            raise BenchError("outside signoff give --corner and --dir")
        d, corner = a.dir, a.corner
        os.makedirs(d, exist_ok=True)
        corner_header.write_run(corner, d)
        header = os.path.join(d, "header.spice")
        cells = os.path.join(d, "cells.spice")
        vdd = corner_header.corner(corner)["vdd"]
        unknown = [b for b in a.behav if b not in BLOCKS]
        if unknown:
            raise BenchError(f"unknown blocks {unknown}")
        with open(cells, "w") as f:
            for b in BLOCKS:
                src = os.path.join(ROOT, "cells", "behavioural" if b in a.behav else "", b + ".sp")
                if not os.path.isfile(src):
                    raise BenchError(f"{src} is missing")
                f.write(f"* {b}\n" + open(src).read() + "\n")

    if a.code is None:
        w0 = simulate(d, "place", deck_maker("place", PLACE_BITS, 0, header, cells, a.channel))
        code, xph = pick_code(w0, vdd)
        print(f"# placement run at code 0: data crossings at {xph:+.3f} UI from CKI; code {code}")
    else:
        code = a.code
    w = simulate(d, "lane", deck_maker("lane", a.bits, code, header, cells, a.channel))
    analyse(a, d, corner, vdd, w)


def analyse(a, d, corner, vdd, w=None):
    """Every figure of a finished lane run, from its deck's title (the code) and its waveforms (read
    from its lane.dat unless the run just gave them)."""
    with open(os.path.join(d, "lane.sp")) as f:
        title = f.readline()
    m = re.search(r"interpolator code (\d+)$", title.strip())
    if not m:
        raise BenchError(f"{d}/lane.sp: no interpolator code in its title line")
    code = int(m.group(1))
    if w is None:
        w = wave.read_wrdata(os.path.join(d, "lane.dat"))

    ref = wave.prbs7(127)
    # the data as the RTL takes it, and the edge bits
    rx, cap = rebuild(w, vdd, "v(ck1g)", [f"v(d{i})" for i in range(8)], T_SETTLE)
    # leave the last capture, whose bits left the samplers after the transmitter stopped
    rx = rx[:-8]
    if len(rx) < 127:
        raise BenchError(f"only {len(rx)} bits reached the 1:8 outputs after settling")
    errors, off = align_prbs(rx, ref)
    # edge bits at the 1:8 outputs against the edge samplers' own decisions, in time order
    ex, _ = rebuild(w, vdd, "v(ck1g)", [f"v(e{i})" for i in range(8)], T_SETTLE)
    qe0, te0 = decisions(w, vdd, "v(x1.ckq)", "v(x1.qe0)", 1.0e-9)
    qe1, te1 = decisions(w, vdd, "v(x1.ckqb)", "v(x1.qe1)", 1.0e-9)
    own = np.array([b for _, b in sorted(list(zip(te0, qe0)) + list(zip(te1, qe1)))])
    ex = ex[:-8]
    best = None
    for off_e in range(len(own) - len(ex) + 1):
        err = int(np.sum(own[off_e:off_e + len(ex)] != ex))
        best = err if best is None else min(best, err)
    if best is None:
        raise BenchError("fewer edge decisions than edge bits at the outputs")
    edge_errors = best
    # eye at the data sampler input at the data samplers' own instants (clock pin crossing)
    t = w["time"]
    vd = (w["v(x1.sp)"] - w["v(x1.sn)"]) * 1e3
    qd0, td0 = decisions(w, vdd, "v(x1.cki)", "v(x1.qd0)", T_SETTLE)
    qd1, td1 = decisions(w, vdd, "v(x1.ckib)", "v(x1.qd1)", T_SETTLE)
    inst = np.concatenate([td0, td1])
    dec = np.concatenate([qd0, qd1])
    # label each instant by the bit sent: the decision stream is aligned to the PRBS above, so a
    # decision that disagrees with its neighbours' sequence is an error and closes the eye
    order = np.argsort(inst)
    inst, dec = inst[order], dec[order]
    e_dec, off_dec = align_prbs(dec, ref)
    sent = ref[(np.arange(len(dec)) + off_dec) % 127]
    v_at = np.interp(inst, t, vd)
    eye = float(np.min(v_at[sent == 1]) - np.max(v_at[sent == 0]))
    margins = handoff_margins(w, vdd)
    hm = min(min(s, h) for s, h in margins.values())
    # energy: every block's supply current over the counted window
    win = (t > T_SETTLE) & (t < t[-1] - 0.2e-9)
    dt = t[win][-1] - t[win][0]
    nbits = dt / UI
    energy = {}
    for m in METERS:
        i = w[f"i(vm_{m})"][win]           # into the meter's + node, on to the block
        energy[m] = vdd * np.trapezoid(i, t[win]) / nbits * 1e12
    energy["bias"] += vdd * 20e-6 * UI * 1e12      # the bench's reference current, counted as bias
    total = sum(energy.values())

    print(f"# corner {corner}, code {code}, CTLE code {CTLE_CODE}, trims {TRIM}, "
          f"PRBS offset {off}, {len(rx)} bits at the 1:8 outputs")
    for label, (s, h) in margins.items():
        print(f"# handoff {label}: setup {s:.1f} ps, hold {h:.1f} ps")
    print(f"code = {code}")
    print(f"errors = {errors}")
    print(f"bits_checked = {len(rx)}")
    print(f"sampler_errors = {e_dec}")
    print(f"edge_errors = {edge_errors}")
    print(f"handoff_margin_ps = {hm:.2f}")
    print(f"eye_mv = {eye:.2f}")
    for m in METERS:
        print(f"energy_pj_bit_{m} = {energy[m]:.4f}")
    print(f"energy_pj_bit = {total:.4f}")
    print("trained = 0")
    if a.plot:
        plot_eye(a.plot, t, vd, inst, eye, corner, code)


def plot_eye(png, t, vd, inst, eye, corner, code):
    """The differential eye at the data sampler input, folded on the data clock, two UI wide."""
    import datetime
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ref = inst[0]
    win = t > T_SETTLE
    ph = np.mod(t[win] - ref + UI / 2, 2 * UI) - UI / 2
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=72)
    brk = np.nonzero(np.diff(ph) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, brk), np.split(vd[win], brk)):
        ax.plot(seg_t * 1e12, seg_v, color="C0", lw=0.4, alpha=0.5)
    ax.axvline(0, color="C3", lw=0.8)
    ax.axvline(UI * 1e12, color="C3", lw=0.8)
    ax.set_xlabel("time from the data clock edge at the sampler pin (ps)")
    ax.set_ylabel("sampler input, differential (mV)")
    day = datetime.date.today().isoformat()
    ax.set_title(f"lane bench, {corner}, PI code {code}: eye {eye:.0f} mV at the clock pin ({day})",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(png, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError) as e:
        print(f"lane: {e}", file=sys.stderr)
        sys.exit(1)
    except KeyError as e:
        print(f"lane: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(1)
