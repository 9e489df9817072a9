"""Cases of the logic bench on lahar_logic (cocotb). Each case writes its verdict through Case."""
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (CODE_OF_LINES, CONTROL, FLAG, INTEGRATOR_ONE, REF_PERIOD_PS, REG, STATE, STATE_NAME, WORD_AFTER_1G_PS,
                     Case, Harness, now_ps)
import lane_stub
from lane_stub import LaneStub

OFFSETS_MV = (12.0, -25.0, 37.0, -8.0)          # D0, E0, D1, E1, inside the +-128 mV trim range
SHORT_SETTLE = 1                                # words from the pins, far below the DAC's settling
PROPORTIONAL_SLEW = 0.5                         # code a word: one step an update of 2 words
# reset values of the time-outs (clk_ref cycles) and the watchdog's quiet count
QUALIFY_TIMEOUT = 512
CHECK_TIMEOUT = 1024
WATCHDOG_CYCLES = 16
# A time-out ends a state this many cycles after its count at most: the flag and the state are
# taken on the edge after the count, and the state monitor sees it on the next.
TIMEOUT_SLACK = 4
# the watchdog also waits for the edge count's synchroniser and Gray decode
WATCHDOG_LATENCY = 6


def mean_code(codes, centre, modulo=32):
    """Mean of codes taken as offsets from centre, each folded into -modulo/2..modulo/2."""
    offsets = [((c - centre + modulo / 2) % modulo) - modulo / 2 for c in codes]
    return centre + sum(offsets) / len(offsets)


async def bring_up(harness, control=("enable",), max_words=6000):
    await harness.control(*control)
    return await harness.wait_state(["RUN", "FAILED"], max_words)


@cocotb.test()
async def case01_bring_up(dut):
    case = Case(1, "bring-up to RUN at 0 ppm with offsets inside the trim range")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6,
                    phase_noise_ui=0.01, seed=11)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()
    await bring_up(harness)
    case.check(harness.state() == STATE["RUN"], f"state {STATE_NAME[harness.state()]}, not RUN")

    status = await harness.status()
    trims = [await harness.read(name) & 0x7F for name in ("TRIM_D0", "TRIM_E0", "TRIM_D1", "TRIM_E1")]
    residual = [off + (trim - 64) * lane.lsb_mv for off, trim in zip(lane.offsets_mv, trims)]
    case.figure("trims", trims)
    case.figure("residual_mv", [round(r, 2) for r in residual])
    case.check(all(abs(r) <= lane.lsb_mv for r in residual),
               f"residual offsets {residual} mV exceed 1 LSB ({lane.lsb_mv} mV)")
    case.check(status & (1 << 5), "calibration not reported done")

    # 1000 words: no error at the checker or against the bits sent
    await harness.write("CONTROL", CONTROL["enable"] | CONTROL["count_clear"])
    first = len(harness.words)
    codes_from = len(harness.codes)
    await harness.words_pass(1000)
    words = harness.words[first:first + 1000]
    bad = sum(harness.word_matches(w) is None for w in words)
    errors = await harness.read("ERROR_COUNT")
    status = await harness.status()
    centre = lane.centre_code()
    codes = [c for _, c in harness.codes[codes_from:]]
    average = mean_code(codes[-256:], centre)
    case.figure("centre_code", round(centre, 2))
    case.figure("mean_code", round(average, 2))
    offsets = [((c - centre + 16) % 32) - 16 for c in codes[-256:]]
    case.figure("code_error_min", round(min(offsets), 1))
    case.figure("code_error_max", round(max(offsets), 1))
    case.figure("words_with_errors", bad)
    case.figure("checker_errors", errors)
    case.check(len(words) == 1000, f"only {len(words)} words received")
    case.check(bad == 0, f"{bad} of 1000 words differ from the bits sent")
    case.check(errors == 0, f"checker counted {errors} errors")
    case.check(status & (1 << 4), "checker not locked")
    case.check(abs(average - centre) <= 2, f"mean code {average:.2f} is not within 2 of the centre "
               f"{centre:.2f}")
    case.check(harness.state() == STATE["RUN"], f"state {STATE_NAME[harness.state()]} after 1000 words")
    case.finish(harness)


@cocotb.test()
async def case02_calibration_overrange(dut):
    case = Case(2, "calibration with one sampler offset beyond the trim range")
    offsets = (12.0, -25.0, 150.0, -8.0)            # D1 beyond +128 mV
    lane = LaneStub(centre_code=21.0, offsets_mv=offsets, decision_noise_mv=0.6, seed=12)
    harness = Harness(dut, lane)
    await harness.start()
    await harness.control("enable")
    ended = await harness.wait_state("FAILED", 12000)
    status = await harness.status()
    trims = [await harness.read(name) & 0x7F for name in ("TRIM_D0", "TRIM_E0", "TRIM_D1", "TRIM_E1")]
    cal_time = None
    entry = harness.entered("OFFSET_CAL")
    leave = harness.entered("QUIESCE", entry or 0)
    if entry is not None and leave is not None:
        cal_time = (leave - entry) // REF_PERIOD_PS
    case.figure("trims", trims)
    case.figure("calibration_cycles", cal_time)
    case.check(ended, f"state {STATE_NAME[harness.state()]}, not FAILED")
    case.check(not harness.visited("RUN") and not harness.visited("CDR_ACQUIRE"),
               "the sequencer went past the calibration")
    case.check(status & (1 << FLAG["cal_timeout"]), "calibration time-out flag not set")
    case.check(status & (1 << FLAG["overrange"]), "over-range flag not set")
    case.check(not status & (1 << 5), "calibration reported done")
    case.check(trims[2] == 0, f"D1 trim {trims[2]}, not railed at 0")
    case.check(cal_time is not None and abs(cal_time - 4096) <= 4,
               f"calibration ended after {cal_time} cycles, not by its 4096-cycle time-out")
    case.check(int(dut.pd.value) == 1, "pd not asserted in the failed state")
    case.finish(harness)


