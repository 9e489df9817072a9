#!/usr/bin/env python3
"""lahar channel: switch package, board stripline, retimer package, 150 fF pads at both ends.

The specification's channel has 150 mm of stripline and loses 15 dB at 8 GHz. Two more channels of the same
construction, the family of the CTLE training, have the stripline's length solved for 10 and 20 dB of SDD21
at 8 GHz (solve_length), rounded to 10 um. The functions of the lines and of the whole channel take the
stripline's length (m) and default to the specification's.

The pair is two uncoupled 50 ohm lines (100 ohm differential), so the differential insertion loss SDD21 is
the S21 of one line between 50 ohm ends, and each pin carries its own 150 fF of pad and ESD capacitance.

Each section is a uniform RLGC line with, per unit length,

    R(f) = Rdc + Rs sqrt(f)            Rdc = rho / (w t)
                                       Rs  = k_rough k_ret sqrt(pi mu0 rho) / (2 (w + t))
    L(f) = L + Rs sqrt(f) / (2 pi f)   L   = Z0 sqrt(er) / c0 (external), plus the skin's internal part
    C(f), G(f) = 2 pi f C(f) tan_d(f)  from eps(f) = eps_inf + d_eps/(m2 - m1) log10((w2 + jw)/(w1 + jw))

The skin term's reactive part (equal to its resistance) and the wideband Debye (Djordjevic-Sarkar)
permittivity are the causal companions of R(f) and G(f): eps'' is flat within 4 % from 100 kHz to 100 GHz,
so tan_d stays within -3/+1 % of its value from 1 to 50 GHz while er falls about 3 % a decade, as laminates do. er, tan_d and
C = sqrt(er)/(Z0 c0) hold at the Nyquist frequency, 8 GHz. Without these companions the inverse FFT of S21
would show a precursor that no circuit has.

scikit-rf builds each line (DistributedCircuit) and cascades pad, sections and pad. At DC the lines are
their DC resistance and the pads are open.

The SPICE form (`--spice FILE`) keeps the pads as capacitors and half the lines' DC resistance as a resistor
at each end; between them, a vector fit of the rest of the lines' S21 with the delay T0 at infinite frequency
taken out, realised as a matched two-port (state networks of controlled sources, S11 = S22 = 0), and an ideal
50 ohm T line of delay T0 (rel=10) behind it. The rest of the lines' own reflection (-18.5 dB at 100 MHz,
below -22 dB above 1 GHz, from R/wL and the dielectric dispersion) is left out; the pads' is kept.

    python3 model/channel.py [--channel 10]        figures of the model and the fit
    python3 model/channel.py --spice benches/channel.sp
    python3 model/channel.py --channel 10 --spice benches/channel_10db.sp
    python3 model/channel.py --channel 20 --spice benches/channel_20db.sp
    python3 model/channel.py --plot doc/plots/channel_loss.png      the three channels' loss
"""
import argparse
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import warnings
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
import skrf as rf

C0 = 299_792_458.0          # m/s
MU0 = 4e-7 * np.pi          # H/m
RHO_CU = 1.72e-8            # ohm m, annealed copper at 20 C
Z0 = 50.0                   # ohm a side: the pair is 100 ohm differential, uncoupled
F_NYQ = 8e9                 # Hz, 16 Gb/s NRZ; er, tan_d and C are quoted here
C_PAD = 150e-15             # F a pin: pad, bump and ESD diodes, at each end
DS_DECADES = (4.0, 13.0)    # log10 of w1, w2 (rad/s): the Debye spread, 1.6 kHz to 1.6 THz


@dataclass(frozen=True)
class Section:
    name: str
    length: float      # m
    er: float          # relative permittivity at F_NYQ
    tan_d: float       # loss tangent at F_NYQ
    w: float           # m, trace width
    t: float           # m, trace thickness
    k_rough: float     # conductor roughness factor on the skin resistance, taken at 8 GHz
    k_ret: float       # return current on the two planes, added to the strip's own skin resistance

    @property
    def rdc(self):
        return RHO_CU / (self.w * self.t)

    @property
    def rs(self):
        return self.k_rough * self.k_ret * np.sqrt(np.pi * MU0 * RHO_CU) / (2 * (self.w + self.t))

    @property
    def l_ext(self):
        return Z0 * np.sqrt(self.er) / C0

    @property
    def c_nyq(self):
        return np.sqrt(self.er) / (Z0 * C0)


