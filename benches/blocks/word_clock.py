#!/usr/bin/env python3
"""Word-clock bench: where the lane's word clock lands after the interpolator's output, at one corner.

    python3 benches/blocks/word_clock.py CORNER RUNDIR [--code 0] [--cwire F]

The deck is the clock section of rx_afe with its whole divider chain, the line latches on ckword as in
the lane, driven as the pi bench drives it (the bench's I/Q clocks, fixed sampler inputs, mid-scale
trims, static code lines through the logic's output resistance). The dividers are released at
T_RELEASE and the run lasts until ckword has risen and fallen once. Each ckword edge is traced back
through the chain (ck1g, k2 and k4 rising) to the CKIb edge at the sampler pin that caused it.
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import clock_tree  # noqa: E402
import model_runs  # noqa: E402
import pi  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402
from run_setup import SetupError, setup  # noqa: E402

T8 = model_runs.T8
T_RELEASE = 0.3e-9
TSTOP = 1.65e-9
CHAIN = ("ckib", "k4", "k2", "ck1g", "ckword")
RAMPED = ("vdd_samp", "vdd_align")


class BenchError(Exception):
    pass


def deck(header, cells, code, vdd):
    inst, _, ports = clock_tree.clock_section(os.path.join(ROOT, "cells", "rx_afe.sp"))
    lines = "".join(f"Vsel{j} sel{j}_s 0 {{vdd*{v}}}\nRsel{j} sel{j}_s sel{j} {model_runs.LINE_R}\n"
                    f"Cw_sel{j} sel{j} 0 {{cwire}}\n" for j, v in enumerate(pi_code.lines(code)))
    probes = " ".join(f"v(x1.{n})" for n in ("cki",) + CHAIN)
    return pi.section_deck(f"word-clock bench: the clock section of rx_afe with its divider chain, code {code}",
                           header, cells, inst, ports, vdd, RAMPED, T_RELEASE, lines,
                           model_runs.tran_tail("word", probes, TSTOP, model_runs.WIDE_TMAX))


def trace(t, w, vdd, edge):
    """The rising edges of ck1g, k2, k4 and CKIb that cause a ckword edge at `edge`, latest first:
    each stage's cause is its clock's last rising edge before it."""
    out = [edge]
    for node in reversed(CHAIN[:-1]):
        rise = wave.crossings(t, w[f"v(x1.{node})"], vdd / 2, True)
        rise = rise[rise < out[-1]]
        if not len(rise):
            raise BenchError(f"{node} does not rise before {out[-1]:.4e} s")
        out.append(float(rise[-1]))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--code", type=int, default=0)
    ap.add_argument("--cwire", type=float)
    a = ap.parse_args()
    d, _, header, cells, vdd = setup(argparse.Namespace(corner=a.corner, dir=a.rundir, cwire=a.cwire),
                                     ("bias",) + clock_tree.CLOCK_CELLS)
    text = deck(header, cells, a.code, vdd)
    w, _, cpu = model_runs.transient(d, "word", text, TSTOP)
    t = w["time"]
    print(f"# word-clock bench, corner {a.corner}, code {a.code}, cwire "
          f"{a.cwire if a.cwire is not None else 'of the corner'}")
    ideal = model_runs.I_CROSS + a.code * T8 / 64
    cki = wave.crossings(t, w["v(x1.cki)"], vdd / 2, True)
    cki = cki[cki > T_RELEASE]
    print(f"word.cki_lag_ps = {np.median((cki - ideal) % T8) * 1e12:.2f}")
    for rising, name in ((True, "rise"), (False, "fall")):
        edges = wave.crossings(t, w["v(x1.ckword)"], vdd / 2, rising)
        edges = edges[edges > T_RELEASE]
        if not len(edges):
            raise BenchError(f"ckword does not {name} after the release")
        chain = trace(t, w, vdd, float(edges[0]))
        stages = np.diff(chain[::-1]) * 1e12
        print(f"word.{name}_after_ckib_ps = {(chain[0] - chain[-1]) * 1e12:.2f}   "
              f"(stages {', '.join(f'{x:.1f}' for x in stages)})")
        print(f"word.{name}_after_ideal_ps = {((chain[0] - ideal) % T8) * 1e12:.2f}   (modulo one period)")
    print(f"# cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, clock_tree.BenchError, SetupError, model_runs.RunError, wave.WaveError,
            OSError) as e:
        print(f"word_clock: {e}", file=sys.stderr)
        sys.exit(2)
    except KeyError as e:
        print(f"word_clock: the run wrote no vector {e}", file=sys.stderr)
        sys.exit(2)
