"""Bit-by-bit model of the lane that the logic closes its loops around, one 32-bit word a call.

The receiver's clock is the bench's 8 GHz: the I clock crosses zero at t_I + n T (T = 125 ps), and at
interpolator code c the sampler clock pins rise at

    CKI: t_I + n T + d_I(c)     CKQ: ... + d_Q(c)     CKIb: ... + d_Ib(c)     CKQb: ... + d_Qb(c)

with the delays d measured at the corner (benches/model_runs.py). The code is unwrapped from call to
call, so a step from 63 to 0 moves the clocks 1/64 T later, as the interpolator does. A word begins on
a CKIb edge n_w: data bit 2i is D1 at CKIb(n_w + i), edge bit 2i is E1 at CKQb(n_w + i), data bit 2i+1
is D0 at CKI(n_w + i + 1) and edge bit 2i+1 is E0 at CKQ(n_w + i + 1), and the next word begins at
n_w + 16.

The transmitter sends bit m at t0 + m UI_tx + s(t), UI_tx = UI / (1 + ppm 1e-6), so ppm > 0 is a
transmitter faster than the receiver's clock, and s(t) = A_sj UI/2 sin(2 pi f_sj t) is its sinusoidal
jitter. A sampler deciding at t sees

    v = v0 + sum_k b_(n-k) h(tau + k UI_tx),     tau = t + j - s(t) - t0 - n UI_tx

where n is the bit whose main lobe is nearest and j a Gaussian draw of the transmitter's and the
clock's random jitter in quadrature, as the statistical eye takes them. It decides

    q = 1  when  v + x + offset_s + (trim_s - 64) LSB > 0,     x Gaussian of sigma_ctle^2 + sigma_sampler^2

With mute = 1, and for the bias cell's wake time after an idle, the data leaves v and only the CTLE's
output offset remains. After an idle each sampler's trim returns with its DAC: its threshold is
offset_s + (trim_s - 64 + e_s(t)) LSB, where e_s is the error of the DAC's tp - tn in LSB, the sum of
trim 0's error and each set bit's own part from the trim DAC's wake run, zero once it has settled.
It is counted from the first sample of the first word after the idle, though the DAC's headers came
on at least WAKE_TIME earlier. The sinusoidal jitter is taken as constant over the pulse's window
(2.5 ns), which holds for f_sj well under 100 MHz.

A lane with a watch (a list) adds to it, for every word, the data samples' instants tau with the random
jitter left out, as the statistical eye takes them, and the count of data bits decided wrong.
"""
import math

import numpy as np

# as model.NAME from the project's root, or on its own with model/ on the path
try:
    from . import pulse, stateye
except ImportError:
    import pulse
    import stateye

PHASES = 2048            # rows of the cursor table over one UI
WORD = 32
# A word's 64 samples in output order: data bits 0..31, then edge bits 0..31. Bit 2i is taken on the
# word's CKIb edge i (D1, then E1 on CKQb), bit 2i + 1 on the CKI edge after it (D0, then E0 on CKQ).
# Samplers are numbered as the trims are given: D0, E0, D1, E1.
PIN_OF = np.array(("ckib", "cki") * 16 + ("ckqb", "ckq") * 16)
SAMPLER_OF = np.array((2, 0) * 16 + (3, 1) * 16)
EDGE_OF = np.tile(np.repeat(np.arange(16), 2) + np.tile((0, 1), 16), 2)


class Periodic:
    """The transmitter's bits b_m of a periodic pattern, for any index m."""

    def __init__(self, bits):
        self.period = np.asarray(bits, dtype=np.uint8)

    def at(self, m):
        return self.period[np.asarray(m) % len(self.period)]

    def __call__(self, m0, n):
        return self.at(m0 + np.arange(n))


def prbs_stream(pattern):
    """The transmitter's pattern: "prbs7", "prbs31" or one period of any sequence of 0 and 1."""
    if isinstance(pattern, str) and pattern.lower() == "prbs7":
        return Periodic(pulse.prbs7(127))
    if isinstance(pattern, str) and pattern.lower() == "prbs31":
        return Prbs31()
    bits = np.asarray(pattern)
    if isinstance(pattern, str) or bits.ndim != 1 or not len(bits) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"pattern: 'prbs7', 'prbs31' or a periodic sequence of 0 and 1, not {pattern!r}")
    return Periodic(bits)