# Switch package (the transmitter's): flip-chip BGA on an ABF build-up substrate, stripline from bump to ball.
SWITCH_PKG = Section(
    "switch package",
    length=30e-3,      # a large switch die in a 70 mm package: about 30 mm from bump field to ball
    er=3.3,            # ABF build-up film, GX class, at GHz
    tan_d=0.008,       # the same film's loss tangent at 5 to 10 GHz
    w=15e-6,           # 15/15 um line and space, the dense escape layers
    t=15e-6,           # plated copper of a build-up layer
    k_rough=1.3,       # desmeared build-up copper: smoother than board foil
    k_ret=1.6,         # two close planes: their return current adds about 60 % to the strip's loss
)

# Board: 150 mm of stripline in a standard FR-4 class laminate.
BOARD = Section(
    "board stripline",
    length=150e-3,     # the specification's 150 mm
    er=4.0,            # FR-4 class, at 8 GHz
    tan_d=0.022,        # standard (not low-loss) FR-4 epoxy-glass at 8 GHz
    w=76e-6,           # 3 mil: a thin stack under a dense BGA breakout
    t=17.5e-6,         # 1/2 oz copper
    k_rough=2.42,      # standard electro-deposited foil: at 8 GHz the skin depth (0.74 um) is well under the
                       # tooth height (3 to 5 um), and a Huray-type rough surface loses 2 to 3 x smooth copper;
                       # the least known figure of the board, so the one set for 15.0 dB at 8 GHz
    k_ret=1.6,         # as above
)

# Retimer package (lahar's): a small flip-chip package on the same kind of substrate.
RETIMER_PKG = Section(
    "retimer package",
    length=10e-3,      # a small retimer package: about 10 mm from ball to bump
    er=3.3,
    tan_d=0.008,
    w=15e-6,
    t=15e-6,
    k_rough=1.3,
    k_ret=1.6,
)

LENGTH = BOARD.length


def sections(length=LENGTH):
    return (SWITCH_PKG, replace(BOARD, length=length), RETIMER_PKG)


def permittivity(f, er, tan_d):
    """Complex relative permittivity eps' - j eps'' of the wideband Debye model, er and tan_d at F_NYQ."""
    m1, m2 = DS_DECADES
    w1, w2, wn = 10.0 ** m1, 10.0 ** m2, 2 * np.pi * F_NYQ
    spread = (np.arctan(wn / w1) - np.arctan(wn / w2)) / ((m2 - m1) * np.log(10))
    d_eps = er * tan_d / spread
    eps_inf = er - d_eps / (m2 - m1) * np.log10(abs((w2 + 1j * wn) / (w1 + 1j * wn)))
    w = 2 * np.pi * np.asarray(f, dtype=float)
    eps = eps_inf + d_eps / (m2 - m1) * np.log10((w2 + 1j * w) / (w1 + 1j * w))
    return eps, eps_inf               # eps' - j eps'' (time factor exp(j w t))


def rlgc(sec, f):
    """Per-unit-length R, L, G, C of a section at f (Hz, f > 0)."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    r = sec.rdc + sec.rs * np.sqrt(f)
    l = sec.l_ext + sec.rs * np.sqrt(f) / w
    eps, _ = permittivity(f, sec.er, sec.tan_d)
    y = 1j * w * sec.c_nyq * eps / sec.er
    return r, l, y.real, y.imag / w


def delay_inf(sec):
    """The section's delay as f goes to infinity (no internal inductance, eps = eps_inf)."""
    _, eps_inf = permittivity(F_NYQ, sec.er, sec.tan_d)
    return sec.length * np.sqrt(sec.l_ext * sec.c_nyq * eps_inf / sec.er)


