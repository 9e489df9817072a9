"""cocotb harness that drives lahar_logic as the analog front end would."""
import collections
import json
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import pi_code  # noqa: E402

REF_PERIOD_PS = 2000
ONE_G_PERIOD_PS = 1000
WORD_AFTER_1G_PS = 30
DRIVE_AFTER_EDGE_PS = 50
DECISION_DELAY_CAPTURES = 3          # 1.5 ns from the samplers to the 1:8 outputs
MIN_PULSE_PS = 900                   # least high or low time of a good 500 MHz clk_logic
MIN_LINE_CHANGE_PS = 1900            # pi_sel may change once a 2 ns clock at most
READY_CYCLES = 64                    # a register access through the bridge takes about 8 clk_ref cycles

CODE_OF_LINES = {sum(bit << k for k, bit in enumerate(pi_code.lines(c))): c for c in range(64)}

REG = {
    "CONTROL": 0x00, "CTLE": 0x01, "CDR_GAINS": 0x02, "CHECKER": 0x03, "WAKE_TIME": 0x04,
    "QUALIFY_TIMEOUT": 0x05, "SWITCH_TIMEOUT": 0x06, "CAL_TIMEOUT": 0x07, "ACQUIRE_TIMEOUT": 0x08,
    "CHECK_TIMEOUT": 0x09, "CAL_SETTLE": 0x0A, "PI_CODE": 0x0B, "TRIM_D0": 0x0C, "TRIM_E0": 0x0D,
    "TRIM_D1": 0x0E, "TRIM_E1": 0x0F, "INTEGRATOR": 0x10, "AVERAGE": 0x11, "STATUS": 0x12,
    "ERROR_COUNT": 0x13,
}
CONTROL = {"enable": 1 << 0, "idle": 1 << 1, "prbs31": 1 << 2, "code_override": 1 << 3,
           "trim_override": 1 << 4, "cal_bypass": 1 << 5, "count_clear": 1 << 6}
STATE = {"OFF": 0, "POWER_UP": 1, "QUALIFY": 2, "SWITCH": 3, "OFFSET_CAL": 4, "CDR_ACQUIRE": 5,
         "CHECK": 6, "RUN": 7, "LEAVE": 8, "IDLE": 9, "FAILED": 10, "QUIESCE": 11}
STATE_NAME = {v: k for k, v in STATE.items()}
FLAG = {"overrange": 8, "qualify": 9, "switch": 10, "cal_timeout": 11, "acquire_timeout": 12,
        "check_timeout": 13, "watchdog": 14, "refused": 15}
INTEGRATOR_ONE = 1 << 16             # integrator LSBs in one code a word


def signed32(value):
    return value - (1 << 32) if value & (1 << 31) else value


def now_ps():
    return get_sim_time("ps")


