#!/usr/bin/env python3
"""Bench `idle`: the whole transistor lane through an idle entry and its wake, power and wake times."""
import argparse
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clockpins  # noqa: E402
import lane  # noqa: E402
import model_runs  # noqa: E402
import pi_code  # noqa: E402
import spicewave as wave  # noqa: E402

T8 = lane.T8
EDGE = 20e-12               # pd and rstb ramps, as the logic's bridges drive them
TMAX = 3e-12
PI_CODE = 0
IREF = 20e-6
PINS = ("cki", "ckq", "ckib", "ckqb")

# phases of the transient, in 8 GHz periods
RELEASE_PERIODS = 12        # dividers released at 1.5 ns, as in the lane deck
RUN_PERIODS = 24            # idle entry at 3 ns; slow_cold's clocks run cleanly from about 1.3 ns
CHECK_PERIODS = 8           # the run's last periods, where the clocks must run cleanly
IDLE_PERIODS = 32           # 4 ns: nbias falls with a time constant of about 1.6 ns
POWER_PERIODS = 8           # the idle's last periods, where the power is taken
# rstb rises well inside the sequencer's WAKE_TIME, because 40 ns would cost over 1000 CPU-s to
# simulate. The bench checks instead that every analog block has woken before it.
WAKE_PERIODS = 40
AFTER_PERIODS = 10          # after rstb: 90 % of the first ckword high phase of 1 ns

# the sequencer, in clk_ref cycles of 2 ns
CLK_REF = 2e-9
WAKE_TIME = 20
QUALIFY_WINDOW = 16

SETTLE_TOL = 0.01
RAIL_TOL = 0.05
DUTY_TOL = 2.0              # percent
SPACING_TOL = 2e-12
HALF_PERIOD_TOL = 0.10
MIN_GOOD_CYCLES = 4


class BenchError(Exception):
    pass


def timeline():
    """Times of the transient: release, idle entry, wake, rstb, stop."""
    release = RELEASE_PERIODS * T8
    idle = RUN_PERIODS * T8
    wake = idle + IDLE_PERIODS * T8
    rstb = wake + WAKE_PERIODS * T8
    stop = rstb + AFTER_PERIODS * T8
    return {"release": release, "idle": idle, "wake": wake, "rstb": rstb, "stop": stop}


def deck_text(name, header, cells, vdd, times):
    statics = [f"Vc{i} c{i} 0 {{vdd*{(lane.CTLE_CODE >> i) & 1}}}" for i in range(4)]
    for prefix in lane.TRIM_NAMES:
        statics += [f"V{prefix}{i} {prefix}{i} 0 {{vdd*{(64 >> i) & 1}}}" for i in range(7)]
    statics += [f"Vsel{i} sel{i} 0 {{vdd*{v}}}" for i, v in enumerate(pi_code.lines(PI_CODE))]
    meters = [f"Vm_{m} {'vdd_ramp' if m in lane.RAMPED else 'vdd'} vdd_{m} 0" for m in lane.METERS]
    t_idle, t_wake, t_rstb = times["idle"], times["wake"], times["rstb"]
    pd = f"0 0 {t_idle:.4e} 0 {t_idle + EDGE:.4e} {{vdd}} {t_wake:.4e} {{vdd}} {t_wake + EDGE:.4e} 0"
    rstb = (f"0 0 {times['release']:.4e} 0 {times['release'] + EDGE:.4e} {{vdd}} {t_idle:.4e} {{vdd}} "
            f"{t_idle + EDGE:.4e} 0 {t_rstb:.4e} 0 {t_rstb + EDGE:.4e} {{vdd}}")
    trims = " ".join(" ".join(f"{p}{i}" for i in range(7)) for p in lane.TRIM_NAMES)
    sels = " ".join(f"sel{i}" for i in range(32))
    outs = " ".join([f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)])
    supplies = " ".join(f"vdd_{m}" for m in lane.METERS)
    probes = (["v(pd)", "v(rstb)", "v(vdd)"] + [f"i(vm_{m})" for m in lane.METERS]
              + ["v(x1.nbias)", "v(x1.m1p)", "v(x1.m1n)", "v(x1.sp)", "v(x1.sn)"]
              + [f"v(x1.{p})" for p in PINS] + ["v(ck1g)", "v(ckword)"])
    return f"""* lahar idle: the whole transistor lane through idle entry, idle and wake
.include {header}
.include {cells}
.include {ROOT}/cells/rx_afe.sp
* as the lane deck: the analog groups on a steady supply, the groups with latches ramped over 150 ps
Vdd vdd 0 {{vdd}}
Vdr vdd_ramp 0 pwl(0 0 150p {{vdd}})
{chr(10).join(meters)}
* pads at the termination's common mode, 50 ohm a side
Vpadp padp_s 0 {model_runs.TX_CM}
Vpadn padn_s 0 {model_runs.TX_CM}
Rpadp padp_s padp 50
Rpadn padn_s padn 50
* bench clocks: I and Q at 8 GHz, 0.5 Vppd, CM 0.45 V, 50 ohm a side, from the common mode
{model_runs.bench_iq()}
* reference current
Iref 0 iref {IREF:.3e}
Rref iref 0 1Meg
Cref iref 0 1p
* CTLE code {lane.CTLE_CODE}, mid-scale trims, interpolator code {PI_CODE}, mute off
{chr(10).join(statics)}
Vmute mute 0 0
* the sequencer: pd and rstb together at idle entry, rstb after the wake
Vpd pd 0 pwl({pd})
Vrstb rstb 0 pwl({rstb})
X1 padp padn ckip ckin ckqp ckqn iref c0 c1 c2 c3 mute pd rstb
+ {trims}
+ {sels}
+ {outs} ck1g ckword
+ {supplies} 0 rx_afe
{model_runs.tran_tail(name, ' '.join(probes), times['stop'], TMAX, digits=6)}.end
"""