def series_r(r, f):
    """Two-port of a series resistor r on f (Hz), 50 ohm ports."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = r / (r + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (r + 2 * Z0)
    return rf.Network(s=s, f=f, f_unit="Hz", z0=Z0)


def r_dc(length=LENGTH):
    """DC resistance of the three lines in series (ohm)."""
    return sum(sec.rdc * sec.length for sec in sections(length))


def lines(f, length=LENGTH):
    """Two-port of the three lines alone (no pads), 50 ohm ports, as a scikit-rf Network on f (Hz, >= 0)."""
    f = np.asarray(f, dtype=float)
    pos = f > 0
    s = np.zeros((len(f), 2, 2), dtype=complex)
    freq = rf.Frequency.from_f(f[pos], unit="Hz")
    net = None
    for sec in sections(length):
        r, l, g, c = rlgc(sec, f[pos])
        line = rf.media.DistributedCircuit(freq, z0_port=Z0, R=r, L=l, G=g, C=c).line(sec.length, "m")
        net = line if net is None else net ** line
    s[pos] = net.s
    if not pos.all():                  # DC: the lines are their DC resistance
        s[~pos] = series_r(r_dc(length), [0.0]).s
    return rf.Network(s=s, f=f, f_unit="Hz", z0=Z0)


def pad(f):
    f = np.asarray(f, dtype=float)
    y = 2j * np.pi * f * C_PAD * Z0                 # normalised shunt admittance
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = -y / (2 + y)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (2 + y)
    return rf.Network(s=s, f=f, f_unit="Hz", z0=Z0)


def channel(f, length=LENGTH):
    """One line of the pair with its pads: the Network whose S21 is SDD21."""
    return pad(f) ** lines(f, length) ** pad(f)


def sdd21(f, length=LENGTH):
    return channel(f, length).s[:, 1, 0]


def loss_db(f, length=LENGTH):
    return -20 * np.log10(np.abs(sdd21(np.atleast_1d(f), length)))


def group_delay(f, length=LENGTH):
    """Group delay of SDD21 (s) at f, by a 1 MHz central difference."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    df = 1e6
    d = np.angle(sdd21(f + df / 2, length) / sdd21(f - df / 2, length))
    return -d / (2 * np.pi * df)


# ---- the family: one stripline length a target loss ------------------------------------------------

LENGTH_STEP = 10e-6    # m, the solved lengths are rounded to this


@lru_cache(maxsize=None)
def solve_length(target_db):
    """The stripline length (m) for target_db of SDD21 at F_NYQ, by bisection, rounded to LENGTH_STEP."""
    lo, hi = 0.0, 1.0
    if not loss_db(F_NYQ, lo)[0] < target_db < loss_db(F_NYQ, hi)[0]:
        raise ValueError(f"no stripline from 0 to {hi} m loses {target_db} dB at 8 GHz")
    while hi - lo > LENGTH_STEP / 100:
        mid = (lo + hi) / 2
        if loss_db(F_NYQ, mid)[0] < target_db:
            lo = mid
        else:
            hi = mid
    return round((lo + hi) / 2 / LENGTH_STEP) * LENGTH_STEP


@dataclass(frozen=True)
class Member:
    target_db: float
    spice: str                 # the SPICE form, from the project's root
    fixed: float = None        # m, a length set by the specification; otherwise solved for target_db

    @property
    def name(self):
        return f"{self.target_db:g}db"

    @property
    def length(self):
        return self.fixed if self.fixed is not None else solve_length(self.target_db)

    @property
    def command(self):
        option = "" if self.fixed is not None else f" --channel {self.target_db:g}"
        return f"python3 model/channel.py{option} --spice {self.spice}"


FAMILY = (
    Member(10.0, "benches/channel_10db.sp"),
    Member(15.0, "benches/channel.sp", fixed=LENGTH),
    Member(20.0, "benches/channel_20db.sp"),
)
SPEC = FAMILY[1]


def member(target_db):
    for m in FAMILY:
        if m.target_db == target_db:
            return m
    raise ValueError(f"no channel of {target_db} dB in the family")


# ---- the bench's stimulus and the pulse response by inverse FFT ----------------------------------------

UI = 62.5e-12          # s, one bit at 16 Gb/s
EDGE = 15e-12          # s, 0-100 % rise and fall of the bench's transmitter
T_START = 100e-12      # s, the pulse's rise starts here


def pulse_spectrum(f, amp, width=UI, edge=EDGE, start=T_START):
    """Spectrum of a trapezoid of height amp, width (at 50 %) width, straight edges of edge (0-100 %)."""
    centre = start + edge / 2 + width / 2
    return amp * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(v_src, df=5e6, f_model=100e9, dt=0.25e-12, width=UI, edge=EDGE, start=T_START,
                   length=LENGTH):
    """Differential voltage across the 50 ohm a side load when a 50 ohm a side source of differential EMF
    v_src sends one trapezoid pulse. Returns (t, v). The ends are the S-parameters' reference, so the load
    voltage is SDD21 x EMF / 2; the model is evaluated to f_model and taken as zero above (SDD21 of the
    15 dB channel is 113 dB down at 100 GHz, of the 10 dB channel 76 dB)."""
    n_half = int(round(1 / (2 * dt * df)))
    f = np.arange(n_half + 1) * df
    v = np.zeros(n_half + 1, dtype=complex)
    k = f <= f_model
    v[k] = sdd21(f[k], length) * pulse_spectrum(f[k], v_src, width, edge, start) / 2
    n = 2 * n_half
    t = np.arange(n) * dt
    return t, np.fft.irfft(v, n=n) * n * df


