"""The pulse response at the data sampler input for any channel and CTLE code, from the CTLE's AC run and
DC sweep.

The bench transmitter sends a lone 1 as a trapezoid of differential EMF, amplitude A (the step from the
zero level to the one level), width UI at half height and straight edges, from 50 ohm a side. Its
spectrum P(f) is channel.pulse_spectrum with the rise starting edge/2 before the bit's start, so tau
runs from the bit's start as in the pulse deck's h.

The channel's S-parameters (model/channel.py) hold both 150 fF pads and are referred to 50 ohm at both
ends. The source is 50 ohm, so it is matched, and the receiver's pins load the channel with the
reflection coefficient G of their own input impedance. The differential voltage at the pins is then

    V_pin = P S21 / 2 x (1 + G) / (1 - S22 G)

and the CTLE's AC run, which drives the pins (no pads) from 50 ohm a side, gives at each code

    (1 + G) / 2 = V_pin / E       H1 = V_m1 / V_pin       H2 = V_sampler / V_m1

with E the run's source EMF and each stage loaded as in the lane. The run holds the termination, both
stages, their wires and the samplers' inputs, so the pads and the 50 ohm ends are counted once, on the
channel's side. In the linear form the sampler input is V_pin H1 H2.

At the lane's swing both stages compress, and more at the pulse's edges than at DC. We therefore take
the pins' waveform v_pin(t) for the whole pattern, its zero level included, and pass it through each
stage in the time domain over one period of the run's frequency grid. A DC sweep of the same circuit
gives each stage's static curve: F1 from the pins' difference to stage 1's output difference, F2 from
stage 2's input difference to the sampler input's. The code switches only the degeneration capacitors,
so one sweep serves every code. Beyond its ends a curve holds its end values, the pair's full steering.
Below, * is a convolution over the period and l the impulse response of L.

In the Wiener form each stage is its small-signal response with unit gain at DC, then its curve:

    x1 = l1 * v_pin      v_m1 = F1(x1)      L1 = H1 / H1(0)
    x2 = l2 * v_m1       v_out = F2(x2)     L2 = H2 / H2(0)

The pair form (the model's) keeps the input pair's large-signal current inside its degeneration
network. For a stage with input v_in, the AC run also gives its gates (after the input switches) V_g,
its sources V_s and its output V_o, and we write the pair's differential current u in volts of output
at DC:

    v_g = lg * v_in                          Lg = V_g / V_in / (V_g(0) / V_in(0))
    e = v_g - z * u       u = g(e)           Z = V_s / U     U = g0 (V_g - V_s)
    v_o = lo * u                             Lo = V_o / U    g0 = V_o(0) / (V_g(0) - V_s(0))

g is the pair's curve as seen through the degeneration at DC. It maps e = v - Z(0) F(v) to F(v) along
the stage's curve, so at DC the stage follows F exactly. At the edges the capacitors short the source
resistor, e follows v_g, and the pair steers fully at a smaller input than at DC, which the Wiener form
misses. The loop is solved over the whole period by the steps

    e <- e + (v_g - e - z * g(e)) / (1 + g0 Z)

with the division taken in the frequency domain. For small signals every form gives V_pin H1 H2.

The pulse is h = v_out(lone 1) - v_out(all zeros), as the pulse deck's h is taken, and v0 is
v_out(all zeros), which is F2(F1(v_pin of the zeros)) in both nonlinear forms. h is low-passed as the
pulse deck's (raised cosine, flat to 18 GHz, zero from 26 GHz). Every response is taken as zero above
the run's last frequency.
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
FORMS = ("linear", "wiener", "pair")
FORM = "pair"
# the AC run's series, each the differential voltage over the source's EMF, one row a code
SERIES = ("pin", "gate1", "source1", "m1", "gate2", "source2", "out")
STAGES = (("pin", "gate1", "source1", "m1", "curve1"), ("m1", "gate2", "source2", "out", "curve2"))
CURVE_POINTS = 11
SLOPE_TOLERANCE = 0.01      # a curve's slope at zero against the AC run's DC gain
PAIR_STEPS = 200
PAIR_SETTLED = 1e-9         # V, the pair loop's largest miss


class ResponseError(ValueError):
    pass


def check_curve(curve, name):
    """Raise ResponseError unless curve is (x, y), both finite, strictly increasing and spanning zero in x."""
    try:
        x, y = np.asarray(curve, dtype=float)
    except (TypeError, ValueError):
        raise ResponseError(f"CTLE response: {name} is not a pair of series") from None
    if x.ndim != 1 or len(x) < CURVE_POINTS:
        raise ResponseError(f"CTLE response: {name} holds fewer than {CURVE_POINTS} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ResponseError(f"CTLE response: {name} holds values that are not finite")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise ResponseError(f"CTLE response: {name} is not monotonic")
    if not x[0] < 0 < x[-1]:
        raise ResponseError(f"CTLE response: {name} does not span zero")
    return x, y


def slope_at_zero(x, y):
    i = int(np.searchsorted(x, 0.0))
    return float((y[i] - y[i - 1]) / (x[i] - x[i - 1]))


def check_response(response):
    """Raise ResponseError unless the response holds f, a uniform grid from 0, the finite complex series
    of SERIES on it, one row a code, and the two curves, each monotonic, with its slope at zero within
    SLOPE_TOLERANCE of its stage's DC gain at every code. Returns (df, f_max)."""
    missing = [k for k in ("f",) + SERIES + ("curve1", "curve2") if k not in response]
    if missing:
        raise ResponseError(f"CTLE response: no {', '.join(missing)}")
    f = np.asarray(response["f"], dtype=float)
    if f.ndim != 1 or len(f) < 3 or f[0] != 0:
        raise ResponseError("CTLE response: the frequency grid must start at 0 and hold 3 points at least")
    df = f[1] - f[0]
    if df <= 0 or np.abs(np.diff(f) - df).max() > 1e-6 * df:
        raise ResponseError("CTLE response: the frequency grid is not uniform")
    codes = np.shape(response["pin"])[0] if np.ndim(response["pin"]) == 2 else None
    for name in SERIES:
        a = np.asarray(response[name])
        if a.ndim != 2 or a.shape != (codes, len(f)):
            raise ResponseError(f"CTLE response: {name} has shape {a.shape}, not (codes, {len(f)})")
        if not np.all(np.isfinite(a)):
            raise ResponseError(f"CTLE response: {name} holds values that are not finite")
    for into, gate, source, out, curve in STAGES:
        if np.any(np.abs(response[into]) == 0):
            raise ResponseError(f"CTLE response: {into} is zero somewhere")
        if np.any(np.abs(np.asarray(response[gate]) - response[source]) == 0):
            raise ResponseError(f"CTLE response: {gate} equals {source} somewhere")
        x, y = check_curve(response[curve], curve)
        gain = (np.asarray(response[out])[:, 0] / np.asarray(response[into])[:, 0]).real
        slope = slope_at_zero(x, y)
        if np.abs(slope / gain - 1).max() > SLOPE_TOLERANCE:
            raise ResponseError(f"CTLE response: {curve} rises {slope:.4f} at zero where the AC run's DC "
                                f"gain is {gain.min():.4f} to {gain.max():.4f}")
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