def column(w, key):
    if key not in w:
        raise BenchError(f"the run wrote no vector {key}")
    v = np.asarray(w[key], dtype=float)
    if v.shape != np.shape(w["time"]) or not np.all(np.isfinite(v)):
        raise BenchError(f"{key} is not a finite series as long as time")
    return v


def edge_time(t, v, level, rising, t_from, t_to):
    """The one crossing of `level` in the given sense between t_from and t_to."""
    x = wave.crossings(t, v, level, rising=rising)
    x = x[(x > t_from) & (x < t_to)]
    if len(x) != 1:
        raise BenchError(f"{len(x)} crossings where one edge was driven ({t_from:.4g} to {t_to:.4g} s)")
    return float(x[0])


def mean_power(t, v, i, t0, t1):
    """Mean of v*i over [t0, t1] (W)."""
    win = (t >= t0) & (t <= t1)
    if np.sum(win) < 3 or t1 <= t0:
        raise BenchError(f"fewer than 3 points between {t0:.4g} and {t1:.4g} s")
    return float(np.trapezoid(v[win] * i[win], t[win]) / (t[win][-1] - t[win][0]))


def period_means(t, v, t0, t1, period):
    """Means of v over the whole periods from t0 to t1: (starts, means)."""
    n = int(np.floor((t1 - t0) / period + 1e-9))
    if n < 1:
        raise BenchError(f"no whole period between {t0:.4g} and {t1:.4g} s")
    starts = t0 + period * np.arange(n)
    grid = np.linspace(0, period, 33)
    means = np.array([np.trapezoid(np.interp(s + grid, t, v), grid) / period for s in starts])
    return starts, means


def settle_time(t, v, ref, t_from, t_to, period=T8, tol=SETTLE_TOL):
    """Time from t_from to the start of the first period after which every period mean of v up to t_to
    is within tol of ref. Period means keep the 8 GHz ripple out of the verdict."""
    if ref == 0:
        raise BenchError("a running value of zero")
    starts, means = period_means(t, v, t_from, t_to, period)
    bad = np.nonzero(np.abs(means - ref) > tol * abs(ref))[0]
    if len(bad) == 0:
        return 0.0
    if bad[-1] == len(means) - 1:
        raise BenchError(f"still {means[-1]:.4g} against {ref:.4g} in the last period before {t_to:.4g} s")
    return float(starts[bad[-1] + 1] - t_from)


def pin_cycles(t, v, vdd):
    """Each cycle of a pin, rising crossing to rising crossing: (start, end, low, high, duty %)."""
    up = wave.crossings(t, v, vdd / 2, rising=True)
    down = wave.crossings(t, v, vdd / 2, rising=False)
    cycles = []
    for r0, r1 in zip(up[:-1], up[1:]):
        f = down[(down > r0) & (down < r1)]
        span = (t >= r0) & (t <= r1)
        duty = (f[0] - r0) / (r1 - r0) * 100 if len(f) == 1 else np.nan
        cycles.append((r0, r1, v[span].min(), v[span].max(), duty))
    return cycles