# ---- the receiver's pulse window: where h(tau) is taken after its bit's start ----------------------------
#
# The window follows the channel's own pulse: it starts PRE_CURSORS before the main lobe and ends once the
# pulse has fallen under TAIL_LEVEL of its peak for good. The CTLE moves the lobe by CTLE_SHIFT. The
# figures are rounded (start to 50 ps, clock guess to 10 ps, span up to whole SPAN_STEP), so that the
# 15 dB channel gets the window that its pulse deck has always had: 1.0 ns, 40 UI, peak guess 1.30 ns.

PRE_CURSORS = 5 * UI
CTLE_SHIFT = -5e-12         # the pulse deck and the AC-based pulse at code 6 peak about 5 ps early of the channel
TAIL_LEVEL = 0.0035
SPAN_STEP = 8 * UI
WINDOW_DF = 25e6            # the transform's 40 ns period holds the 20 dB tail with room
WINDOW_DT = 0.5e-12

# The window check. Behind the CTLE's shelf the pulse is 0.1 to 0.25 % of its peak where these windows
# end, at codes 0 to 15; the fixed 1.0 ns, 40 UI window left 0.36 % of the 20 dB channel's pulse at code 6.
EDGE_GUARD = 3 * UI         # least distance of the peak from either edge of the window
OUTSIDE_MAX = 0.003         # largest |h| outside the window, share of the peak


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    start: float            # s after the bit's start
    span: float             # s
    peak_guess: float       # s after the bit's start, where the samplers' clocks are placed
    arrival: float          # s after the bit's start: nothing of the bit reaches the pins before
    lobe: float             # s after the bit's start, the channel's own pulse's peak
    tail_end: float         # s after the bit's start, the channel's own pulse's last sample over TAIL_LEVEL


def _picoseconds(x, step_ps):
    """x (s) to the nearest step_ps, as an exact decimal figure of seconds."""
    return round(x * 1e12 / step_ps) * step_ps / 1e12


@lru_cache(maxsize=None)
def pulse_window(length=LENGTH, edge=EDGE):
    """The window of h for a 1 UI pulse with edges `edge` (0-100 %) through the channel of stripline
    `length` (m): start, span, clock guess, and when the bit first reaches the pins. The last comes from
    the SPICE form, whose T line holds everything back for T0."""
    t, v = pulse_response(1.0, df=WINDOW_DF, dt=WINDOW_DT, edge=edge, start=-edge / 2, length=length)
    half = len(t) // 2
    t, v = t[:half], v[:half]
    top = int(np.argmax(v))
    lobe = float(t[top])
    over = np.nonzero(np.abs(v) > TAIL_LEVEL * v[top])[0]
    tail_end = float(t[over[-1]])

    start = _picoseconds(lobe + CTLE_SHIFT - PRE_CURSORS, 50)
    span_ui = math.ceil((tail_end - start) / SPAN_STEP) * round(SPAN_STEP / UI)
    return Window(start=start, span=span_ui * UI, peak_guess=_picoseconds(lobe + CTLE_SHIFT, 10),
                  arrival=float(t0(length) - edge / 2), lobe=lobe, tail_end=tail_end)


def window_check(tau, h, start, span, period=None):
    """Raise WindowError when the pulse h(tau) peaks within EDGE_GUARD of an edge of its window
    [start, start + span), or when |h| outside the window reaches OUTSIDE_MAX of that peak. tau covers
    whatever is known of the pulse; the figures say how much of it lay on either side. Returns them.
    A periodic h (an inverse FFT) gives its period, and tau is taken around the window, half of what
    the window leaves on either side."""
    tau, h = np.asarray(tau, dtype=float), np.asarray(h, dtype=float)
    if period is not None:
        first = start + span / 2 - period / 2
        tau = first + np.mod(tau - first, period)
    inside = (tau >= start) & (tau < start + span)
    if not inside.any():
        raise WindowError("pulse window: no sample inside the window")
    peak = float(h[inside].max())
    if peak <= 0:
        raise WindowError("pulse window: the pulse has no positive peak inside its window")
    at = float(tau[inside][np.argmax(h[inside])])
    before, after = tau < start, tau >= start + span
    found = {
        "peak_v": peak, "tau_peak_s": at, "peak_from_edge_s": min(at - start, start + span - at),
        "before_pct": float(np.abs(h[before]).max() / peak * 100) if before.any() else 0.0,
        "after_pct": float(np.abs(h[after]).max() / peak * 100) if after.any() else 0.0,
        "before_s": float(start - tau.min()) if before.any() else 0.0,
        "after_s": float(tau.max() - start - span) if after.any() else 0.0,
    }
    if found["peak_from_edge_s"] < EDGE_GUARD:
        raise WindowError(f"pulse window: the peak at {at * 1e9:.3f} ns lies {found['peak_from_edge_s'] * 1e12:.1f} "
                          f"ps from an edge of the window {start * 1e9:.3f} to {(start + span) * 1e9:.3f} ns, "
                          f"under {EDGE_GUARD * 1e12:.1f} ps")
    for side in ("before", "after"):
        if found[f"{side}_pct"] >= OUTSIDE_MAX * 100:
            raise WindowError(f"pulse window: the pulse reaches {found[f'{side}_pct']:.2f} % of its peak {side} "
                              f"the window {start * 1e9:.3f} to {(start + span) * 1e9:.3f} ns, at "
                              f"{OUTSIDE_MAX * 100:g} % or more")
    return found