@cocotb.test()
async def case03_word_clock_absent(dut):
    case = Case(3, "R9: clk_word absent after the dividers are released")
    lane = LaneStub(centre_code=21.0)
    harness = Harness(dut, lane, word_clock="absent", watch_pulses=True)
    await harness.start()
    await harness.control("enable")
    ended = await harness.wait_state("FAILED", 2000)
    status = await harness.status()
    rises = await harness.count_logic_rises(100)
    qualify_time = None
    entry = harness.entered("QUALIFY")
    if entry is not None and ended:
        qualify_time = (harness.entered("FAILED") - entry) // REF_PERIOD_PS
    case.figure("qualify_cycles", qualify_time)
    case.figure("status", hex(status))
    case.figure("clk_logic_rises_in_100_cycles", rises)
    case.check(ended, f"state {STATE_NAME[harness.state()]}, not FAILED")
    case.check(bool(harness.clock_starts), "the dividers were never released")
    case.check(status & (1 << FLAG["qualify"]), "qualifier failure flag not set")
    case.check(not harness.visited("SWITCH"), "the mux was asked to take clk_word")
    case.check(int(dut.u_mux.ref_on.value) == 1 and int(dut.u_mux.word_on.value) == 0,
               "clk_logic is not on clk_ref")
    case.check(rises == 100, f"clk_logic rose {rises} times in 100 clk_ref cycles, not 100")
    case.check(harness.min_high_ps is not None and harness.min_high_ps >= 900
               and harness.min_low_ps >= 900,
               f"clk_logic pulse below 900 ps (high {harness.min_high_ps}, low {harness.min_low_ps})")
    case.check(qualify_time is not None and abs(qualify_time - QUALIFY_TIMEOUT) <= TIMEOUT_SLACK,
               f"QUALIFY ended after {qualify_time} cycles, not by its {QUALIFY_TIMEOUT}-cycle time-out")
    case.finish(harness)


@cocotb.test()
async def case04_word_clock_runts(dut):
    case = Case(4, "R9: clk_word late with runts of 50 to 200 ps for 400 ns, then good")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, seed=14)
    harness = Harness(dut, lane, word_clock="runts", runt_ns=400, watch_pulses=True, seed=4)
    await harness.start()
    reached = await bring_up(harness)
    good_from = harness.clock_starts[0] + 400_000 if harness.clock_starts else None
    accepted = harness.entered("SWITCH")
    case.figure("runts_end_ns", good_from / 1000 if good_from else None)
    case.figure("accepted_ns", accepted / 1000 if accepted else None)
    case.figure("min_high_ps", harness.min_high_ps)
    case.figure("min_low_ps", harness.min_low_ps)
    case.check(reached and harness.state() == STATE["RUN"],
               f"state {STATE_NAME[harness.state()]}, not RUN")
    case.check(accepted is not None and good_from is not None and accepted > good_from,
               "the qualifier accepted clk_word while it had runts")
    case.check(harness.min_high_ps is not None and harness.min_high_ps >= 900,
               f"clk_logic high for only {harness.min_high_ps} ps")
    case.check(harness.min_low_ps is not None and harness.min_low_ps >= 900,
               f"clk_logic low for only {harness.min_low_ps} ps")
    case.finish(harness)


async def early_idle(harness, case, at_state, label):
    """Idle requested on entering at_state. pd must wait for the mux, and idle and exit must work."""
    await harness.control("enable")
    seen = await harness.wait_state(at_state, 3000)
    case.check(seen, f"{label}: {at_state} never reached")
    word_on = int(harness.dut.u_mux.word_on.value)
    await harness.control("enable", "idle")
    idle = await harness.wait_state("IDLE", 500)
    case.check(idle, f"{label}: idle not reached, state {STATE_NAME[harness.state()]}")
    rises = [r for r in harness.pd_rises if r[0] > harness.entered(at_state)]
    case.check(bool(rises), f"{label}: pd never rose")
    for time, word, ref in rises:
        case.check(word == 0 and ref == 1, f"{label}: pd rose at {time} ps with the mux word_on = "
                   f"{word}, ref_on = {ref}")
    rises = await harness.count_logic_rises(200)
    case.check(rises == 200, f"{label}: clk_logic rose {rises} times in 200 idle cycles, not 200")
    await harness.control("enable")
    out = await harness.wait_state("RUN", 4000)
    case.check(out, f"{label}: RUN not reached after the exit, state {STATE_NAME[harness.state()]}")
    return word_on


@cocotb.test()
async def case05_early_idle(dut):
    case = Case(5, "R9: idle requested while the mux switches and while it is on clk_word")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, seed=15)
    harness = Harness(dut, lane, watch_pulses=True)
    await harness.start()
    switching = await early_idle(harness, case, "SWITCH", "during the switch")
    await harness.control()
    case.check(await harness.wait_state("OFF", 200), "OFF not reached when enable was cleared")
    on_word = await early_idle(harness, case, "OFFSET_CAL", "during calibration")
    case.figure("word_on_at_request", [switching, on_word])
    case.figure("pd_rises", len(harness.pd_rises))
    case.figure("min_high_ps", harness.min_high_ps)
    case.figure("min_low_ps", harness.min_low_ps)
    case.check(on_word == 1, "the second request did not come while the mux was on clk_word")
    case.check(harness.min_high_ps is not None and min(harness.min_high_ps, harness.min_low_ps) >= 900,
               f"clk_logic pulse below 900 ps (high {harness.min_high_ps}, low {harness.min_low_ps})")
    case.finish(harness)


