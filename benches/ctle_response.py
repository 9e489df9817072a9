#!/usr/bin/env python3
"""The CTLE's small-signal response at every code from one AC run, its static curves from one DC sweep, and
its pulse against the pulse deck's.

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
# the AC run's series (ctle_pulse.SERIES), each the differential voltage between two nodes
NODES = {"pin": ("padp", "padn"), "gate1": ("x1.gp", "x1.gn"), "source1": ("x1.sp", "x1.sn"),
         "m1": ("m1p", "m1n"), "gate2": ("x2.gp", "x2.gn"), "source2": ("x2.sp", "x2.sn"), "out": ("sp", "sn")}
COLUMNS = tuple(f"{name}_{part}" for name in NODES for part in ("re", "im"))
HIGH = (0, 1)
# The DC sweep of the pins' differential EMF reaches the pairs' full steering at every corner (fast_cold
# turns over at 1.67 V). Past it the curves fall as the pins near the rails, so read_dc cuts them there.
SWEEP = 2.0
SWEEP_STEP = 0.01
SWEEP_POINTS = int(round(2 * SWEEP / SWEEP_STEP)) + 1
DC_COLUMNS = ("pin", "m1", "out", "in2", "out2")
COPY_TOLERANCE = 0.02       # of the copy's full scale: stage 2's curve in the lane against its copy's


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
    lets = "\n".join(f"let {name}_{part} = {function}(v({plus}) - v({minus}))"
                     for name, (plus, minus) in NODES.items() for part, function in (("re", "real"), ("im", "imag")))
    runs = []
    for code in range(ctle_pulse.CODES):
        bits = "\n".join(f"alter vc{i} dc = {vdd * ((code >> i) & 1):g}" for i in range(4))
        runs.append(f"""{bits}
ac lin {POINTS} 0 {F_MAX:g}
{lets}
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


def dc_deck(header, cells, vdd):
    """term and both stages as in deck, the pins' differential EMF swept about the transmitter's CM, and
    a copy of stage 2 driven with half the EMF about stage 1's output CM. Stage 1 makes at most about
    0.38 V at typical, short of stage 2's own full steering, so stage 2's curve is taken from the copy."""
    # The samplers' inputs are gates and draw no DC current, so the sweep leaves them out: the tables
    # came out within 0.1 uV of those with them, and their latches' gmin stepping cost 3 CPU-s.
    return model_runs.head("CTLE DC transfer from the pins to the data sampler input, every code alike",
                           header, cells) + f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vmute mute 0 0
{model_runs.levels('c', 0, 4)}
{model_runs.bias_lines()}Vcm cm 0 {model_runs.TX_CM}
Vemf emf 0 0
Esp src_p cm emf 0 0.5
Esn src_n cm emf 0 -0.5
Rsp src_p padp 50
Rsn src_n padn 50
Xt padp padn vcm pd vdd 0 term
X1 padp padn m1p m1n c0 c1 c2 c3 mute pd nbias vdd 0 ctle_stage
X2 m1p m1n sp sn c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage
Bi2p i2p 0 V=(v(m1p)+v(m1n))/2+v(emf)/4
Bi2n i2n 0 V=(v(m1p)+v(m1n))/2-v(emf)/4
X3 i2p i2n o2p o2n c0 c1 c2 c3 0 pd nbias vdd 0 ctle_stage
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc Vemf {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}
let pin = v(padp) - v(padn)
let m1 = v(m1p) - v(m1n)
let out = v(sp) - v(sn)
let in2 = v(i2p) - v(i2n)
let out2 = v(o2p) - v(o2n)
wrdata ctle_dc.dat {' '.join(DC_COLUMNS)}
quit
.endc
.end
"""


def table(path, columns, rows):
    """The wrdata table at path as a dict of columns. Raises ResponseError on a missing, short or garbled
    table."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise ctle_pulse.ResponseError(f"{path}: no table was written")
    try:
        found = wave.wrdata_columns(path)
    except (ValueError, IndexError) as e:
        raise ctle_pulse.ResponseError(f"{path}: not a table of numbers ({e})") from None
    missing = [c for c in columns if c not in found]
    if missing:
        raise ctle_pulse.ResponseError(f"{path}: no column {', '.join(missing)}")
    if np.ndim(found[columns[0]]) != 1 or len(found[columns[0]]) != rows:
        raise ctle_pulse.ResponseError(f"{path}: {np.size(found[columns[0]])} rows, not {rows}")
    if not all(np.all(np.isfinite(found[c])) for c in columns):
        raise ctle_pulse.ResponseError(f"{path}: values that are not finite")
    return found