# ---- the SPICE form: vector fit of the lines with the delay taken out, then an ideal T line ----------
#
# Per line: pin a -- Rdc/2 -- [matched fit] -- [T line, T0] -- Rdc/2 -- pin b, a pad capacitor at each pin.
# The fit is of the lines with half their DC resistance taken off each end (so the fitted part is an exact
# thru at DC: the DC path is the two resistors, with no leak to ground) and with the delay T0 taken out.

FIT_F_MAX = 50e9       # Hz, top of the fit: SDD21 is 43, 63 and 84 dB down there (10, 15, 20 dB channels)
FIT_POLES = (3, 8)     # starting real poles and complex pairs of the fit
C_STATE = 1e-12        # F, the state nodes' capacitance (scales the realisation, not the response)


def t0(length=LENGTH):
    """Delay taken out before the fit: the three lines' delay at infinite frequency."""
    return sum(delay_inf(sec) for sec in sections(length))


def lines_fitted_part(f, length=LENGTH):
    """The lines with Rdc/2 taken off each end: the two-port that the fit stands for."""
    half = series_r(r_dc(length) / 2, f)
    return half.inv ** lines(f, length) ** half.inv


def fit(length=LENGTH):
    """Vector fit of H = S21 x exp(j w T0) of lines_fitted_part on DC..FIT_F_MAX, its DC point (1) kept
    exactly. No constant term: the loss grows without bound, so H goes to 0 at high frequency.
    Returns (poles, residues, T0, err), err the largest |fit - H| over the fit band."""
    f = np.unique(np.concatenate([np.logspace(5, 8, 31), np.linspace(0, FIT_F_MAX, 1001)]))
    tau = t0(length)
    h = lines_fitted_part(f, length).s[:, 1, 0] * np.exp(2j * np.pi * f * tau)
    nw = rf.Network(s=h.reshape(-1, 1, 1), f=f, f_unit="Hz", z0=Z0)
    vf = rf.vectorFitting.VectorFitting(nw)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        vf.vector_fit(n_poles_real=FIT_POLES[0], n_poles_cmplx=FIT_POLES[1], init_pole_spacing="lin",
                      fit_constant=False, fit_proportional=False, enforce_dc=True)
    poles = vf.poles
    res = vf.residues[0]
    err = np.abs(fit_response(poles, res, f) - h).max()
    if np.any(poles.real >= 0):
        raise RuntimeError("vector fit: unstable pole")
    h_max = np.abs(fit_response(poles, res, np.logspace(0, 13, 13001))).max()
    if h_max > 1 + 1e-9:
        raise RuntimeError(f"vector fit: |H| reaches {h_max:.9f} > 1 (not passive)")
    return poles, res, tau, err


