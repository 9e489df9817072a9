"""The pulse response at the data sampler input for any channel and CTLE code, from the CTLE's AC runs.

The bench transmitter sends a lone 1 as a trapezoid of differential EMF, amplitude A (the step from the
zero level to the one level), width UI at half height and straight edges, from 50 ohm a side. Its
spectrum P(f) is channel.pulse_spectrum with the rise starting edge/2 before the bit's start, so tau
runs from the bit's start as in the pulse deck's h.

The channel's S-parameters (model/channel.py) hold both 150 fF pads and are referred to 50 ohm at both
ends. The source is 50 ohm, so it is matched, and the receiver's pins load the channel with the
reflection coefficient G of their own input impedance. The differential voltage at the pins is then

    V_pin = P S21 / 2 x (1 + G) / (1 - S22 G)

and the CTLE's AC run, which drives the pins (no pads) from 50 ohm a side, gives

    H = V_sampler / V_pin         (1 + G) / 2 = V_pin / E          at each code

with E the run's source EMF. The sampler input is V_pin H, and its pulse response h(tau) is the inverse
FFT of that, low-passed as the pulse deck's h (raised cosine, flat to 18 GHz, zero from 26 GHz). The run
holds the termination, both stages, their wires and the samplers' inputs, so the pads and the 50 ohm
ends are counted once, on the channel's side.
"""
import math

import numpy as np

# as model.NAME from the project's root, or on its own with model/ on the path
try:
    from . import channel, pulse as lane_pulse
except ImportError:
    import channel
    import pulse as lane_pulse

UI = channel.UI
DT = 0.5e-12                # s, the pulse deck's grid of h
LOWPASS = (18e9, 26e9)      # Hz, the pulse deck's low-pass of h
CODES = 16


class ResponseError(ValueError):
    pass


def check_response(f, pin, out):
    """Raise ResponseError unless f is a uniform grid from 0 and pin, out are finite complex series on it,
    one row a code. Returns (df, f_max)."""
    f = np.asarray(f, dtype=float)
    pin, out = np.asarray(pin), np.asarray(out)
    if f.ndim != 1 or len(f) < 3 or f[0] != 0:
        raise ResponseError("CTLE response: the frequency grid must start at 0 and hold 3 points at least")
    df = f[1] - f[0]
    if df <= 0 or np.abs(np.diff(f) - df).max() > 1e-6 * df:
        raise ResponseError("CTLE response: the frequency grid is not uniform")
    for name, a in (("pin", pin), ("out", out)):
        if a.ndim != 2 or a.shape[1] != len(f):
            raise ResponseError(f"CTLE response: {name} has shape {a.shape}, not (codes, {len(f)})")
        if not np.all(np.isfinite(a)):
            raise ResponseError(f"CTLE response: {name} holds values that are not finite")
    if pin.shape != out.shape:
        raise ResponseError("CTLE response: pin and out differ in their codes")
    if np.any(np.abs(pin) == 0):
        raise ResponseError("CTLE response: the pins' voltage is zero somewhere")
    return df, f[-1]


def lowpass(f, f_pass=LOWPASS[0], f_stop=LOWPASS[1]):
    gain = np.clip((f_stop - np.asarray(f, dtype=float)) / (f_stop - f_pass), 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * gain)


def channel_sparams(length):
    def sparams(f):
        net = channel.channel(f, length)
        return net.s[:, 1, 0], net.s[:, 1, 1]
    return sparams


def pin_response(f, pin_over_emf, length=channel.LENGTH, sparams=None):
    """V_pin over the transmitter's differential EMF through the channel into the receiver's pins.
    sparams, where given, maps f to (S21, S22) in place of the channel of that length."""
    s21, s22 = (sparams or channel_sparams(length))(f)
    g = 2 * pin_over_emf - 1
    return s21 / 2 * (1 + g) / (1 - s22 * g)


