#!/usr/bin/env python3
"""Transistor pulse decks on the three channels at three CTLE codes against the model's AC-based pulse, and
the model's ranking of the codes against the decks'.

    python3 benches/ctle_pulses.py --dir build/ctle-pulses [--jobs 3]
"""
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import corner_header  # noqa: E402
import ctle_response  # noqa: E402
import model_runs  # noqa: E402
import spicewave as wave  # noqa: E402
from run_setup import SetupError, setup  # noqa: E402
from model import channel, ctle_pulse, pulse as lane_pulse, stateye  # noqa: E402

CORNERS = ("typical", "slow_hot")
CODES = (0, 6, 15)
RANK_CORNER = "typical"
AGREEMENT_MAX = 10.0        # % of the deck's peak, worst over the window
UI = model_runs.UI
BATHTUB_STEP = 1e-12
OPENING_STEP = 0.1e-12
REVIEW_WINDOW = (1.0e-9, 40 * UI)   # the window that every channel had before it followed the channel


class PulsesError(Exception):
    pass


def folder(d):
    """A run folder of its own, with the kit's .spiceinit."""
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(corner_header.spiceinit_text())
    return d


def post2(ours, deck, found):
    """The second post-cursor's difference (% of the deck's), where agreement() does not give it."""
    if "post2_pct" in found:
        return found["post2_pct"], tuple(found["post2_v"])
    tau = deck["tau_start_s"] + np.arange(len(deck["h_v"])) * deck["dt_s"]
    at = found["tau_main_s"] + 2 * UI
    a, b = float(np.interp(at, tau, ours["h_v"])), float(np.interp(at, tau, deck["h_v"]))
    return (a - b) / b * 100, (a, b)


def ac_pulse(response, member, code, **window):
    return ctle_pulse.pulse(response, code, 2 * model_runs.TX_SWING, model_runs.TX_EDGE, member.length, **window)


def outside_after(response, member, code, start, span):
    """What the window [start, start + span) leaves of the AC-based pulse after it, read on 10 ns from 2 ns
    before the channel's own window: the largest |h| (% of the pulse's peak) and the sum of the cursors
    (% of the main cursor, the cursors taken at the main lobe's middle)."""
    window = channel.pulse_window(member.length, model_runs.TX_EDGE)
    wide = ac_pulse(response, member, code, tau_start=window.start - 2e-9, span=10e-9)
    tau = wide["tau_start_s"] + np.arange(len(wide["h_v"])) * wide["dt_s"]
    h = np.asarray(wide["h_v"])
    after = float(np.abs(h[tau >= start + span]).max() / h.max() * 100)
    centre = lane_pulse.tau_main({"pulse": ac_pulse(response, member, code)})
    k = np.arange(1, int((tau[-1] - centre) / UI) + 1)
    k = k[centre + k * UI >= start + span]
    cursors = np.interp(centre + k * UI, tau, h)
    return after, float(cursors.sum() / np.interp(centre, tau, h) * 100)


def peak_distortion_eye(deck):
    """The decks' eye: c_0 less the sum of every other |c_k|, at the best instant over the UI around the
    main lobe, and the time over the UI for which it stays open."""
    params = {"ui_s": UI, "pulse": deck}
    low = lane_pulse.tau_low(params)
    taus = low + np.arange(0, UI, deck["dt_s"])
    eyes = np.array([stateye.worst_case_eye(params, t) for t in taus])
    return float(eyes.max()), float(np.count_nonzero(eyes > 0) * deck["dt_s"])


def statistical_opening(params, ber):
    """(width, height) of the statistical eye at ber: the instants around the bathtub's lowest point
    whose rate stays under ber, and the eye's height at their middle. Width 0 where the rate never
    falls under ber."""
    tub = stateye.Bathtub(params, step=BATHTUB_STEP)
    best = float(tub.taus[int(np.argmin(tub.logs[:-1]))])
    taus = best + np.arange(-UI / 2, UI / 2, OPENING_STEP)
    under = tub.rate(taus) <= ber
    middle = int(np.argmin(np.abs(taus - best)))
    if not under[middle]:
        return 0.0, stateye.eye_height(params, best, ber)
    left = right = middle
    while left > 0 and under[left - 1]:
        left -= 1
    while right < len(taus) - 1 and under[right + 1]:
        right += 1
    centre = (taus[left] + taus[right]) / 2
    return float(taus[right] - taus[left] + OPENING_STEP), stateye.eye_height(params, centre, ber)


