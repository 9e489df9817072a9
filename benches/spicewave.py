"""Running and reading ngspice for the benches: a deck's run and its log's verdict, wrdata tables,
threshold crossings, and the PRBS7 that every bench sends."""
import os
import re
import subprocess

import numpy as np


class WaveError(Exception):
    pass


# ngspice can abort a transient and still exit 0: these lines in the log void the run. A "singular
# matrix" warning that gmin stepping resolves is not among them: a run that fails to converge ends
# with "Timestep too small" or "aborted".
FATAL = [r"^\s*error", r"doAnalyses: TRAN:  Timestep too small", r"simulation\(s\) aborted",
         r"no such vector", r"cannot open", r"could not find", r"unknown subckt", r"unknown model",
         r"measure.*failed", r"Fatal"]


def check_log(log, returncode):
    """Raise unless ngspice exited 0 and its log holds no line that voids the run."""
    with open(log, errors="replace") as f:
        text = f.read()
    bad = [ln for ln in text.splitlines()
           if any(re.search(p, ln, re.IGNORECASE) for p in FATAL)]
    if returncode != 0 or bad:
        tail = "\n".join(bad[:5]) if bad else text.strip().splitlines()[-5:]
        raise WaveError(f"ngspice run {log} failed (exit {returncode}): {tail}")


def run_deck(d, name, text):
    """Write NAME.sp in the run folder d, run ngspice there (its .spiceinit applies) and check the log.
    Returns the log's text; raises WaveError on a failed run."""
    with open(os.path.join(d, name + ".sp"), "w") as f:
        f.write(text)
    log = os.path.join(d, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT)
    check_log(log, r.returncode)
    with open(log, errors="replace") as f:
        return f.read()


def prbs7(n, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, from a fixed non-zero seed."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return np.array(out, dtype=int)


def read_wrdata(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: a dict of columns by name."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise WaveError(f"{path}: no waveform was written")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    cols = {n: data[:, i] for i, n in enumerate(names)}
    if "time" not in cols:
        raise WaveError(f"{path}: no time column")
    # ngspice can write a breakpoint's time twice; the later row stands
    keep = np.r_[np.diff(cols["time"]) != 0, True]
    if np.any(np.diff(cols["time"][keep]) <= 0):
        raise WaveError(f"{path}: the time column runs backwards")
    return {n: v[keep] for n, v in cols.items()}


def crossings(t, v, level, rising=None):
    """Times at which v crosses level, linearly interpolated; rising True/False picks one sense."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    if rising is True:
        i = i[s[i] < 0]
    elif rising is False:
        i = i[s[i] >= 0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def log_values(text):
    """The "name = value" lines of a log (print and meas output) as {name (lower case): value}; a later
    line overwrites an earlier one. A meas line that also gives "at=X" adds X under "name@"."""
    vals = {}
    for ln in text.split("\n"):
        m = re.match(r"^\s*([\w().,\[\]]+)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
            at = re.search(r"\bat=\s*([-+0-9.eE]+)", ln)
            if at:
                vals[m.group(1).lower() + "@"] = float(at.group(1))
    return vals


def wrdata_columns(path):
    """A wrdata table written with wr_vecnames, with or without wr_singlescale and with any scale
    (time, frequency): a dict of columns keyed by the vector names without '(', ')' and '#' (v(q) ->
    vq, i(vdd) -> ivdd); where a name repeats (the scale without wr_singlescale), its first column."""
    with open(path) as f:
        names = f.readline().split()
    a = np.loadtxt(path, skiprows=1)
    out = {}
    for i, n in enumerate(names):
        key = re.sub(r"[()#]", "", n)
        if key not in out:
            out[key] = a[:, i]
    return out
