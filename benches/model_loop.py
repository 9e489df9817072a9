"""The logic closing its loops around the link model (cocotb on Icarus), for benches model and lane.

Each test reads the model's parameters from $LAHAR_PARAMS and adds its findings to $LAHAR_RESULT.
"""
import json
import math
import os
import sys

import cocotb
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
sys.path.insert(0, ROOT)
from harness import REF_PERIOD_PS, STATE, STATE_NAME, Harness, now_ps  # noqa: E402
from model import stateye  # noqa: E402
from model.lane_model import SAMPLER_OF, WORD, LaneModel  # noqa: E402

CTLE_CODE = 6
BRING_UP_WORDS = 12000          # time-outs of every state together, with room
SETTLE_WORDS = 512              # after RUN, before the code is read
LOCK_WORDS = 5000               # the integrator's average is over 4096 words
IDLE_S = 10e-6
# D0's offset in the relock, in LSB: the calibration puts its trim 63 or 64 codes below mid-scale, the
# farthest that the DAC holds, which is the slowest return after the wake.
RELOCK_OFFSET_LSB = 63.5
RELOCK_WATCH_WORDS = 400        # words watched after the exit request
CLEAN_RUN_WORDS = 64            # the first error-free word must start a clean run this long
HOLD_WORDS = 2000
LOCK_SEARCH_PPM = (200, 500, 800, 900, 1000, 1500, 2000)
JTOL_HZ = "10e6"                # the row's frequency; $LAHAR_JTOL_HZ names others, comma-separated
JTOL_FIRST_UIPP = 0.05
JTOL_RATIO = 2 ** 0.25          # the amplitude's step while the lane passes
JTOL_BISECTIONS = 3             # between the last pass and the first miss
JTOL_MAX_UIPP = 40.0
JTOL_SETTLE = (2, 64)           # a step's settling: jitter periods, and words at least
JTOL_MEASURE = (4, 256)         # a step's count: jitter periods, and words at least


def params():
    with open(os.environ["LAHAR_PARAMS"]) as f:
        return json.load(f)


def seed():
    return int(os.environ.get("LAHAR_SEED", "1"))


def record(**found):
    path = os.environ["LAHAR_RESULT"]
    old = {}
    if os.path.exists(path):
        with open(path) as f:
            old = json.load(f)
    old.update(found)
    with open(path, "w") as f:
        json.dump(old, f, indent=1)


def mean_code(codes):
    """Mean of codes 0..63 about the first, each taken by the shortest way round."""
    ref = codes[0]
    offsets = [((c - ref + 32) % 64) - 32 for c in codes]
    return (ref + sum(offsets) / len(offsets)) % 64


async def bring_up(harness, trims=None):
    """Enable, with the calibration bypassed on given trims; True once RUN is reached."""
    await harness.write("CTLE", CTLE_CODE)
    bits = ["enable"]
    if trims is not None:
        for name, trim in zip(("TRIM_D0", "TRIM_E0", "TRIM_D1", "TRIM_E1"), trims):
            await harness.write(name, trim)
        bits += ["trim_override", "cal_bypass"]
    await harness.control(*bits)
    await harness.wait_state(["RUN", "FAILED"], BRING_UP_WORDS)
    return harness.state() == STATE["RUN"]


async def read_trims(harness):
    return [await harness.read(n) & 0x7F for n in ("TRIM_D0", "TRIM_E0", "TRIM_D1", "TRIM_E1")]


def clean_words(harness, first, count):
    """Words from index first on that match the bits sent, and the first that does not."""
    words = harness.words[first:first + count]
    for k, w in enumerate(words):
        if harness.word_matches(w) is None:
            return k, words
    return len(words), words


@cocotb.test()
async def bring_up_on_model(dut):
    """Bring-up at 0 ppm: the trims, the code about which the loop dithers, and errors after RUN."""
    lane = LaneModel(params(), seed=seed(), ppm=0.0)
    harness = Harness(dut, lane, record_words=True)
    await harness.start()
    reached = await bring_up(harness)
    trims = await read_trims(harness)
    status = await harness.status()
    if not reached:
        record(bring_up={"reached_run": False, "state": STATE_NAME[harness.state()], "trims": trims,
                         "status": status})
        return
    start = len(harness.codes)
    first = len(harness.words)
    await harness.words_pass(SETTLE_WORDS)
    codes = [c for _, c in harness.codes[start:]][-256:]
    clean, words = clean_words(harness, first + 64, SETTLE_WORDS - 64)
    record(bring_up={"reached_run": True, "trims": trims, "status": status,
                     "code": int(round(mean_code(codes))) % 64,
                     "dither_codes": int(max(codes) - min(codes)) if max(codes) - min(codes) < 32 else None,
                     "clean_words": clean, "words_checked": len(words),
                     "problems": harness.problems[:5]})


