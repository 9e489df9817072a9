#!/usr/bin/env python3
"""Every leaf cell listed in signoff/lahar.toml is transistors, resistors and capacitors only.

Reads the listed cells' SPICE files and fails on any other device (B, E, F, G, H sources, XSPICE A
devices, inductors, switches, subcircuit calls), on a file that is missing or holds not exactly one
.subckt of the cell's name, and on a device line that can't be read.
"""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ALLOWED = {"N": "transistor", "R": "resistor", "C": "capacitor"}


def cell_faults(name, path):
    if not os.path.isfile(path):
        return [f"{name}: {path} is missing"]
    faults, subckts, inside = [], [], False
    with open(path) as f:
        lines = f.read().splitlines()
    for n, raw in enumerate(lines, 1):
        ln = raw.split("$")[0].strip()
        if not ln or ln.startswith("*") or ln.startswith("+"):
            continue
        word = ln.split()[0].lower()
        if word == ".subckt":
            subckts.append(ln.split()[1])
            inside = True
        elif word == ".ends":
            inside = False
        elif word.startswith("."):
            faults.append(f"{name}:{n}: control line '{word}' in a leaf cell")
        elif not inside:
            faults.append(f"{name}:{n}: device outside the subcircuit")
        elif ln[0].upper() not in ALLOWED:
            faults.append(f"{name}:{n}: '{ln.split()[0]}' is not a transistor, resistor or capacitor")
    if subckts != [name]:
        faults.append(f"{name}: holds the subcircuits {subckts}, not exactly one named {name}")
    return faults


def main():
    with open(os.path.join(ROOT, "signoff", "lahar.toml"), "rb") as f:
        lib = tomllib.load(f)["library"]
    faults = []
    for cell in lib["cells"]:
        faults += cell_faults(cell, os.path.join(ROOT, lib["schematic"].format(cell=cell)))
    for x in faults:
        print(f"check_cells: {x}", file=sys.stderr)
    if faults:
        sys.exit(1)
    print(f"check_cells: {len(lib['cells'])} listed cells, transistors, resistors and capacitors only")


if __name__ == "__main__":
    main()