class Prbs31:
    """PRBS31, x^31 + x^28 + 1, from bit index FIRST on: b[n] = b[n-31] xor b[n-28]."""
    FIRST = -4096

    def __init__(self):
        self.bits = np.ones(31, dtype=np.uint8)

    def at(self, m):
        m = np.asarray(m)
        self._grow(int(m.max()) + 1)
        return self.bits[m - self.FIRST]

    def __call__(self, m0, n):
        if m0 < self.FIRST:
            raise ValueError("PRBS31 asked for bits before its start")
        self._grow(m0 + n)
        return self.bits[m0 - self.FIRST:m0 - self.FIRST + n]

    def _grow(self, end):
        need = end - self.FIRST
        while len(self.bits) < need:
            grow = max(need - len(self.bits), 4096)
            b = np.concatenate([self.bits, np.zeros(grow + 28, dtype=np.uint8)])
            i = len(self.bits)
            while i < len(self.bits) + grow:
                b[i:i + 28] = b[i - 31:i - 3] ^ b[i - 28:i]
                i += 28
            self.bits = b[:len(self.bits) + grow]


class LaneModel:
    def __init__(self, params, seed=1, ppm=0.0, sj_uipp=0.0, sj_hz=10e6, pattern="prbs7",
                 offsets_mv=None, ctle_offset_mv=0.0, noise=True, jitter=True):
        pulse.check(params)
        self.params = params
        self.ui = params["ui_s"]
        self.t0 = params["t0_s"]
        self.ui_tx = self.ui / (1 + ppm * 1e-6)
        self.sj_amp = sj_uipp * self.ui / 2
        self.sj_w = 2 * math.pi * sj_hz
        clock = params["clock"]
        self.period = clock["period_s"]
        self.t_i = clock["i_cross_s"]
        # a sampler decides its aperture after its clock pin's crossing
        self.delay = np.array([clock["delay_s"][pin] for pin in PIN_OF]).T + params["sampler"]["aperture_s"]
        self.base = self.t_i + EDGE_OF * self.period
        self.rng = np.random.default_rng(seed)
        self.sigma_v = math.hypot(params["noise"]["ctle_rms_v"], params["noise"]["sampler_rms_v"]) if noise else 0.0
        self.rj = stateye.jitter_rms() if jitter else 0.0
        self.lsb = params["sampler"]["lsb_v"]
        offsets = np.zeros(4) if offsets_mv is None else np.asarray(offsets_mv, dtype=float) * 1e-3
        if offsets.shape != (4,) or not np.all(np.isfinite(offsets)):
            raise ValueError("offsets_mv: four finite values in mV, in the order (D0, E0, D1, E1)")
        self.offset = (params["sampler"]["offset_v"] + offsets)[SAMPLER_OF]
        self.ctle_offset = ctle_offset_mv * 1e-3
        self.wake = params["bias"]["wake_s"]
        trim_wake = params["trim_wake"]
        self.trim_dt = trim_wake["dt_s"]
        self.trim_zero = np.asarray(trim_wake["zero_lsb"], dtype=float)
        self.trim_bits = np.asarray(trim_wake["bit_lsb"], dtype=float)
        self.trim_grid = np.arange(len(self.trim_zero)) * self.trim_dt
        self.v0 = params["pulse"]["v0_v"]
        self.source = prbs_stream(pattern)
        self._tables()
        self.trims, self.threshold = None, None
        self.pool, self.drawn = np.zeros(0), 0
        self.n_word = 0                 # the CKIb edge that starts the next word
        self.code = None                # unwrapped interpolator code
        self.awake_from = -math.inf
        self.woke_at = -math.inf        # the first sample after the last idle; None until it is taken
        self.bits = np.zeros(0)         # b_m from m = first on
        self.first = 0
        self.sent_store = np.zeros(WORD * 1024, dtype=np.uint8)
        self.index_store = np.zeros(WORD * 1024, dtype=np.int64)
        self.count = 0
        self.watch = None

    @property
    def sj_uipp(self):
        return 2 * self.sj_amp / self.ui

    @sj_uipp.setter
    def sj_uipp(self, value):
        self.sj_amp = value * self.ui / 2

    # ---- the cursor table: h on PHASES instants of one UI_tx, columns from the oldest bit ----------
    def _tables(self):
        start, end = pulse.window(self.params)
        self.tau_low = pulse.tau_low(self.params)
        self.k = np.arange(int(math.floor((start - self.tau_low - self.ui_tx) / self.ui_tx)),
                           int(math.ceil((end - self.tau_low) / self.ui_tx)) + 1)
        frac = np.arange(PHASES) * (self.ui_tx / PHASES)
        tau = self.tau_low + frac[:, None] + self.k[None, :] * self.ui_tx
        self.h_table = pulse.h(self.params, tau)[:, ::-1].copy()
        self.k_first, self.k_last = int(self.k[0]), int(self.k[-1])

    # ---- the transmitter's bits over the indices that a word needs --------------------------------
    def _cover(self, lo, hi):
        end = self.first + len(self.bits)
        if lo >= self.first and hi <= end:
            return
        if not len(self.bits) or lo < self.first or lo > end:
            self.first, self.bits = lo, self.source(lo, hi - lo + 4096).astype(float)
        else:
            new = self.source(end, hi - end + 4096).astype(float)
            self.bits = np.concatenate([self.bits[lo - self.first:], new])
            self.first = lo
        # row j holds the bits first + j .. first + j + K - 1: those of the sample deciding
        # n = first + j + k_max, in the order of the table's columns
        self.bit_rows = np.lib.stride_tricks.sliding_window_view(self.bits, len(self.k))

    # ---- one word ---------------------------------------------------------------------------------
    def word(self, code, trims, mute):
        """The next 32 UI at this code, trims (D0, E0, D1, E1) and mute: (data, edge), each an int of
        32 bits, bit 0 earliest."""
        if not 0 <= code < 64 or code != int(code):
            raise ValueError(f"code {code!r} outside 0..63")
        trims = tuple(int(x) for x in trims)
        if trims != self.trims:
            if len(trims) != 4 or min(trims) < 0 or max(trims) > 127:
                raise ValueError(f"trims: four values in 0..127, not {trims!r}")
            self.trims = trims
            self.threshold = self.offset + (np.array(trims)[SAMPLER_OF] - 64) * self.lsb
            bits = (np.array(trims)[:, None] >> np.arange(7)) & 1
            self.trim_error = self.trim_zero + bits @ self.trim_bits
        if self.code is None:
            self.code = int(code)
        else:
            self.code += (int(code) - self.code + 32) % 64 - 32
        turns, c = divmod(self.code, 64)
        t = self.base + (self.n_word + turns) * self.period + self.delay[c]
        if self.woke_at is None:
            self.woke_at = float(t.min())
        draws = self._normal()
        x = t - self.t0 - self.tau_low
        if self.rj:
            x = x + draws[:2 * WORD] * self.rj
        if self.sj_amp:
            x = x - self.sj_amp * np.sin(self.sj_w * t)
        y = x * (1 / self.ui_tx)
        n = np.floor(y)
        row = np.minimum(((y - n) * PHASES).astype(np.int64), PHASES - 1)
        n = n.astype(np.int64)
        # samples come in time order within each half (data, then edges), so the ends bound them
        self._cover(int(min(n[0], n[WORD])) - self.k_last, int(max(n[WORD - 1], n[-1])) - self.k_first + 1)
        j = n - (self.k_last + self.first)
        v = self.v0 + np.einsum("ij,ij->i", self.h_table[row], self.bit_rows[j])
        if mute:
            v[:] = self.ctle_offset
        else:
            if self.ctle_offset:
                v += self.ctle_offset
            if t[0] < self.awake_from:
                v[t < self.awake_from] = self.ctle_offset
        level = v + self.threshold
        since = t - self.woke_at
        if since.min() < self.trim_grid[-1]:
            level = level + self.lsb * self.trim_offsets(since)
        if self.sigma_v:
            level += draws[2 * WORD:] * self.sigma_v
        data, edge = np.packbits(level > 0, bitorder="little").view("<u4")
        if self.count + WORD > len(self.sent_store):
            self.sent_store = np.resize(self.sent_store, 2 * len(self.sent_store))
            self.index_store = np.resize(self.index_store, 2 * len(self.index_store))
        self.index_store[self.count:self.count + WORD] = n[:WORD]
        self.sent_store[self.count:self.count + WORD] = self.bits[n[:WORD] - self.first]
        if self.watch is not None:
            steady = t[:WORD] - self.t0 - self.tau_low
            if self.sj_amp:
                steady = steady - self.sj_amp * np.sin(self.sj_w * t[:WORD])
            tau = self.tau_low + np.mod(steady, self.ui_tx)
            wrong = int(np.sum((level[:WORD] > 0) != self.sent_store[self.count:self.count + WORD]))
            self.watch.append((tau, wrong))
        self.count += WORD
        self.n_word += WORD // 2
        return int(data), int(edge)

    def trim_offsets(self, since):
        """Each sample's trim error (LSB) at `since` (s) after the first sample after an idle."""
        out = np.zeros(len(since))
        for s in range(4):
            mine = SAMPLER_OF == s
            out[mine] = np.interp(since[mine], self.trim_grid, self.trim_error[s], left=self.trim_error[s][0],
                                  right=0.0)
        return out

    def _normal(self):
        """128 draws of N(0, 1) for a word's jitter and noise, taken from a pool filled in bulk."""
        if self.drawn + 4 * WORD > len(self.pool):
            self.pool, self.drawn = self.rng.normal(0.0, 1.0, 4 * WORD * 1024), 0
        self.drawn += 4 * WORD
        return self.pool[self.drawn - 4 * WORD:self.drawn]

    def idle(self, seconds):
        """The analog is powered down for `seconds`. The transmitter goes on and the bits it sends are
        lost. On waking, the first divider restarts from the first CKIb edge after the idle, so a word
        again begins with D1, and the framing has moved by the bits that passed; the front end sees no
        data until the bias cell's wake time has passed, and the trims return as the DAC's wake run
        gives."""
        if seconds < 0:
            raise ValueError("idle: a negative time")
        self.n_word += int(math.ceil(seconds / self.period))
        self.awake_from = self.t_i + self.n_word * self.period + self.wake
        self.woke_at = None

    @property
    def sent(self):
        """The transmitter's bits that the words' data bits stand for, in the words' order: for each
        data sample, the bit whose main lobe is nearest to it."""
        return self.sent_store[:self.count]

    @property
    def sent_index(self):
        """The transmitter's index of each bit of `sent`; a step other than 1 between neighbours (outside
        an idle) is a slip."""
        return self.index_store[:self.count]