async def fresh_lane(harness, ppm, sj_hz=10e6, offsets_mv=None):
    """Reset the logic and give the harness a new lane at ppm: one harness serves a test's trials, so
    that only one set of clocks and drivers ever runs."""
    await harness.reset()
    harness.lane = LaneModel(params(), seed=seed(), ppm=ppm, sj_hz=sj_hz, offsets_mv=offsets_mv)
    harness.lane_time_ps = None


async def relock_at(harness, ppm):
    """Word clocks from the exit request to the first word that matches the bits sent and starts a
    clean run, after a 10 us idle at ppm, with D0 trimmed against RELOCK_OFFSET_LSB; None when no such
    word comes within the watch."""
    lsb_mv = params()["sampler"]["lsb_v"] * 1e3
    await fresh_lane(harness, ppm, offsets_mv=[RELOCK_OFFSET_LSB * lsb_mv, 0.0, 0.0, 0.0])
    if not await bring_up(harness):
        return None, f"bring-up at {ppm:+g} ppm ended in {STATE_NAME[harness.state()]}"
    await harness.words_pass(LOCK_WORDS)
    integrator = await harness.integrator()
    trims = await read_trims(harness)
    await harness.control("enable", "idle")
    if not await harness.wait_state("IDLE", 1000):
        return None, f"idle not reached at {ppm:+g} ppm ({STATE_NAME[harness.state()]})"
    await harness.words_pass(int(IDLE_S / (REF_PERIOD_PS * 1e-12)))
    exit_ps = now_ps()
    first = len(harness.words)
    await harness.control("enable")
    await harness.words_pass(RELOCK_WATCH_WORDS)
    kept = await harness.integrator()
    words = harness.words[first:]
    for k in range(len(words) - CLEAN_RUN_WORDS):
        if all(harness.word_matches(w) is not None for w in words[k:k + CLEAN_RUN_WORDS]):
            clocks = (words[k][0] - exit_ps) / REF_PERIOD_PS
            return clocks, (f"{ppm:+g} ppm: first clean word {clocks:.0f} word clocks after the exit "
                            f"request; integrator {integrator} before idle, {kept} after; trims {trims}")
    return None, f"{ppm:+g} ppm: no clean run of {CLEAN_RUN_WORDS} words within {RELOCK_WATCH_WORDS}"


@cocotb.test()
async def relock_on_model(dut):
    harness = Harness(dut, LaneModel(params(), seed=seed()), record_words=True)
    await harness.start()
    found = {}
    for ppm in (200.0, -200.0):
        found[f"{ppm:+g}"] = await relock_at(harness, ppm)
    record(relock={k: {"word_clocks": v[0], "note": v[1]} for k, v in found.items()})


def dither_pp(codes):
    """Peak-to-peak of the codes about their straight-line trend, which the frequency offset sets, in
    codes: the loop's dither. The codes are unwrapped by the shortest step first."""
    if len(codes) < 2:
        raise ValueError("no codes to take a dither from")
    path = np.concatenate([[0], np.cumsum((np.diff(np.asarray(codes)) + 32) % 64 - 32)])
    index = np.arange(len(path))
    slope, offset = np.polyfit(index, path, 1)
    left = path - (slope * index + offset)
    return float(left.max() - left.min())


async def held_at(harness, ppm, trims):
    """Lock held at ppm: RUN reached on the trims found, then HOLD_WORDS words with every word
    matching the bits sent (no error, no slip). Returns that and the dither over those words."""
    await fresh_lane(harness, ppm)
    if not await bring_up(harness, trims):
        return False, None
    await harness.words_pass(SETTLE_WORDS)
    first = len(harness.words)
    start = len(harness.codes)
    await harness.words_pass(HOLD_WORDS)
    clean, words = clean_words(harness, first, HOLD_WORDS)
    dither = dither_pp([c for _, c in harness.codes[start:]])
    return clean == len(words) == HOLD_WORDS and harness.state() == STATE["RUN"], dither


