#!/usr/bin/env python3
"""Jitter tolerance plot of a finished model run: python3 tools/jtol_plot.py RUNDIR OUT.png RUN_NAME"""
import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from lane_plots import run_corner  # noqa: E402

ROW_HZ, ROW_UIPP = 10e6, 0.3


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run")
    ap.add_argument("png")
    ap.add_argument("name", help="the run, as the plot's title names it")
    a = ap.parse_args()
    with open(os.path.join(a.run, "logic_on_model.json")) as f:
        by_hz = json.load(f)["jitter_tolerance"]["by_hz"]
    corner, _ = run_corner(a.run)
    points = sorted((float(hz), r["uipp"], r.get("below_max", True)) for hz, r in by_hz.items())
    missing = [hz for hz, uipp, _ in points if uipp is None]
    if missing or not points:
        sys.exit(f"jtol_plot: no tolerance at {missing or 'any frequency'} in {a.run}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=72)
    ax.loglog([p[0] / 1e6 for p in points], [p[1] for p in points], "o-", color="C0", label="model, logic in the loop")
    for hz, uipp, bounded in points:
        if not bounded:
            ax.annotate("no miss", (hz / 1e6, uipp), fontsize=6)
    ax.plot([ROW_HZ / 1e6], [ROW_UIPP], "v", color="C3", label="row: 0.3 UIpp at 10 MHz")
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerated at estimated BER 1e-12 (UIpp)")
    ax.set_title(f"jitter tolerance, {corner}, {a.name}", fontsize=7)
    from matplotlib.ticker import FormatStrFormatter
    ax.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    ax.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.tick_params(labelsize=6)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(a.png, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()