def read_ac(d):
    """{"f"} and the series of NODES from the AC run's tables in d, each over the source's EMF, one row
    a code."""
    f, series = None, {name: [] for name in NODES}
    for code in range(ctle_pulse.CODES):
        path = os.path.join(d, f"ctle_ac_c{code}.dat")
        found = table(path, ("frequency",) + COLUMNS, POINTS)
        if f is None:
            f = found["frequency"]
        elif not np.array_equal(f, found["frequency"]):
            raise ctle_pulse.ResponseError(f"{path}: the frequencies differ from code 0's")
        for name in NODES:
            series[name].append(found[f"{name}_re"] + 1j * found[f"{name}_im"])
    return dict({name: np.array(rows) for name, rows in series.items()}, f=f)


def steered(x, y):
    """The curve between its least and greatest y, the pair's full steering either way. Raises
    ResponseError where the sweep ends before either."""
    low, high = int(np.argmin(y)), int(np.argmax(y))
    if low in (0, len(y) - 1) or high in (0, len(y) - 1):
        raise ctle_pulse.ResponseError("CTLE DC sweep: a curve has not turned over within the sweep")
    if low > high:
        raise ctle_pulse.ResponseError("CTLE DC sweep: a curve falls")
    return np.array([x[low:high + 1], y[low:high + 1]])


def read_dc(d):
    """{"curve1", "curve2"} from the DC sweep's table in d: stage 1's from the pins' difference to its
    output's, stage 2's from its copy's input difference to its output's, each cut at full steering."""
    path = os.path.join(d, "ctle_dc.dat")
    found = table(path, DC_COLUMNS, SWEEP_POINTS)
    curve1 = steered(found["pin"], found["m1"])
    curve2 = steered(found["in2"], found["out2"])
    for name, curve in (("curve1", curve1), ("curve2", curve2)):
        ctle_pulse.check_curve(curve, f"{path}: {name}")

    # stage 2 in the lane, over what stage 1 makes, against its copy
    inside = (found["m1"] > curve2[0, 0]) & (found["m1"] < curve2[0, -1])
    apart = np.abs(np.interp(found["m1"][inside], *curve2) - found["out"][inside]).max()
    if apart > COPY_TOLERANCE * curve2[1].max():
        raise ctle_pulse.ResponseError(f"{path}: stage 2's curve in the lane stands {apart * 1e3:.2f} mV off "
                                       f"its copy's")
    return {"curve1": curve1, "curve2": curve2}


def read(d):
    """The response of the AC run and the DC sweep in d (ctle_pulse.check_response). Raises ResponseError
    on a missing, short or garbled table."""
    response = dict(read_ac(d), **read_dc(d))
    ctle_pulse.check_response(response)
    return response


def clear(d, names):
    for name in names:
        path = os.path.join(d, name)
        if os.path.exists(path):
            os.remove(path)


def ac_run(d, header, cells, vdd, high=HIGH):
    """The AC run in d; returns (its tables, CPU seconds)."""
    clear(d, [f"ctle_ac_c{code}.dat" for code in range(ctle_pulse.CODES)])
    log, cpu = model_runs.spice(d, "ctle_ac", deck(header, cells, vdd, high))
    values = wave.log_values(log)
    for k in range(4):
        a, b = values.get(f"v(xs{k}.a)"), values.get(f"v(xs{k}.b)")
        if a is None or b is None:
            raise ctle_pulse.ResponseError(f"CTLE AC run: no operating point of sampler {k}'s latch")
        if k not in high and min(a, b) < vdd - 0.05:
            raise ctle_pulse.ResponseError(f"CTLE AC run: sampler {k}, clock held low, is not in reset "
                                           f"(a {a:.3f} V, b {b:.3f} V)")
    return read_ac(d), cpu


def dc_run(d, header, cells, vdd):
    """The DC sweep in d; returns (its curves, CPU seconds)."""
    clear(d, ["ctle_dc.dat"])
    _, cpu = model_runs.spice(d, "ctle_dc", dc_deck(header, cells, vdd))
    return read_dc(d), cpu


def both_runs(d, header, cells, vdd, high=HIGH):
    """The AC run and the DC sweep in d; returns (response, AC run's CPU seconds, DC sweep's)."""
    tables, ac_cpu = ac_run(d, header, cells, vdd, high)
    curves, dc_cpu = dc_run(d, header, cells, vdd)
    response = dict(tables, **curves)
    ctle_pulse.check_response(response)
    return response, ac_cpu, dc_cpu


