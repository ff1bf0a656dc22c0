#!/usr/bin/env python3
# Sequencer through the stock flow

import os
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
STAGE_DIR = "sky130hd/sequencer/base"

# Parasitics are read after the SDC's loads
TIMING_TCL = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
write_sdc -no_timestamp {written_sdc}
report_checks -path_delay max -format full -digits 4
report_checks -path_delay min -format full -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class Unread(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise Unread(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def worst_path(text, path_type):
    """Path of least slack among the reported paths of one type (max or min)."""
    paths = []
    for block in re.split(r"\n(?=Startpoint: )", text):
        if not block.startswith("Startpoint: "):
            continue
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        kind = re.search(r"^Path Type: (\w+)", block, re.M)
        slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        if not (start and end and kind) or len(slacks) != 1:
            raise Unread(f"unparsed path from {start.group(1) if start else 'an unknown start'}")
        if kind.group(1) == path_type:
            paths.append((float(slacks[0]), start.group(1), end.group(1)))
    if not paths:
        raise Unread(f"no {path_type} path reported")

    # Check the parse against the timer's own worst slack
    stated = re.findall(rf"^worst slack {path_type} ({NUMBER})\s*$", text, re.M)
    if len(stated) != 1:
        raise Unread(f"no worst {path_type} slack line")
    worst = min(paths)
    if abs(worst[0] - float(stated[0])) > 1e-4:
        raise Unread(f"worst {path_type} path {worst[0]} differs from the timer's {stated[0]}")
    return worst


def derate_pct(sdc_text):
    """Least early or late derate on cell and net delays, in percent; 0 where none is set."""
    least = {(side, kind): None for side in ("early", "late") for kind in ("cell", "net")}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        if len(sides) != 1 or not re.fullmatch(NUMBER, words[-1]):
            raise Unread(f"unparsed derate: {line}")
        if "-cell_check" in words:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        factor = float(words[-1])
        margin = 100 * (1 - factor if sides[0] == "early" else factor - 1)
        for kind in kinds:
            key = (sides[0], kind)
            least[key] = margin if least[key] is None else min(least[key], margin)
    return round(min(value or 0.0 for value in least.values()), 3)


def route_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration, agreeing with its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise Unread("no violation count in the detailed route log")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != int(counts[-1]):
        raise Unread(f"the route log counts {counts[-1]} violations and its DRC report lists {listed}")
    return listed


def work_folder(argv):
    """SIGNOFF_DIR, else the folder given, never inside the flow or the repository's sources."""
    base = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not base:
        sys.exit("usage: run.py WORK_FOLDER (or set SIGNOFF_DIR)")
    work = os.path.join(os.path.realpath(base), "orfs")
    flow_home = os.path.realpath(os.environ["FLOW_HOME"])

    def inside(parent):
        return os.path.commonpath([work, parent]) == parent

    if inside(flow_home) or (inside(ROOT) and not inside(os.path.join(ROOT, "build"))):
        sys.exit(f"refusing work folder {work}: it lies in $FLOW_HOME or the repository")
    return work


def run_flow(work, cores):
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    print(f"running the flow on {cores} cores, log in {work}/make.log", flush=True)
    with open(os.path.join(work, "make.log"), "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        raise Unread(f"the flow stopped with exit code {result.returncode}, see {work}/make.log")


def time_corner(work, corner):
    results = os.path.join(work, "results", STAGE_DIR)
    script = os.path.join(work, f"timing_{corner}.tcl")
    log_path = os.path.join(work, f"timing_{corner}.log")
    with open(script, "w") as handle:
        handle.write(TIMING_TCL.format(
            lib=os.path.join(os.environ["PDK_ROOT"], KIT_LIB, CORNERS[corner]),
            odb=os.path.join(results, "6_final.odb"), spef=os.path.join(results, "6_final.spef"),
            sdc=os.path.join(FLOW_DIR, "constraint.sdc"),
            written_sdc=os.path.join(work, f"timing_{corner}.sdc")))
    print(f"timing the routed block at the {corner} corner", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], cwd=work,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Unread(f"openroad stopped at the {corner} corner, see {log_path}")
    return read_text(log_path), read_text(os.path.join(work, f"timing_{corner}.sdc"))


def main(argv):
    work = work_folder(argv)
    cores = int(os.environ.get("NUM_CORES", "2"))
    started = time.time()
    failures = []

    try:
        run_flow(work, cores)
    except Unread as error:
        print(f"error: {error}", flush=True)
        return 1

    # Time each corner on its own
    derates = []
    for corner in CORNERS:
        try:
            log_text, sdc_text = time_corner(work, corner)
            for check, path_type in (("setup", "max"), ("hold", "min")):
                slack, start, end = worst_path(log_text, path_type)
                print(f"{check}_slack_{corner}_ns = {slack:.4f}")
                print(f"worst {check} path at {corner}: from {start} to {end}", flush=True)
            derates.append(derate_pct(sdc_text))
        except Unread as error:
            failures.append(str(error))

    # Read the router's final count
    try:
        logs = os.path.join(work, "logs", STAGE_DIR)
        reports = os.path.join(work, "reports", STAGE_DIR)
        count = route_violations(read_text(os.path.join(logs, "5_2_route.log")),
                                 read_text(os.path.join(reports, "5_route_drc.rpt")))
        print(f"route_violations = {count}")
    except Unread as error:
        failures.append(str(error))

    if len(derates) == len(CORNERS):
        print(f"derate_pct = {min(derates):g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall time {time.time() - started:.0f} s, CPU time {usage.ru_utime + usage.ru_stime:.0f} s",
          flush=True)
    for failure in failures:
        print(f"error: {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
