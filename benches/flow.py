#!/usr/bin/env python3
"""Bench flow: the logic through the stock OpenROAD flow on ASAP7, timed at the kit's slow and fast
corners with the SDC's 5 % derate.

    python3 benches/flow.py [--dir RUNDIR] [--routed]      (RUNDIR defaults to $SIGNOFF_DIR)

Under signoff the flow stops after the clock tree and its repair, and the placed design is timed on
wire parasitics estimated from the placement: the detailed route alone costs over an hour of CPU.
With --routed (make flow) it runs to the end, times the routed design on the flow's extracted
parasitics and counts the detailed router's DRC violations. Prints setup_slack_ns and hold_slack_ns,
the worse of the two corners, and with --routed drc_errors. It exits non-zero when the flow, a timing
run or a report fails.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "lahar_logic.sdc")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
SIGNOFF_CORES = 1            # one thread: the sign-off run has its other benches beside it


class FlowError(Exception):
    pass


def make(flow_home, work, *targets, log, cores):
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={cores}", *targets]
    env = dict(os.environ, LAHAR_ROOT=ROOT, TMPDIR="/tmp")
    with open(log, "a") as f:
        r = subprocess.run(cmd, cwd=work, env=env, stdout=f, stderr=subprocess.STDOUT, text=True)
    if r.returncode:
        raise FlowError(f"make {' '.join(targets) or '(the whole flow)'} failed ({r.returncode}); see {log}")


def flow_variable(flow_home, work, name):
    cmd = ["make", "-s", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"print-{name}"]
    r = subprocess.run(cmd, cwd=work, env=dict(os.environ, LAHAR_ROOT=ROOT), capture_output=True, text=True)
    m = re.search(rf"^{name}\s*[:=]\s*(.*)$", r.stdout, re.M)
    if r.returncode or not m or not m.group(1).split():
        raise FlowError(f"the flow's {name} could not be read: {r.stdout[-300:]} {r.stderr[-300:]}")
    return m.group(1).split()


def timing(work, results, corner, libs, routed, flow_home):
    log = os.path.join(work, f"timing_{corner}.log")
    odb = os.path.join(results, "6_final.odb" if routed else "4_cts.odb")
    spef = os.path.join(results, "6_final.spef") if routed else ""
    for path in (odb, spef):
        if path and not os.path.isfile(path):
            raise FlowError(f"the flow wrote no {path}")
    env = dict(os.environ, FLOW_LIBS=" ".join(libs), FLOW_ODB=odb, FLOW_SDC=SDC, FLOW_SPEF=spef,
               FLOW_RC=os.path.join(flow_home, "platforms", "asap7", "setRC.tcl"))
    with open(log, "w") as f:
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", TIMING], cwd=work, env=env,
                           stdout=f, stderr=subprocess.STDOUT, text=True)
    if r.returncode:
        raise FlowError(f"timing at {corner} failed ({r.returncode}); see {log}")
    return timing_figures(open(log).read(), f"timing at {corner} ({log})")


def timing_figures(text, what):
    """The worst setup and hold slack (ps) and the count of unconstrained endpoints from a timing log."""
    found = {k: re.findall(rf"^{k}_ps (\S+)$", text, re.M) for k in ("setup_slack", "hold_slack")}
    if any(len(v) != 1 for v in found.values()) or re.search(r"^\[?ERROR", text, re.M):
        raise FlowError(f"{what}: no single slack of each kind, or an error")
    try:
        slack = {k: float(v[0]) for k, v in found.items()}
    except ValueError:
        raise FlowError(f"{what}: a slack that is not a number") from None
    if not all(abs(v) < 1e6 for v in slack.values()):
        raise FlowError(f"{what}: a slack without a path ({slack})")
    unconstrained = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", text)
    return slack, int(unconstrained.group(1)) if unconstrained else 0


def router_drc(logs, reports):
    """The detailed router's violations after its last pass: the count in its log, which must agree
    with the entries of its report."""
    route_log = os.path.join(logs, "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)", open(route_log).read()) if os.path.exists(route_log) else []
    report = os.path.join(reports, "5_route_drc.rpt")
    if not counts or not os.path.exists(report):
        raise FlowError(f"no violation count in {route_log} or no {report}")
    listed = len(re.findall(r"^violation type", open(report).read(), re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's last count, {counts[-1]}, and its report's {listed} entries differ")
    return listed


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--routed", action="store_true", help="the whole flow, to the routed layout (make flow)")
    a = ap.parse_args()
    if not a.dir:
        raise FlowError("give --dir outside signoff")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"OpenROAD-flow-scripts not found (FLOW_HOME={flow_home!r})")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    work = os.path.abspath(a.dir)
    os.makedirs(work, exist_ok=True)
    sub = os.path.join("asap7", "lahar_logic", "base")
    results, logs, reports = (os.path.join(work, d, sub) for d in ("results", "logs", "reports"))
    log = os.path.join(work, "flow.log")
    if os.path.exists(log):
        os.remove(log)

    make(flow_home, work, *([] if a.routed else ["cts"]), log=log,
         cores=os.cpu_count() if a.routed else SIGNOFF_CORES)
    stage = "routed, extracted parasitics" if a.routed else "after the clock tree, parasitics estimated from the placement"
    print(f"# timed {stage}")

    worst = {"setup_slack": None, "hold_slack": None}
    for corner, variable in CORNERS.items():
        slack, unconstrained = timing(work, results, corner, flow_variable(flow_home, work, variable), a.routed,
                                      flow_home)
        print(f"# {corner}: setup slack {slack['setup_slack']:.1f} ps, hold slack {slack['hold_slack']:.1f} ps, "
              f"{unconstrained} unconstrained endpoints (timing_{corner}.log)")
        print(f"setup_slack_{corner}_ns = {slack['setup_slack'] / 1e3:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold_slack'] / 1e3:.4f}")
        for k, v in slack.items():
            worst[k] = v if worst[k] is None else min(worst[k], v)
    print(f"setup_slack_ns = {worst['setup_slack'] / 1e3:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack'] / 1e3:.4f}")
    if a.routed:
        print("# DRC: the detailed router's check of the platform's LEF rules after its last pass")
        print(f"drc_errors = {router_drc(logs, reports)}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (FlowError, OSError) as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
