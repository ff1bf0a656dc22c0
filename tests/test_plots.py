#!/usr/bin/env python3
# datasheet plot tests

import os
import shutil
import struct
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")
RUN = os.path.join(CASES, "run")
FAILURES = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name}" + (f": {detail}" if detail and not condition else ""), flush=True)
    if not condition:
        FAILURES.append(name)


def refused(name, action):
    try:
        action()
        check(f"{name} refused", False, "it parsed")
    except plots.Garbled as error:
        check(f"{name} refused", True)
        print(f"     ({error})", flush=True)


# A known VCD, written by hand, and two broken copies of it
TIMING_VCD = """$date
	known-answer case
$end
$timescale
	1ns
$end
$scope module top $end
$var reg 1 ! CLK $end
$var wire 1 " SAEN $end
$var wire 4 # COL [3:0] $end
$var wire 3 $ UP [0:2] $end
$upscope $end
$enddefinitions $end
$comment a comment between the header and the changes $end
#0
$dumpvars
0!
x"
bx #
b001 $
$end
#5
1!
0"
b0 #
#10
0!
b100 #
b100 $
#15
1!
1"
#20
0!
0"
b1 #
"""
TIMING_VCD_TRUNCATED = TIMING_VCD[:TIMING_VCD.index("$upscope $end\n") + len("$upscope $end\n")]
TIMING_VCD_UNDECLARED = TIMING_VCD.replace("b100 #\n", "b100 %\n", 1)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        return None
    return struct.unpack(">II", head[16:24])


# Read thresholds from a known run folder
print("reading thresholds")
runs = plots.threshold_runs(RUN)
labels = [label for label, _, _ in runs]
check("corners first, samples after", labels == [("tt", None, None), ("ss", None, None), ("ss", -40, 2)], labels)
tt = dict((label[0], values) for label, values, _ in runs if label[1] is None)["tt"]
check("read thresholds in column order", tt["read"][0] == 2.5 and tt["read"][23] == 2.523, tt["read"][::23])
check("verify thresholds in column order", tt["verify"][0] == 14.0 and tt["verify"][23] == 14.23, tt["verify"][::23])
check("read and verify kept apart", min(tt["verify"]) > max(tt["read"]))
missed = {label: miss for label, _, miss in runs}
check("no miss at tt", missed[("tt", None, None)] == set(), missed[("tt", None, None)])
check("verify miss at ss", missed[("ss", None, None)] == {(23, "verify")}, missed[("ss", None, None)])
check("read misses in a sample", missed[("ss", -40, 2)] == {(6, "read"), (21, "read")}, missed[("ss", -40, 2)])

# Refuse short or garbled threshold logs and a missing folder
print("refusing bad threshold inputs")
refused("23 read lines", lambda: plots.threshold_log(case("thresholds_short.log")))
refused("garbled verify value", lambda: plots.threshold_log(case("thresholds_garbled.log")))
refused("missing thresholds folder", lambda: plots.threshold_runs(os.path.join(CASES, "absent")))
refused("miss beyond the last column",
        lambda: plots.threshold_log(case("run/spec/thresholds/tt/command.log") + "miss: column 24 read not bracketed by DOUT\n"))

# Read the model's read-fail curves
print("reading read-fail curves")
curves = dict(plots.read_fail_runs(RUN))
check("both corners", sorted(curves) == ["ss", "tt"], sorted(curves))
check("tt points", curves["tt"] == [(5.0, 25000.0), (7.5, 1900.0), (10.0, 120.0), (15.0, 0.42), (20.0, 0.0031), (30.0, 0.0)],
      curves["tt"])
check("ss sorted by median", [median for median, _ in curves["ss"]] == [5.0, 10.0, 30.0], curves["ss"])
check("ss small rate kept", curves["ss"][-1][1] == 1.1e-05, curves["ss"][-1])

print("refusing bad read-fail inputs")
refused("rate missing", lambda: plots.read_fail_log(case("model_garbled.log")))
refused("median given twice", lambda: plots.read_fail_log(case("model_twice.log")))
refused("one point", lambda: plots.read_fail_log("median 5 kohm: 3 ppm\n"))
refused("negative rate", lambda: plots.read_fail_log("median 5 kohm: -3 ppm\nmedian 10 kohm: 1 ppm\n"))
refused("missing model folder", lambda: plots.read_fail_runs(os.path.join(RUN, "spec", "thresholds", "tt")))

# Read a known VCD
print("reading a known VCD")
waves = plots.parse_vcd(TIMING_VCD)
clock = plots.signal(waves, "top.CLK")
check("clock changes in ps", clock == [(0, "0"), (5000, "1"), (10000, "0"), (15000, "1"), (20000, "0")], clock)
check("clock rises", plots.rises(clock) == [5000, 15000], plots.rises(clock))
check("clock falls", plots.falls(clock) == [10000, 20000], plots.falls(clock))
saen = plots.signal(waves, "top.SAEN")
check("x then levels", saen == [(0, "x"), (5000, "0"), (15000, "1"), (20000, "0")], saen)
check("level between changes", plots.level_at(saen, 16000) == "1" and plots.level_at(saen, 14999) == "0")
column = plots.signal(waves, "top.COL[2]")
check("vector bit with leading zeros dropped", column == [(0, "x"), (5000, "0"), (10000, "1"), (20000, "0")], column)
column = plots.signal(waves, "top.COL[0]")
check("vector bit 0", column == [(0, "x"), (5000, "0"), (20000, "1")], column)
up = plots.signal(waves, "top.UP[0]")
check("ascending range", up == [(0, "0"), (10000, "1")], up)
check("end time", waves["$end_time"] == 20000, waves["$end_time"])

