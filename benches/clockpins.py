"""Spacing, levels and duty of the four 8 GHz phases at the sampler clock pins."""
import numpy as np

PINS = ("cki", "ckq", "ckib", "ckqb")
PAIRS = (("cki", "ckq"), ("ckq", "ckib"), ("ckib", "ckqb"), ("ckqb", "cki"))
MIN_CYCLES = 2


class ClockPinError(ValueError):
    pass


def _crossings(t, v, level, rising):
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def _column(w, key, n):
    if key not in w:
        raise ClockPinError(f"no vector {key}")
    v = np.asarray(w[key], dtype=float)
    if v.ndim != 1 or len(v) != n:
        raise ClockPinError(f"{key} has {v.size} points, time has {n}")
    if not np.all(np.isfinite(v)):
        raise ClockPinError(f"{key} holds values that are not finite")
    return v


def measure(w, vdd, t_start, node="v(x1.{pin})"):
    """The four spacings (ps, rising crossings of vdd/2 from one pin to the next: CKI->CKQ,
    CKQ->CKIb, CKIb->CKQb, CKQb->CKI), and each pin's low and high level (V) and duty (%), averaged
    over the whole cycles after t_start. `node` names a pin's vector in w.
    Returns {"spacing_ps": {(a, b): ps}, "low_v": {pin: V}, "high_v": {pin: V}, "duty_pct": {pin: %}}."""
    if not vdd > 0:
        raise ClockPinError(f"vdd {vdd} is not positive")
    if "time" not in w:
        raise ClockPinError("no time vector")
    t = np.asarray(w["time"], dtype=float)
    if t.ndim != 1 or len(t) < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ClockPinError("the time vector is not a rising series of finite values")
    v = {p: _column(w, node.format(pin=p), len(t)) for p in PINS}

    rise, fall = {}, {}
    for p in PINS:
        rise[p] = _crossings(t, v[p], vdd / 2, True)
        fall[p] = _crossings(t, v[p], vdd / 2, False)
        rise[p] = rise[p][rise[p] > t_start]
        if len(rise[p]) < MIN_CYCLES + 1:
            raise ClockPinError(f"{p}: {len(rise[p])} rising crossings after {t_start:.4g} s, "
                                f"fewer than {MIN_CYCLES + 1}")

    low, high, duty = {}, {}, {}
    for p in PINS:
        r = rise[p]
        period = np.diff(r)
        if np.any(np.abs(period - np.median(period)) > 0.25 * np.median(period)):
            raise ClockPinError(f"{p}: cycles from {period.min():.4g} to {period.max():.4g} s long")
        lows, highs, duties = [], [], []
        for r0, r1 in zip(r[:-1], r[1:]):
            f = fall[p][(fall[p] > r0) & (fall[p] < r1)]
            if len(f) != 1:
                raise ClockPinError(f"{p}: {len(f)} falling crossings in the cycle from {r0:.4g} s")
            cycle = (t >= r0) & (t <= r1)
            lows.append(v[p][cycle].min())
            highs.append(v[p][cycle].max())
            duties.append((f[0] - r0) / (r1 - r0) * 100)
        low[p], high[p], duty[p] = float(np.mean(lows)), float(np.mean(highs)), float(np.mean(duties))

    spacing = {}
    for a, b in PAIRS:
        # each whole cycle of a, to the first rising edge of b after its start
        gaps = []
        for r0 in rise[a][:-1]:
            nxt = rise[b][rise[b] > r0]
            if len(nxt):
                gaps.append(nxt[0] - r0)
        if len(gaps) < MIN_CYCLES:
            raise ClockPinError(f"{a} to {b}: {len(gaps)} spacings after {t_start:.4g} s")
        spacing[(a, b)] = float(np.mean(gaps)) * 1e12
    return {"spacing_ps": spacing, "low_v": low, "high_v": high, "duty_pct": duty}


def report_lines(m):
    """The `name = value` lines of a measurement, in the lane bench's naming."""
    out = [f"clock_spacing_ps_{a}_{b} = {m['spacing_ps'][(a, b)]:.2f}" for a, b in PAIRS]
    for p in PINS:
        out.append(f"clock_low_v_{p} = {m['low_v'][p]:.4f}")
        out.append(f"clock_high_v_{p} = {m['high_v'][p]:.4f}")
        out.append(f"clock_duty_pct_{p} = {m['duty_pct'][p]:.2f}")
    return out