def clock_wake(w, vdd, t_from, t_to):
    """Time from t_from to the start of the first CKI cycle from which, up to t_to, all four sampler
    pins swing rail to rail with duty 50 +-2 % and rise 31.25 +-2 ps apart in the order CKI, CKQ,
    CKIb, CKQb. Returns (wake time, good cycles counted)."""
    t = w["time"]
    cycles = {p: [c for c in pin_cycles(t, column(w, f"v(x1.{p})"), vdd) if c[0] > t_from and c[1] < t_to]
              for p in PINS}
    rises = {p: np.array([c[0] for c in cycles[p]]) for p in PINS}
    # the other pins' cycles of the last CKI cycle judged must also end before t_to
    judged = [c for c in cycles["cki"] if c[1] < t_to - T8]

    def good(c):
        return (c[2] <= RAIL_TOL * vdd and c[3] >= (1 - RAIL_TOL) * vdd
                and abs(c[4] - 50) <= DUTY_TOL and abs(c[1] - c[0] - T8) <= 4 * SPACING_TOL)

    verdicts = []
    for c in judged:
        ok = good(c)
        prev = c[0]
        for p in PINS[1:]:
            i = np.searchsorted(rises[p], prev)
            if not ok or i == len(rises[p]):
                ok = False
                break
            ok = good(cycles[p][i]) and abs(rises[p][i] - prev - T8 / 4) <= SPACING_TOL
            prev = rises[p][i]
        if ok:
            nxt = rises["cki"][rises["cki"] > prev]
            ok = len(nxt) > 0 and abs(nxt[0] - prev - T8 / 4) <= SPACING_TOL
        verdicts.append(ok)
    verdicts = np.array(verdicts, dtype=bool)
    bad = np.nonzero(~verdicts)[0]
    first = bad[-1] + 1 if len(bad) else 0
    if len(verdicts) - first < MIN_GOOD_CYCLES:
        raise BenchError(f"the sampler pins run cleanly for only {len(verdicts) - first} cycles before "
                         f"{t_to:.4g} s")
    return float(judged[first][0] - t_from), int(len(verdicts) - first)


def first_toggle(t, v, vdd, t_from):
    """Time from t_from to the first cycle of a pin within a quarter of the 8 GHz period, whatever
    its duty and levels, and that cycle's duty (%)."""
    for c in pin_cycles(t, v, vdd):
        if c[0] > t_from and abs(c[1] - c[0] - T8) < T8 / 4:
            return float(c[0] - t_from), float(c[4])
    raise BenchError(f"no 8 GHz cycle after {t_from:.4g} s")


def first_good_edge(t, v, vdd, t_from, half_period, tol=HALF_PERIOD_TOL):
    """The first rising crossing after t_from from a full low to a full high that stays high for
    half_period +-tol. A high phase that the run's end cuts counts when it has lasted at least
    (1 - tol) half_period. A runt or a short pulse is not counted."""
    up = wave.crossings(t, v, vdd / 2, rising=True)
    down = wave.crossings(t, v, vdd / 2, rising=False)
    last = t_from
    for r in up[up > t_from]:
        f = down[down > r]
        end = f[0] if len(f) else t[-1]
        low = v[(t >= last) & (t <= r)].min(initial=np.inf)
        high = v[(t >= r) & (t <= end)].max(initial=-np.inf)
        if len(f):
            length_ok = abs(end - r - half_period) <= tol * half_period
        else:
            length_ok = end - r >= (1 - tol) * half_period
        if low <= RAIL_TOL * vdd and high >= (1 - RAIL_TOL) * vdd and length_ok:
            return float(r)
        last = end
    raise BenchError(f"no good rising edge with a {half_period * 1e12:.0f} ps high phase after "
                     f"{t_from:.4g} s")


def check_running(w, vdd, t0, t1):
    """The run's clocks between t0 and t1: the sampler pins steady, and ck1g and ckword toggling at
    1 GHz and 500 MHz with every ckword edge on a rising ck1g edge."""
    t = w["time"]
    win = (t >= t0) & (t <= t1)
    for key in [f"v(x1.{p})" for p in PINS] + ["v(ck1g)", "v(ckword)"]:
        column(w, key)
    pins = clockpins.measure({k: np.asarray(v)[win] for k, v in w.items()}, vdd, t0)
    for name, half, least in (("v(ck1g)", 2 * T8 * 2, 2), ("v(ckword)", 2 * T8 * 4, 1)):
        x = wave.crossings(t, column(w, name), vdd / 2)
        x = x[(x > t0) & (x < t1)]
        if len(x) < least:
            raise BenchError(f"{name} does not toggle between {t0:.4g} and {t1:.4g} s")
        if np.any(np.abs(np.diff(x) - half) > HALF_PERIOD_TOL * half):
            raise BenchError(f"{name} half periods {np.diff(x)} s, not {half:.4g} s")
    ck1g_up = wave.crossings(t, column(w, "v(ck1g)"), vdd / 2, rising=True)
    word = wave.crossings(t, column(w, "v(ckword)"), vdd / 2)
    for x in word[(word > t0) & (word < t1)]:
        lead = x - ck1g_up[ck1g_up <= x]
        if len(lead) == 0 or lead.min() > T8 / 2:
            raise BenchError(f"a ckword edge at {x:.4g} s follows no rising ck1g edge")
    return pins


