#!/usr/bin/env python3
"""Trim DAC of one sampler at one corner: every code, and its settling against the calibration's wait.

    python3 benches/blocks/trim_dac.py CORNER RUNDIR
"""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner_header  # noqa: E402
import cost  # noqa: E402
import sampler  # noqa: E402
import spicewave as wave  # noqa: E402

LSB_LIMITS = (1.5e-3, 2.5e-3)
RANGE_MIN = 100e-3
STEP_ERROR_MAX = 0.5   # LSB

# the worst code steps: every bit at the carry, then full scale each way
CODES = (64, 63, 64, 0, 127, 0)
HOLD = 50e-9
EDGE = 20e-12
TMAXES = (20e-12, 5e-12)   # largest time step; a run that ngspice aborts is repeated finer
FINAL_WINDOW = 1e-9

# settling time constant: a line through log|error| from 30 % of the step's largest excursion to 1 LSB
TAU_START = 0.3
TAU_END_LSB = 1.0
TAU_POINTS_MIN = 10
TAU_FALL_MIN = 1.5


def head(title, analysis):
    # The clock is held low, so the sampler stays in reset: the trim pair's gates load tp and tn by a
    # few fF against their 200 fF, and the reading is free of the latch's kickback.
    return f"""* {title}
.include header.spice
.include {ROOT}/cells/sampler.sp
X1 sp sn ck {' '.join(f't{i}' for i in range(7))} q qb pd vdd 0 sampler
.nodeset v(q)=0 v(qb)={{vdd}}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vck ck 0 0
Vsp sp 0 {{0.714*vdd}}
Vsn sn 0 {{0.714*vdd}}
{analysis}.end
"""


# ---- every code ---------------------------------------------------------------------------------

def static_deck(vdd):
    bits = "".join(f"  let b = floor(c/{2 ** i}) - 2*floor(c/{2 ** (i + 1)})\n  alter vt{i} = {vdd}*b\n"
                   for i in range(7))
    sources = "".join(f"Vt{i} t{i} 0 0\n" for i in range(7))
    return head("trim DAC: an operating point at every code", f"""{sources}.control
option numdgt=8
let c = 0
while c < 128
{bits}  op
  print v(x1.tp) v(x1.tn) i(vdd)
  let c = c + 1
end
quit
.endc
""")


def static_figures(log):
    values = {}
    for name in ("v(x1.tp)", "v(x1.tn)", "i(vdd)"):
        values[name] = np.array([float(x) for x in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)])
        if len(values[name]) != 128:
            raise wave.WaveError(f"{len(values[name])} values of {name} for 128 codes")
    dac = values["v(x1.tp)"] - values["v(x1.tn)"]
    lsb = (dac[127] - dac[0]) / 127
    steps = np.diff(dac) / lsb - 1
    linearity = (dac - dac[0]) / lsb - np.arange(128)
    # the sampler bench's DAC run: every code as the sum of the bits' own steps
    table = sampler.dac_table({c: dac[c] for c in sampler.DAC_CODES})
    return {"dac": dac, "lsb": lsb, "steps": steps, "linearity": linearity,
            "sum_error": np.max(np.abs(table - dac)) / lsb, "supply": -values["i(vdd)"]}


# ---- settling -----------------------------------------------------------------------------------

def trim_source(bit):
    points = [(0.0, (CODES[0] >> bit) & 1)]
    for k in range(1, len(CODES)):
        t = k * HOLD
        points += [(t, (CODES[k - 1] >> bit) & 1), (t + EDGE, (CODES[k] >> bit) & 1)]
    pwl = " ".join(f"{t:.4e} {{vdd*{b}}}" for t, b in points)
    return f"Vt{bit} t{bit} 0 pwl({pwl})\n"


def settle_deck(tmax):
    tstop = len(CODES) * HOLD
    return head("trim DAC: settling of the code steps", "".join(trim_source(i) for i in range(7)) + f"""\
.tran {tmax:.1e} {tstop:.4e} 0 {tmax:.1e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata settle.dat v(x1.tp) v(x1.tn)
quit
.endc
""")


