#!/usr/bin/env python3
"""Fail with a clear line when a tool that the benches need is missing: ngspice 45, the ASAP7 models
and their BSIM-CMG OSDI, Icarus and Verilator, OpenROAD, Yosys and OpenROAD-flow-scripts, signoff, and
the Python packages that the benches import."""
import importlib
import os
import shutil
import subprocess
import sys

problems = []
ng = shutil.which("ngspice")
if not ng:
    problems.append("ngspice is not on PATH (ngspice 45 is needed)")
else:
    out = subprocess.run([ng, "--version"], capture_output=True, text=True).stdout
    if "ngspice-45" not in out:
        problems.append(f"ngspice 45 is needed, found: {out.strip().splitlines()[1:2]}")
pdk = os.environ.get("PDK_ROOT", "")
for rel in ("asap7/models/ngspice/7nm_TT.pm", "asap7/models/ngspice/7nm_SS.pm",
            "asap7/models/ngspice/7nm_FF.pm", "asap7/models/osdi/bsimcmg.osdi"):
    if not pdk or not os.path.isfile(os.path.join(pdk, rel)):
        problems.append(f"the ASAP7 file $PDK_ROOT/{rel} is missing (PDK_ROOT={pdk!r})")
for tool in ("iverilog", "vvp", "verilator"):
    if not shutil.which(tool):
        problems.append(f"{tool} is not on PATH (the logic's benches need it)")
for tool in ("openroad", "yosys"):
    if not shutil.which(tool):
        problems.append(f"{tool} is not on PATH (the logic's flow needs it)")
flow_home = os.environ.get("FLOW_HOME", "")
if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
    problems.append(f"OpenROAD-flow-scripts are not at $FLOW_HOME (FLOW_HOME={flow_home!r})")
if not shutil.which("signoff"):
    problems.append("signoff is not on PATH: the project's sign-off command is needed")
for mod in ("numpy", "scipy", "matplotlib", "skrf", "cocotb"):
    try:
        importlib.import_module(mod)
    except ImportError:
        problems.append(f"the Python package {mod} is missing")
if problems:
    for p in problems:
        print(f"check_tools: {p}", file=sys.stderr)
    sys.exit(1)
print("check_tools: ngspice 45, ASAP7 models, Icarus, Verilator, OpenROAD, Yosys, the flow scripts, signoff and "
      "the Python packages are present")
