#!/usr/bin/env python3
"""The CTLE's small-signal response at every code from one AC run, and its pulse against the pulse deck's.

    python3 benches/ctle_response.py --corner typical --dir DIR [--swing 0.04] [--clocks-low]
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import model_runs  # noqa: E402
import spicewave as wave  # noqa: E402
from run_setup import SetupError, setup  # noqa: E402
from model import channel, ctle_pulse  # noqa: E402

# A 50 MHz grid repeats the pulse every 20 ns, and the channel's tail from there adds under 0.05 % of the
# 20 dB channel's peak to the window. The pulse deck's h is low-passed to zero from 26 GHz, so the run
# stops at 30 GHz.
DF = 50e6
F_MAX = 30e9
POINTS = int(round(F_MAX / DF)) + 1
COLUMNS = ("pin_re", "pin_im", "out_re", "out_im")
HIGH = (0, 1)


def deck(header, cells, vdd, high=HIGH):
    """term, both stages and the four samplers as the pulse deck has them. The pins are driven from 50 ohm
    a side with 1 V of differential EMF at the transmitter's CM and have no pad: the pads are the
    channel's."""
    # An AC analysis cannot clock a latch, so two samplers' clocks are held high and two low, as the
    # lane's four phases are at any instant. The two held high sit at their latch's balanced operating
    # point (the op's gmin stepping finds it whatever the nodeset), their input pairs conducting as while
    # they integrate. With all four held low the pulse came about 3 ps early of the small-swing pulse deck.
    samplers = "\n".join(f"Xs{k} sp sn {'ckon' if k in high else 'ckoff'} {model_runs.nodes('t', 7)} "
                         f"q{k} qb{k} pd vdd 0 sampler" for k in range(4))
    runs = []
    for code in range(ctle_pulse.CODES):
        bits = "\n".join(f"alter vc{i} dc = {vdd * ((code >> i) & 1):g}" for i in range(4))
        runs.append(f"""{bits}
ac lin {POINTS} 0 {F_MAX:g}
let pin_re = real(v(padp) - v(padn))
let pin_im = imag(v(padp) - v(padn))
let out_re = real(v(sp) - v(sn))
let out_im = imag(v(sp) - v(sn))
wrdata ctle_ac_c{code}.dat {' '.join(COLUMNS)}""")
    return model_runs.head("CTLE small-signal response from the pins to the data sampler input, codes 0 to 15",
                           header, cells) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vmute mute 0 0
{model_runs.levels('c', 0, 4)}
{model_runs.levels('t', model_runs.TRIM_MID, 7)}
Vckoff ckoff 0 0
Vckon ckon 0 {{vdd}}
{model_runs.bias_lines()}Vsp src_p 0 dc {model_runs.TX_CM} ac 0.5
Vsn src_n 0 dc {model_runs.TX_CM} ac 0.5 180
Rsp src_p padp 50
Rsn src_n padn 50
Xt padp padn vcm pd vdd 0 term
X1 padp padn m1p m1n c0 c1 c2 c3 mute pd nbias vdd 0 ctle_stage
X2 m1p m1n sp sn c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage
{samplers}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(padp) v(padn) v(sp) v(sn) {' '.join(f'v(xs{k}.a) v(xs{k}.b)' for k in range(4))}
{chr(10).join(runs)}
quit
.endc
.end
"""


def read(d):
    """{"f", "pin", "out"} from the run's tables in d, pin and out over the source's EMF, one row a code.
    Raises ResponseError on a missing, short or garbled table."""
    f, pin, out = None, [], []
    for code in range(ctle_pulse.CODES):
        path = os.path.join(d, f"ctle_ac_c{code}.dat")
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise ctle_pulse.ResponseError(f"{path}: no table was written")
        try:
            table = wave.wrdata_columns(path)
        except ValueError as e:
            raise ctle_pulse.ResponseError(f"{path}: not a table of numbers ({e})") from None
        missing = [c for c in ("frequency",) + COLUMNS if c not in table]
        if missing:
            raise ctle_pulse.ResponseError(f"{path}: no column {', '.join(missing)}")
        if np.ndim(table["frequency"]) != 1 or len(table["frequency"]) != POINTS:
            raise ctle_pulse.ResponseError(f"{path}: {np.size(table['frequency'])} rows, not {POINTS}")
        if f is None:
            f = table["frequency"]
        elif not np.array_equal(f, table["frequency"]):
            raise ctle_pulse.ResponseError(f"{path}: the frequencies differ from code 0's")
        pin.append(table["pin_re"] + 1j * table["pin_im"])
        out.append(table["out_re"] + 1j * table["out_im"])
    response = {"f": f, "pin": np.array(pin), "out": np.array(out)}
    ctle_pulse.check_response(**response)
    return response


def run(d, header, cells, vdd, high=HIGH):
    """The AC run in d; returns (response, CPU seconds)."""
    for code in range(ctle_pulse.CODES):
        path = os.path.join(d, f"ctle_ac_c{code}.dat")
        if os.path.exists(path):
            os.remove(path)
    log, cpu = model_runs.spice(d, "ctle_ac", deck(header, cells, vdd, high))
    values = wave.log_values(log)
    for k in range(4):
        a, b = values.get(f"v(xs{k}.a)"), values.get(f"v(xs{k}.b)")
        if a is None or b is None:
            raise ctle_pulse.ResponseError(f"CTLE AC run: no operating point of sampler {k}'s latch")
        if k not in high and min(a, b) < vdd - 0.05:
            raise ctle_pulse.ResponseError(f"CTLE AC run: sampler {k}, clock held low, is not in reset "
                                           f"(a {a:.3f} V, b {b:.3f} V)")
    return read(d), cpu


def compare(response, deck_pulse, target_db=channel.SPEC.target_db, code=model_runs.CTLE_CODE):
    """The AC-based pulse of the channel and code for the pulse deck's transmitter, against the deck's
    h (pulse_params' dict) on its grid. Returns (the AC-based pulse, the agreement's figures)."""
    ours = ctle_pulse.pulse(response, code, 2 * model_runs.TX_SWING, model_runs.TX_EDGE,
                            channel.member(target_db).length, dt=deck_pulse["dt_s"],
                            tau_start=deck_pulse["tau_start_s"], span=len(deck_pulse["h_v"]) * deck_pulse["dt_s"])
    return ours, ctle_pulse.agreement(ours, deck_pulse)


def report(d, header, cells, vdd, deck_pulse, high=HIGH):
    """The AC run in d and the agreement at the specification's channel and the pulse deck's code, printed."""
    response, cpu = run(d, header, cells, vdd, high)
    ours, found = compare(response, deck_pulse)
    print(f"# CTLE AC run, codes 0 to 15, {POINTS} points from 0 to {F_MAX / 1e9:g} GHz: {cpu:.2f} CPU-s")
    print(f"# AC-based pulse against the pulse deck's, 15 dB channel, code {model_runs.CTLE_CODE}: peak "
          f"{ours['peak_v'] * 1e3:.2f} / {deck_pulse['peak_v'] * 1e3:.2f} mV ({found['peak_pct']:+.2f} %), "
          f"main cursor {found['main_v'][0] * 1e3:.2f} / {found['main_v'][1] * 1e3:.2f} mV "
          f"({found['main_pct']:+.2f} %), first post-cursor {found['post1_v'][0] * 1e3:.2f} / "
          f"{found['post1_v'][1] * 1e3:.2f} mV ({found['post1_pct']:+.2f} %), zero level "
          f"{ours['v0_v'] * 1e3:.2f} / {deck_pulse['v0_v'] * 1e3:.2f} mV; worst difference "
          f"{(found['worst_at_s'] - found['tau_main_s']) * 1e12:+.1f} ps from the main cursor")
    print(f"ctle_ac_cpu_s = {cpu:.2f}")
    print(f"ctle_pulse_peak_pct = {found['peak_pct']:.2f}")
    print(f"ctle_pulse_main_pct = {found['main_pct']:.2f}")
    print(f"ctle_pulse_post1_pct = {found['post1_pct']:.2f}")
    print(f"ctle_pulse_agreement_pct = {found['worst_pct']:.2f}")
    return ours, found


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--swing", type=float, default=model_runs.TX_SWING,
                    help="the pulse deck's transmitter swing a side, V peak to peak (the lane's 0.4)")
    ap.add_argument("--clocks-low", action="store_true", help="hold all four sampler clocks low in the AC run")
    a = ap.parse_args()
    try:
        d, _, header, cells, vdd = setup(argparse.Namespace(corner=a.corner, dir=a.dir, cwire=None), model_runs.BLOCKS)
    except SetupError as e:
        raise model_runs.RunError(str(e)) from None

    # the deck and the model both read the swing from model_runs
    model_runs.TX_SWING = a.swing
    tstop = model_runs.T0 + model_runs.PAIR_BIT * model_runs.UI + model_runs.H_START + model_runs.PAIR_SPAN + 10e-12
    text = model_runs.pulse_deck(header, cells, model_runs.SPEC_PLAN, os.path.join(ROOT, "cells", "rx_afe.sp"))
    w, _, deck_cpu = model_runs.transient(d, "pulse", text, tstop)
    deck_pulse = model_runs.pulse_params(w, vdd)
    print(f"# corner {a.corner}, transmitter swing {a.swing:g} V a side; the pulse deck cost {deck_cpu:.2f} CPU-s")
    report(d, header, cells, vdd, deck_pulse, () if a.clocks_low else HIGH)


if __name__ == "__main__":
    try:
        main()
    except (model_runs.RunError, wave.WaveError, ctle_pulse.ResponseError) as e:
        print(f"ctle_response: {e}", file=sys.stderr)
        sys.exit(1)