def measure(w, vdd, times):
    t = w["time"]
    if t[-1] < 0.999 * times["stop"]:
        raise BenchError(f"the waveform ends at {t[-1]:.4g} s, short of {times['stop']:.4g} s")
    supply = column(w, "v(vdd)")
    pd, rstb = column(w, "v(pd)"), column(w, "v(rstb)")
    out = {}

    # running clocks and references
    t_check = times["idle"] - CHECK_PERIODS * T8
    out["pins"] = check_running(w, vdd, t_check, times["idle"])
    ref_from = times["idle"] - POWER_PERIODS * T8
    nbias = column(w, "v(x1.nbias)")
    cms = {"ctle1": (column(w, "v(x1.m1p)") + column(w, "v(x1.m1n)")) / 2,
           "ctle2": (column(w, "v(x1.sp)") + column(w, "v(x1.sn)")) / 2}
    out["nbias_run"] = float(np.mean(period_means(t, nbias, ref_from, times["idle"], T8)[1]))
    out["cm_run"] = {k: float(np.mean(period_means(t, v, ref_from, times["idle"], T8)[1]))
                     for k, v in cms.items()}

    # idle power
    t_pd = edge_time(t, pd, vdd / 2, True, times["idle"] - T8, times["idle"] + T8)
    t_park = edge_time(t, rstb, vdd / 2, False, times["idle"] - T8, times["idle"] + T8)
    p0, p1 = times["wake"] - POWER_PERIODS * T8, times["wake"]
    power = {m: mean_power(t, supply, column(w, f"i(vm_{m})"), p0, p1) for m in lane.METERS}
    half = (p0 + p1) / 2
    early = sum(mean_power(t, supply, column(w, f"i(vm_{m})"), p0, half) for m in lane.METERS)
    late = sum(mean_power(t, supply, column(w, f"i(vm_{m})"), half, p1) for m in lane.METERS)
    # The idle currents still fall at the end of the hold, which makes the figure an upper bound.
    # A rising one would make it a lower bound, so no figure is given then.
    if late > 1.02 * early:
        raise BenchError(f"the idle power rises over its window, {early * 1e6:.3f} then {late * 1e6:.3f} uW")
    out["power"] = power
    out["power_ref"] = IREF * mean_power(t, supply, np.ones_like(t), p0, p1)
    out["power_halves"] = (early, late)
    out["idle_entry"] = (t_pd, t_park)

    # wake from pd falling
    t_wake = edge_time(t, pd, vdd / 2, False, times["wake"] - T8, times["wake"] + T8)
    t_rstb = edge_time(t, rstb, vdd / 2, True, times["rstb"] - T8, times["rstb"] + T8)
    out["wake_bias"] = settle_time(t, nbias, out["nbias_run"], t_wake, times["stop"])
    out["wake_ctle_stage"] = {k: settle_time(t, cms[k], out["cm_run"][k], t_wake, times["stop"])
                              for k in cms}
    out["wake_ctle"] = max(out["wake_ctle_stage"].values())
    out["wake_clocks"], out["clock_cycles"] = clock_wake(w, vdd, t_wake, times["stop"])
    out["first_toggle"] = first_toggle(t, column(w, "v(x1.cki)"), vdd, t_wake)
    out["t_wake"], out["t_rstb"] = t_wake, t_rstb
    out["nbias_at_wake"] = float(np.interp(t_wake, t, nbias))
    late_analog = {k: out[k] for k in ("wake_bias", "wake_ctle", "wake_clocks") if t_wake + out[k] >= t_rstb}
    if late_analog:
        raise BenchError(f"rstb rose {(t_rstb - t_wake) * 1e9:.2f} ns after pd fell, before "
                         + ", ".join(f"{k} ({v * 1e9:.2f} ns)" for k, v in late_analog.items()))
    out["wake_ck1g"] = first_good_edge(t, column(w, "v(ck1g)"), vdd, t_rstb, 2 * T8 * 2) - t_rstb
    out["wake_ckword"] = first_good_edge(t, column(w, "v(ckword)"), vdd, t_rstb, 2 * T8 * 4) - t_rstb
    out["wake_dividers"] = max(out["wake_ck1g"], out["wake_ckword"])
    return out


