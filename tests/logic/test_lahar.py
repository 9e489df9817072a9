"""Cases of the logic bench on lahar_logic (cocotb). Each case writes its verdict through Case."""
import cocotb
from cocotb.triggers import RisingEdge, Timer

from harness import (CONTROL, FLAG, INTEGRATOR_ONE, REF_PERIOD_PS, STATE, STATE_NAME, WORD_AFTER_1G_PS,
                     Case, Harness, now_ps)
from lane_stub import LaneStub

OFFSETS_MV = (12.0, -25.0, 37.0, -8.0)          # D0, E0, D1, E1, inside the +-128 mV trim range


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
            sign = 1 if side == "early" else -1
            case.check(transitions == expected_parity,
                       f"{label}: transitions after {'even' if 0 in transitions else ''}"
                       f"{'odd' if 1 in transitions else ''} data bits")
            case.check(bool(votes) and all(v * sign > 0 for v in votes[:4]),
                       f"{label}: first vote sums {votes[:4]} have the wrong sign")
            case.check(moved * sign >= 4, f"{label}: code moved {moved} codes in 24 words")
    case.figure("code_moves", moves)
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
    await harness.control("enable", "idle")
    case.check(await harness.wait_state("IDLE", 200), f"{label}: IDLE not reached")
    idle_entry = now_ps()
    integrator_in = await harness.integrator()
    average_in = await harness.average()
    steps_in = harness.net_steps
    await Timer(idle_entry + 10_000_000 - now_ps(), unit="ps")
    integrator_out = await harness.integrator()
    average_out = await harness.average()
    steps = harness.net_steps - steps_in
    idle_cycles = (now_ps() - idle_entry) / REF_PERIOD_PS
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
    expected_steps = rate * idle_cycles
    figures = {
        "average_ppm": round(average / INTEGRATOR_ONE / rate * ppm, 1),
        "integrator_kept": integrator_in == integrator_out and average_in == average_out,
        "idle_steps": steps, "expected_steps": round(expected_steps, 1),
        "relock_word_clocks": relock,
        "integrator_moved_after_exit": integrator_back - integrator_out,
    }
    case.check(integrator_in == integrator_out, f"{label}: integrator {integrator_in} at idle entry, "
               f"{integrator_out} at the exit")
    case.check(average_in == average_out, f"{label}: average changed over idle")
    case.check(abs(steps - expected_steps) <= 4, f"{label}: the code advanced {steps} steps in idle, "
               f"the lane drifted {expected_steps:.1f}")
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


REFUSED_WRITES = [
    ("PI_CODE", 64), ("TRIM_D0", 128), ("TRIM_E1", 200), ("CTLE", 16),
    ("CDR_GAINS", 0xC090), ("CDR_GAINS", 0xC095), ("CDR_GAINS", 0xC032), ("CDR_GAINS", 0xC112),
    ("CDR_GAINS", 0x9092), ("CDR_GAINS", 0xF092), ("CHECKER", 33), ("WAKE_TIME", 0),
    ("CAL_TIMEOUT", 0), ("CHECK_TIMEOUT", 1 << 20), ("CAL_SETTLE", 0), ("CAL_SETTLE", 256),
    ("INTEGRATOR", 65537), ("INTEGRATOR", -65537), ("CONTROL", 1 << 7), ("STATUS", 1),
    ("AVERAGE", 5), ("ERROR_COUNT", 0), (0x14, 1), (0x1F, 0),
]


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
    # a write in range is taken, so that the checks above can tell
    await harness.write("PI_CODE", 63)
    await harness.words_pass(100)
    taken = await harness.read("PI_CODE")
    status = await harness.status()
    case.check(taken == (63 << 8) | 63, f"PI_CODE reads {taken:#x} after a write of 63")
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
    case.figure("detect_cycles", (failed_at - death) // REF_PERIOD_PS if failed_at else None)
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
