#!/usr/bin/env python3
"""Bench flow: the logic through the stock OpenROAD flow on ASAP7 to the routed layout, timed at the
kit's slow and fast corners with the SDC's 5 % derate.

    python3 benches/flow.py [--dir RUNDIR] [--placed | --size-only]      (RUNDIR defaults to $SIGNOFF_DIR)

The flow runs to the clock tree and its repair, and the placed design is timed on wire parasitics
estimated from the placement. A design that already has a negative slack there is not routed: the bench
prints those slacks, says so, and prints no DRC count. Otherwise the flow goes on through the detailed
route, the routed design is timed on the flow's extracted parasitics, and the detailed router's DRC
violations are counted. Prints the logic's size after synthesis and after the floorplan's tie repair,
setup_slack_ns and hold_slack_ns, the worse of the two corners, and drc_errors. --placed stops after
the clock tree (working runs); --size-only stops after the floorplan and prints the size alone.
It exits non-zero when the flow, a timing run or a report fails.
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
# Threads for every step of the flow. The sign-off run has up to four single-threaded benches beside
# this one (make test's JOBS), so on a machine of 6 cores or more two threads use cores that would
# otherwise idle, and on a smaller one the flow takes one. Two is also the cheapest count in CPU: the
# detailed router spent 27.5 CPU minutes on 8 threads, 19.2 on 2 and 19.8 on 1 for the same route of
# this logic (note flow-route-settings).
CORES = 2 if (os.cpu_count() or 1) >= 6 else 1

# Flops and latches of the ASAP7 library
# The prefixes name exactly the cells with an ff or latch group in the platform's Liberty files, which
# are the flops (DFF, the multi-bit ones too), the scan flops (SDF) and the latches (DHL and DLL). We
# leave out the clock gate ICG, which its Liberty describes by a statetable and yosys does not count
# as sequential either.
FLOP = re.compile(r"(DFF|SDF|DHL|DLL)\w*_ASAP7_75t_[A-Z]+")
LIBRARY_CELL = re.compile(r"\w+_ASAP7_75t_[A-Z]+")

# Cells, signal nets and their pins in the floorplan's database
SIZE_TCL = """\
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set nets 0
set pins 0
foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } {
        continue
    }
    incr nets
    incr pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
}
puts "size_cells [llength [$block getInsts]]"
puts "size_nets $nets"
puts "size_pins $pins"
"""


class FlowError(Exception):
    pass


def read_text(path):
    with open(path) as f:
        return f.read()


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
    return timing_figures(read_text(log), f"timing at {corner} ({log})")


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
    counts = re.findall(r"Number of violations = (\d+)", read_text(route_log)) if os.path.exists(route_log) else []
    report = os.path.join(reports, "5_route_drc.rpt")
    if not counts or not os.path.exists(report):
        raise FlowError(f"no violation count in {route_log} or no {report}")
    listed = len(re.findall(r"^violation type", read_text(report), re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's last count, {counts[-1]}, and its report's {listed} entries differ")
    return listed


def route_cpu(logs):
    """The detailed route's CPU minutes, user and system, from the flow's timing line in its log."""
    route_log = os.path.join(logs, "5_2_route.log")
    found = re.findall(r"CPU time: user ([\d.]+) sys ([\d.]+)", read_text(route_log)) \
        if os.path.exists(route_log) else []
    if len(found) != 1:
        raise FlowError(f"no single CPU line in {route_log}")
    return (float(found[0][0]) + float(found[0][1])) / 60


def synth_size(text, what):
    """The cells and the flops and latches in yosys's statistics of the flat mapped netlist."""
    totals = list(re.finditer(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M))
    if len(totals) != 1:
        raise FlowError(f"{what}: {len(totals)} cell totals, not one")
    total = int(totals[0].group(1))
    listing = text[totals[0].end():].lstrip("\n").split("\n\n")[0]
    cells = re.findall(r"^\s*(\d+)\s+\S+\s+(\S+)$", listing, re.M)
    if sum(int(n) for n, _ in cells) != total:
        raise FlowError(f"{what}: the cell types do not add up to the {total} cells")
    unknown = [name for _, name in cells if not LIBRARY_CELL.fullmatch(name)]
    if unknown:
        raise FlowError(f"{what}: cells that are not the library's ({', '.join(unknown[:5])})")
    return total, sum(int(n) for n, name in cells if FLOP.fullmatch(name))