def report(r, vdd):
    total = sum(r["power"].values()) + r["power_ref"]
    early, late = r["power_halves"]
    print(f"# idle entry: pd rose at {r['idle_entry'][0] * 1e9:.3f} ns, rstb fell at "
          f"{r['idle_entry'][1] * 1e9:.3f} ns, pd fell at {r['t_wake'] * 1e9:.3f} ns, rstb rose at "
          f"{r['t_rstb'] * 1e9:.3f} ns")
    print(f"# idle power of the blocks over the two halves of the window: {early * 1e6:.3f} and "
          f"{late * 1e6:.3f} uW, " + ("still falling, so power_mw is an upper bound" if late < early
                                       else "flat within 2 %"))
    print(f"power_mw = {total * 1e3:.5f}")
    for m in lane.METERS:
        print(f"power_{m}_uw = {r['power'][m] * 1e6:.4f}")
    print(f"power_ref_uw = {r['power_ref'] * 1e6:.4f}")
    print(f"# nbias when pd fell: {r['nbias_at_wake']:.4f} V, {r['nbias_at_wake'] / r['nbias_run'] * 100:.1f} % "
          f"of its running value")
    print(f"# running values: nbias {r['nbias_run']:.4f} V, CTLE output CM "
          + ", ".join(f"{k} {v:.4f} V" for k, v in r["cm_run"].items()))
    print("# CTLE stage wakes: " + ", ".join(f"{k} {v * 1e9:.3f} ns" for k, v in r["wake_ctle_stage"].items()))
    print(f"# CKI's first 8 GHz cycle after the wake starts {r['first_toggle'][0] * 1e9:.3f} ns after pd fell "
          f"(duty {r['first_toggle'][1]:.1f} %)")
    print(f"# sampler pins clean for {r['clock_cycles']} cycles from the clocks' wake to the end")
    print(f"# dividers: first good ck1g edge {r['wake_ck1g'] * 1e9:.3f} ns and ckword edge "
          f"{r['wake_ckword'] * 1e9:.3f} ns after rstb")
    analog = WAKE_TIME * CLK_REF
    window = QUALIFY_WINDOW * CLK_REF
    checks = [("wake_bias_ns", r["wake_bias"], analog, "WAKE_TIME"),
              ("wake_ctle_ns", r["wake_ctle"], analog, "WAKE_TIME"),
              ("wake_clocks_ns", r["wake_clocks"], analog, "WAKE_TIME"),
              ("wake_dividers_ns", r["wake_dividers"], window, "the first qualifier window")]
    for name, value, limit, label in checks:
        print(f"{name} = {value * 1e9:.3f}")
        print(f"# {name}: {label} is {limit * 1e9:.0f} ns, "
              f"{'met' if value <= limit else 'NOT met'}")
    print(f"# rstb rose {(r['t_rstb'] - r['t_wake']) * 1e9:.2f} ns after pd fell, not after the "
          f"sequencer's {analog * 1e9:.0f} ns, to keep the transient short, and every analog block had woken by then")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner")
    ap.add_argument("--dir")
    ap.add_argument("--cwire", type=float, help="wire load a net (working runs)")
    a = ap.parse_args()
    d, corner, header, cells, vdd = lane.setup(argparse.Namespace(
        corner=a.corner, dir=a.dir, cwire=a.cwire, behav=[], code=None, params=None))
    times = timeline()
    name = "idle"
    dat = os.path.join(d, name + ".dat")
    if os.path.exists(dat):
        os.remove(dat)
    print(f"# idle at {corner}: {times['stop'] * 1e9:.3f} ns of transient at a largest step of "
          f"{TMAX * 1e12:g} ps")
    start = time.monotonic()
    _, cpu = model_runs.spice(d, name, deck_text(name, header, cells, vdd, times))
    try:
        r = measure(wave.read_wrdata(dat), vdd, times)
        report(r, vdd)
    finally:
        print(f"# wall_s = {time.monotonic() - start:.0f}")
        print(f"# cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (BenchError, lane.BenchError, wave.WaveError, clockpins.ClockPinError, OSError) as e:
        print(f"idle: {e}", file=sys.stderr)
        sys.exit(1)