def settling(t, v):
    """Each hold's final tp - tn, the LSB from the full-scale holds, and each step's settling time to
    half an LSB of its final value and its time constant."""
    finals = []
    for k in range(len(CODES)):
        end = (k + 1) * HOLD
        window = (t >= end - FINAL_WINDOW) & (t <= end)
        if not window.any():
            raise wave.WaveError(f"no samples at the end of the hold of code {CODES[k]}")
        finals.append(float(np.mean(v[window])))
    full = {CODES[k]: finals[k] for k in range(len(CODES))}
    lsb = (full[127] - full[0]) / 127
    if lsb <= 0:
        raise wave.WaveError(f"tp - tn does not rise with the code ({lsb * 1e3:.3f} mV a code)")

    # a hold too short for its step would leave two holds of one code apart
    for code in set(CODES):
        seen = [finals[k] for k in range(len(CODES)) if CODES[k] == code]
        if max(seen) - min(seen) > 0.05 * lsb:
            raise wave.WaveError(f"code {code} ends its holds {(max(seen) - min(seen)) / lsb:.3f} LSB apart")

    times, taus = [], []
    for k in range(1, len(CODES)):
        start, end = k * HOLD, (k + 1) * HOLD
        span = (t >= start) & (t <= end)
        out = np.nonzero(np.abs(v[span] - finals[k]) > 0.5 * lsb)[0]
        times.append(t[span][out[-1] + 1] - start if len(out) else 0.0)
        try:
            taus.append(settle_tau(t[span], v[span], finals[k], lsb))
        except wave.WaveError as e:
            raise wave.WaveError(f"no time constant for the step {CODES[k - 1]} to {CODES[k]}: {e}") from e
    return times, taus


def settle_tau(t, v, final, lsb):
    """The time constant of one step's tail, from a least-squares line through log|v - final| against
    time. The tail runs from the last sample beyond TAU_START of the step's largest excursion (the
    carry's glitch, not its one LSB) to the last sample beyond TAU_END_LSB."""
    error = v - final
    size = np.abs(error)
    beyond_end = np.nonzero(size > TAU_END_LSB * lsb)[0]
    if not len(beyond_end):
        raise wave.WaveError(f"the step never leaves {TAU_END_LSB:g} LSB of its final value")
    first = np.nonzero(size > TAU_START * size.max())[0][-1] + 1
    last = beyond_end[-1]
    if last + 1 - first < TAU_POINTS_MIN:
        raise wave.WaveError(f"{max(last + 1 - first, 0)} samples in the tail, fewer than {TAU_POINTS_MIN}")

    tail = slice(first, last + 1)
    if not (np.all(error[tail] > 0) or np.all(error[tail] < 0)):
        raise wave.WaveError("the tail crosses its final value")

    # ngspice's time step varies, so each sample is weighted by the time it stands for
    slope = np.polyfit(t[tail], np.log(size[tail]), 1, w=np.sqrt(np.gradient(t[tail])))[0]
    fall = -slope * (t[last] - t[first])
    if fall < np.log(TAU_FALL_MIN):
        raise wave.WaveError(f"the fitted tail falls by a factor of {np.exp(fall):.3f}, under {TAU_FALL_MIN:g} "
                             "(a flat or rising tail)")
    return -1.0 / slope


def settle_lines(times, taus, wait):
    """The settling figures of every step and the worst of each."""
    steps = [f"{CODES[k - 1]}_to_{CODES[k]}" for k in range(1, len(CODES))]
    lines = [f"trim_dac.settle_ns.{step} = {ts * 1e9:.2f}" for step, ts in zip(steps, times)]
    lines.append(f"trim_dac.settle_ns = {max(times) * 1e9:.2f}  (the calibration waits {wait * 1e9:.1f} from the pins)")
    lines += [f"trim_dac.tau_ns.{step} = {tau * 1e9:.2f}" for step, tau in zip(steps, taus)]
    slowest = int(np.argmax(taus))
    lines.append(f"trim_dac.tau_ns = {taus[slowest] * 1e9:.2f}  ({steps[slowest].replace('_', ' ')})")
    return lines