def unpack(word):
    """The 32 bits of a word, bit 0 first."""
    return (int(word) >> np.arange(WORD)) & 1


def sampling_taus(params, code):
    """tau (s after the decided bit's start) of each sampler's instant at a code (its pin's edge and its
    aperture), in the order (D0, E0, D1, E1),
    each within [tau_low, tau_low + UI)."""
    clock = params["clock"]
    ui, low = params["ui_s"], pulse.tau_low(params)
    out = []
    for pin in ("cki", "ckq", "ckib", "ckqb"):
        t = clock["i_cross_s"] + clock["delay_s"][pin][code] + params["sampler"]["aperture_s"] - params["t0_s"]
        out.append(low + (t - low) % ui)
    return out


def data_instants(params, code, t_from, t_to, pins=("cki", "ckib")):
    """The data samplers' instants (s, lane deck timing) between t_from and t_to at a code held still:
    CKI and CKIb rising at the clock table's delays, plus the sampler's aperture. With pins ("ckq",
    "ckqb"), the edge samplers' instants."""
    clock = params["clock"]
    period = clock["period_s"]
    n = np.arange(int(math.floor((t_from - clock["i_cross_s"]) / period)) - 2,
                  int(math.ceil((t_to - clock["i_cross_s"]) / period)) + 2)
    out = np.sort(np.concatenate([clock["i_cross_s"] + n * period + clock["delay_s"][pin][code]
                                  for pin in pins])) + params["sampler"]["aperture_s"]
    return out[(out >= t_from) & (out <= t_to)]