@cocotb.test()
async def lock_range_on_model(dut):
    """The largest offset, of those searched up to 2000 ppm, held both ways, with every smaller
    offset searched held too."""
    with open(os.environ["LAHAR_RESULT"]) as f:
        trims = json.load(f)["bring_up"]["trims"]
    harness = Harness(dut, LaneModel(params(), seed=seed()), record_words=True)
    await harness.start()
    held = 0
    trials = []
    dither = {}
    for ppm in LOCK_SEARCH_PPM:
        results = [await held_at(harness, sign * ppm, trims) for sign in (1, -1)]
        both = all(ok for ok, _ in results)
        if ppm == LOCK_SEARCH_PPM[0]:
            dither = {f"{sign * ppm:+d}": pp for sign, (_, pp) in zip((1, -1), results)}
        trials.append((ppm, both))
        if not both:
            break
        held = ppm
    record(lock_range={"lock_ppm": held, "trials": trials, "dither_codes_pp": dither})


async def jitter_step(harness, tables, hz, uipp):
    """One amplitude of sinusoidal jitter at hz: settle, then count. The estimate is the mean of the
    bathtub's BER at every data sample's instant as the loop left it, random jitter and noise taken by
    the bathtub; the lane's own decisions are counted too."""
    lane = harness.lane
    lane.sj_uipp = uipp
    period_words = 1.0 / (hz * REF_PERIOD_PS * 1e-12)
    lane.watch = None
    await harness.words_pass(max(JTOL_SETTLE[1], math.ceil(JTOL_SETTLE[0] * period_words)))
    lane.watch = []
    await harness.words_pass(max(JTOL_MEASURE[1], math.ceil(JTOL_MEASURE[0] * period_words)))
    watch, lane.watch = lane.watch, None
    taus = np.stack([tau for tau, _ in watch])
    wrong = sum(w for _, w in watch)
    rates = np.concatenate([tables[s].rate(taus[:, SAMPLER_OF[:WORD] == s]).ravel() for s in tables])
    ber = float(rates.mean())
    # the loop's tracking error: each data sampler's instants about their median, the short way round
    ui = lane.ui
    spread = 0.0
    for s in tables:
        t = taus[:, SAMPLER_OF[:WORD] == s].ravel()
        dev = (t - np.median(t) + ui / 2) % ui - ui / 2
        spread = max(spread, float(dev.max() - dev.min()))
    return {"uipp": uipp, "ber": ber, "wrong": wrong, "bits": int(taus.size), "tracking_pp_ps": spread * 1e12,
            "passed": ber <= stateye.BER_TARGET and wrong == 0}


async def tolerance_at(harness, tables, hz):
    """The largest amplitude at hz with every step below it passing: up in steps of JTOL_RATIO from
    JTOL_FIRST_UIPP, then bisected between the last pass and the first miss."""
    steps = []
    passed, missed = None, None
    uipp = JTOL_FIRST_UIPP
    while uipp <= JTOL_MAX_UIPP:
        steps.append(await jitter_step(harness, tables, hz, uipp))
        if not steps[-1]["passed"]:
            missed = uipp
            break
        passed = uipp
        uipp *= JTOL_RATIO
    if passed is not None and missed is not None:
        for _ in range(JTOL_BISECTIONS):
            uipp = math.sqrt(passed * missed)
            steps.append(await jitter_step(harness, tables, hz, uipp))
            if steps[-1]["passed"]:
                passed = uipp
            else:
                missed = uipp
    harness.lane.sj_uipp = 0.0
    return {"uipp": passed, "below_max": missed is not None, "steps": steps}


@cocotb.test()
async def jitter_tolerance_on_model(dut):
    """Sinusoidal jitter tolerated at an estimated BER of 1e-12, at each frequency of $LAHAR_JTOL_HZ,
    with the loop brought up afresh on the trims found at each."""
    with open(os.environ["LAHAR_RESULT"]) as f:
        trims = json.load(f)["bring_up"]["trims"]
    p = params()
    harness = Harness(dut, LaneModel(p, seed=seed()))
    await harness.start()
    found = {}
    tables = None
    for hz in (float(f) for f in os.environ.get("LAHAR_JTOL_HZ", JTOL_HZ).split(",")):
        await fresh_lane(harness, 0.0, sj_hz=hz)
        if not await bring_up(harness, trims):
            found[f"{hz:g}"] = {"uipp": None, "note": f"bring-up ended in {STATE_NAME[harness.state()]}"}
            continue
        await harness.words_pass(SETTLE_WORDS)
        if tables is None:
            # each data sampler's bathtub at its own threshold: the offset left after its trim
            lane = harness.lane
            tables = {s: stateye.Bathtub(p, threshold=-float(lane.threshold[list(SAMPLER_OF).index(s)]))
                      for s in (0, 2)}
        found[f"{hz:g}"] = await tolerance_at(harness, tables, hz)
    record(jitter_tolerance={"trims": trims, "by_hz": found})
