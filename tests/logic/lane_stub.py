"""A simple lane for the logic bench, with the API of the link model's lane."""
import numpy as np

UI_S = 62.5e-12
WORD_UI = 32
CODES_PER_UI = 32
CODES = 64
# trim DAC time constant at slow_hot: trim_dac.tau_ns of benches/blocks/trim_dac.py, 4.20 ns on the cells of d817944
DAC_TAU_S = 4.2e-9
# Slot i of a word has its data sample at i UI and its edge sample half a UI later. Data comes from
# D1 on even slots and D0 on odd, edges from E1 and E0 (samplers in the order of trims, D0 E0 D1 E1).
SAMPLE_OFFSET_UI = np.concatenate([np.arange(WORD_UI), np.arange(WORD_UI) + 0.5])
SAMPLER_OF_SLOT = np.concatenate([np.where(np.arange(WORD_UI) % 2 == 1, 0, 2),
                                  np.where(np.arange(WORD_UI) % 2 == 1, 1, 3)])


def prbs_bits(order, count):
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from an all-ones seed, as a bytearray."""
    taps = {7: (7, 6), 31: (31, 28)}[order]
    bits = bytearray([1] * order)
    while len(bits) < count + order:
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    return bits[order:]


class LaneStub:
    """NRZ PRBS7, PRBS31 or a fixed pattern, sampled at the phase that the code sets.

    Time runs in UI of the local clock (62.5 ps at 16 Gb/s). Word w starts at 32 w UI plus any idle
    time plus u/32 UI, where u is the code unwrapped by the shortest step (clk_word comes from the
    interpolated clock, so it moves with the code); its data slot i is sampled at start + i UI and
    its edge slot half a UI later. Transmitted bit n spans [n T + phi, (n + 1) T + phi) with
    T = 1 + ppm x 1e-6, so a positive ppm makes the data phase drift later and the code rise. When
    muted, a sampler decides 1 when offset + (trim - 64) x LSB + noise > 0, where the trim is the
    trim DAC's output: each new trim at the pins is reached exponentially with dac_tau_s from the
    word in which it first appears, so a decision made early in a settling sees part of the old one.
    """

    def __init__(self, pattern="prbs7", ppm=0.0, centre_code=20.0, offsets_mv=(0.0, 0.0, 0.0, 0.0),
                 lsb_mv=2.0, amplitude_mv=100.0, phase_noise_ui=0.0, decision_noise_mv=0.0, seed=1,
                 dac_tau_s=DAC_TAU_S):
        self.pattern = pattern
        self.ppm = ppm
        self.period = 1.0 + ppm * 1e-6
        self.phi = centre_code / CODES_PER_UI - 0.5
        self.offsets_mv = np.array(offsets_mv, dtype=float)
        self.lsb_mv = lsb_mv
        self.amplitude_mv = amplitude_mv
        self.phase_noise_ui = phase_noise_ui
        self.decision_noise_mv = decision_noise_mv
        self.rng = np.random.default_rng(seed)
        self.dac_tau_ui = dac_tau_s / UI_S
        self.dac_from = np.full(4, 64.0)
        self.dac_to = np.full(4, 64.0)
        self.dac_since_ui = 0.0
        self.time_ui = 0.0
        self.unwrapped = None
        self.last_code = None
        # hooks for the failure cases
        self.dead = False
        self.pattern_shift = 0
        self.align_request = None
        if pattern in ("prbs7", "prbs31"):
            self.order = 7 if pattern == "prbs7" else 31
            self._bits = prbs_bits(self.order, 127 if self.order == 7 else 1 << 16)
            self.fixed = None
        else:
            self.order = None
            self.fixed = np.array([int(ch) for ch in pattern], dtype=np.uint8)
            self._bits = None
        self._sent = bytearray()

    # ---- the transmitted stream ----
    def _bit_table(self, last_index):
        """Bits 0..last_index of the transmitted stream as a uint8 array (PRBS31 grows on demand)."""
        if self.order == 31 and last_index >= len(self._bits):
            grow = max(last_index + 1 - len(self._bits), 1 << 16)
            more = bytearray(self._bits[-31:])
            while len(more) < 31 + grow:
                more.append(more[-31] ^ more[-28])
            self._bits += more[31:]
        return np.frombuffer(self._bits, dtype=np.uint8)

    def _bits_at(self, index):
        if self.fixed is not None:
            return self.fixed[(index + self.pattern_shift) % len(self.fixed)]
        table = self._bit_table(int(index.max()))
        if self.order == 7:
            return table[index % 127]
        return table[index]

    def _clock_phase_ui(self):
        """The local clock's own phase from the interpolator: clk_word moves with the code."""
        return 0.0 if self.unwrapped is None else self.unwrapped / CODES_PER_UI

    @property
    def sent(self):
        """Every bit sent so far, earliest first (bits whose start lies before the current time)."""
        now = self.time_ui + self._clock_phase_ui()
        count = int(np.floor((now - self.phi) / self.period)) + 1
        if count > len(self._sent):
            index = np.arange(len(self._sent), count)
            self._sent += self._bits_at(index).astype(np.uint8).tobytes()
        return self._sent

    # ---- the lane's API ----
    def idle(self, seconds):
        self.time_ui += seconds / UI_S

    def word(self, code, trims, mute):
        """Decisions of one word: (data, edge) as ints, bit 0 the earliest."""
        if self.unwrapped is None:
            self.unwrapped = float(code)
        else:
            step = (code - self.last_code) % CODES
            self.unwrapped += step - CODES if step > CODES // 2 else step
        self.last_code = code

        # data slots then edge slots, 64 sampling times
        times = self.time_ui + self.unwrapped / CODES_PER_UI + SAMPLE_OFFSET_UI
        if self.phase_noise_ui:
            times = times + self.rng.normal(0.0, self.phase_noise_ui, 2 * WORD_UI)
        index = np.floor((times - self.phi) / self.period).astype(np.int64)
        if self.align_request is not None and self.fixed is not None:
            self._align(int(index[0]))
        self.time_ui += WORD_UI
        if self.dead:
            return 0, 0

        trim_mv = (self._dac_output(trims, times) - 64.0) * self.lsb_mv
        value = self.offsets_mv[SAMPLER_OF_SLOT] + trim_mv
        if not mute:
            value = value + self.amplitude_mv * (2.0 * self._bits_at(index) - 1.0)
        if self.decision_noise_mv:
            value = value + self.rng.normal(0.0, self.decision_noise_mv, 2 * WORD_UI)
        packed = np.packbits(value > 0, bitorder="little").tobytes()
        return int.from_bytes(packed[:4], "little"), int.from_bytes(packed[4:], "little")

    def _dac_output(self, trims, times):
        """Each slot's own sampler's trim DAC output, in codes, at the slot's sampling time. The pins
        change on the word clock edge that starts the word in which a new trim first appears."""
        now = self.time_ui - WORD_UI
        target = np.asarray(trims, dtype=float)
        if np.any(target != self.dac_to):
            self.dac_from = self._dac_at(np.full(4, now))
            self.dac_to = target
            self.dac_since_ui = now
        return self._dac_at(times - self._clock_phase_ui(), SAMPLER_OF_SLOT)

    def _dac_at(self, times, samplers=np.arange(4)):
        if self.dac_tau_ui <= 0:
            return self.dac_to[samplers]
        left = np.exp(-np.maximum(times - self.dac_since_ui, 0.0) / self.dac_tau_ui)
        return self.dac_to[samplers] + (self.dac_from[samplers] - self.dac_to[samplers]) * left

    # ---- for the cases ----
    def align_pattern(self, sampler):
        """Shift a fixed pattern, on the next word, so that its transitions fall at the E0 edges
        (after odd data slots) or at the E1 edges (after even data slots)."""
        self.align_request = sampler

    def _align(self, first_index):
        # pattern 0011: bits k and k + 1 differ when (k + shift) is odd
        wanted_odd = self.align_request == "E0"
        transition_after_slot0 = (first_index + self.pattern_shift) % 2 == 1
        if transition_after_slot0 == wanted_odd:
            self.pattern_shift += 1
        self.align_request = None

    def centre_code(self):
        """The code, modulo 32, at which the data samples of the next word hit the bit centres."""
        phase = self._clock_phase_ui()
        position = (self.time_ui + phase - self.phi) / self.period
        fraction = position - np.floor(position)
        return (phase * CODES_PER_UI + (0.5 - fraction) * self.period * CODES_PER_UI) % CODES_PER_UI

    def rate_codes_per_word(self):
        """The centre's drift in codes a word, which the CDR's integrator should learn."""
        return self.ppm * 1e-6 * WORD_UI * CODES_PER_UI

    def trims_that_cancel(self):
        """The ideal trim of each sampler (D0, E0, D1, E1), as real numbers."""
        return tuple(64.0 - off / self.lsb_mv for off in self.offsets_mv)
