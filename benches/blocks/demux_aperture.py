#!/usr/bin/env python3
"""Setup and hold requirement of demux12 (both sizes, both capture edges): the cell's own aperture.

    python3 benches/blocks/demux_aperture.py CORNER RUNDIR

The handoff margins of demux_tree.py are distances from the clock pin's crossing to the nearest data
crossing; this bench measures how much of that distance the cell itself needs. Copies of demux12, each
clocked from one ideal source through its own copy of the bench's two-inverter buffer (n=4, as in
the tree; all copies alike, so the pin edge is measured on one of them), sees one
data transition placed at an offset delta (-36 to +12 ps, 3 ps apart, about the estimated pin edge) from the capturing clock edge
at the pin; the data is held at the old value before and at the new value after. The bit captured on
that edge then reads the new value when delta < -t_setup and the old one when delta > t_hold.
Rising-edge capture is read on q1 60 ps after that edge, falling-edge capture on q0 60 ps after the
next rising edge.
Both data polarities are run. Prints t_setup, t_hold (the most the cell needs over the polarities)
for nf=2 at 4 GHz and nf=1 at 2 GHz. Exit 1 on a failed simulation or a non-monotonic result.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from demux_common import (  # noqa: E402
    BENCH_INV, WaveError, bench_args, crossings,
    run_folder, run_raw, verdict)


def main():
    a = bench_args().parse_args()
    rd = run_folder(a)
    deltas = np.arange(-36, 12.1, 3.0) * 1e-12
    fails = []
    print(f"corner = {a.corner}")
    for nf, per in [(2, 250e-12), (1, 500e-12)]:
        # clock: ideal pulse through the bench buffer; rising crossings at the pin measured afterwards.
        # capture edges studied: the rising edge near t_r and the falling edge near t_f = t_r + per/2
        t_r0 = 0.3e-9 + 2 * per
        L = ["* demux12 aperture", ".include header.spice", f".include {ROOT}/cells/demux12.sp",
             *BENCH_INV,
             "Vdd vdd 0 pwl(0 0 150p {vdd})",
             f"Vck cks 0 pulse(0 {{vdd}} 0.3n 20p 20p {per / 2 - 20e-12:.4g} {per:.4g})",
             "* reference copy of the clock buffer, loaded by one cell, where the pin edge is measured",
             "Xb1 cks ckm vdd 0 binv nf=2", "Xb2 ckm ck vdd 0 binv nf=4",
             f"Xref 0 ck qr0 qr1 vdd 0 demux12 nf={nf}"]
        # the buffered pin edge lags the source by ~2 inverters; place data against an estimate,
        # then measure the true offset from the pin crossing in the results
        est = 12e-12
        names = []
        for edge in ("r", "f"):
            te = t_r0 + 10e-12 + est + (0 if edge == "r" else per / 2)
            for pol in (0, 1):
                for j, dl in enumerate(deltas):
                    nm = f"{edge}{pol}_{j}"
                    v0, v1 = ("0", "{vdd}") if pol == 0 else ("{vdd}", "0")
                    tc = te + dl
                    L.append(f"Vd{nm} d{nm} 0 pwl(0 {v0} {tc - 10e-12:.5g} {v0} {tc + 10e-12:.5g} {v1})")
                    L.append(f"Xb1{nm} cks ckm{nm} vdd 0 binv nf=2")
                    L.append(f"Xb2{nm} ckm{nm} ck{nm} vdd 0 binv nf=4")
                    L.append(f"X{nm} d{nm} ck{nm} q0{nm} q1{nm} vdd 0 demux12 nf={nf}")
                    names.append(nm)
        tstop = t_r0 + 1.5 * per + 100e-12
        L += [f".tran 0.5p {tstop:.5g} 0 1p", ".control", "run",
              "write ap.raw v(ck) " + " ".join(f"v(q0{n}) v(q1{n})" for n in names), ".endc", ".end"]
        try:
            d = run_raw(rd, f"ap_nf{nf}", "\n".join(L) + "\n", "ap.raw")
        except WaveError:
            print(f"FAIL: ngspice failed on {os.path.join(rd, f'ap_nf{nf}.sp')}")
            return 1
        os.rename(os.path.join(rd, "ap.raw"), os.path.join(rd, f"ap_nf{nf}.raw"))
        t = d["time"]
        vdd = float(np.max(d["v(ck)"]))
        cr, cf = crossings(t, d["v(ck)"], vdd / 2)
        for edge in ("r", "f"):
            tref = 0.3e-9 + 2 * per + (0 if edge == "r" else per / 2)
            pin = (cr if edge == "r" else cf)
            pin = pin[np.argmin(np.abs(pin - tref - 15e-12))]
            te = t_r0 + 10e-12 + est + (0 if edge == "r" else per / 2)
            # q1 shows the rising-edge capture right after that edge; q0 shows the falling-edge
            # capture after the next rising edge
            t_read = pin + 60e-12 if edge == "r" else cr[cr > pin + 5e-12][0] + 60e-12
            qn = "q1" if edge == "r" else "q0"
            su, ho = [], []
            for pol in (0, 1):
                newv = pol == 0
                got = []
                for j, dl in enumerate(deltas):
                    val = np.interp(t_read, t, d[f"v({qn}{edge}{pol}_{j})"]) > vdd / 2
                    got.append(val == newv)
                off = te + deltas - pin                     # data crossing minus clock pin crossing
                got = np.array(got)
                if not got[0] or got[-1]:
                    fails.append(f"nf={nf} edge {edge} pol {pol}: sweep does not span the aperture")
                    continue
                last_new = off[np.where(got)[0].max()]
                first_old = off[np.where(~got)[0].min()]
                if np.where(got)[0].max() > np.where(~got)[0].min():
                    fails.append(f"nf={nf} edge {edge} pol {pol}: capture not monotonic in the offset")
                su.append(-last_new)
                ho.append(first_old)
            if su:
                name = "rise" if edge == "r" else "fall"
                print(f"demux12.nf{nf}.{name}.setup_need_ps = {max(su) * 1e12:.1f}")
                print(f"demux12.nf{nf}.{name}.hold_need_ps = {max(ho) * 1e12:.1f}")
    return verdict(fails)


if __name__ == "__main__":
    sys.exit(main())
