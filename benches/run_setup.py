"""The run folder, corner header and cell netlist of a bench of the lane's cells, under signoff or for a
working run."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import corner_header  # noqa: E402


class SetupError(Exception):
    pass


def doubled_wire(a, corner):
    """True where every wire load is above the corner's own, the configuration of the stretch rows."""
    cwire = float(os.environ["SIGNOFF_CWIRE"]) if "SIGNOFF_DIR" in os.environ else a.cwire
    return cwire is not None and cwire > 1.01 * corner_header.corner(corner)["params"]["cwire"]


def setup(a, blocks):
    """Run folder, corner, header, cell netlist (of `blocks`) and vdd, under signoff or for a working
    run."""
    behav = getattr(a, "behav", [])
    if "SIGNOFF_DIR" in os.environ:
        if (behav or getattr(a, "code", None) is not None or getattr(a, "params", None)
                or getattr(a, "start_offset", 0) or getattr(a, "jtol_hz", None)):
            raise SetupError("behavioural blocks, fixed codes, start offsets, earlier parameters and "
                             "jitter-tolerance frequencies are never used under signoff")
        d, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(corner_header.spiceinit_text())
        with open(cells) as f:
            present = {ln.split()[1] for ln in f if ln.lower().startswith(".subckt")}
        missing = [b for b in blocks if b not in present]
        if missing:
            raise SetupError(f"the netlist lacks the cells {', '.join(missing)}")
        return os.path.abspath(d), corner, header, cells, vdd
    if not (a.corner and a.dir):
        raise SetupError("outside signoff give --corner and --dir")
    d, corner = os.path.abspath(a.dir), a.corner
    vdd = corner_header.write_run(corner, d, a.cwire)
    header, cells = os.path.join(d, "header.spice"), os.path.join(d, "cells.spice")
    unknown = [b for b in behav if b not in blocks]
    if unknown:
        raise SetupError(f"unknown blocks {unknown}")
    with open(cells, "w") as f:
        for b in blocks:
            src = os.path.join(ROOT, "cells", "behavioural" if b in behav else "", b + ".sp")
            if not os.path.isfile(src):
                raise SetupError(f"{src} is missing")
            f.write(f"* {b}\n" + open(src).read() + "\n")
    return d, corner, header, cells, vdd