def bins(values, n):
    """values on the first of the rfft's bins of n samples, zero above."""
    full = np.zeros(n // 2 + 1, dtype=complex)
    full[:len(values)] = values
    return full


def through(x, gain):
    """The periodic series x through a filter of gain on the first of its rfft's bins."""
    return np.fft.irfft(np.fft.rfft(x) * bins(gain, len(x)), n=len(x))


def curve_of(x, y):
    return lambda v: np.interp(v, x, y)


def pair_stage(v_in, into, gate, source, out, curve):
    """A stage's output for the periodic input v_in in the pair form: the AC run's series into, gate,
    source and out of one code, and the stage's curve (x, y)."""
    # Lg, Z and Lo
    g0 = out[0].real / (gate[0] - source[0]).real
    current = g0 * (gate - source)
    z = source / current
    to_gate = gate / into / (gate[0] / into[0]).real
    to_out = out / current

    # the pair's curve g through the degeneration at DC
    x, y = curve
    e_curve = x - z[0].real * y
    if np.any(np.diff(e_curve) <= 0):
        raise ResponseError("CTLE response: a stage's curve rises faster than its degeneration allows")
    g = curve_of(e_curve, y)

    # the loop over the period
    v_gate = through(v_in, to_gate)
    settle = 1 / (1 + g0 * bins(z, len(v_in)))
    e = v_gate.copy()
    for _ in range(PAIR_STEPS):
        miss = v_gate - e - through(g(e), z)
        if np.abs(miss).max() < PAIR_SETTLED:
            return through(g(e), to_out)
        e = e + through(miss, settle)
    raise ResponseError(f"CTLE response: the pair's loop misses by {np.abs(miss).max():.2e} V after "
                        f"{PAIR_STEPS} steps")


def stages(v_pin, response, code, form=FORM):
    """The sampler input's waveform for the pins' waveform v_pin, one period of the response's frequency
    grid in len(v_pin) samples, in the given form."""
    series = {name: np.asarray(response[name])[code] for name in SERIES}
    v = np.asarray(v_pin, dtype=float)
    if form == "linear":
        return through(v, series["out"] / series["pin"])
    for into, gate, source, out, curve in STAGES:
        if form == "wiener":
            gain = series[out] / series[into]
            v = curve_of(*response[curve])(through(v, gain / gain[0].real))
        elif form == "pair":
            v = pair_stage(v, series[into], series[gate], series[source], series[out], response[curve])
        else:
            raise ResponseError(f"CTLE response: no form {form!r} among {', '.join(FORMS)}")
    return v


def pulse(response, code, amp, edge, length=channel.LENGTH, dt=DT, tau_start=None, span=None,
          filtered=True, sparams=None, form=FORM):
    """h(tau) at the sampler input for a lone 1 of EMF amplitude amp and edges edge (0-100 %) through the
    channel of stripline length (m), at the CTLE code, from the response of the AC run and the DC sweep
    (check_response), in the given form. Returns a dict in the form of the pulse deck's h: tau_start_s,
    dt_s, h_v, peak_v, tau_peak_s, and v0_v, the response to a long run of zeros (-amp / 2). The window
    is the channel's own (channel.pulse_window) unless tau_start or span is given, and the pulse must lie
    in it (channel.window_check, over the transform's whole period)."""
    window = channel.pulse_window(length, edge)
    tau_start = window.start if tau_start is None else tau_start
    span = window.span if span is None else span
    df, f_max = check_response(response)
    f, codes = response["f"], len(response["pin"])
    if not 0 <= code < codes:
        raise ResponseError(f"CTLE response: no code {code} among {codes}")
    if form not in FORMS:
        raise ResponseError(f"CTLE response: no form {form!r} among {', '.join(FORMS)}")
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

    # the pins for a lone 1 and for all zeros
    pins = pin_response(f, np.asarray(response["pin"])[code], length, sparams)
    zero = -amp / 2 * pins[0].real
    lone = zero + np.fft.irfft(bins(channel.pulse_spectrum(f, amp, UI, edge, -edge / 2) * pins, n), n=n) * n * df
    zeros = np.full(n, zero)

    v_zeros = stages(zeros, response, code, form)
    h_all = stages(lone, response, code, form) - v_zeros
    if filtered:
        h_all = through(h_all, lowpass(np.arange(n // 2 + 1) * df))
    try:
        channel.window_check(np.arange(n) * dt, h_all, tau_start, span, period=n * dt)
    except channel.WindowError as e:
        raise ResponseError(f"CTLE pulse at code {code}: {e}") from None

    # the transform repeats every n dt, so a window before 0 reads the period's end
    tau = tau_start + np.arange(int(round(span / dt))) * dt
    h = np.interp(tau, np.arange(n) * dt, h_all, period=n * dt)
    return {"tau_start_s": tau_start, "dt_s": dt, "h_v": [float(x) for x in h], "peak_v": float(h.max()),
            "tau_peak_s": float(tau[np.argmax(h)]), "v0_v": float(v_zeros.mean())}


def agreement(model, deck, ui=UI):
    """The model's pulse against the pulse deck's, both in the deck's form on one grid. worst_pct is the
    largest |difference| over the window in % of the deck's peak; peak_pct, main_pct, post1_pct and
    post2_pct are the differences of the peak and of the main cursor and first and second post-cursors,
    in % of the deck's own, the cursors taken at the middle of the deck pulse's main lobe."""
    a, b = np.asarray(model["h_v"]), np.asarray(deck["h_v"])
    if (len(a) != len(b) or not math.isclose(model["dt_s"], deck["dt_s"])
            or not math.isclose(model["tau_start_s"], deck["tau_start_s"])):
        raise ResponseError("agreement: the two pulses are not on one grid")
    dt, start = deck["dt_s"], deck["tau_start_s"]
    tau = start + np.arange(len(b)) * dt
    centre = lane_pulse.tau_main({"pulse": deck})
    cursors = {}
    for name, k in (("main", 0), ("post1", 1), ("post2", 2)):
        ours, theirs = np.interp(centre + k * ui, tau, a), np.interp(centre + k * ui, tau, b)
        cursors[name] = (float(ours), float(theirs), float((ours - theirs) / theirs * 100))
    return {
        "worst_pct": float(np.abs(a - b).max() / b.max() * 100),
        "worst_at_s": float(tau[np.argmax(np.abs(a - b))]),
        "peak_pct": float((a.max() - b.max()) / b.max() * 100),
        "main_pct": cursors["main"][2], "post1_pct": cursors["post1"][2], "post2_pct": cursors["post2"][2],
        "main_v": cursors["main"][:2], "post1_v": cursors["post1"][:2], "post2_v": cursors["post2"][:2],
        "tau_main_s": centre,
    }