def fit_response(poles, res, f):
    """The fitted H(s) = sum r/(s - p) (+ conjugates for complex poles) at f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    h = res / (s - poles)
    cplx = poles.imag != 0
    h = h + np.where(cplx, np.conj(res) / (s - np.conj(poles)), 0)
    return h.sum(axis=1)


def spice_form_sdd21(f, poles, res, tau, length=LENGTH):
    """SDD21 of the SPICE form computed in Python: pad, Rdc/2, matched fit, delay, Rdc/2, pad."""
    f = np.asarray(f, dtype=float)
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = fit_response(poles, res, f) * np.exp(-2j * np.pi * f * tau)
    half = series_r(r_dc(length) / 2, f)
    net = pad(f) ** half ** rf.Network(s=s, f=f, f_unit="Hz", z0=Z0) ** half ** pad(f)
    return net.s[:, 1, 0]


def spice_text(poles, res, tau, err, chan=SPEC):
    """The subcircuit. One line of the pair between pin a (TX side) and pin b (RX side):

      a --Rdc/2-- ta --Vsa-- pa ==[matched fit]== pb --Vsb-- m ==[T: 50 ohm, T0]== tb --Rdc/2-- b
      |                                                                                         |
     Cpad                                                                                      Cpad

    Each fit port is its 50 ohm reference resistance to ground with a Norton current 2 b_i / Z0, the
    reflected wave b_i = H a_j of the incident wave at the other port, a_j = (V_j + Z0 I_j)/2 with I_j
    sensed by the 0 V source. H is a sum of first-order states driven by a_j:
      real pole p:       x' = p x + |p| a                   output (r/|p|) x
      complex pair p:    z' = p z + |p| a, z = x1 + j x2     output (2/|p|)(Re r x1 - Im r x2)
    Each state is a node with C_STATE and 1/(C_STATE |Re p|) to ground; the cross terms of a complex pair
    are transconductances of C_STATE Im p. The pads and the DC resistance are fixed: no corner scaling."""
    cs = C_STATE
    n_states = sum(1 if p.imag == 0 else 2 for p in poles)
    length = chan.length
    rdc = r_dc(length)
    sdd = spice_form_sdd21([F_NYQ], poles, res, tau, length)[0]
    if chan.fixed is not None:
        title = "lahar's lane channel"
    else:
        title = (f"the {chan.target_db:g} dB channel of lahar's family (the lane channel with a "
                 f"{length * 1e3:g} mm stripline)")
    out = [
        f"* channel: {title}, one 50 ohm line a side (100 ohm differential, uncoupled)",
        f"* GENERATED by model/channel.py ({chan.command}).",
        "* Do not edit by hand: change the model and generate again.",
        "*",
        "* pin, 150 fF pad, switch package, board stripline, retimer package, 150 fF pad, pin:",
    ]
    for sec in sections(length):
        out.append(f"*   {sec.name}: {sec.length * 1e3:g} mm, er {sec.er}, tan_d {sec.tan_d}, "
                   f"Rdc {sec.rdc:.1f} ohm/m, Rs {sec.rs * 1e3:.3f} mohm/m/sqrt(Hz)")
    if chan.fixed is None:
        out.append(f"* The stripline's length is solved for {chan.target_db:g} dB of SDD21 at 8 GHz and "
                   f"rounded to {LENGTH_STEP * 1e6:g} um.")
    out += [
        f"* SPICE form of each line: pad, Rdc/2 = {rdc / 2:.4f} ohm, a matched vector fit of the lines "
        f"(Rdc/2 off each end,",
        f"*   delay T0 taken out; {len(poles)} poles, {n_states} states a direction, largest error "
        f"{err:.1e}), an ideal T line of T0 = {tau * 1e12:.2f} ps, Rdc/2, pad.",
        f"* SDD21 at 8 GHz: model {loss_db(F_NYQ, length)[0]:.3f} dB, this form {-20 * np.log10(abs(sdd)):.3f} dB "
        f"(computed by the generator).",
        "* Ground is node 0. Passive and fixed: no res_scale or cap_scale.",
        "*",
        ".subckt channel txp txn rxp rxn",
    ]
    for side in "pn":
        a, b = f"tx{side}", f"rx{side}"
        ta, tb, m = f"ta_{side}", f"tb_{side}", f"m_{side}"
        out += [f"* ---- line {side}: {a} to {b}",
                f"Cpad_{a} {a} 0 {C_PAD:.6g}",
                f"Rdc_{a} {a} {ta} {rdc / 2:.6g}",
                f"Vsa_{side} {ta} pa_{side} 0",
                f"Ra_{side} pa_{side} 0 {Z0:g}",
                f"Vsb_{side} {m} pb_{side} 0",
                f"Rb_{side} pb_{side} 0 {Z0:g}"]
        for port, other in (("a", "b"), ("b", "a")):
            v_in = ta if port == "a" else m
            sense = f"Vs{port}_{side}"
            out.append(f"* states driven by the incident wave at port {port}, feeding port {other}")
            for k, (p, r) in enumerate(zip(poles, res)):
                mag = abs(p)
                rx = 1 / (cs * -p.real)
                gin = cs * mag
                if p.imag == 0:
                    x = f"x{k}{port}_{side}"
                    out += [f"Cx{k}{port}_{side} {x} 0 {cs:.6g}",
                            f"Rx{k}{port}_{side} {x} 0 {rx:.8g}",
                            f"Gx{k}{port}_{side} 0 {x} {v_in} 0 {gin / 2:.8g}",
                            f"Fx{k}{port}_{side} 0 {x} {sense} {gin * Z0 / 2:.8g}",
                            f"Go{k}{port}_{side} 0 p{other}_{side} {x} 0 {2 / Z0 * r.real / mag:.8g}"]
                else:
                    x1, x2 = f"x{k}r{port}_{side}", f"x{k}i{port}_{side}"
                    out += [f"Cx{k}r{port}_{side} {x1} 0 {cs:.6g}",
                            f"Rx{k}r{port}_{side} {x1} 0 {rx:.8g}",
                            f"Gx{k}r{port}_{side} 0 {x1} {v_in} 0 {gin / 2:.8g}",
                            f"Fx{k}r{port}_{side} 0 {x1} {sense} {gin * Z0 / 2:.8g}",
                            f"Gy{k}r{port}_{side} 0 {x1} {x2} 0 {-cs * p.imag:.8g}",
                            f"Cx{k}i{port}_{side} {x2} 0 {cs:.6g}",
                            f"Rx{k}i{port}_{side} {x2} 0 {rx:.8g}",
                            f"Gy{k}i{port}_{side} 0 {x2} {x1} 0 {cs * p.imag:.8g}",
                            f"Go{k}r{port}_{side} 0 p{other}_{side} {x1} 0 {2 / Z0 * 2 * r.real / mag:.8g}",
                            f"Go{k}i{port}_{side} 0 p{other}_{side} {x2} 0 {-2 / Z0 * 2 * r.imag / mag:.8g}"]
        out += [f"T_{side} {m} 0 {tb} 0 Z0={Z0:g} TD={tau:.6g} rel=10",
                f"Rdc_{b} {tb} {b} {rdc / 2:.6g}",
                f"Cpad_{b} {b} 0 {C_PAD:.6g}"]
    out.append(".ends channel")
    return "\n".join(out) + "\n"


def write_spice(path, chan=SPEC):
    poles, res, tau, err = fit(chan.length)
    with open(path, "w") as fh:
        fh.write(spice_text(poles, res, tau, err, chan))
    return poles, res, tau, err


# ---- ngspice .ac of a SPICE channel (the plot's SPICE curve; the sign-off bench runs the same deck) ----

AC_DECK = """\
* channel .ac: SDD21 of the SPICE subcircuit, 50 ohm a side at both ends, 1 V differential EMF
.include {subckt}
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Rsp sp txp 50
Rsn sn txn 50
X1 txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50
.control
ac lin 2000 10meg 20g
let vdm = mag(v(rxp)-v(rxn))
meas ac vd8 find vdm at=8e9
meas ac vd4 find vdm at=4e9
meas ac vd0 find vdm at=10e6
let vdr = real(v(rxp)-v(rxn))
let vdi = imag(v(rxp)-v(rxn))
wrdata ac_sdd.txt vdr vdi
.endc
.end
"""


def ngspice_ac(subckt, rundir):
    """Runs AC_DECK on the subcircuit in rundir. Returns (f, sdd21, {name: value}) or raises RuntimeError."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    os.makedirs(rundir, exist_ok=True)
    deck = os.path.join(rundir, "channel_ac.sp")
    with open(deck, "w") as fh:
        fh.write(AC_DECK.format(subckt=os.path.abspath(subckt)))
    data = os.path.join(rundir, "ac_sdd.txt")
    if os.path.exists(data):
        os.remove(data)
    run = subprocess.run(["ngspice", "-b", "channel_ac.sp"], cwd=rundir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(rundir, "channel_ac.log"), "w") as fh:
        fh.write(log)
    bad = [ln for ln in log.splitlines() if "error" in ln.lower() or "failed" in ln.lower()]
    if run.returncode != 0 or bad:
        raise RuntimeError(f"ngspice .ac failed (exit {run.returncode}): {' | '.join(bad[:3])}")
    meas = {}
    for ln in log.splitlines():
        parts = ln.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0] in ("vd8", "vd4", "vd0") and parts[1] == "=":
            meas[parts[0]] = float(parts[2])
    if set(meas) != {"vd8", "vd4", "vd0"}:
        raise RuntimeError(f"ngspice .ac: measures missing (got {sorted(meas)})")
    if not os.path.exists(data):
        raise RuntimeError("ngspice .ac: no output data")
    d = np.loadtxt(data)
    f = d[:, 0]
    return f, 2 * (d[:, 1] + 1j * d[:, 3]), {k: 2 * v for k, v in meas.items()}