print("refusing bad VCD inputs")
refused("undeclared code", lambda: plots.parse_vcd(TIMING_VCD_UNDECLARED))
refused("truncated header", lambda: plots.parse_vcd(TIMING_VCD_TRUNCATED))
refused("unknown signal", lambda: plots.signal(waves, "top.RD"))
refused("bit beyond the range", lambda: plots.signal(waves, "top.COL[4]"))
refused("vector without a bit", lambda: plots.signal(waves, "top.COL"))
refused("time going back", lambda: plots.parse_vcd(TIMING_VCD + "#15\n1!\n"))

# Find the RTL of the tree that made a run folder
print("finding the run's RTL")
found = plots.run_rtl(os.path.join("clone", "build", "signoff", "ullage"))
check("RTL three levels above the run", found == os.path.abspath(os.path.join("clone", "rtl", "sequencer.sv")), found)
refused("missing RTL", lambda: plots.simulate_timing(CASES, os.path.join(CASES, "absent.sv")))

# Run the timing stimulus around the RTL sequencer and check its sequence
print("running the timing stimulus in Icarus")
with tempfile.TemporaryDirectory(prefix="test_plots_") as workdir:
    try:
        waves = plots.parse_vcd(plots.simulate_timing(workdir))
    except (plots.Garbled, OSError) as error:
        check("timing stimulus runs", False, str(error))
        waves = None
if waves:
    trace = {name: plots.signal(waves, f"timing_tb.{name}") for name in plots.TRACES}
    period = 5000
    rd_rises = plots.rises(trace["RD"])
    rwl = plots.rises(trace["RWL_EN"])
    saen = plots.rises(trace["SAEN"])
    check("two reads and one program", len(rd_rises) == 2 and len(plots.rises(trace["PGM"])) == 1, rd_rises)
    check("read SAEN one clock after RWL_EN", len(rwl) == 2 and len(saen) == 2 and saen[0] - rwl[0] == period,
          (rwl, saen))
    check("verify SAEN two clocks after RWL_EN", len(rwl) == 2 and len(saen) == 2 and saen[1] - rwl[1] == 2 * period,
          (rwl, saen))
    check("strong load in read only", len(plots.falls(trace["STRONG_N"])) == 1
          and plots.falls(trace["STRONG_N"])[0] == rwl[0], plots.falls(trace["STRONG_N"]))
    check("weak load in verify only", plots.falls(trace["WEAK_N"]) == rwl[1:], plots.falls(trace["WEAK_N"]))
    comp_rise, comp_fall = plots.rises(trace["COMP_EN"]), plots.falls(trace["COMP_EN"])
    check("COMP_EN after the verify decision", len(comp_rise) == 1 and comp_rise[0] == saen[1] + period, comp_rise)
    check("COMP_EN held three clocks", len(comp_fall) == 1 and comp_fall[0] - comp_rise[0] >= 3 * period,
          (comp_rise, comp_fall))
    column = trace[f"PGM_COL[{plots.TIMING_COLUMN}]"]
    column_on, column_off = plots.rises(column), plots.falls(column)
    check("program column on once", len(column_on) == 1 and len(column_off) == 1, column)
    if len(column_on) == 1 and len(column_off) == 1:
        middle = (column_on[0] + column_off[0]) / 2
        check("SL at VPGM and pull-down off while the column is on",
              plots.level_at(trace["SL_PGM"], middle) == "1" and plots.level_at(trace["SL_PD"], middle) == "0")
        check("SL switched one clock before the column", column_on[0] - plots.rises(trace["SL_PGM"])[0] == period,
              (plots.rises(trace["SL_PGM"]), column_on))
    other = plots.signal(waves, f"timing_tb.PGM_COL[{plots.TIMING_COLUMN + 1}]")
    check("neighbour column never on", plots.rises(other) == [], other)

# Draw the plots from the known run folder
print("drawing from the known run folder")
with tempfile.TemporaryDirectory(prefix="test_plots_") as workdir:
    for name, draw in (("thresholds", plots.plot_thresholds), ("read_fail", plots.plot_read_fail)):
        path = os.path.join(workdir, f"{name}.png")
        try:
            draw(RUN, "0000000", path)
            check(f"{name} is a 640 by 400 PNG", png_size(path) == (640, 400), png_size(path))
        except Exception as error:
            check(f"{name} drawn", False, f"{type(error).__name__}: {error}")

# Run the script on a folder that the model bench has not reached
print("running the script without model logs")
with tempfile.TemporaryDirectory(prefix="test_plots_") as workdir:
    run = os.path.join(workdir, "run")
    shutil.copytree(os.path.join(RUN, "spec", "thresholds"), os.path.join(run, "spec", "thresholds"))
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "doc", "plots.py"), run, "--commit", "0000000",
                             "--out", workdir, "--rtl", os.path.join(HERE, "..", "rtl", "sequencer.sv")],
                            capture_output=True, text=True)
    written = sorted(name for name in os.listdir(workdir) if name.endswith(".png"))
    check("script fails", result.returncode != 0, result.returncode)
    check("read-fail failure named", "read_fail: FAILED" in result.stderr, result.stderr)
    check("other plots still written", written == ["thresholds.png", "timing.png"], written)

if FAILURES:
    sys.exit(f"{len(FAILURES)} failed: {', '.join(FAILURES)}")
print("all plot tests passed")