@cocotb.test()
async def case06_alternating_pairs(dut):
    case = Case(6, "0011 data in both alignments with the clock early and late")
    moves = []
    slews = []
    harness = None
    for sampler in ("E1", "E0"):
        for side, start_offset in (("early", -6), ("late", 6)):
            label = f"{sampler} {side}"
            lane = LaneStub(pattern="0011", centre_code=21.0, phase_noise_ui=0.005, seed=16)
            lane.align_pattern(sampler)
            if harness is None:
                harness = Harness(dut, lane, record_words=True)
                await harness.start()
            else:
                await harness.restart(lane)
            start_code = int(round(lane.centre_code() + start_offset)) % 64
            await harness.write("PI_CODE", start_code)
            await harness.control("enable", "cal_bypass")
            acquiring = await harness.wait_state("CDR_ACQUIRE", 2000)
            case.check(acquiring, f"{label}: CDR_ACQUIRE not reached")
            votes = []
            codes = []
            for _ in range(24):
                await RisingEdge(dut.clk_logic)
                if int(dut.u_cdr.period_end.value):
                    votes.append(dut.u_cdr.period_total.value.to_signed())
                codes.append(int(dut.u_cdr.code.value))
            valid = [w for w in harness.words[-24:] if w[1]]
            transitions = set()
            for _, _, data, _ in valid:
                transitions |= {k % 2 for k in range(31) if (data >> k & 1) != (data >> (k + 1) & 1)}
            expected_parity = {"E1": {0}, "E0": {1}}[sampler]
            moved = (codes[-1] - start_code + 32) % 64 - 32
            moves.append(moved)
            # the proportional path's slew: words from the first step to the fourth
            changes = [k for k in range(1, len(codes)) if codes[k] != codes[k - 1]]
            span = changes[3] - changes[0] if len(changes) >= 4 else None
            slew = 3 / span if span else None
            slews.append(None if slew is None else round(slew, 3))
            case.check(slew is not None and abs(slew / PROPORTIONAL_SLEW - 1) <= 0.25,
                       f"{label}: the code slewed {slew} code a word, not {PROPORTIONAL_SLEW} within 25 %")
            sign = 1 if side == "early" else -1
            case.check(transitions == expected_parity,
                       f"{label}: transitions after {'even' if 0 in transitions else ''}"
                       f"{'odd' if 1 in transitions else ''} data bits")
            case.check(bool(votes) and all(v * sign > 0 for v in votes[:4]),
                       f"{label}: first vote sums {votes[:4]} have the wrong sign")
            case.check(moved * sign >= 4, f"{label}: code moved {moved} codes in 24 words")
    case.figure("code_moves", moves)
    case.figure("slew_code_per_word", slews)
    case.finish(harness)


@cocotb.test()
async def case07_dead_lane(dut):
    case = Case(7, "a dead all-zero lane (calibration bypassed, so that the check is reached)")
    lane = LaneStub(centre_code=21.0)
    lane.dead = True
    harness = Harness(dut, lane)
    await harness.start()
    locks = []

    async def watch_lock():
        while True:
            await dut.u_check.locked.value_change
            locks.append(int(dut.u_check.locked.value))

    watcher = cocotb.start_soon(watch_lock())
    await harness.control("enable", "cal_bypass")
    ended = await harness.wait_state("FAILED", 4000)
    watcher.cancel()
    status = await harness.status()
    case.figure("final_state", STATE_NAME[harness.state()])
    case.check(ended, f"state {STATE_NAME[harness.state()]}, not FAILED")
    case.check(harness.visited("CHECK"), "CHECK never reached")
    case.check(not harness.visited("RUN"), "RUN reached on a dead lane")
    case.check(1 not in locks, "the checker locked on zeros")
    case.check(status & (1 << FLAG["check_timeout"]), "check time-out flag not set")
    check_entry = harness.entered("CHECK")
    check_exit = harness.entered("QUIESCE", check_entry or 0)
    check_time = (check_exit - check_entry) // REF_PERIOD_PS if check_entry and check_exit else None
    case.figure("check_cycles", check_time)
    case.check(check_time is not None and abs(check_time - CHECK_TIMEOUT) <= TIMEOUT_SLACK,
               f"CHECK ended after {check_time} cycles, not by its {CHECK_TIMEOUT}-cycle time-out")
    case.finish(harness)


@cocotb.test()
async def case08_coincident_edges(dut):
    case = Case(8, "qualifier with clk_word's edges on clk_ref's, 3 ps rms jitter")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, seed=18)
    harness = Harness(dut, lane, restart_delay_ps=REF_PERIOD_PS - 30, word_clock="jitter",
                      jitter_ps=3.0, seed=8)
    await harness.start()
    await harness.control("enable")
    windows = []
    await harness.wait_state("QUALIFY", 500)
    while harness.state() == STATE["QUALIFY"] and len(windows) < 64:
        await RisingEdge(dut.clk_ref)
        if int(dut.u_monitor.window_cycle.value) == 15:
            windows.append(int(dut.u_monitor.window_edges.value))
    accepted = await harness.wait_state(["SWITCH", "OFFSET_CAL"], 100)
    status = await harness.status()
    start = harness.clock_starts[0] + WORD_AFTER_1G_PS if harness.clock_starts else None
    case.figure("word_edge_phase_ps", (start % REF_PERIOD_PS) if start is not None else None)
    case.figure("window_counts", windows)
    case.check(accepted, f"not accepted, state {STATE_NAME[harness.state()]}")
    case.check(not status & (1 << FLAG["qualify"]), "qualifier failure flag set")
    case.check(start is not None and start % REF_PERIOD_PS == 0,
               "clk_word's edges were not placed on clk_ref's")
    case.finish(harness)



async def idle_run(dut, case, ppm, seed):
    """Lock at ppm, idle for 10 us and exit, returning the figures of the run."""
    lane = LaneStub(centre_code=21.0, ppm=ppm, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6,
                    phase_noise_ui=0.01, seed=seed)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()
    label = f"{ppm:+.0f} ppm"
    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"], f"{label}: RUN not reached")
    acquire = harness.entered("CDR_ACQUIRE")

    # two blocks of the average after the acquisition, so that the second is converged
    wait = 2 * 4096 + 64 - (now_ps() - acquire) // REF_PERIOD_PS
    await harness.words_pass(max(wait, 0))
    rate = lane.rate_codes_per_word()
    average = await harness.average()
    figures = {"average_ppm": round(average / INTEGRATOR_ONE / rate * ppm, 1)}
    figures.update(await idle_and_exit(harness, case, lane, label))
    return figures


