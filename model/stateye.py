"""Statistical eye at the data sampler input: the pulse's ISI, Gaussian noise and random jitter.

Deciding bit n at tau after its start, the sampler sees

    v = v0 + b_n c_0 + sum_(k != 0) b_(n-k) c_k + x,     c_k = h(tau + k UI)

with independent, equiprobable bits b and x Gaussian of sigma_v^2 = sigma_ctle^2 + sigma_sampler^2.
The ISI term has a discrete law p(y), the convolution of one two-point law a cursor. With the threshold
u, a one errs when v < u and a zero when v > u:

    P1(u) = sum_y p(y) Phi((u - v0 - c_0 - y) / sigma_v)      P0(u) = sum_y p(y) Phi((v0 + y - u) / sigma_v)
    BER = (P1 + P0) / 2

Random jitter moves the sampling instant against the pulse, tau -> tau + d with d Gaussian of
sigma_t^2 = sigma_tx^2 + sigma_clock^2, and every rate is averaged over d by Gauss-Hermite quadrature.
The transmitter's edge jitter is taken as a shift of the whole pulse, which is exact for the edge
nearest the sampling instant and slightly pessimistic for the far ones. The eye height at a BER is
y1 - y0 with P1(y1) = P0(y0) = BER, the inner contours of the ones and of the zeros.
"""
import math

import numpy as np
from numpy.polynomial.hermite_e import hermegauss
from scipy.special import ndtr

# as model.NAME from the project's root, or on its own with model/ on the path
try:
    from . import pulse
except ImportError:
    import pulse

BER_TARGET = 1e-12
SCAN_BER = 2e-4         # the margin scan counts 512 words (16384 bits) a point: about 3 errors at this rate
RJ_TX = 0.3e-12
RJ_CLOCK = 0.3e-12
QUADRATURE = 21         # nodes to +-7.8 sigma: the jitter tail still counts at 1e-12
BIN = 0.05e-3            # V, the grid of the ISI law


def noise_rms(params):
    n = params["noise"]
    return math.hypot(n["ctle_rms_v"], n["sampler_rms_v"])


def jitter_rms(rj_tx=RJ_TX, rj_clock=RJ_CLOCK):
    return math.hypot(rj_tx, rj_clock)


def assumptions(params, sigma_v=None, sigma_t=None):
    """The conditions of every error rate here, as one line to print beside it."""
    n = params["noise"]
    sigma_v = noise_rms(params) if sigma_v is None else sigma_v
    sigma_t = jitter_rms() if sigma_t is None else sigma_t
    return (f"estimate with Gaussian noise {sigma_v * 1e3:.2f} mV rms (CTLE {n['ctle_rms_v'] * 1e3:.2f}, "
            f"sampler {n['sampler_rms_v'] * 1e3:.2f}), random jitter {sigma_t * 1e12:.2f} ps rms (TX "
            f"{RJ_TX * 1e12:.1f} and clock {RJ_CLOCK * 1e12:.1f} ps in quadrature), ISI of the measured pulse "
            f"with independent equiprobable bits, corner {params.get('corner', 'unnamed')}")


def isi_distribution(c, step=BIN):
    """(y, p): the law of y = sum_k b_k c_k for independent equiprobable b_k in {0, 1}, on a grid of
    `step`. With lo = sum_k min(c_k, 0), y = lo + sum_k z_k and z_k is 0 or |c_k| at even odds whatever
    the sign of c_k. Each z_k splits its mass between the two bins around its exact value, which keeps
    the mean exact."""
    c = np.asarray(c, dtype=float)
    lo = float(np.minimum(c, 0).sum())
    shifts = np.abs(c) / step
    n = int(shifts.sum()) + len(c) + 2
    p = np.zeros(n)
    p[0] = 1.0
    for s in shifts:
        whole = int(s)
        frac = s - whole
        moved = np.zeros(n)
        moved[whole:] += (1 - frac) * p[:n - whole]
        moved[whole + 1:] += frac * p[:n - whole - 1]
        p = 0.5 * (p + moved)
    return lo + np.arange(n) * step, p


class Eye:
    """The levels of the ones and of the zeros at one sampling instant, jitter included."""

    def __init__(self, params, tau, sigma_v=None, sigma_t=None):
        pulse.check(params)
        self.sigma_v = noise_rms(params) if sigma_v is None else sigma_v
        self.sigma_t = jitter_rms() if sigma_t is None else sigma_t
        if self.sigma_t > 0:
            nodes, weights = hermegauss(QUADRATURE)
            weights = weights / weights.sum()
        else:
            nodes, weights = np.zeros(1), np.ones(1)
        v0 = params["pulse"]["v0_v"]
        ones, zeros, mass = [], [], []
        for d, w in zip(nodes, weights):
            k, c = pulse.cursors(params, tau + d * self.sigma_t)
            main = float(c[k == 0].sum())
            y, p = isi_distribution(c[k != 0])
            keep = p > 1e-300
            ones.append(v0 + main + y[keep])
            zeros.append(v0 + y[keep])
            mass.append(w * p[keep])
        self.ones = np.concatenate(ones)
        self.zeros = np.concatenate(zeros)
        self.mass = np.concatenate(mass)

    def _tail(self, margin):
        """sum of mass x P(x < -margin) for the Gaussian x: the share of the levels pushed past the
        threshold, each at its own margin."""
        if self.sigma_v > 0:
            return float(np.sum(self.mass * ndtr(-margin / self.sigma_v)))
        return float(np.sum(self.mass[margin < 0]) + 0.5 * np.sum(self.mass[margin == 0]))

    def one_below(self, u):
        """P1(u): a one seen below u."""
        return self._tail(self.ones - u)

    def zero_above(self, u):
        """P0(u): a zero seen above u."""
        return self._tail(u - self.zeros)

    def error_rate(self, threshold=0.0):
        return 0.5 * (self.one_below(threshold) + self.zero_above(threshold))

    def height(self, ber=BER_TARGET):
        """y1 - y0 with P1(y1) = P0(y0) = ber; negative when the contours cross."""
        span = 12 * self.sigma_v + 1e-3
        lo = min(self.ones.min(), self.zeros.min()) - span
        hi = max(self.ones.max(), self.zeros.max()) + span
        y1 = _solve(lambda u: self.one_below(u) - ber, lo, hi)
        y0 = _solve(lambda u: ber - self.zero_above(u), lo, hi)
        return y1 - y0


