#!/usr/bin/env python3
"""Sign-off bench of the channel family: each SPICE form's loss at 8 GHz and its pulse against the model.

    python3 benches/channel.py [RUNDIR]        (RUNDIR defaults to $SIGNOFF_DIR)

Each channel runs in its own folder under RUNDIR: an ngspice .ac between 50 ohm a side ends gives SDD21 at
8 GHz, and a transient of one 1 UI pulse (15 ps edges, 0.4 V differential EMF, 50 ohm a side at both ends)
is compared with the inverse FFT of the model's SDD21, the worst error taken as % of the IFFT pulse's peak.

The 15 dB channel prints loss_db, model_loss_db and pulse_error_pct (rows channel_loss and channel_pulse).
The 10 and 20 dB channels print loss_10db_db, model_loss_10db_db, pulse_error_10db_pct (and 20db), and
their worst as family_loss_offset_db, the SPICE loss less its target with the larger size, and
family_pulse_error_pct (rows channel_family_loss and channel_family_pulse). Any failure of any channel
exits non-zero with the reason, and no figure is printed.
"""
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np                      # noqa: E402
import channel as model                 # noqa: E402

V_EMF = 0.4            # V, differential EMF of the bench transmitter (0.2 V a side, 50 ohm a side)
T_STOP = 8e-9          # s: the 20 dB channel's pulse peaks 1.9 ns after it is sent and is below 0.2 % of its
                       # peak from 6 ns

TRAN_DECK = """\
* channel pulse: one 1 UI pulse, 15 ps edges, 50 ohm a side source into 50 ohm a side load
.include {subckt}
Vp sp 0 PULSE(0 {a} {start} {edge} {edge} {flat} 1)
Vn sn 0 PULSE(0 {b} {start} {edge} {edge} {flat} 1)
Rsp sp txp 50
Rsn sn txn 50
X1 txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50
.tran 1p {stop} 0 1p
.control
run
let vd = v(rxp)-v(rxn)
wrdata tran_vd.txt vd
.endc
.end
"""


class BenchError(Exception):
    pass


def run_tran(subckt, rundir):
    deck = os.path.join(rundir, "channel_tran.sp")
    with open(deck, "w") as fh:
        fh.write(TRAN_DECK.format(subckt=subckt, a=V_EMF / 2, b=-V_EMF / 2, start=model.T_START,
                                  edge=model.EDGE, flat=model.UI - model.EDGE, stop=T_STOP))
    data = os.path.join(rundir, "tran_vd.txt")
    if os.path.exists(data):
        os.remove(data)
    t0 = time.time()
    run = subprocess.run(["ngspice", "-b", "channel_tran.sp"], cwd=rundir, capture_output=True, text=True)
    wall = time.time() - t0
    log = run.stdout + run.stderr
    with open(os.path.join(rundir, "channel_tran.log"), "w") as fh:
        fh.write(log)
    bad = [ln.strip() for ln in log.splitlines()
           if any(w in ln.lower() for w in ("error", "failed", "aborted", "too small", "singular"))]
    if run.returncode != 0 or bad:
        raise BenchError(f"ngspice transient (exit {run.returncode}): {' | '.join(bad[:3])}; "
                         f"see {rundir}/channel_tran.log")
    if not os.path.exists(data):
        raise BenchError(f"ngspice transient wrote no output; see {rundir}/channel_tran.log")
    d = np.loadtxt(data)
    if d.ndim != 2 or d.shape[0] < 1000 or d[-1, 0] < 0.999 * T_STOP:
        raise BenchError(f"ngspice transient stopped early (last point {d[-1, 0] if d.ndim == 2 else 'none'} s)")
    return d[:, 0], d[:, 1], wall


def check(subckt, length, rundir):
    """Loss and pulse error of one SPICE form against the model of the given stripline length (m).
    Returns a dict of figures, or raises BenchError."""
    os.makedirs(rundir, exist_ok=True)
    if not os.path.isfile(subckt):
        raise BenchError(f"{subckt} is missing (make channel-spice)")

    # loss from the SPICE subcircuit
    try:
        _, _, meas = model.ngspice_ac(subckt, rundir)
    except RuntimeError as e:
        raise BenchError(f"{e}; see {rundir}/channel_ac.log")
    out = {"loss_db": -20 * np.log10(meas["vd8"]), "loss4_db": -20 * np.log10(meas["vd4"]),
           "model_loss_db": float(model.loss_db(model.F_NYQ, length)[0])}

    # pulse: SPICE against the inverse FFT of the model's SDD21
    t_sp, v_sp, wall = run_tran(subckt, rundir)
    t_ft, v_ft = model.pulse_response(V_EMF, length=length)
    v_ref = np.interp(t_sp, t_ft, v_ft)
    peak = np.abs(v_ft[t_ft <= T_STOP]).max()
    if not np.isfinite(v_sp).all() or peak <= 0:
        raise BenchError(f"pulse response of {subckt} is not finite")
    err = np.abs(v_sp - v_ref)
    np.savetxt(os.path.join(rundir, "pulse_compare.txt"), np.column_stack([t_sp, v_sp, v_ref]),
               header="t (s), SPICE vd (V), IFFT vd (V)")
    out.update(pulse_error_pct=err.max() / peak * 100, points=len(t_sp), wall_s=wall, peak_v=peak,
               t_peak_s=t_ft[np.argmax(np.abs(v_ft[t_ft <= T_STOP]))], t_worst_s=t_sp[np.argmax(err)])
    return out


def main():
    rundir = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not rundir:
        print("channel bench: FAILED: no run folder: set SIGNOFF_DIR or give it as the first argument",
              file=sys.stderr)
        return 1

    results = {}
    for chan in model.FAMILY:
        try:
            results[chan] = check(os.path.join(ROOT, chan.spice), chan.length, os.path.join(rundir, chan.name))
        except BenchError as e:
            print(f"channel bench: FAILED: {chan.name} channel: {e}", file=sys.stderr)
            return 1

    for chan, r in results.items():
        print(f"# {chan.name} ({chan.length * 1e3:g} mm): SPICE .ac loss {r['loss4_db']:.3f} dB at 4 GHz; "
              f"transient {r['points']} points in {r['wall_s']:.1f} s wall; IFFT pulse peak "
              f"{r['peak_v'] * 1e3:.2f} mV at {r['t_peak_s'] * 1e12:.0f} ps, worst error at "
              f"{r['t_worst_s'] * 1e12:.0f} ps")
    spec = results[model.SPEC]
    print(f"loss_db = {spec['loss_db']:.4f}")
    print(f"model_loss_db = {spec['model_loss_db']:.4f}")
    print(f"pulse_error_pct = {spec['pulse_error_pct']:.4f}")

    others = [chan for chan in model.FAMILY if chan is not model.SPEC]
    for chan in others:
        r = results[chan]
        print(f"loss_{chan.name}_db = {r['loss_db']:.4f}")
        print(f"model_loss_{chan.name}_db = {r['model_loss_db']:.4f}")
        print(f"pulse_error_{chan.name}_pct = {r['pulse_error_pct']:.4f}")
    offsets = [results[chan]["loss_db"] - chan.target_db for chan in others]
    print(f"family_loss_offset_db = {max(offsets, key=abs):.4f}")
    print(f"family_pulse_error_pct = {max(results[chan]['pulse_error_pct'] for chan in others):.4f}")
    return 0


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    sys.exit(main())