async def idle_and_exit(harness, case, lane, label, steps_slack=4):
    """Idles 10 us from RUN and exits, checking the first error-free word within 128 word clocks and,
    unless steps_slack is None, the idle advance against the lane's drift within steps_slack codes."""
    await harness.control("enable", "idle")
    case.check(await harness.wait_state("IDLE", 200), f"{label}: IDLE not reached")
    idle_entry = now_ps()
    steps_in = harness.net_steps
    integrator_in = await harness.integrator()
    average_in = await harness.average()
    await Timer(idle_entry + 10_000_000 - now_ps(), unit="ps")
    steps = harness.net_steps - steps_in
    idle_cycles = (now_ps() - idle_entry) / REF_PERIOD_PS
    integrator_out = await harness.integrator()
    average_out = await harness.average()
    words_before = len(harness.words)
    exit_time = now_ps()
    await harness.control("enable")
    back = await harness.wait_state("RUN", 2000)
    relock = None
    for record in harness.words[words_before:]:
        if record[0] > exit_time and harness.word_matches(record) is not None:
            relock = (record[0] - exit_time) / REF_PERIOD_PS
            break
    integrator_back = await harness.integrator()
    expected_steps = lane.rate_codes_per_word() * idle_cycles
    figures = {
        "integrator_kept": integrator_in == integrator_out and average_in == average_out,
        "integrator_in_idle": integrator_in, "idle_cycles": idle_cycles,
        "idle_steps": steps, "expected_steps": round(expected_steps, 1),
        "relock_word_clocks": relock,
        "integrator_moved_after_exit": integrator_back - integrator_out,
    }
    case.check(integrator_in == integrator_out, f"{label}: integrator {integrator_in} at idle entry, "
               f"{integrator_out} at the exit")
    case.check(average_in == average_out, f"{label}: average changed over idle")
    case.check(steps_slack is None or abs(steps - expected_steps) <= steps_slack,
               f"{label}: the code advanced {steps} steps in idle, the lane drifted {expected_steps:.1f}")
    case.check(relock is not None and relock <= 128,
               f"{label}: first error-free word {relock} word clocks after the exit request")
    case.check(back, f"{label}: RUN not reached after the exit")
    case.take_problems(harness)
    return figures


@cocotb.test()
async def case09_idle_plus_200ppm(dut):
    case = Case(9, "10 us idle at +200 ppm")
    for key, value in (await idle_run(dut, case, 200.0, 19)).items():
        case.figure(key, value)
    case.finish()


@cocotb.test()
async def case10_idle_minus_200ppm(dut):
    case = Case(10, "10 us idle at -200 ppm")
    for key, value in (await idle_run(dut, case, -200.0, 20)).items():
        case.figure(key, value)
    case.finish()


# Least accepted values of the time-outs: each is above the fixed wait that it bounds.
SMALLEST_TIMEOUTS = {"WAKE_TIME": 1, "QUALIFY_TIMEOUT": 64, "SWITCH_TIMEOUT": 16, "CAL_TIMEOUT": 512,
                     "ACQUIRE_TIMEOUT": 512, "CHECK_TIMEOUT": 64}
LARGEST_TIMEOUTS = {"WAKE_TIME": 1023, "QUALIFY_TIMEOUT": 4095, "SWITCH_TIMEOUT": 255, "CAL_TIMEOUT": 65535,
                    "ACQUIRE_TIMEOUT": 65535, "CHECK_TIMEOUT": 4095}

REFUSED_WRITES = [
    ("PI_CODE", 64), ("TRIM_D0", 128), ("TRIM_E1", 200), ("CTLE", 16),
    ("CDR_GAINS", 0xC090), ("CDR_GAINS", 0xC095), ("CDR_GAINS", 0xC032), ("CDR_GAINS", 0xC112),
    ("CDR_GAINS", 0x9092), ("CDR_GAINS", 0xF092), ("CHECKER", 33), ("WAKE_TIME", 0),
    ("CAL_TIMEOUT", 0), ("CHECK_TIMEOUT", 1 << 20), ("CAL_SETTLE", 0), ("CAL_SETTLE", 32),
    ("INTEGRATOR", 65537), ("INTEGRATOR", -65537), ("CONTROL", 1 << 7), ("STATUS", 1),
    ("AVERAGE", 5), ("ERROR_COUNT", 0), (0x14, 1), (0x1F, 0),
] + [(name, value - 1) for name, value in SMALLEST_TIMEOUTS.items() if value > 1] \
  + [(name, value + 1) for name, value in LARGEST_TIMEOUTS.items()]


@cocotb.test()
async def case11_refused_writes(dut):
    case = Case(11, "refused register writes")
    harness = Harness(dut, LaneStub())
    await harness.start()
    refused_bit = 1 << FLAG["refused"]

    async def snapshot():
        values = [await harness.read(address) for address in range(0x20)]
        values[0x12] &= ~refused_bit
        return values

    before = await snapshot()
    refused = 0
    for name, value in REFUSED_WRITES:
        await harness.write(name, value)
        status = await harness.status()
        flagged = bool(status & refused_bit)
        refused += flagged
        case.check(flagged, f"write of {value} to {name} not flagged")
        await harness.write("STATUS", refused_bit)
        after = await snapshot()
        changed = [f"{a:#04x}" for a in range(0x20) if after[a] != before[a]]
        case.check(not changed, f"write of {value} to {name} changed {', '.join(changed)}")
    # A write while reg_ready is low is refused too: the second of two writes on consecutive cycles
    # finds the bridge busy with the first.
    await FallingEdge(dut.clk_ref)
    dut.reg_addr.value = REG["PI_CODE"]
    await harness.wait_ready()
    for value in (5, 6):
        dut.reg_we.value = 1
        dut.reg_wdata.value = value
        await FallingEdge(dut.clk_ref)
    dut.reg_we.value = 0
    busy_refused = bool(await harness.status() & refused_bit)
    kept = (await harness.read("PI_CODE") >> 8) & 0x3F
    case.figure("busy_write_refused", busy_refused)
    case.check(busy_refused, "a write while reg_ready was low was not flagged")
    case.check(kept == 5, f"PI_CODE holds {kept} after writes of 5 and then 6 while busy, not 5")
    await harness.write("STATUS", refused_bit)

    # a write in range is taken, so that the checks above can tell
    await harness.write("PI_CODE", 63)
    await harness.words_pass(100)
    taken = await harness.read("PI_CODE")
    status = await harness.status()
    case.check(taken == (63 << 8) | 63, f"PI_CODE reads {taken:#x} after a write of 63")

    # A read after another address shows the register as it is now: the code walks back to 0 while
    # the port reads STATUS, and PI_CODE must then read 0, not the 63 of its last answer.
    await harness.write("PI_CODE", 0)
    await harness.status()
    await harness.words_pass(100)
    again = await harness.read("PI_CODE")
    case.figure("code_after_walk_back", again & 0x3F)
    case.check(again == 0, f"PI_CODE reads {again:#x} 100 cycles after a write of 0, not 0")
    case.check(not status & refused_bit, "a write in range was flagged")
    case.figure("refused", f"{refused} of {len(REFUSED_WRITES)}")
    case.finish(harness)


