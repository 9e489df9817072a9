#!/usr/bin/env python3
"""Write the ngspice header of one corner (models, temperature, supply and passive scales).

Reads the corners from signoff/lahar.limits.toml, the one place the locked corners are defined, and
prints the same lines that signoff puts in $SIGNOFF_HEADER, so that a block's working deck runs at a
corner outside signoff. A name that is not a locked corner is looked up in
benches/blocks/crossed_corners.toml, the crossings run by hand. Also writes the .spiceinit that loads
the kit's BSIM-CMG model with one thread.

    python3 tools/corner_header.py CORNER [--cwire F] [--dir RUNDIR]
"""
import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
CROSSED = os.path.join(ROOT, "benches", "blocks", "crossed_corners.toml")


def spiceinit_text():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("corner_header: PDK_ROOT is not set")
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        sys.exit(f"corner_header: the ASAP7 BSIM-CMG model {osdi} is missing")
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n"


def corner(name):
    """The corner's entry of the locked limits, else of the crossed corners: process, vdd, temp, params."""
    with open(os.path.join(ROOT, "signoff", "lahar.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    corners = {c["name"]: c for c in limits["corner"]}
    if name not in corners and os.path.isfile(CROSSED):
        with open(CROSSED, "rb") as f:
            for c in tomllib.load(f).get("corner", []):
                corners.setdefault(c["name"], c)
    if name not in corners:
        sys.exit(f"corner_header: unknown corner '{name}' (known: {', '.join(corners)})")
    return corners[name]


def header_text(name, cwire=None):
    c = corner(name)
    params = dict(c.get("params", {}))
    if cwire is not None:
        params["cwire"] = cwire
    pdk = os.environ["PDK_ROOT"]
    lines = [f"* corner {name}",
             f".include {pdk}/asap7/models/ngspice/{MODELS[c['process']]}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def write_run(name, d, cwire=None):
    """header.spice and .spiceinit of the corner in the run folder d; returns the corner's vdd."""
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "header.spice"), "w") as f:
        f.write(header_text(name, cwire))
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(spiceinit_text())
    return corner(name)["vdd"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--cwire", type=float)
    ap.add_argument("--dir", help="also write header.spice and .spiceinit into this run folder")
    a = ap.parse_args()
    text = header_text(a.corner, a.cwire)
    if a.dir:
        write_run(a.corner, a.dir, a.cwire)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
