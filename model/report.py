#!/usr/bin/env python3
"""The link model's figures at one corner, from the parameters that benches/model_runs.py wrote."""
import argparse
import sys

import numpy as np

# as model.NAME from the project's root, or on its own with model/ on the path
try:
    from . import lane_model, pulse, stateye
except ImportError:
    import lane_model
    import pulse
    import stateye


def figures(params, codes=()):
    """The model's eyes, opening and lock codes as a list of (name, value, unit) rows."""
    ber = stateye.BER_TARGET
    tau_best, height = stateye.best_phase(params, ber)
    left, right = stateye.horizontal_opening(params, ber, centre=tau_best)
    rows = [
        ("best sampling instant after the bit's start", tau_best * 1e12, "ps"),
        ("deterministic PRBS7 eye at the best instant", stateye.deterministic_eye(params, tau_best) * 1e3, "mV"),
        ("worst-pattern eye at the best instant", stateye.worst_case_eye(params, tau_best) * 1e3, "mV"),
        (f"eye height at BER {ber:.0e} at the best instant", height * 1e3, "mV"),
        (f"BER at the best instant, threshold 0", stateye.error_rate(params, tau_best), ""),
        (f"horizontal opening at BER {ber:.0e}", (right - left) / params["ui_s"] if left is not None else 0.0, "UI"),
    ]
    locks, balance = lane_model.lock_codes(params)
    for c in locks:
        taus = lane_model.sampling_taus(params, c)
        rows += [(f"bang-bang lock between codes {c} and {(c + 1) % 64}: D0, D1 after the eye centre",
                  (np.mean([taus[0], taus[2]]) - tau_best) * 1e12, "ps"),
                 (f"deterministic eye at the data clocks, code {c}", lane_model.data_clock_eye(params, c) * 1e3,
                  "mV")]
    best = max(range(64), key=lambda c: lane_model.data_clock_eye(params, c))
    rows.append((f"largest deterministic eye at the data clocks: code {best}",
                 lane_model.data_clock_eye(params, best) * 1e3, "mV"))
    for c in codes:
        rows.append((f"deterministic eye at the data clocks, code {c}", lane_model.data_clock_eye(params, c) * 1e3,
                     "mV"))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("params", help="model_params.json of a corner")
    ap.add_argument("--codes", default="", help="more interpolator codes to give the data clocks' eye at")
    a = ap.parse_args()
    try:
        params = pulse.load(a.params)
    except (OSError, pulse.ParamsError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    codes = [int(c) for c in a.codes.split(",") if c.strip()]
    print(f"# corner {params.get('corner', 'unnamed')}; every error rate is an {stateye.assumptions(params)}")
    for name, value, unit in figures(params, codes):
        print(f"{name:<72} {value:12.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
