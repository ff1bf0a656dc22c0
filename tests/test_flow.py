#!/usr/bin/env python3
# flow report tests

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run  # noqa: E402

CASES = os.path.join(HERE, "cases")
FAILURES = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name}" + (f": {detail}" if detail and not condition else ""), flush=True)
    if not condition:
        FAILURES.append(name)


def refused(name, action):
    try:
        result = action()
        check(name, False, f"it gave {result}")
    except run.Unread:
        check(name, True)


def case(name):
    return run.read_text(os.path.join(CASES, name))


# Pick the worst path of a known report
print("reading a known timing report")
timing = case("flow_timing.log")
check("worst setup path is the third of three", run.worst_path(timing, "max") == (-0.0813, "TM_EN", "read_weak$_DFF_PN0_"),
      run.worst_path(timing, "max"))
check("worst hold path is the first of two", run.worst_path(timing, "min") == (0.1234, "RD", "rd_last$_DFF_PN0_"),
      run.worst_path(timing, "min"))

# Swap the unequal slacks so the worst moves to the other place
print("swapping the slacks")
swapped = (timing.replace("1.5251   slack (MET)", "HIGH").replace("-0.0813   slack (VIOLATED)", "1.5251   slack (MET)")
           .replace("HIGH", "-0.0813   slack (VIOLATED)"))
check("worst setup path is now the first", run.worst_path(swapped, "max")[1:] == ("read_return$_DFF_NN0_", "WEAK_N$_DFF_PN1_"),
      run.worst_path(swapped, "max"))
swapped = (timing.replace("0.1234   slack (MET)", "HIGH").replace("2.7770   slack (MET)", "0.1234   slack (MET)")
           .replace("HIGH", "2.7770   slack (MET)"))
check("worst hold path is now the second", run.worst_path(swapped, "min")[1:] == ("read_return$_DFF_NN0_", "SAEN$_DFF_PN0_"),
      run.worst_path(swapped, "min"))

# Refuse a report that cannot be trusted
print("refusing bad timing reports")
refused("missing report", lambda: run.read_text(os.path.join(CASES, "no_such_report.log")))
refused("garbled slack", lambda: run.worst_path(timing.replace("-0.0813   slack", "-0.08.13   slack"), "max"))
refused("slack line lost", lambda: run.worst_path(timing.replace("4.5538   slack (MET)", ""), "max"))
refused("no hold paths", lambda: run.worst_path(timing.replace("Path Type: min", "Path Type: max"), "min"))
refused("parse against the timer", lambda: run.worst_path(timing.replace("worst slack max -0.0813", "worst slack max -0.2"), "max"))
refused("no timer line", lambda: run.worst_path(timing.replace("worst slack min 0.1234", ""), "min"))
refused("empty report", lambda: run.worst_path("", "max"))

# Count route violations
print("counting route violations")
route_log = case("flow_route.log")
check("last count of a clean route", run.route_violations(route_log, "") == 0)
drc = case("flow_route_drc.rpt")
check("count agreeing with the DRC report", run.route_violations(route_log.replace("= 0.", "= 2."), drc) == 2)
refused("count against a longer DRC report", lambda: run.route_violations(route_log, drc))
refused("no count in the log", lambda: run.route_violations("[INFO DRT-0198] Complete detail routing.\n", ""))

# Read the derate back
print("reading derates")
derate_sdc = case("flow_derate.sdc")
check("least derate over cells and nets", run.derate_pct(derate_sdc) == 3.0, run.derate_pct(derate_sdc))
plain = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
check("plain 5% derate", run.derate_pct(plain) == 5.0, run.derate_pct(plain))
check("no derate reads 0", run.derate_pct("create_clock -period 5 CLK\n") == 0.0)
check("late only reads 0", run.derate_pct("set_timing_derate -late 1.0500\n") == 0.0)
refused("garbled derate", lambda: run.derate_pct("set_timing_derate -early 0.95.00\n"))

print(f"{len(FAILURES)} failed" if FAILURES else "all passed", flush=True)
sys.exit(1 if FAILURES else 0)