def size_figures(text, what):
    """The cells, signal nets and pins that the size script printed."""
    found = {k: re.findall(rf"^size_{k} (\d+)$", text, re.M) for k in ("cells", "nets", "pins")}
    if any(len(v) != 1 for v in found.values()) or re.search(r"^\[?ERROR", text, re.M):
        raise FlowError(f"{what}: no single count of each kind, or an error")
    return {k: int(v[0]) for k, v in found.items()}


def tie_repaired_size(work, results):
    odb = os.path.join(results, "2_1_floorplan.odb")
    if not os.path.isfile(odb):
        raise FlowError(f"the flow wrote no {odb}")
    script, log = os.path.join(work, "size.tcl"), os.path.join(work, "size.log")
    with open(script, "w") as f:
        f.write(SIZE_TCL)
    with open(log, "w") as f:
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], cwd=work,
                           env=dict(os.environ, FLOW_ODB=odb), stdout=f, stderr=subprocess.STDOUT, text=True)
    if r.returncode:
        raise FlowError(f"the size script failed ({r.returncode}); see {log}")
    return size_figures(read_text(log), f"the size script ({log})")


def print_size(work, results, reports):
    stat = os.path.join(reports, "synth_stat.txt")
    if not os.path.isfile(stat):
        raise FlowError(f"the flow wrote no {stat}")
    cells, flops = synth_size(read_text(stat), stat)
    after_ties = tie_repaired_size(work, results)
    print("# size after synthesis (synth_stat.txt) and after the floorplan's tie repair (2_1_floorplan.odb)")
    print(f"synth_cells = {cells}")
    print(f"synth_flops = {flops}")
    for k in ("cells", "nets", "pins"):
        print(f"{k}_after_ties = {after_ties[k]}")


def time_corners(work, results, routed, flow_home):
    """Each corner's slacks and the worst over the corners printed, the placed design's under names
    that start with placed_; returns the worst of each kind (ps)."""
    prefix = "" if routed else "placed_"
    worst = {"setup_slack": None, "hold_slack": None}
    for corner, variable in CORNERS.items():
        slack, unconstrained = timing(work, results, corner, flow_variable(flow_home, work, variable), routed,
                                      flow_home)
        print(f"# {corner}: setup slack {slack['setup_slack']:.1f} ps, hold slack {slack['hold_slack']:.1f} ps, "
              f"{unconstrained} unconstrained endpoints (timing_{corner}.log)")
        print(f"{prefix}setup_slack_{corner}_ns = {slack['setup_slack'] / 1e3:.4f}")
        print(f"{prefix}hold_slack_{corner}_ns = {slack['hold_slack'] / 1e3:.4f}")
        for k, v in slack.items():
            worst[k] = v if worst[k] is None else min(worst[k], v)
    print(f"{prefix}setup_slack_ns = {worst['setup_slack'] / 1e3:.4f}")
    print(f"{prefix}hold_slack_ns = {worst['hold_slack'] / 1e3:.4f}")
    return worst


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    stop = ap.add_mutually_exclusive_group()
    stop.add_argument("--placed", action="store_true", help="stop after the clock tree (working runs)")
    stop.add_argument("--size-only", action="store_true", help="synthesis and the floorplan only, for the size")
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
    print(f"# {CORES} thread(s) for every step of the flow, on a machine of {os.cpu_count()} cores")

    if a.size_only:
        make(flow_home, work, os.path.join(results, "2_1_floorplan.odb"), log=log, cores=CORES)
        print_size(work, results, reports)
        return

    make(flow_home, work, "cts", log=log, cores=CORES)
    print_size(work, results, reports)
    print("# timed after the clock tree, parasitics estimated from the placement")
    placed = time_corners(work, results, False, flow_home)
    if a.placed:
        return
    if min(placed.values()) < 0:
        print("# the placed design already has a negative slack, so it is not routed: its worst slacks stand "
              "for the routed design's, and the router's DRC count is not measured")
        print(f"setup_slack_ns = {placed['setup_slack'] / 1e3:.4f}")
        print(f"hold_slack_ns = {placed['hold_slack'] / 1e3:.4f}")
        return

    make(flow_home, work, log=log, cores=CORES)
    print("# timed routed, on the flow's extracted parasitics")
    time_corners(work, results, True, flow_home)
    print("# DRC: the detailed router's check of the platform's LEF rules after its last pass")
    print(f"drc_errors = {router_drc(logs, reports)}")
    print(f"route_cpu_min = {route_cpu(logs):.1f}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    try:
        main()
    except (FlowError, OSError) as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