async def lock_run(dut, case, ppm, seed, harness):
    lane = LaneStub(pattern="prbs31", centre_code=9.0, ppm=ppm, offsets_mv=OFFSETS_MV,
                    decision_noise_mv=0.6, phase_noise_ui=0.01, seed=seed)
    if harness is None:
        harness = Harness(dut, lane, record_words=True)
        await harness.start()
    else:
        await harness.restart(lane)
    label = f"{ppm:+.0f} ppm"
    reached = await bring_up(harness, ("enable", "prbs31"))
    case.check(reached and harness.state() == STATE["RUN"], f"{label}: RUN not reached")
    acquire = harness.entered("CDR_ACQUIRE") or now_ps()

    # hold 4000 words ending after the second block of the average
    wait = 2 * 4096 + 64 - 4000 - (now_ps() - acquire) // REF_PERIOD_PS
    await harness.words_pass(max(wait, 0))
    await harness.write("CONTROL", CONTROL["enable"] | CONTROL["prbs31"] | CONTROL["count_clear"])
    first = len(harness.words)
    await harness.words_pass(4000)
    words = harness.words[first:first + 4000]
    errors = await harness.read("ERROR_COUNT")
    average = await harness.average()
    integrator = await harness.integrator()
    rate = lane.rate_codes_per_word() * INTEGRATOR_ONE
    positions = [harness.word_matches(w, window=4096) for w in words]
    bad = sum(p is None for p in positions)
    slips = sum(1 for a, b in zip(positions, positions[1:])
                if a is not None and b is not None and b - a != 32)
    # the code against the lane's centre, which moves by the rate every word
    codes = [c for _, c in harness.codes[-4000:]]
    centre_now = lane.centre_code()
    step = lane.rate_codes_per_word()
    error = [((c - (centre_now - step * (len(codes) - k)) + 16) % 32) - 16 for k, c in enumerate(codes)]
    case.check(len(words) == 4000, f"{label}: {len(words)} words received")
    case.check(bad == 0, f"{label}: {bad} words differ from the bits sent")
    case.check(slips == 0, f"{label}: {slips} slips")
    case.check(errors == 0, f"{label}: checker counted {errors} errors")
    case.check(abs(average / rate - 1) <= 0.03,
               f"{label}: average integrator {average} LSB, the lane's rate {rate:.0f} LSB")
    case.check(harness.state() == STATE["RUN"], f"{label}: left RUN")
    case.take_problems(harness)
    return harness, {"average_error_pct": round(100 * (average / rate - 1), 2),
            "integrator_error_pct": round(100 * (integrator / rate - 1), 2),
            "words_with_errors": bad, "slips": slips,
            "code_error_min": round(min(error), 1), "code_error_max": round(max(error), 1)}


@cocotb.test()
async def case12_lock_200ppm(dut):
    case = Case(12, "lock at +200 and -200 ppm held for 4000 words")
    harness = None
    for ppm, seed in ((200.0, 21), (-200.0, 22)):
        harness, figures = await lock_run(dut, case, ppm, seed, harness)
        for key, value in figures.items():
            case.figure(f"{key}_{ppm:+.0f}", value)
    case.finish()


@cocotb.test()
async def case14_watchdog(dut):
    case = Case(14, "R9: clk_word dies in RUN: the watchdog moves clk_logic to clk_ref")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, seed=24)
    harness = Harness(dut, lane, watch_pulses=True)
    await harness.start()
    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"], "RUN not reached")
    await harness.words_pass(50)
    death = now_ps()
    await harness.stop_word_clock()
    failed = await harness.wait_state("FAILED", 200)
    await harness.words_pass(10)
    rises = await harness.count_logic_rises(100)
    status = await harness.status()
    failed_at = harness.entered("FAILED", death)
    detect = (failed_at - death) // REF_PERIOD_PS if failed_at else None
    case.figure("detect_cycles", detect)
    case.check(detect is not None and WATCHDOG_CYCLES <= detect <= WATCHDOG_CYCLES + WATCHDOG_LATENCY,
               f"the watchdog fired {detect} cycles after clk_word stopped, not {WATCHDOG_CYCLES} to "
               f"{WATCHDOG_CYCLES + WATCHDOG_LATENCY}")
    case.check(failed, f"state {STATE_NAME[harness.state()]}, not FAILED")
    case.check(status & (1 << FLAG["watchdog"]), "watchdog flag not set")
    case.check(int(dut.u_mux.ref_on.value) == 1 and int(dut.u_mux.word_on.value) == 0,
               "clk_logic is not on clk_ref")
    case.figure("clk_logic_rises_in_100_cycles", rises)
    case.check(rises == 100, f"clk_logic rose {rises} times in 100 clk_ref cycles, not 100")
    case.check(int(dut.pd.value) == 1, "pd not asserted")
    case.check(min(harness.min_high_ps, harness.min_low_ps) >= 900,
               f"clk_logic pulse below 900 ps (high {harness.min_high_ps}, low {harness.min_low_ps})")
    case.finish(harness)