def pulse(response, code, amp, edge, length=channel.LENGTH, dt=DT, tau_start=None, span=None,
          filtered=True, sparams=None):
    """h(tau) at the sampler input for a lone 1 of EMF amplitude amp and edges edge (0-100 %) through the
    channel of stripline length (m), at the CTLE code, from response = {"f", "pin", "out"} of the AC run
    (pin and out are V_pin / E and V_sampler / E, one row a code). The product is taken as zero above
    the run's last frequency. Returns a dict in the form of the pulse deck's h: tau_start_s, dt_s, h_v,
    peak_v, tau_peak_s, and v0_v, the linear response to a long run of zeros (-amp / 2). The window is
    the channel's own (channel.pulse_window) unless tau_start or span is given, and the pulse must lie
    in it (channel.window_check, over the transform's whole period)."""
    window = channel.pulse_window(length, edge)
    tau_start = window.start if tau_start is None else tau_start
    span = window.span if span is None else span
    f, pin, out = response["f"], np.asarray(response["pin"]), np.asarray(response["out"])
    df, f_max = check_response(f, pin, out)
    if not 0 <= code < len(pin):
        raise ResponseError(f"CTLE response: no code {code} among {len(pin)}")
    n = int(round(1 / (df * dt)))
    if abs(n * df * dt - 1) > 1e-9:
        raise ResponseError(f"CTLE response: 1 / (df dt) = {1 / (df * dt):.4f} is not a whole number")
    if len(f) > n // 2 + 1:
        raise ResponseError(f"CTLE response: the run reaches {f_max / 1e9:g} GHz, beyond the grid's "
                            f"{1 / (2 * dt) / 1e9:g} GHz")
    if span > n * dt / 2:
        raise ResponseError("CTLE response: the grid's period is too short for the window")
    if filtered and f_max < LOWPASS[1]:
        raise ResponseError(f"CTLE response: the run stops at {f_max / 1e9:g} GHz, below the low-pass's "
                            f"{LOWPASS[1] / 1e9:g} GHz")

    cascade = pin_response(f, pin[code], length, sparams) * out[code] / pin[code]
    v = channel.pulse_spectrum(f, amp, UI, edge, -edge / 2) * cascade
    if filtered:
        v = v * lowpass(f)
    full = np.zeros(n // 2 + 1, dtype=complex)
    full[:len(f)] = v
    h_all = np.fft.irfft(full, n=n) * n * df
    try:
        channel.window_check(np.arange(n) * dt, h_all, tau_start, span, period=n * dt)
    except channel.WindowError as e:
        raise ResponseError(f"CTLE pulse at code {code}: {e}") from None

    # the transform repeats every n dt, so a window before 0 reads the period's end
    tau = tau_start + np.arange(int(round(span / dt))) * dt
    h = np.interp(tau, np.arange(n) * dt, h_all, period=n * dt)
    return {"tau_start_s": tau_start, "dt_s": dt, "h_v": [float(x) for x in h], "peak_v": float(h.max()),
            "tau_peak_s": float(tau[np.argmax(h)]), "v0_v": float(-amp / 2 * cascade[0].real)}


def agreement(model, deck, ui=UI):
    """The AC-based pulse against the pulse deck's, both in the deck's form on one grid. worst_pct is
    the largest |difference| over the window in % of the deck's peak; peak_pct, main_pct and post1_pct
    are the differences of the peak and of the main cursor and first post-cursor, in % of the deck's
    own, the cursors taken at the middle of the deck pulse's main lobe."""
    a, b = np.asarray(model["h_v"]), np.asarray(deck["h_v"])
    if (len(a) != len(b) or not math.isclose(model["dt_s"], deck["dt_s"])
            or not math.isclose(model["tau_start_s"], deck["tau_start_s"])):
        raise ResponseError("agreement: the two pulses are not on one grid")
    dt, start = deck["dt_s"], deck["tau_start_s"]
    tau = start + np.arange(len(b)) * dt
    centre = lane_pulse.tau_main({"pulse": deck})
    cursors = {}
    for name, k in (("main", 0), ("post1", 1)):
        ours, theirs = np.interp(centre + k * ui, tau, a), np.interp(centre + k * ui, tau, b)
        cursors[name] = (float(ours), float(theirs), float((ours - theirs) / theirs * 100))
    return {
        "worst_pct": float(np.abs(a - b).max() / b.max() * 100),
        "worst_at_s": float(tau[np.argmax(np.abs(a - b))]),
        "peak_pct": float((a.max() - b.max()) / b.max() * 100),
        "main_pct": cursors["main"][2], "post1_pct": cursors["post1"][2],
        "main_v": cursors["main"][:2], "post1_v": cursors["post1"][:2], "tau_main_s": centre,
    }