# ---- plot -------------------------------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLOURS = {10.0: "tab:green", 15.0: "tab:blue", 20.0: "tab:red"}


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(0, 20e9, 2001)
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for chan in FAMILY:
        with tempfile.TemporaryDirectory(prefix="channel_plot_") as rundir:
            f_sp, s_sp, meas = ngspice_ac(os.path.join(ROOT, chan.spice), rundir)
        colour = COLOURS[chan.target_db]
        l8 = loss_db(F_NYQ, chan.length)[0]
        ax.plot(f / 1e9, -loss_db(f, chan.length), color=colour, lw=2.2,
                label=f"{chan.length * 1e3:g} mm: {l8:.2f} dB (model), "
                      f"{-20 * np.log10(meas['vd8']):.2f} dB (SPICE) at 8 GHz")
        ax.plot(f_sp / 1e9, 20 * np.log10(np.abs(s_sp)), color="k", lw=0.8, ls="--")
        ax.plot([8], [-l8], "ko", ms=4)
    ax.plot([], [], color="k", lw=0.8, ls="--", label="SPICE forms (ngspice .ac)")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_xlim(0, 20)
    ax.set_ylim(-55, 1)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=7.5, loc="lower left", title="stripline length", title_fontsize=7.5)
    ax.set_title("lahar channels: differential insertion loss, pads included\n"
                 "made by model/channel.py --plot (scikit-rf model, ngspice .ac of the SPICE forms)", fontsize=9)
    fig.tight_layout()

    # a 64-colour palette keeps the committed PNG small
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, dpi=90)
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)