def run(d, header, cells, vdd, high=HIGH):
    """The AC run and the DC sweep in d; returns (response, CPU seconds of both)."""
    response, ac_cpu, dc_cpu = both_runs(d, header, cells, vdd, high)
    return response, ac_cpu + dc_cpu


def compare(response, deck_pulse, target_db=channel.SPEC.target_db, code=model_runs.CTLE_CODE,
            form=ctle_pulse.FORM):
    """The model's pulse of the channel and code for the pulse deck's transmitter, in the given form,
    against the deck's h (pulse_params' dict) on its grid. Returns (the model's pulse, the agreement's
    figures)."""
    ours = ctle_pulse.pulse(response, code, 2 * model_runs.TX_SWING, model_runs.TX_EDGE,
                            channel.member(target_db).length, dt=deck_pulse["dt_s"],
                            tau_start=deck_pulse["tau_start_s"], span=len(deck_pulse["h_v"]) * deck_pulse["dt_s"],
                            form=form)
    return ours, ctle_pulse.agreement(ours, deck_pulse)


def report(d, header, cells, vdd, deck_pulse, high=HIGH):
    """The AC run and the DC sweep in d and the agreement at the specification's channel and the pulse
    deck's code, printed for the model's form, with the worst difference of every form."""
    response, ac_cpu, dc_cpu = both_runs(d, header, cells, vdd, high)
    forms = {form: compare(response, deck_pulse, form=form) for form in ctle_pulse.FORMS}
    ours, found = forms[ctle_pulse.FORM]
    print(f"# CTLE AC run, codes 0 to 15, {POINTS} points from 0 to {F_MAX / 1e9:g} GHz: {ac_cpu:.2f} CPU-s; "
          f"DC sweep, {SWEEP_POINTS} points: {dc_cpu:.2f} CPU-s")
    print(f"# CTLE pulse ({ctle_pulse.FORM} form) against the pulse deck's, 15 dB channel, code "
          f"{model_runs.CTLE_CODE}: peak {ours['peak_v'] * 1e3:.2f} / {deck_pulse['peak_v'] * 1e3:.2f} mV "
          f"({found['peak_pct']:+.2f} %), main cursor {found['main_v'][0] * 1e3:.2f} / "
          f"{found['main_v'][1] * 1e3:.2f} mV ({found['main_pct']:+.2f} %), first post-cursor "
          f"{found['post1_v'][0] * 1e3:.2f} / {found['post1_v'][1] * 1e3:.2f} mV ({found['post1_pct']:+.2f} %), "
          f"second post-cursor {found['post2_v'][0] * 1e3:.2f} / {found['post2_v'][1] * 1e3:.2f} mV "
          f"({found['post2_pct']:+.2f} %), zero level {ours['v0_v'] * 1e3:.2f} / {deck_pulse['v0_v'] * 1e3:.2f} mV; "
          f"worst difference {(found['worst_at_s'] - found['tau_main_s']) * 1e12:+.1f} ps from the main cursor")
    print("# worst difference by form: " + ", ".join(f"{form} {figures['worst_pct']:.2f} %"
                                                    for form, (_, figures) in forms.items()))
    print(f"ctle_ac_cpu_s = {ac_cpu:.2f}")
    print(f"ctle_dc_cpu_s = {dc_cpu:.2f}")
    print(f"ctle_pulse_peak_pct = {found['peak_pct']:.2f}")
    print(f"ctle_pulse_main_pct = {found['main_pct']:.2f}")
    print(f"ctle_pulse_post1_pct = {found['post1_pct']:.2f}")
    print(f"ctle_pulse_post2_pct = {found['post2_pct']:.2f}")
    print(f"ctle_pulse_linear_agreement_pct = {forms['linear'][1]['worst_pct']:.2f}")
    print(f"ctle_pulse_wiener_agreement_pct = {forms['wiener'][1]['worst_pct']:.2f}")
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
    deck_pulse, deck_cpu = model_runs.pulse_run(d, header, cells, vdd)
    print(f"# corner {a.corner}, transmitter swing {a.swing:g} V a side; the pulse deck cost {deck_cpu:.2f} CPU-s")
    report(d, header, cells, vdd, deck_pulse, () if a.clocks_low else HIGH)


if __name__ == "__main__":
    try:
        main()
    except (model_runs.RunError, wave.WaveError, ctle_pulse.ResponseError) as e:
        print(f"ctle_response: {e}", file=sys.stderr)
        sys.exit(1)