def run_all(base, jobs):
    """Every ngspice run, at most `jobs` at once: the model's parameters at RANK_CORNER, and at each corner
    the CTLE's AC run and the pulse decks. Returns {key: (result, CPU-s)}."""
    runs = {}
    for corner in CORNERS:
        try:
            d, _, header, cells, vdd = setup(argparse.Namespace(corner=corner, dir=os.path.join(base, corner),
                                                                cwire=None), model_runs.BLOCKS)
        except SetupError as e:
            raise PulsesError(str(e)) from None
        if corner == RANK_CORNER:
            runs["params", corner] = (model_runs.measure, (os.path.join(d, "model"), header, cells, vdd, corner))
        runs["ac", corner] = (ctle_response.run, (folder(os.path.join(d, "ac")), header, cells, vdd))
        for member in channel.FAMILY:
            for code in CODES:
                plan = model_runs.pulse_plan(os.path.join(ROOT, member.spice), member.length, code)
                runs["deck", corner, member.target_db, code] = (
                    model_runs.pulse_run, (folder(os.path.join(d, f"{member.name}_c{code}")), header, cells, vdd, plan))

    def one(key):
        function, args = runs[key]
        result = function(*args)
        return (result, result["cost"]["total_cpu_s"]) if key[0] == "params" else result

    done = {}
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    futures = {pool.submit(one, key): key for key in runs}
    try:
        for future in as_completed(futures):
            key = futures[future]
            try:
                done[key] = future.result()
            except (model_runs.RunError, wave.WaveError, ctle_pulse.ResponseError) as e:
                raise PulsesError(f"{' '.join(map(str, key))}: {e}") from None
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return done


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", required=True)
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    a = ap.parse_args()
    wall = time.time()
    base = os.path.abspath(a.dir)

    print(f"# windows after the bit's start, from each channel's own pulse (edges {model_runs.TX_EDGE * 1e12:g} ps)")
    for member in channel.FAMILY:
        plan = model_runs.pulse_plan(os.path.join(ROOT, member.spice), member.length)
        w = plan.window
        print(f"# {member.name}: channel's lobe {w.lobe * 1e9:.4f} ns, under {channel.TAIL_LEVEL * 100:g} % of its "
              f"peak from {w.tail_end * 1e9:.3f} ns; window {w.start * 1e9:.3f} ns + {w.span / UI:.0f} UI, clocks "
              f"placed for a peak at {w.peak_guess * 1e9:.3f} ns, arrival {w.arrival * 1e9:.4f} ns; lone 1 at bit "
              f"{plan.pulse_bit}, pair at {plan.pair_bit}, template {plan.template[0] * 1e9:.3f} to "
              f"{plan.template[1] * 1e9:.3f} ns, tstop {plan.tstop * 1e9:.3f} ns")
    print(f"# window check: peak at least {channel.EDGE_GUARD * 1e12:g} ps from either edge, |h| outside under "
          f"{channel.OUTSIDE_MAX * 100:g} % of the peak")

    done = run_all(base, a.jobs)
    responses = {corner: done["ac", corner][0] for corner in CORNERS}
    params = done["params", RANK_CORNER][0]

    # the decks against the AC-based pulse
    print(f"\n# {len(CORNERS) * len(channel.FAMILY) * len(CODES)} pulse decks against the AC-based pulse on the deck's "
          "window; differences in % of the deck's peak (worst) or of the deck's own cursor, post-cursors model / "
          "deck in mV")
    print(f"# outside: the deck's largest |h| before and after the window as read ({model_runs.SEEN_BEFORE / UI:g} UI "
          "before, until the pair arrives after), % of the peak; model after: the AC-based pulse's after the "
          "window, and the cursors it leaves, % of the main cursor")
    print(f"{'corner':<9}{'channel':>8}{'code':>5}{'peak mV':>9}{'at ns':>8}{'worst %':>9}{'main %':>8}"
          f"{'post1 %':>9}{'post2 %':>9}{'post1 mV':>15}{'post2 mV':>15}{'outside % before/after':>24}"
          f"{'model after %':>14}{'left %':>8}{'CPU-s':>7}")
    rows = []
    for corner in CORNERS:
        for member in channel.FAMILY:
            for code in CODES:
                deck, cpu = done["deck", corner, member.target_db, code]
                ours, found = ctle_response.compare(responses[corner], deck, member.target_db, code)
                second, second_v = post2(ours, deck, found)
                window = channel.pulse_window(member.length, model_runs.TX_EDGE)
                after, left = outside_after(responses[corner], member, code, window.start, window.span)
                rows.append((found["worst_pct"], corner, member.name, code))
                print(f"{corner:<9}{member.name:>8}{code:>5}{deck['peak_v'] * 1e3:>9.2f}"
                      f"{deck['tau_peak_s'] * 1e9:>8.4f}{found['worst_pct']:>9.2f}{found['main_pct']:>+8.2f}"
                      f"{found['post1_pct']:>+9.2f}{second:>+9.2f}"
                      f"{found['post1_v'][0] * 1e3:>7.2f}/{found['post1_v'][1] * 1e3:<7.2f}"
                      f"{second_v[0] * 1e3:>7.2f}/{second_v[1] * 1e3:<7.2f}"
                      f"{deck['outside_before_pct']:>12.3f}/{deck['outside_after_pct']:<11.3f}"
                      f"{after:>14.3f}{left:>8.2f}{cpu:>7.2f}")
    worst = max(rows)
    over = [r for r in rows if r[0] > AGREEMENT_MAX]
    print(f"ctle_pulses_worst_pct = {worst[0]:.2f}  ({worst[1]}, {worst[2]}, code {worst[3]})")
    print(f"# {len(over)} of {len(rows)} decks over the plan's {AGREEMENT_MAX:g} %")

    # the review's fixed window on the AC-based pulse
    print(f"\n# the fixed window of {REVIEW_WINDOW[0] * 1e9:g} ns and {REVIEW_WINDOW[1] / UI:.0f} UI, window check on "
          "the AC-based pulse")
    for corner in CORNERS:
        for member in channel.FAMILY:
            for code in CODES:
                try:
                    ac_pulse(responses[corner], member, code, tau_start=REVIEW_WINDOW[0], span=REVIEW_WINDOW[1])
                    verdict = "passes"
                except ctle_pulse.ResponseError as e:
                    verdict = f"fails: {str(e).split(': ', 1)[1]}"
                after, left = outside_after(responses[corner], member, code, *REVIEW_WINDOW)
                print(f"# {corner:<9}{member.name:>6} code {code:>2}: after it {after:.3f} % of the peak, cursors "
                      f"left {left:.2f} % of the main; {verdict}")

    # the model's ranking of the codes against the decks'
    print(f"\n# ranking at {RANK_CORNER}: the model's statistical eye at {stateye.SCAN_BER:g} (width, then height) "
          f"with the AC-based pulse on the channel's window and {RANK_CORNER}'s measured noise and sampler (CTLE "
          f"noise at code {model_runs.CTLE_CODE}), against the decks' peak-distortion eye (its width open, then its height)")
    print("# " + stateye.assumptions(params))
    verdicts = []
    for member in channel.FAMILY:
        model = {}
        for code in range(ctle_pulse.CODES):
            p = dict(params, pulse=ac_pulse(responses[RANK_CORNER], member, code))
            model[code] = statistical_opening(p, stateye.SCAN_BER)
        decks = {code: peak_distortion_eye(done["deck", RANK_CORNER, member.target_db, code][0]) for code in CODES}
        print(f"{member.name}: " + "  ".join(f"{code}: {model[code][0] * 1e12:.1f} ps {model[code][1] * 1e3:.1f} mV"
                                             for code in range(ctle_pulse.CODES)))
        for code in CODES:
            print(f"{member.name} code {code:>2}: decks' peak-distortion eye {decks[code][0] * 1e3:7.2f} mV (open "
                  f"{decks[code][1] * 1e12:4.1f} ps), model {model[code][0] * 1e12:5.1f} ps, "
                  f"{model[code][1] * 1e3:7.2f} mV")
        # both ranked as the training ranks: the time the eye stays open, then its height
        deck_best = max(CODES, key=lambda c: decks[c][::-1])
        model_best = max(CODES, key=lambda c: model[c])
        overall = max(range(ctle_pulse.CODES), key=lambda c: model[c])
        verdict = "agree" if abs(deck_best - model_best) <= 1 else "miss"
        verdicts.append((member.name, verdict))
        print(f"{member.name}: best of codes {', '.join(map(str, CODES))} by width, then height: decks {deck_best}, "
              f"model {model_best}; by height alone: decks {max(CODES, key=lambda c: decks[c][0])}, model "
              f"{max(CODES, key=lambda c: model[c][1])}; the model's best of all {ctle_pulse.CODES}: {overall}; "
              f"{verdict}")

    # cost
    spice = {}
    for key, (_, cpu) in done.items():
        spice[key[0]] = spice.get(key[0], 0.0) + cpu
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"\n# ngspice CPU-s: decks {spice['deck']:.1f}, AC runs {spice['ac']:.1f}, model parameters at "
          f"{RANK_CORNER} {spice['params']:.1f}; this script {own.ru_utime + own.ru_stime:.1f}; wall "
          f"{time.time() - wall:.1f} s with {a.jobs} at once")
    print("ctle_pulses_ranking = " + ", ".join(f"{name} {v}" for name, v in verdicts))
    if over:
        raise PulsesError(f"{len(over)} of {len(rows)} decks miss the AC-based pulse by more than "
                          f"{AGREEMENT_MAX:g} % of their peak: " + ", ".join(f"{c} {n} code {k} ({x:.2f} %)"
                                                                          for x, c, n, k in sorted(over, reverse=True)))


if __name__ == "__main__":
    try:
        main()
    except (PulsesError, model_runs.RunError, wave.WaveError, ctle_pulse.ResponseError) as e:
        print(f"ctle_pulses: {e}", file=sys.stderr)
        sys.exit(1)