def _solve(f, lo, hi, iterations=60):
    """The root of a rising f on [lo, hi] by bisection."""
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        if f(mid) < 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def error_rate(params, tau, threshold=0.0, sigma_v=None, sigma_t=None):
    return Eye(params, tau, sigma_v, sigma_t).error_rate(threshold)


def eye_height(params, tau, ber=BER_TARGET, sigma_v=None, sigma_t=None):
    return Eye(params, tau, sigma_v, sigma_t).height(ber)


def best_phase(params, ber=BER_TARGET, sigma_v=None, sigma_t=None):
    """(tau, height): the sampling instant of the largest eye at ber, on a 1 ps grid over the UI around
    the pulse's peak, then a 0.1 ps grid around the best point."""
    start = pulse.tau_low(params)
    grid = start + np.arange(0, params["ui_s"], 1e-12)
    heights = [eye_height(params, t, ber, sigma_v, sigma_t) for t in grid]
    centre = grid[int(np.argmax(heights))]
    fine = centre + np.arange(-1e-12, 1.01e-12, 0.1e-12)
    heights = [eye_height(params, t, ber, sigma_v, sigma_t) for t in fine]
    i = int(np.argmax(heights))
    return float(fine[i]), float(heights[i])


def bathtub(params, taus, threshold=0.0, sigma_v=None, sigma_t=None):
    """BER at each sampling instant tau (s after the decided bit's start)."""
    return np.array([error_rate(params, t, threshold, sigma_v, sigma_t) for t in taus])


class Bathtub:
    """The BER of one sampler against its instant tau, tabulated over one UI and read for any tau: a
    sample a whole UI later decides the next bit at the same odds, so the table wraps. Read on log10 of
    the rate between the grid's points."""

    def __init__(self, params, threshold=0.0, step=1e-12, sigma_v=None, sigma_t=None):
        self.low, self.ui = pulse.tau_low(params), params["ui_s"]
        n = int(round(self.ui / step))
        self.taus = self.low + np.arange(n + 1) * (self.ui / n)
        rates = bathtub(params, self.taus[:-1], threshold, sigma_v, sigma_t)
        self.logs = np.log10(np.maximum(np.append(rates, rates[0]), 1e-300))

    def rate(self, taus):
        x = self.low + np.mod(np.asarray(taus, dtype=float) - self.low, self.ui)
        return 10 ** np.interp(x, self.taus, self.logs)


def horizontal_opening(params, ber=BER_TARGET, centre=None, step=0.5e-12, threshold=0.0, sigma_v=None,
                       sigma_t=None):
    """(left, right): the instants around `centre` (default the best phase) between which the BER stays
    under `ber`, interpolated on log10(BER). Both are None when the BER at the centre is over `ber`."""
    if centre is None:
        centre = best_phase(params, ber, sigma_v, sigma_t)[0]
    ui = params["ui_s"]
    taus = centre + np.arange(-ui, ui + step / 2, step)
    rates = bathtub(params, taus, threshold, sigma_v, sigma_t)
    logs = np.log10(np.maximum(rates, 1e-300))
    target = math.log10(ber)
    mid = int(np.argmin(np.abs(taus - centre)))
    if logs[mid] > target:
        return None, None

    def edge(direction):
        i = mid
        while 0 <= i + direction < len(taus) and logs[i + direction] <= target:
            i += direction
        j = i + direction
        if not 0 <= j < len(taus):
            return float(taus[i])
        return float(taus[i] + (taus[j] - taus[i]) * (target - logs[i]) / (logs[j] - logs[i]))
    return edge(-1), edge(+1)


def deterministic_eye(params, tau, bits=None):
    """The least one less the greatest zero at tau over a periodic pattern (default PRBS7), noise off."""
    bits = pulse.prbs7(127) if bits is None else np.asarray(bits)
    k, c = pulse.cursors(params, tau)
    n = len(bits)
    v = params["pulse"]["v0_v"] + (bits[(np.arange(n)[:, None] - k[None, :]) % n] * c).sum(axis=1)
    return float(v[bits == 1].min() - v[bits == 0].max())


def worst_case_eye(params, tau):
    """c_0 - sum_(k != 0) |c_k|: the eye of the worst pattern, noise off."""
    k, c = pulse.cursors(params, tau)
    return float(c[k == 0].sum() - np.abs(c[k != 0]).sum())