def carry_words(magnitude, sign):
    """Words from half a code to the first carry at a rate of sign x magnitude LSB a word: 32768 /
    magnitude rounded up, and one more for a borrow when that divides exactly, since a borrow needs
    the sum below zero."""
    half = INTEGRATOR_ONE // 2
    return -(-half // magnitude) + (sign < 0 and half % magnitude == 0)


async def first_carry(dut, harness, integrator):
    """Words from a load of the integrator to the code's first step, in idle where only the
    accumulator moves the code."""
    loads = []

    async def watch_load():
        while True:
            await RisingEdge(dut.clk_logic)
            if int(dut.u_cdr.load.value):
                loads.append(now_ps())

    watcher = cocotb.start_soon(watch_load())
    await harness.write("INTEGRATOR", integrator)
    while not loads:
        await RisingEdge(dut.clk_logic)
    code = int(dut.u_cdr.code.value)
    limit = loads[0] + (2 * INTEGRATOR_ONE // max(abs(integrator), 1) + 16) * REF_PERIOD_PS
    while int(dut.u_cdr.code.value) == code and now_ps() < limit:
        await RisingEdge(dut.clk_logic)
    watcher.cancel()
    if int(dut.u_cdr.code.value) == code:
        return None, 0
    step = (int(dut.u_cdr.code.value) - code + 32) % 64 - 32
    return (now_ps() - loads[0]) // REF_PERIOD_PS, step


@cocotb.test()
async def case15_carry_rounds_to_nearest(dut):
    case = Case(15, "W2: the integrator's first carry after a load comes as soon for either sign")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, seed=25)
    harness = Harness(dut, lane)
    await harness.start()
    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"], "RUN not reached")
    await harness.control("enable", "idle")
    case.check(await harness.wait_state("IDLE", 200), "IDLE not reached")
    words = {}
    for magnitude in (1, 7, 300, 13107):
        for sign in (1, -1):
            count, step = await first_carry(dut, harness, sign * magnitude)
            words[sign * magnitude] = count
            case.check(count is not None, f"integrator {sign * magnitude}: no carry")
            case.check(step == sign, f"integrator {sign * magnitude}: the code stepped {step}")
            expected = carry_words(magnitude, sign)
            case.check(count is not None and abs(count - expected) <= 1,
                       f"integrator {sign * magnitude}: first carry after {count} words, not {expected}")
        up, down = words[magnitude], words[-magnitude]
        case.check(up is not None and down is not None and abs(up - down) <= 1,
                   f"integrator +-{magnitude}: first carries after {up} and {down} words")
    case.figure("first_carry_words", words)
    case.finish(harness)


@cocotb.test()
async def case16_smallest_timeouts(dut):
    case = Case(16, "W3: the smallest accepted time-outs through bring-up, idle and exit, and a disable")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, phase_noise_ui=0.01,
                    seed=26)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()
    for name, value in SMALLEST_TIMEOUTS.items():
        await harness.write(name, value)
        taken = await harness.read(name)
        case.check(taken == value, f"{name} reads {taken} after a write of {value}")
    status = await harness.status()
    case.check(not status & (1 << FLAG["refused"]), "a smallest time-out was refused")

    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"],
               f"bring-up ended in {STATE_NAME[harness.state()]}, not RUN")
    await harness.words_pass(200)
    await harness.control("enable", "idle")
    case.check(await harness.wait_state("IDLE", 500), f"idle entry ended in {STATE_NAME[harness.state()]}")
    await harness.words_pass(500)
    await harness.control("enable")
    case.check(await harness.wait_state(["RUN", "FAILED"], 2000) and harness.state() == STATE["RUN"],
               f"idle exit ended in {STATE_NAME[harness.state()]}, not RUN")
    await harness.words_pass(200)
    await harness.control()
    case.check(await harness.wait_state(["OFF", "FAILED"], 500) and harness.state() == STATE["OFF"],
               f"the disable ended in {STATE_NAME[harness.state()]}, not OFF")
    status = await harness.status()
    flags = [name for name, bit in FLAG.items() if status & (1 << bit)]
    case.figure("flags", flags)
    case.figure("states", " ".join(STATE_NAME[s] for _, s in harness.states))
    case.check(not harness.visited("FAILED"), "FAILED was visited")
    case.check(not flags, f"flags {flags} set")
    case.finish(harness)


async def calibration_waits(dut, harness, lane):
    """Brings the lane up, and returns the least time from a trim change at the pins to the oldest
    decision counted after it (ns), the trims, and the word lag, or Nones."""
    changes = []
    reads = []

    async def watch():
        last = None
        while True:
            await RisingEdge(dut.clk_logic)
            await Timer(1, unit="ps")
            trims = tuple(int(getattr(dut, f"trim_{n}").value) for n in ("d0", "e0", "d1", "e1"))
            if trims != last and last is not None:
                changes.append(now_ps() - 1)
            last = trims
            # the calibration reads its first word on the next edge
            cal = dut.u_offset_cal
            if (int(cal.phase.value) == 2 and int(dut.word_valid.value) and not int(cal.second_word.value)
                    and int(cal.start.value)):
                reads.append(now_ps() - 1 + REF_PERIOD_PS)

    watcher = cocotb.start_soon(watch())
    reached = await bring_up(harness)
    watcher.cancel()
    trims = [await harness.read(n) & 0x7F for n in ("TRIM_D0", "TRIM_E0", "TRIM_D1", "TRIM_E1")]
    await harness.words_pass(100)
    lag = harness.word_lag()
    if not reached or lag is None:
        return None, trims, lag
    # The read at T takes word_data loaded at T - 1 word, which the lane made lag words before that,
    # and a word's decisions start where the lane made it.
    age = (lag + 1) * REF_PERIOD_PS
    waits = [min(r - age - c for r in reads if r - age > c)
             for c in changes if any(r - age > c for r in reads)]
    return (min(waits) / 1000 if waits else None), trims, lag


@cocotb.test()
async def case17_calibration_wait_from_the_pins(dut):
    case = Case(17, "W4: the calibration's wait from the trims at the pins, with the trim DAC's settling")
    # noiseless decisions, so that the three calibrations differ only by the wait and the DAC
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, seed=27)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()
    wait, trims, lag = await calibration_waits(dut, harness, lane)
    residual = [off / lane.lsb_mv + trim - 64 for off, trim in zip(lane.offsets_mv, trims)]
    case.figure("dac_tau_ns", round(lane.dac_tau_ui * 62.5e-3, 3))
    case.figure("word_lag", lag)
    case.figure("least_wait_ns", wait)
    case.figure("trims", trims)
    case.figure("residual_lsb", [round(float(r), 2) for r in residual])
    case.check(lag == 2, f"the lane's words reach word_data {lag} word clocks after they are made, not 2")
    case.check(wait is not None and wait >= 32.0, f"the least wait from the pins is {wait} ns, under 32 ns")
    case.check(all(abs(r) <= 1 for r in residual), f"residuals {residual} LSB exceed 1 LSB")

    # A wait of SHORT_SETTLE words from the pins: with the DAC's settling the trims come out
    # otherwise, and with an ideal DAC as before, so the bench sees a short wait by the settling.
    found = {}
    for tau_s in (lane_stub.DAC_TAU_S, 0.0):
        short_lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, seed=27, dac_tau_s=tau_s)
        await harness.restart(short_lane)
        await harness.write("CAL_SETTLE", SHORT_SETTLE)
        short_wait, found[tau_s], _ = await calibration_waits(dut, harness, short_lane)
        case.check(short_wait is not None and abs(short_wait - 2.0 * SHORT_SETTLE) <= 0.5,
                   f"the least wait from the pins at CAL_SETTLE {SHORT_SETTLE} is {short_wait} ns")
    case.figure("short_settle_words", SHORT_SETTLE)
    case.figure("short_least_wait_ns", short_wait)
    case.figure("short_trims_with_dac", found[lane_stub.DAC_TAU_S])
    case.figure("short_trims_ideal_dac", found[0.0])
    case.check(found[lane_stub.DAC_TAU_S] != trims,
               f"a wait of {2 * SHORT_SETTLE} ns with the DAC's settling gives the same trims {trims}")
    case.check(found[0.0] == trims,
               f"a wait of {2 * SHORT_SETTLE} ns with an ideal DAC gives {found[0.0]}, not {trims}")
    case.finish(harness)