def run_settle(d):
    for tmax in TMAXES:
        try:
            wave.run_deck(d, "settle", settle_deck(tmax))
            break
        except wave.WaveError:
            with open(os.path.join(d, "settle.log"), errors="replace") as f:
                stalled = "Timestep too small" in f.read()
            if not stalled or tmax == TMAXES[-1]:
                raise
            # the stopped clock stalls ngspice at fast_cold (at x1.pdb) unless the step is finer
            print(f"# ngspice stalled at a largest step of {tmax * 1e12:g} ps; again finer")
    w = wave.read_wrdata(os.path.join(d, "settle.dat"))
    if w["time"][-1] < 0.999 * len(CODES) * HOLD:
        raise wave.WaveError(f"the settling run ends at {w['time'][-1]:.4e} s")
    return settling(w["time"], w["v(x1.tp)"] - w["v(x1.tn)"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner")
    ap.add_argument("rundir")
    a = ap.parse_args()
    vdd = corner_header.write_run(a.corner, a.rundir)
    d = os.path.abspath(a.rundir)
    # CAL_SETTLE counts from the new trims at the sampler pins to the oldest decision counted
    with open(os.path.join(ROOT, "rtl", "logic_regs.sv")) as f:
        wait = sampler.register_reset("settle_words", f.read()) * sampler.WORD_PERIOD

    try:
        s = static_figures(wave.run_deck(d, "static", static_deck(vdd)))
        times, taus = run_settle(d)
    except (wave.WaveError, sampler.BenchError) as e:
        print(f"trim_dac: {e}", file=sys.stderr)
        return 1

    lsb, dac = s["lsb"], s["dac"]
    worst_step = int(np.argmax(np.abs(s["steps"])))
    print(f"trim_dac.corner = {a.corner}")
    print(f"trim_dac.lsb_mv = {lsb * 1e3:.4f}")
    print(f"trim_dac.range_mv = {dac[0] * 1e3:.1f} .. {dac[127] * 1e3:.1f}")
    print(f"trim_dac.zero_mv = {dac[sampler.TRIM_MID] * 1e3:.3f}  (code {sampler.TRIM_MID})")
    print(f"trim_dac.step_error_lsb = {s['steps'][worst_step]:+.3f}  ({worst_step} to {worst_step + 1})")
    print(f"trim_dac.linearity_lsb = {np.max(np.abs(s['linearity'])):.3f}  (against the line through 0 and 127)")
    print(f"trim_dac.bits_sum_error_lsb = {s['sum_error']:.4f}")
    print(f"trim_dac.supply_ua = {s['supply'].min() * 1e6:.1f} .. {s['supply'].max() * 1e6:.1f}")
    for line in settle_lines(times, taus, wait):
        print(line)

    fails = []
    if not LSB_LIMITS[0] <= lsb <= LSB_LIMITS[1]:
        fails.append(f"LSB {lsb * 1e3:.3f} mV outside {LSB_LIMITS[0] * 1e3:g} to {LSB_LIMITS[1] * 1e3:g} mV")
    if dac[0] > -RANGE_MIN or dac[127] < RANGE_MIN:
        fails.append(f"range {dac[0] * 1e3:.1f} to {dac[127] * 1e3:.1f} mV short of +-{RANGE_MIN * 1e3:g} mV")
    if np.any(np.diff(dac) <= 0):
        fails.append("not monotonic")
    if abs(s["steps"][worst_step]) > STEP_ERROR_MAX:
        fails.append(f"step {worst_step} to {worst_step + 1} is {s['steps'][worst_step]:+.3f} LSB off")
    if max(times) > wait:
        fails.append(f"a code step settles in {max(times) * 1e9:.2f} ns, over the wait of {wait * 1e9:.1f} ns")
    for f in fails:
        print(f"trim_dac: FAIL {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