def summary(chan):
    length = chan.length
    poles, res, tau, err = fit(length)
    fq = np.array([0.0, 4e9, F_NYQ])
    lq = loss_db(fq, length)
    gd = group_delay([1e9, F_NYQ], length)
    print(f"stripline {length * 1e3:g} mm")
    print(f"SDD21 loss at DC, 4 GHz, 8 GHz: {lq[0]:.3f} {lq[1]:.3f} {lq[2]:.3f} dB (model)")
    print(f"group delay at 1, 8 GHz: {gd[0] * 1e12:.1f} {gd[1] * 1e12:.1f} ps; T0 {tau * 1e12:.2f} ps")
    for sec in sections(length):
        print(f"{sec.name}: loss at 8 GHz {-20 * np.log10(abs(lines_one(sec, F_NYQ))):.2f} dB, "
              f"Rdc {sec.rdc * sec.length:.2f} ohm, delay {delay_inf(sec) * 1e12:.1f} ps (at infinity)")
    ff = np.linspace(0, 40e9, 4001)
    fc = spice_form_sdd21(ff, poles, res, tau, length)
    print(f"fit: {len(poles)} poles ({sum(1 if p.imag == 0 else 2 for p in poles)} states), largest |error| "
          f"{err:.2e}; SPICE form at 8 GHz {-20 * np.log10(abs(fc[np.argmin(abs(ff - F_NYQ))])):.3f} dB; "
          f"largest |SDD21 form - model| to 40 GHz {np.abs(fc - sdd21(ff, length)).max():.2e}")


def lines_one(sec, f):
    freq = rf.Frequency.from_f([f], unit="Hz")
    r, l, g, c = rlgc(sec, [f])
    return rf.media.DistributedCircuit(freq, z0_port=Z0, R=r, L=l, G=g, C=c).line(sec.length, "m").s[0, 1, 0]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", type=float, default=SPEC.target_db,
                    choices=[m.target_db for m in FAMILY], help="the family's channel by its loss (dB)")
    ap.add_argument("--spice", metavar="FILE", help="write the channel's SPICE subcircuit")
    ap.add_argument("--plot", metavar="PNG", help="plot the family's model and SPICE loss (runs ngspice .ac "
                    "on the committed SPICE forms)")
    a = ap.parse_args()
    chan = member(a.channel)
    if a.spice:
        poles, res, tau, err = write_spice(a.spice, chan)
        print(f"wrote {a.spice}: stripline {chan.length * 1e3:g} mm, {len(poles)} poles, "
              f"T0 {tau * 1e12:.2f} ps, fit error {err:.1e}")
    if a.plot:
        plot(a.plot)
        print(f"wrote {a.plot}")
    if not (a.spice or a.plot):
        summary(chan)


if __name__ == "__main__":
    sys.exit(main())
