"""Shared helpers of the div_ and demux_ benches: command line and run folder, ngspice runs to a raw
file and its reader, crossings, PRBS7, margins, the verdict."""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicewave as wave  # noqa: E402

WaveError = wave.WaveError

# deck lines: the bench inverter (nf fins a side, with its wire) and the two-inverter clock buffer
# (n = last-stage fins), the stand-in for the lane's clkbuf
BENCH_INV = [".subckt binv a y vdd vss nf=1",
             "Nn y a vss vss nmos_lvt nfin={nf}",
             "Np y a vdd vdd pmos_lvt nfin={nf}",
             "Cw y vss {cwire}",
             ".ends"]
BENCH_BUFFERS = BENCH_INV + [".subckt bbuf a y vdd vss n=4",
                             "X1 a m vdd vss binv nf={max(1,floor(n/2))}",
                             "X2 m y vdd vss binv nf={n}",
                             ".ends"]


def bench_args():
    """The command line's CORNER RUNDIR; a bench adds its own options."""
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    return ap


def run_folder(a):
    """Make the run folder a.rundir with the corner header and .spiceinit of a.corner; its absolute path."""
    rd = os.path.abspath(a.rundir)
    os.makedirs(rd, exist_ok=True)
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "corner_header.py"), a.corner, "--dir", rd],
                   check=True)
    return rd


def run_raw(rd, name, text, raw):
    """Run the deck NAME in rd (spicewave.run_deck) that writes the raw file raw there; read it.
    Raises spicewave.WaveError on a failed run or a missing raw file."""
    wave.run_deck(rd, name, text)
    path = os.path.join(rd, raw)
    if not os.path.isfile(path):
        raise wave.WaveError(f"{name}: no {raw} written, see {os.path.join(rd, name + '.log')}")
    return read_raw(path)


def verdict(fails):
    """Print each failure and the result line; the exit status."""
    for f_ in fails:
        print("FAIL:", f_)
    print(f"result = {'FAIL' if fails else 'PASS'}")
    return 1 if fails else 0


def read_raw(path):
    """Read an ngspice binary (or ascii) raw file of one real transient plot into {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    names, nvar, npt, pos = [], None, None, 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npt = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for _ in range(nvar):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode("latin-1").split()[1].lower())
                pos = end + 1
        elif line.startswith("Binary:"):
            arr = np.frombuffer(data, dtype="<f8", count=nvar * npt, offset=pos).reshape(npt, nvar)
            break
        elif line.startswith("Values:"):
            vals = data[pos:].decode("latin-1").split()
            nums = []
            i = 0
            while i < len(vals):
                i += 1          # point index
                nums.extend(float(v) for v in vals[i:i + nvar])
                i += nvar
            arr = np.array(nums).reshape(-1, nvar)
            break
    out = {}
    for i, n in enumerate(names):
        if n.endswith("#branch"):
            n = f"i({n[:-7]})"
        elif n != "time" and not n.startswith(("v(", "i(")):
            n = f"v({n})"
        out[n] = arr[:, i].copy()
    return out


def crossings(t, x, th):
    """Rising and falling crossing times of x through th, linearly interpolated."""
    s = x > th
    i = np.where(s[1:] != s[:-1])[0]
    tc = t[i] + (th - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    up = s[i + 1]
    return tc[up], tc[~up]


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed."""
    r = seed & 0x7F or 1
    out = []
    for _ in range(n):
        b = ((r >> 6) ^ (r >> 5)) & 1
        r = ((r << 1) | b) & 0x7F
        out.append(b)
    return out


def margins(edges, transitions):
    """Least (setup, hold) over capture edges: edge minus the last data crossing before it, and the
    next data crossing after it minus the edge, over every data net in transitions."""
    su, ho = np.inf, np.inf
    for tr in transitions:
        if len(tr) == 0:
            continue
        j = np.searchsorted(tr, edges)
        ok = (j > 0) & (j < len(tr))
        if np.any(ok):
            su = min(su, float(np.min(edges[ok] - tr[j[ok] - 1])))
            ho = min(ho, float(np.min(tr[j[ok]] - edges[ok])))
    return su, ho
