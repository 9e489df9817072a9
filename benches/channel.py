#!/usr/bin/env python3
"""Sign-off bench of the channel: rows channel_loss and channel_pulse.

    python3 benches/channel.py [RUNDIR]        (RUNDIR defaults to $SIGNOFF_DIR)

1. ngspice .ac of benches/channel.sp between 50 ohm a side ends: SDD21 at 8 GHz -> loss_db.
   The scikit-rf model's own figure is printed as model_loss_db.
2. ngspice transient of the same subcircuit: one 1 UI (62.5 ps) pulse with 15 ps edges from a 50 ohm a side
   source of 0.4 V differential EMF into 50 ohm a side, against the inverse FFT of the model's SDD21 for the
   same source, pulse and loads -> pulse_error_pct, the worst |SPICE - IFFT| as % of the IFFT pulse's peak.

The channel is passive and fixed: no corners. Any ngspice failure, missing output or failed measure exits
non-zero with the reason, and no figure is printed.
"""
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np                      # noqa: E402
import channel as model                 # noqa: E402

SUBCKT = os.path.join(ROOT, "benches", "channel.sp")
V_EMF = 0.4            # V, differential EMF of the bench transmitter (0.2 V a side, 50 ohm a side)
T_STOP = 8e-9          # s: the pulse peaks 1.3 ns after it is sent and is below 0.1 % of its peak from 6 ns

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


def fail(msg):
    print(f"channel bench: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def run_tran(rundir):
    deck = os.path.join(rundir, "channel_tran.sp")
    with open(deck, "w") as fh:
        fh.write(TRAN_DECK.format(subckt=SUBCKT, a=V_EMF / 2, b=-V_EMF / 2, start=model.T_START,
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
        fail(f"ngspice transient (exit {run.returncode}): {' | '.join(bad[:3])}; see {rundir}/channel_tran.log")
    if not os.path.exists(data):
        fail(f"ngspice transient wrote no output; see {rundir}/channel_tran.log")
    d = np.loadtxt(data)
    if d.ndim != 2 or d.shape[0] < 1000 or d[-1, 0] < 0.999 * T_STOP:
        fail(f"ngspice transient stopped early (last point {d[-1, 0] if d.ndim == 2 else 'none'} s)")
    return d[:, 0], d[:, 1], wall


def main():
    rundir = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not rundir:
        fail("no run folder: set SIGNOFF_DIR or give it as the first argument")
    os.makedirs(rundir, exist_ok=True)
    if not os.path.isfile(SUBCKT):
        fail(f"{SUBCKT} is missing (python3 model/channel.py --spice benches/channel.sp)")

    # 1. loss from the SPICE subcircuit
    try:
        _, _, meas = model.ngspice_ac(SUBCKT, rundir)
    except RuntimeError as e:
        fail(f"{e}; see {rundir}/channel_ac.log")
    loss = -20 * np.log10(meas["vd8"])
    loss4 = -20 * np.log10(meas["vd4"])
    model_loss = float(model.loss_db(model.F_NYQ)[0])

    # 2. pulse: SPICE against the inverse FFT of the model's SDD21
    t_sp, v_sp, wall = run_tran(rundir)
    t_ft, v_ft = model.pulse_response(V_EMF)
    v_ref = np.interp(t_sp, t_ft, v_ft)
    peak = np.abs(v_ft[t_ft <= T_STOP]).max()
    if not np.isfinite(v_sp).all() or peak <= 0:
        fail("pulse response is not finite")
    err = np.abs(v_sp - v_ref)
    worst = err.max() / peak * 100
    i_pk = np.argmax(np.abs(v_ft[t_ft <= T_STOP]))
    np.savetxt(os.path.join(rundir, "pulse_compare.txt"), np.column_stack([t_sp, v_sp, v_ref]),
               header="t (s), SPICE vd (V), IFFT vd (V)")

    print(f"# SPICE .ac: loss {loss4:.3f} dB at 4 GHz; transient {len(t_sp)} points in {wall:.1f} s wall")
    print(f"# IFFT pulse peak {peak * 1e3:.2f} mV at {t_ft[i_pk] * 1e12:.0f} ps; worst error at "
          f"{t_sp[np.argmax(err)] * 1e12:.0f} ps")
    print(f"loss_db = {loss:.4f}")
    print(f"model_loss_db = {model_loss:.4f}")
    print(f"pulse_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    sys.exit(main())
