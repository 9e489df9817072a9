#!/usr/bin/env python3
"""Every leaf cell listed in signoff/lahar.toml is transistors, resistors and capacitors only, and
no resistor is larger than can be drawn."""
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ALLOWED = {"N": "transistor", "R": "resistor", "C": "capacitor"}
R_MAX = 200e3               # ohm: the largest resistor drawn in a cell (design review V4)
SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def resistance(field):
    """The ohms of a resistor's value field, {VALUE*res_scale} or VALUE; None where it can't be read."""
    m = re.fullmatch(r"\{?\s*([0-9.]+(?:e[-+]?[0-9]+)?)(k|meg|g|)\s*(?:\*\s*res_scale)?\s*\}?", field.lower())
    return float(m.group(1)) * SUFFIX[m.group(2)] if m else None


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
        elif ln[0].upper() == "R":
            fields = ln.split()
            ohms = resistance(fields[3]) if len(fields) == 4 else None
            if ohms is None:
                faults.append(f"{name}:{n}: resistor value '{' '.join(fields[3:])}' can't be read")
            elif ohms > R_MAX:
                faults.append(f"{name}:{n}: {fields[0]} is {ohms / 1e3:g} kohm, above the {R_MAX / 1e3:g} kohm "
                              "that a cell may draw")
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
    print(f"check_cells: {len(lib['cells'])} listed cells, transistors, resistors and capacitors only, "
          f"no resistor above {R_MAX / 1e3:g} kohm")


if __name__ == "__main__":
    main()