class Harness:
    """The analog side of lahar_logic around a lane.

    Any lane with word(code, trims, mute) -> (data, edge), idle(seconds) and sent (the bits sent so
    far, earliest first) serves: the bench's stub or the link model's lane. trims is (D0, E0, D1, E1).
    While pd = 0 and rstb = 1 the harness makes clk_1g and clk_word, starting restart_delay_ps after
    rstb rises, clk_word rising 30 ps after clk_1g. At every clk_word rise it takes the code from
    pi_sel (the mixers' latches close then), the trims and mute, asks the lane for the next word and
    drives its four captures on d and e 1.5 ns later, each just after the clk_1g edge before the one
    that takes it. Any time without words (pd high, the wake, the qualification) goes to lane.idle().
    """

    def __init__(self, dut, lane, restart_delay_ps=700, word_clock="normal", seed=1, runt_ns=400,
                 jitter_ps=3.0, watch_pulses=False, record_words=False):
        self.dut = dut
        self.lane = lane
        self.restart_delay_ps = restart_delay_ps
        self.word_clock = word_clock
        self.seed = seed
        self.runt_ns = runt_ns
        self.jitter_ps = jitter_ps
        self.watch_pulses = watch_pulses
        self.record_words = record_words
        self._tasks = []
        self._clear()

    def _clear(self):
        self.problems = []
        self.codes = []                  # (time, code) at every word
        self.words = []                  # (time, valid, data, sent length) when recording
        self.generated = []              # (time, data) of every word the lane made, when recording
        self.lane_time_ps = None
        self.clock_starts = []
        self.pd_rises = []
        self.min_high_ps = None
        self.min_low_ps = None
        self.logic_rises = 0
        self.states = []                 # (time, state) at every change
        self.net_steps = 0               # code steps seen on pi_sel, up minus down
        self.word_clock_stopped = False
        self._word_clock = None
        self._one_g = None
        self._running = []

    # ---- start and reset ----
    async def start(self):
        """Starts clk_ref with its rising edges on multiples of its period, then resets."""
        dut = self.dut
        for name in ("clk_1g", "clk_word", "d", "e", "reg_we", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        lag = now_ps() % REF_PERIOD_PS
        if lag:
            await Timer(REF_PERIOD_PS - lag, unit="ps")
        Clock(dut.clk_ref, REF_PERIOD_PS, unit="ps").start(start_high=True)
        await self._begin()

    async def restart(self, lane):
        """A new run in the same test: analog clocks stopped, a new lane, the logic reset."""
        for task in self._tasks:
            task.cancel()
        self._tasks = []
        self._stop_analog()
        self.lane = lane
        self._clear()
        await self._begin()

    async def _begin(self):
        await self.reset()
        for coro in (self._clock_control(), self._line_monitor(), self._pd_monitor(),
                     self._state_monitor()):
            self._tasks.append(cocotb.start_soon(coro))
        if self.watch_pulses:
            self._tasks.append(cocotb.start_soon(self._pulse_monitor()))

    def _stop_analog(self):
        for task in self._running:
            task.cancel()
        self._running = []
        for clock in (self._one_g, self._word_clock):
            if clock is not None:
                clock.stop()
        self._one_g = self._word_clock = None
        self.dut.clk_1g.value = 0
        self.dut.clk_word.value = 0

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.cycles(4)
        self.dut.rst_n.value = 1
        await self.cycles(4)
        self._last_lines = int(self.dut.pi_sel.value)
        self._last_line_change = now_ps()

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    async def words_pass(self, count):
        await Timer(count * REF_PERIOD_PS, unit="ps")

    # ---- registers ----
    async def wait_ready(self):
        """Waits on falling edges of clk_ref until reg_ready is high for the address on the port."""
        dut = self.dut
        for _ in range(READY_CYCLES):
            await Timer(1, unit="ps")
            if int(dut.reg_ready.value) == 1:
                return
            await FallingEdge(dut.clk_ref)
        raise AssertionError(f"reg_ready stayed low for {READY_CYCLES} cycles at address "
                             f"{int(dut.reg_addr.value):#04x} ({now_ps()} ps)")

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = REG[name] if isinstance(name, str) else name
        await self.wait_ready()
        dut.reg_we.value = 1
        dut.reg_wdata.value = value & 0xFFFFFFFF
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = REG[name] if isinstance(name, str) else name
        await self.wait_ready()
        return int(dut.reg_rdata.value)

    async def control(self, *bits):
        await self.write("CONTROL", sum(CONTROL[b] for b in bits))

    async def status(self):
        return await self.read("STATUS")

    async def integrator(self):
        return signed32(await self.read("INTEGRATOR"))

    async def average(self):
        return signed32(await self.read("AVERAGE"))

    def state(self):
        return int(self.dut.state.value)

    async def wait_state(self, names, max_words):
        """Wait until the state is one of names, or return False after max_words word clocks."""
        wanted = {STATE[n] for n in ([names] if isinstance(names, str) else names)}
        deadline = now_ps() + max_words * REF_PERIOD_PS
        while self.state() not in wanted:
            left = deadline - now_ps()
            if left <= 0:
                return False
            await First(self.dut.state.value_change, Timer(left, unit="ps"))
        return True

    # ---- the analog clocks and data ----
    def _running_condition(self):
        return int(self.dut.pd.value) == 0 and int(self.dut.rstb.value) == 1

    async def _clock_control(self):
        dut = self.dut
        while True:
            while not self._running_condition():
                await First(dut.pd.value_change, dut.rstb.value_change)
            await Timer(self.restart_delay_ps, unit="ps")
            if not self._running_condition():
                continue
            self.clock_starts.append(now_ps())
            self._running = [cocotb.start_soon(self._data_driver())]
            self._one_g = Clock(dut.clk_1g, ONE_G_PERIOD_PS, unit="ps")
            self._one_g.start(start_high=True)
            await Timer(WORD_AFTER_1G_PS, unit="ps")
            if self.word_clock == "normal" and not self.word_clock_stopped:
                self._word_clock = Clock(dut.clk_word, REF_PERIOD_PS, unit="ps")
                self._word_clock.start(start_high=True)
            elif self.word_clock in ("runts", "jitter"):
                self._running.append(cocotb.start_soon(self._odd_word_clock()))
            while self._running_condition():
                await First(dut.pd.value_change, dut.rstb.value_change)
            self._stop_analog()

    async def stop_word_clock(self):
        """clk_word dies at its next falling edge while the lane stays powered (watchdog case)."""
        await FallingEdge(self.dut.clk_word)
        self.word_clock_stopped = True
        if self._word_clock is not None:
            self._word_clock.stop()
            self._word_clock = None
        self.dut.clk_word.value = 0

    async def _odd_word_clock(self):
        """clk_word with runts for runt_ns and then good, or with Gaussian jitter on every edge."""
        import random
        rng = random.Random(self.seed)
        clk = self.dut.clk_word
        start = now_ps()
        if self.word_clock == "runts":
            while now_ps() - start < self.runt_ns * 1000:
                clk.value = 1
                await Timer(rng.randint(50, 200), unit="ps")
                clk.value = 0
                await Timer(rng.randint(100, 1500), unit="ps")
            # back onto the clk_1g grid: the next rising edge 30 ps after a rising clk_1g edge
            lag = (now_ps() - start) % REF_PERIOD_PS
            if lag:
                await Timer(REF_PERIOD_PS - lag, unit="ps")
            word = Clock(clk, REF_PERIOD_PS, unit="ps")
            word.start(start_high=True)
            try:
                await Timer(10**12, unit="ps")
            finally:
                word.stop()
        else:
            ideal = start
            while True:
                for level in (1, 0):
                    target = ideal + round(rng.gauss(0.0, self.jitter_ps))
                    if target > now_ps():
                        await Timer(target - now_ps(), unit="ps")
                    clk.value = level
                    ideal += REF_PERIOD_PS // 2

    async def _data_driver(self):
        dut = self.dut
        captures = collections.deque([(0, 0)] * DECISION_DELAY_CAPTURES)
        await Timer(DRIVE_AFTER_EDGE_PS, unit="ps")
        step = 0
        while True:
            if step % 4 == 0:
                self._word_boundary(captures)
            data, edge = captures.popleft()
            dut.d.value = data
            dut.e.value = edge
            await Timer(ONE_G_PERIOD_PS // 2, unit="ps")
            step += 1

    def _word_boundary(self, captures):
        dut = self.dut
        time = now_ps()
        lines = int(dut.pi_sel.value)
        code = CODE_OF_LINES.get(lines)
        if code is None:
            self.problems.append(f"pi_sel {lines:#010x} is no code at {time} ps")
            code = self.codes[-1][1] if self.codes else 0
        trims = (int(dut.trim_d0.value), int(dut.trim_e0.value), int(dut.trim_d1.value),
                 int(dut.trim_e1.value))
        if self.lane_time_ps is not None and time > self.lane_time_ps + 1:
            self.lane.idle((time - self.lane_time_ps) * 1e-12)
        data, edge = self.lane.word(code, trims, int(dut.mute.value))
        self.lane_time_ps = time + REF_PERIOD_PS
        if self.record_words:
            self.generated.append((time, data))
        for group in range(4):
            captures.append(((data >> (8 * group)) & 0xFF, (edge >> (8 * group)) & 0xFF))
        self.codes.append((time, code))
        if self.record_words:
            self.words.append((time, int(dut.word_valid.value), int(dut.word_data.value),
                               len(self.lane.sent)))

    # ---- monitors ----
    async def _line_monitor(self):
        """pi_sel changes one line at a time and at most once a clock."""
        dut = self.dut
        while True:
            await dut.pi_sel.value_change
            if int(dut.rst_n.value) == 0:
                continue
            lines = int(dut.pi_sel.value)
            changed = bin(lines ^ self._last_lines).count("1")
            time = now_ps()
            if changed != 1:
                self.problems.append(f"pi_sel changed {changed} lines at {time} ps")
            before, after = CODE_OF_LINES.get(self._last_lines), CODE_OF_LINES.get(lines)
            if before is not None and after is not None:
                self.net_steps += {1: 1, 63: -1}.get((after - before) % 64, 0)
            if time - self._last_line_change < MIN_LINE_CHANGE_PS:
                self.problems.append(f"pi_sel changed twice within {time - self._last_line_change} ps "
                                     f"at {time} ps")
            self._last_lines = lines
            self._last_line_change = time

    async def _pd_monitor(self):
        """Records the mux's state whenever pd rises."""
        dut = self.dut
        while True:
            await RisingEdge(dut.pd)
            self.pd_rises.append((now_ps(), int(dut.u_mux.word_on.value), int(dut.u_mux.ref_on.value)))

    async def _state_monitor(self):
        dut = self.dut
        self.states.append((now_ps(), self.state()))
        while True:
            await dut.state.value_change
            self.states.append((now_ps(), self.state()))

    def visited(self, name):
        return any(state == STATE[name] for _, state in self.states)

    def entered(self, name, after_ps=0):
        """Time of the first entry into a state after a time, or None."""
        for time, state in self.states:
            if state == STATE[name] and time >= after_ps:
                return time
        return None

    async def _pulse_monitor(self):
        dut = self.dut
        last_rise = last_fall = None
        while True:
            await dut.clk_logic.value_change
            time = now_ps()
            if int(dut.rst_n.value) == 0:
                last_rise = last_fall = None
                continue
            if int(dut.clk_logic.value) == 1:
                self.logic_rises += 1
                if last_fall is not None and last_rise is not None and last_fall > last_rise:
                    low = time - last_fall
                    self.min_low_ps = low if self.min_low_ps is None else min(self.min_low_ps, low)
                last_rise = time
            else:
                if last_rise is not None:
                    high = time - last_rise
                    self.min_high_ps = high if self.min_high_ps is None else min(self.min_high_ps, high)
                last_fall = time

    async def count_logic_rises(self, cycles):
        """Rising edges of clk_logic over a number of clk_ref cycles, counted from mid-cycle."""
        await FallingEdge(self.dut.clk_ref)
        first = self.logic_rises
        await Timer(cycles * REF_PERIOD_PS, unit="ps")
        return self.logic_rises - first

    def word_lag(self):
        """Word clocks from a word's making at the lane to the logic's word_data, found by matching
        the data words recorded at the same boundaries; None when no lag up to 4 matches them all."""
        made = {time: data for time, data in self.generated}
        seen = [(time, data) for time, valid, data, _ in self.words if valid]
        for lag in range(5):
            pairs = [(made.get(time - lag * REF_PERIOD_PS), data) for time, data in seen]
            pairs = [(a, b) for a, b in pairs if a is not None]
            if len(pairs) >= 64 and all(a == b for a, b in pairs):
                return lag
        return None

    # ---- received words against the bits sent ----
    def word_matches(self, record, window=2048):
        """Position of a received word in the sent bits near its time, or None when it has errors."""
        _, valid, data, sent_length = record
        if not valid:
            return None
        sent = self.lane.sent
        start = max(0, sent_length - window)
        pattern = bytes((data >> k) & 1 for k in range(32))
        found = bytes(sent[start:sent_length]).find(pattern)
        return None if found < 0 else start + found


class Case:
    """One bench case: its checks, its figures and its one-line verdict, kept in the results file."""

    def __init__(self, number, name):
        self.number = number
        self.name = name
        self.misses = []
        self.figures = {}
        self.notes = []

    def check(self, condition, why):
        if not condition:
            self.misses.append(why)
        return condition

    def figure(self, key, value):
        self.figures[key] = value

    def note(self, text):
        self.notes.append(text)

    def take_problems(self, harness):
        """The harness's own findings (pi_sel lines) count as misses of the case."""
        for problem in harness.problems[:3]:
            self.misses.append(f"harness: {problem}")
        if len(harness.problems) > 3:
            self.misses.append(f"harness: {len(harness.problems) - 3} more problems")
        harness.problems = []

    def finish(self, harness=None):
        if harness is not None:
            self.take_problems(harness)
        record = {"number": self.number, "name": self.name, "passed": not self.misses,
                  "misses": self.misses, "figures": self.figures, "notes": self.notes,
                  "sim_ns": now_ps() / 1000.0}
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        assert not self.misses, "; ".join(self.misses)
