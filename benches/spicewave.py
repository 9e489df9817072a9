"""Reading ngspice runs for the benches: the log's verdict, wrdata tables and threshold crossings."""
import os
import re

import numpy as np


class WaveError(Exception):
    pass


# ngspice can abort a transient and still exit 0: these lines in the log void the run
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
    return cols


def crossings(t, v, level, rising=None):
    """Times at which v crosses level, linearly interpolated; rising True/False picks one sense."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    if rising is True:
        i = i[s[i] < 0]
    elif rising is False:
        i = i[s[i] >= 0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