def data_clock_eye(params, code):
    """The deterministic PRBS7 eye (V) at the D0 and D1 clock edges at a code, the lesser of the two."""
    d0, _, d1, _ = sampling_taus(params, code)
    return min(stateye.deterministic_eye(params, d0), stateye.deterministic_eye(params, d1))


def edge_votes(params, code, words=8):
    """(early, late) over `words` words at a fixed code, noise off: at each data transition the edge
    bit equals the earlier data bit when the edge clock is early, the later one when it is late."""
    lm = LaneModel(params, noise=False, jitter=False)
    data, edge = [], []
    for _ in range(words):
        d, e = lm.word(code, [64] * 4, 0)
        data.append(unpack(d))
        edge.append(unpack(e))
    data, edge = np.concatenate(data), np.concatenate(edge)
    change = data[:-1] != data[1:]
    early = int(np.sum(change & (edge[:-1] == data[:-1])))
    late = int(np.sum(change & (edge[:-1] == data[1:])))
    return early, late


def lock_codes(params, words=8):
    """The codes where a bang-bang loop settles, noise off: c with more early than late votes and c + 1
    with more late than early (the loop dithers between them). A larger code is a later clock."""
    balance = []
    for c in range(64):
        early, late = edge_votes(params, c, words)
        balance.append(early - late)
    return [c for c in range(64) if balance[c] > 0 and balance[(c + 1) % 64] <= 0], balance