def gains_value(shift):
    """CDR_GAINS with the reset update period and ki_shift, and an average shift."""
    return (shift << 12) | (9 << 4) | 2


# (new shift, block count at which it is written): up and down, and each shift once; the down steps
# are written past the new block's end, where a block that only ended on equality would run on
AVERAGE_WRITES = ((14, 2000), (10, 5000), (13, 500), (11, 4000), (12, 1000))


@cocotb.test()
async def case18_average_shift_written_in_run(dut):
    case = Case(18, "X1: every accepted average shift written mid-block in RUN at +200 ppm, then idle")
    lane = LaneStub(centre_code=21.0, ppm=200.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6,
                    phase_noise_ui=0.01, seed=28)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()

    # Every tracked word's integrator, and every block's average against the mean of the
    # integrator over the words that it covers. At 1 ps after an edge, block_end says that the next
    # edge closes the block, and the integrator then shown is the block's last term.
    integrators = []
    averages = []

    async def watch():
        cdr = dut.u_cdr
        closing = None
        while True:
            await RisingEdge(dut.clk_logic)
            await Timer(1, unit="ps")
            if closing is not None:
                averages.append((int(cdr.average.value.to_signed()),) + closing)
                closing = None
            if int(cdr.track.value) and not int(cdr.hold.value):
                integrators.append(int(cdr.integrator.value.to_signed()))
                if int(cdr.block_end.value) and not int(cdr.restart_block.value):
                    length = 1 << int(cdr.average_shift.value)
                    covered = integrators[-length:]
                    closing = (sum(covered) / len(covered), len(covered) == length)

    watcher = cocotb.start_soon(watch())
    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"], "RUN not reached")
    while not averages:
        await RisingEdge(dut.clk_logic)
    written = []
    for shift, count in AVERAGE_WRITES:
        while int(dut.u_cdr.block_count.value) != count - 12:
            await RisingEdge(dut.clk_logic)
        before = len(averages)
        await harness.write("CDR_GAINS", gains_value(shift))
        written.append((shift, int(dut.u_cdr.block_count.value)))
        taken = (await harness.read("CDR_GAINS") >> 12) & 0xF
        case.check(taken == shift, f"CDR_GAINS took shift {taken}, not {shift}")
        deadline = now_ps() + ((1 << shift) + 200) * REF_PERIOD_PS
        while len(averages) == before and now_ps() < deadline:
            await RisingEdge(dut.clk_logic)
        case.check(len(averages) > before, f"no average within a block of shift {shift} after its write")
    watcher.cancel()

    errors = [round(100.0 * (a / mean - 1.0), 2) for a, mean, full in averages]
    case.figure("shifts_written_at_count", written)
    case.figure("averages", [a for a, _, _ in averages])
    case.figure("average_error_pct", errors)
    case.check(all(full for _, _, full in averages), "an average came before a whole block was tracked")
    case.check(all(abs(e) <= 5.0 for e in errors),
               f"an average is off the mean of its block's integrator by more than 5 % ({errors})")
    for key, value in (await idle_and_exit(harness, case, lane, "+200 ppm")).items():
        case.figure(key, value)
    case.finish(harness)


@cocotb.test()
async def case19_overrides_at_bring_up(dut):
    case = Case(19, "X2, X3: bring-up with trim override, with code override and with both")
    harness = None
    for bits in (("trim_override",), ("code_override",), ("trim_override", "code_override")):
        label = "+".join(bits)
        lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6,
                        phase_noise_ui=0.01, seed=29)
        if harness is None:
            harness = Harness(dut, lane, record_words=True)
            await harness.start()
        else:
            await harness.restart(lane)
        trims = [int(round(t)) for t in lane.trims_that_cancel()]
        for name, trim in zip(("TRIM_D0", "TRIM_E0", "TRIM_D1", "TRIM_E1"), trims):
            await harness.write(name, trim)
        code = int(round(lane.centre_code())) % 32
        await harness.write("PI_CODE", code)

        pins = []

        async def watch_pins():
            while True:
                await RisingEdge(dut.clk_logic)
                pins.append((tuple(int(getattr(dut, f"trim_{n}").value) for n in ("d0", "e0", "d1", "e1")),
                             CODE_OF_LINES.get(int(dut.pi_sel.value)), int(dut.state.value)))

        watcher = cocotb.start_soon(watch_pins())
        reached = await bring_up(harness, ("enable",) + bits)
        await harness.write("CONTROL", sum(CONTROL[b] for b in ("enable", "count_clear") + bits))
        await harness.words_pass(500)
        watcher.cancel()
        status = await harness.status()
        errors = await harness.read("ERROR_COUNT")
        flags = [name for name, bit in FLAG.items() if status & (1 << bit)]
        word_side = [p for p in pins if p[2] not in (STATE["OFF"], STATE["POWER_UP"], STATE["QUALIFY"])]
        case.figure(f"{label}_states", " ".join(STATE_NAME[s] for _, s in harness.states))
        case.figure(f"{label}_flags", flags)
        case.figure(f"{label}_errors", errors)
        case.check(reached and harness.state() == STATE["RUN"],
                   f"{label}: bring-up ended in {STATE_NAME[harness.state()]}, not RUN")
        case.check(not flags, f"{label}: flags {flags}")
        case.check(errors == 0, f"{label}: checker counted {errors} errors in 500 words")
        if "trim_override" in bits:
            case.check(not harness.visited("OFFSET_CAL"), f"{label}: the calibration ran")
            case.check(not status & (1 << 5), f"{label}: calibration reported done")
            case.check(all(p[0] == tuple(trims) for p in word_side),
                       f"{label}: the trims at the pins left the registers' {trims}")
        else:
            case.check(harness.visited("OFFSET_CAL") and status & (1 << 5),
                       f"{label}: the calibration did not run and report done")
        if "code_override" in bits:
            case.check(not harness.visited("CDR_ACQUIRE"), f"{label}: the acquisition ran")
            case.check(not status & (1 << 6), f"{label}: the CDR reported settled")
            case.check(all(p[1] == code for p in word_side),
                       f"{label}: the code on the lines left PI_CODE {code}")
        else:
            case.check(harness.visited("CDR_ACQUIRE"), f"{label}: the acquisition did not run")
        case.take_problems(harness)
    case.finish()


