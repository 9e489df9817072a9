#!/usr/bin/env python3
"""Eye and training plots of a finished lane run: python3 tools/lane_plots.py RUNDIR EYE.png TRAINING.png [--pullin DIR]"""
import argparse
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402
import spicewave as wave  # noqa: E402


def run_corner(d):
    """The corner's name and vdd, from the run's header."""
    with open(os.path.join(d, "header.spice")) as f:
        text = f.read()
    name = re.match(r"\*\s*(?:corner\s+)?(\S+)", text)
    vdd = re.search(r"^\.param vdd=([0-9.eE+-]+)", text, re.M)
    if not (name and vdd):
        raise lane.BenchError(f"{d}/header.spice: no corner name or vdd")
    return name.group(1), float(vdd.group(1))


def plot_eye(png, w, vdd, corner, aperture, t_open):
    """The differential eye at the data sampler input over the counted window, folded on the data
    clocks' pin crossings, with the samplers' own instant marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    vd = (w["v(x1.sp)"] - w["v(x1.sn)"]) * 1e3
    _, inst = lane.decisions(w, vdd, "v(x1.cki)", "v(x1.qd0)", t_open)
    win = t > inst[0]
    ph = np.mod(t[win] - inst[0] + lane.UI / 2, 2 * lane.UI) - lane.UI / 2
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=72)
    brk = np.nonzero(np.diff(ph) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, brk), np.split(vd[win], brk)):
        ax.plot(seg_t * 1e12, seg_v, color="C0", lw=0.4, alpha=0.5)
    for x in (0, lane.UI * 1e12):
        ax.axvline(x, color="0.6", lw=0.8)
        ax.axvline(x + aperture * 1e12, color="C3", lw=0.8)
    ax.set_xlabel("ps after the data clock pin crossing (red: the samplers' instant)")
    ax.set_ylabel("sampler input, differential (mV)")
    ax.set_title(f"lane bench, {corner}, from the loop's first update", fontsize=7)
    fig.tight_layout()
    fig.savefig(png, pil_kwargs={"optimize": True})


def plot_training(png, traces, model_code, corner):
    """The logic's code against time in each run, its loop updates marked, with the code that the
    logic found on the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=72)
    for k, (name, (times, codes, updates)) in enumerate(traces.items()):
        path = lane.unwrap(codes)
        # whole turns of 64 codes put the trace next to the model's code
        path = path + 64 * round((model_code - path[-1]) / 64)
        ax.step(np.r_[times, times[-1] + 1e-9] * 1e9, np.r_[path, path[-1]], where="post", label=name,
                color=f"C{k}")
        for u in updates:
            ax.axvline(u * 1e9, color=f"C{k}", lw=0.5, ls=":")
    ax.axhline(model_code, color="C3", lw=0.8, ls="--", label="found on the model")
    ax.set_xlabel("time (ns); dotted: the loop's updates")
    ax.set_ylabel("interpolator code")
    ax.set_title(f"lane bench, {corner}: the logic's CDR on the transistor lane", fontsize=7)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, pil_kwargs={"optimize": True})


def trace(d, name, vdd):
    w = wave.read_wrdata(os.path.join(d, name + ".dat"))
    return w, lane.loop_trace(w, vdd)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("rundir")
    ap.add_argument("eye_png")
    ap.add_argument("training_png")
    ap.add_argument("--pullin", help="a run folder of make lane-pullin, drawn beside the lane's trace")
    a = ap.parse_args()
    corner, vdd = run_corner(a.rundir)
    with open(os.path.join(a.rundir, "logic_on_model.json")) as f:
        model_code = json.load(f)["bring_up"]["code"]
    with open(os.path.join(a.rundir, "model_params.json")) as f:
        aperture = json.load(f)["sampler"]["aperture_s"]
    w, lane_trace = trace(a.rundir, "lane", vdd)
    traces = {"from the logic's code": lane_trace}
    if a.pullin:
        _, traces["4 codes early (make lane-pullin)"] = trace(a.pullin, "pullin-4", vdd)
    plot_eye(a.eye_png, w, vdd, corner, aperture, lane_trace[2][0])
    plot_training(a.training_png, traces, model_code, corner)


if __name__ == "__main__":
    try:
        main()
    except (lane.BenchError, wave.WaveError, OSError, KeyError) as e:
        print(f"lane_plots: {e}", file=sys.stderr)
        sys.exit(1)
