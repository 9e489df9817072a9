"""The lane's pulse response at the data sampler input, and the waveform of any bit pattern.

The transmitter sends bit m over [t0 + m UI, t0 + (m+1) UI) (the lane deck's timing), and the
differential voltage at the data sampler input is the superposition

    v(t) = v0 + sum_m b_m h(t - t0 - m UI)

where v0 is the level of a long run of zeros and h(tau) the response to a lone 1 among zeros, both
from the same transistor run (benches/model_runs.py). h is known on [tau_start, tau_end) and taken as
zero outside, so a bit older than the window no longer counts. Deciding bit n at t = t0 + n UI + tau
gives the cursors

    v = v0 + sum_k b_(n-k) c_k,   c_k = h(tau + k UI)

with c_0 the main cursor, k > 0 the post-cursors (earlier bits) and k < 0 the pre-cursors.
"""
import json
import math

import numpy as np


class ParamsError(ValueError):
    pass


PINS = ("cki", "ckq", "ckib", "ckqb")


def _number(params, path):
    node = params
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ParamsError(f"model parameters: {'.'.join(path)} is missing")
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise ParamsError(f"model parameters: {'.'.join(path)} = {node!r} is not a finite number")
    return float(node)


def _series(params, path, length=None, least=2):
    node = params
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ParamsError(f"model parameters: {'.'.join(path)} is missing")
        node = node[key]
    try:
        a = np.asarray(node, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"model parameters: {'.'.join(path)} is not a list of numbers") from None
    if a.ndim != 1 or (length is not None and len(a) != length) or len(a) < least:
        raise ParamsError(f"model parameters: {'.'.join(path)} has the wrong length ({a.size})")
    if not np.all(np.isfinite(a)):
        raise ParamsError(f"model parameters: {'.'.join(path)} holds values that are not finite")
    return a


def check(params):
    """Raise ParamsError unless params holds every figure the model reads, each finite and of the right
    shape and sign. Returns params."""
    if not isinstance(params, dict):
        raise ParamsError(f"model parameters: a dict is expected, not {type(params).__name__}")
    for path in (("ui_s",), ("pulse", "dt_s"), ("sampler", "lsb_v"), ("clock", "period_s")):
        if _number(params, path) <= 0:
            raise ParamsError(f"model parameters: {'.'.join(path)} must be positive")
    for path in (("noise", "ctle_rms_v"), ("noise", "sampler_rms_v"), ("bias", "wake_s")):
        if _number(params, path) < 0:
            raise ParamsError(f"model parameters: {'.'.join(path)} must not be negative")
    for path in (("t0_s",), ("pulse", "tau_start_s"), ("pulse", "v0_v"), ("pulse", "tau_peak_s"),
                 ("sampler", "offset_v"), ("sampler", "aperture_s"), ("clock", "i_cross_s")):
        _number(params, path)
    h = _series(params, ("pulse", "h_v"), least=16)
    start, dt = params["pulse"]["tau_start_s"], params["pulse"]["dt_s"]
    if not start <= params["pulse"]["tau_peak_s"] < start + len(h) * dt:
        raise ParamsError("model parameters: pulse.tau_peak_s lies outside the pulse's window")
    if h.max() <= 0:
        raise ParamsError("model parameters: the pulse has no positive peak")
    for pin in PINS:
        _series(params, ("clock", "delay_s", pin), length=64)
    if _number(params, ("trim_wake", "dt_s")) <= 0:
        raise ParamsError("model parameters: trim_wake.dt_s must be positive")
    zero = _series(params, ("trim_wake", "zero_lsb"), least=1)
    bits = params["trim_wake"].get("bit_lsb")
    if not isinstance(bits, list) or len(bits) != 7:
        raise ParamsError("model parameters: trim_wake.bit_lsb must hold one series for each of the 7 bits")
    for i in range(7):
        _series({"trim_wake": {f"bit_lsb[{i}]": bits[i]}}, ("trim_wake", f"bit_lsb[{i}]"), length=len(zero), least=1)
    return params


def load(path):
    with open(path) as f:
        try:
            params = json.load(f)
        except json.JSONDecodeError as e:
            raise ParamsError(f"{path}: not JSON ({e})") from None
    return check(params)


def window(params):
    """(tau_start, tau_end) of the pulse's window, s."""
    p = params["pulse"]
    return p["tau_start_s"], p["tau_start_s"] + len(p["h_v"]) * p["dt_s"]


def h(params, tau):
    """h(tau), V: the response to a lone 1 at tau after its bit's start; zero outside the window."""
    p = params["pulse"]
    grid = p["tau_start_s"] + np.arange(len(p["h_v"])) * p["dt_s"]
    return np.interp(tau, grid, p["h_v"], left=0.0, right=0.0)


def waveform(params, bits, times):
    """v(t) at the given instants (s, lane deck timing), noise off. Before bit 0 the line holds bit 0's
    level and after the last bit the last bit's, as the lane deck's transmitter does."""
    bits = np.asarray(bits, dtype=float)
    times = np.asarray(times, dtype=float)
    if bits.ndim != 1 or not len(bits):
        raise ValueError("waveform: bits must be a non-empty sequence")
    ui, t0 = params["ui_s"], params["t0_s"]
    start, end = window(params)
    span = int(math.ceil((end - start) / ui)) + 1
    newest = np.floor((times - t0 - start) / ui).astype(int)
    m = newest[..., None] - np.arange(span)
    tau = times[..., None] - t0 - m * ui
    b = bits[np.clip(m, 0, len(bits) - 1)]
    return params["pulse"]["v0_v"] + np.sum(b * h(params, tau), axis=-1)


def cursors(params, tau, ui=None):
    """(k, c_k) for every k whose tau + k UI lies in the window; tau is the sampling instant after the
    decided bit's start."""
    ui = params["ui_s"] if ui is None else ui
    start, end = window(params)
    k = np.arange(int(math.ceil((start - tau) / ui)), int(math.floor((end - tau) / ui)) + 1)
    k = k[(tau + k * ui >= start) & (tau + k * ui < end)]
    return k, h(params, tau + k * ui)


def tau_main(params):
    """The middle of the pulse's main lobe: halfway between the instants where h crosses half its peak
    on either side of the peak."""
    p = params["pulse"]
    h = np.asarray(p["h_v"])
    top = int(np.argmax(h))
    half = h[top] / 2
    left, right = top, top
    while left > 0 and h[left - 1] >= half:
        left -= 1
    while right < len(h) - 1 and h[right + 1] >= half:
        right += 1
    # the half-height crossings, by linear interpolation on the grid
    lo = left - (h[left] - half) / (h[left] - h[left - 1]) if left > 0 else left
    hi = right + (h[right] - half) / (h[right] - h[right + 1]) if right < len(h) - 1 else right
    return p["tau_start_s"] + (lo + hi) / 2 * p["dt_s"]


def tau_low(params):
    """Start of the UI centred on the pulse's main lobe: a sample is taken as deciding the bit whose main
    lobe is nearest, so its tau lies in [tau_low, tau_low + UI)."""
    return tau_main(params) - params["ui_s"] / 2


def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a non-zero seed: the lane bench's sequence."""
    s, out = seed, np.empty(n, dtype=np.uint8)
    for i in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out[i] = b
    return out