@cocotb.test()
async def case20_idle_before_the_first_average(dut):
    case = Case(20, "X4: idle 2 us after RUN at +200 ppm, before the first complete average")
    lane = LaneStub(centre_code=21.0, ppm=200.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6,
                    phase_noise_ui=0.01, seed=30)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()
    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"], "RUN not reached")
    await harness.words_pass(1000)
    valid = int(dut.u_cdr.average_valid.value)
    case.figure("average_valid_at_request", valid)
    case.figure("integrator_at_request", await harness.integrator())
    case.figure("rate_lsb", round(lane.rate_codes_per_word() * INTEGRATOR_ONE))
    case.check(not valid, "a block of the average had completed before the idle request")

    # The integrator is still short of the lane's rate 2 us into RUN, so the advance is checked
    # against the integrator that it must take, and the relock against its row.
    figures = await idle_and_exit(harness, case, lane, "+200 ppm", steps_slack=None)
    for key, value in figures.items():
        case.figure(key, value)
    by_integrator = figures["integrator_in_idle"] / INTEGRATOR_ONE * figures["idle_cycles"]
    case.figure("steps_at_the_integrator", round(by_integrator, 1))
    case.check(abs(figures["idle_steps"] - by_integrator) <= 4,
               f"the code advanced {figures['idle_steps']} steps in idle, {by_integrator:.1f} at the "
               f"integrator")
    case.finish(harness)


@cocotb.test()
async def case21_switch_timeout_written_in_quiesce(dut):
    case = Case(21, "X4: SWITCH_TIMEOUT raised during QUIESCE's fixed wait")
    lane = LaneStub(centre_code=21.0, offsets_mv=OFFSETS_MV, decision_noise_mv=0.6, phase_noise_ui=0.01,
                    seed=31)
    harness = Harness(dut, lane)
    await harness.start()
    reached = await bring_up(harness)
    case.check(reached and harness.state() == STATE["RUN"], "RUN not reached")
    await harness.control("enable", "idle")
    await harness.wait_state("QUIESCE", 100)
    await harness.write("SWITCH_TIMEOUT", 255)
    written = now_ps()
    idle = await harness.wait_state(["IDLE", "FAILED"], 600)
    entry = harness.entered("QUIESCE")
    leave = harness.entered("LEAVE", entry or 0)
    cycles = (leave - entry) // REF_PERIOD_PS if entry and leave else None
    status = await harness.status()
    flags = [name for name, bit in FLAG.items() if status & (1 << bit)]
    case.figure("written_after_cycles", (written - entry) // REF_PERIOD_PS if entry else None)
    case.figure("quiesce_cycles", cycles)
    case.figure("flags", flags)
    case.check(entry is not None and written - entry < 24 * REF_PERIOD_PS,
               "the write did not fall in QUIESCE's fixed wait")
    case.check(cycles is not None and cycles >= 24, f"LEAVE after {cycles} cycles of QUIESCE, under 24")
    case.check(idle and harness.state() == STATE["IDLE"], f"ended in {STATE_NAME[harness.state()]}, not IDLE")
    case.check(not flags, f"flags {flags}")
    case.finish(harness)


async def first_carry_after_acquisition(dut, harness, max_words):
    """Words from the CDR's first tracking clock to its code's first step, or None."""
    cdr = dut.u_cdr
    while not (int(cdr.track.value) and not int(cdr.hold.value)):
        await RisingEdge(dut.clk_logic)
        await Timer(1, unit="ps")
    start = now_ps()
    code = int(cdr.code.value)
    while int(cdr.code.value) == code and now_ps() < start + max_words * REF_PERIOD_PS:
        await RisingEdge(dut.clk_logic)
        await Timer(1, unit="ps")
    if int(cdr.code.value) == code:
        return None, 0
    return (now_ps() - start) // REF_PERIOD_PS, (int(cdr.code.value) - code + 32) % 64 - 32


@cocotb.test()
async def case22_carry_after_disable_and_enable(dut):
    case = Case(22, "X4: the first carry after a disable and enable rounds to nearest for either sign")
    magnitude = 300
    lane = LaneStub(centre_code=21.0)
    lane.dead = True
    harness = Harness(dut, lane)
    await harness.start()
    counts = {}
    expected = {sign: carry_words(magnitude, sign) for sign in (1, -1)}
    for sign in (1, -1):
        await harness.write("INTEGRATOR", sign * magnitude)
        runs = []
        for _ in range(2):
            await harness.control("enable", "cal_bypass")
            count, step = await first_carry_after_acquisition(dut, harness, 4 * expected[sign])
            runs.append(count)
            case.check(step == sign, f"integrator {sign * magnitude}: the code stepped {step}")
            # leave the accumulator well off half a code before the disable
            await harness.words_pass(expected[sign] // 2)
            await harness.control()
            case.check(await harness.wait_state("OFF", 400), f"OFF not reached, {STATE_NAME[harness.state()]}")
        counts[sign * magnitude] = runs
        case.check(all(c is not None and abs(c - expected[sign]) <= 1 for c in runs),
                   f"integrator {sign * magnitude}: first carries after {runs} words, not {expected[sign]}")
    case.figure("expected_words", expected)
    case.figure("first_carry_words", counts)
    up, down = counts[magnitude][1], counts[-magnitude][1]
    case.check(up is not None and down is not None and abs(up - down) <= 1,
               f"after the re-enable the first carries came after {up} and {down} words")
    case.finish(harness)
