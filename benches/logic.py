#!/usr/bin/env python3
"""Bench logic: the cocotb cases of tests/logic on the RTL in Verilator, and the reset test in Icarus.

    python3 benches/logic.py [--dir RUNDIR]        (RUNDIR defaults to $SIGNOFF_DIR)

Prints one line a case with PASS or FAIL and why, then failures = N and cases = M. It exits non-zero
only when it could not run: a missing tool, a build failure or a simulator crash.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
TESTS = os.path.join(ROOT, "tests", "logic")
BUILD_JOBS = 2

# cocotb test modules and their top levels
SUITES = [
    ("test_lahar", "lahar_logic", []),
    ("test_prbs", "prbs_loop", [os.path.join(TESTS, "prbs_loop.sv")]),
]


def fail(message):
    print(f"logic bench: FAILED: {message}", file=sys.stderr)
    sys.exit(1)


def rtl_sources():
    return sorted(os.path.join(RTL, name) for name in os.listdir(RTL) if name.endswith(".sv"))


def check_tools():
    for tool in ("verilator", "iverilog", "vvp", "make"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        fail("the Python package cocotb is missing (pip install -r requirements.txt)")


def run_suite(rundir, module, top, extra_sources, results_path):
    import cocotb_tools.runner as runner
    runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    sim = runner.get_runner("verilator")
    build_dir = os.path.join(rundir, f"build_{top}")
    try:
        sim.build(sources=rtl_sources() + extra_sources, hdl_toplevel=top, build_dir=build_dir,
                  build_args=["-Wno-fatal", "-O2"], timescale=("1ps", "1ps"), always=True,
                  log_file=os.path.join(rundir, f"build_{top}.log"))
    except Exception as error:                     # a build failure ends the bench
        fail(f"Verilator build of {top} failed ({error}); see build_{top}.log")
    xml = os.path.join(rundir, f"results_{module}.xml")
    if os.path.exists(xml):
        os.remove(xml)
    # the runner hands this process's sys.path to the simulator's Python
    if TESTS not in sys.path:
        sys.path.insert(0, TESTS)
    env = {"LOGIC_RESULTS": results_path}
    try:
        sim.test(test_module=module, hdl_toplevel=top, build_dir=build_dir, seed=1,
                 test_dir=os.path.join(rundir, f"run_{module}"), results_xml=xml, extra_env=env,
                 timescale=("1ps", "1ps"), log_file=os.path.join(rundir, f"{module}.log"))
    except Exception as error:
        if not os.path.exists(xml):
            fail(f"the simulation of {module} crashed ({error}); see {module}.log")
    if not os.path.exists(xml):
        fail(f"the simulation of {module} wrote no results; see {module}.log")
    outcomes = {}
    for testcase in ElementTree.parse(xml).getroot().iter("testcase"):
        failure = testcase.find("failure")
        text = "" if failure is None else (failure.get("message") or failure.text or "failed")
        if failure is not None and "crash" in text.lower():
            fail(f"the simulator crashed in {testcase.get('name')}: {text}")
        outcomes[testcase.get("name")] = text
    return outcomes


def case_number(test_name):
    match = re.match(r"case(\d+)", test_name)
    return int(match.group(1)) if match else 0


def run_reset_test(rundir):
    image = os.path.join(rundir, "reset_tb.vvp")
    log = os.path.join(rundir, "reset_tb.log")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb",
                            os.path.join(TESTS, "reset_tb.sv")] + rtl_sources(),
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"Icarus build of the reset test failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=rundir)
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    verdicts = [line for line in run.stdout.splitlines() if line.startswith("reset_tb:")]
    if run.returncode != 0 or not verdicts:
        fail(f"the Icarus reset test did not finish; see {log}")
    last = verdicts[-1]
    return last.split()[1] == "PASS", last.split(" ", 2)[2] if last.count(" ") >= 2 else last


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        fail("no run folder: give --dir or set SIGNOFF_DIR")
    rundir = os.path.abspath(args.dir)
    os.makedirs(rundir, exist_ok=True)
    check_tools()
    start = time.time()

    results_path = os.path.join(rundir, "cases.jsonl")
    if os.path.exists(results_path):
        os.remove(results_path)
    outcomes = {}
    for module, top, extra in SUITES:
        outcomes.update(run_suite(rundir, module, top, extra, results_path))
    passed_reset, reset_why = run_reset_test(rundir)

    records = {}
    if os.path.exists(results_path):
        with open(results_path) as handle:
            for text in handle:
                record = json.loads(text)
                records[record["number"]] = record

    # one line a case, in the order of their numbers
    failures = 0
    cases = 0
    for test_name in sorted(outcomes, key=case_number):
        cases += 1
        failure = outcomes[test_name]
        record = records.get(case_number(test_name))
        if record is None:
            failures += 1
            print(f"FAIL {test_name}: no verdict recorded ({failure or 'the test ended early'})")
            continue
        figures = "  ".join(f"{k} = {v}" for k, v in record["figures"].items())
        if record["passed"] and not failure:
            print(f"PASS case {record['number']}: {record['name']}. {figures}")
        else:
            failures += 1
            why = "; ".join(record["misses"]) or failure
            print(f"FAIL case {record['number']}: {record['name']}: {why}. {figures}")
    cases += 1
    if passed_reset:
        print(f"PASS reset: {reset_why}")
    else:
        failures += 1
        print(f"FAIL reset: {reset_why}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"# {time.time() - start:.0f} s wall, {cpu:.0f} s CPU (builds included)")
    print(f"failures = {failures}")
    print(f"cases = {cases}")


if __name__ == "__main__":
    import cost
    cost.report_at_exit()
    main()
