#!/usr/bin/env python3
# crossing table tests

import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import crossings  # noqa: E402

FAILURES = []

LOG = """
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 10151
keeper              =  5.826360e-06
rise                =  1.023621e-08
pfb_low             =  1.978767e+00 at=  1.091136e-08
fall                =  7.547300e-10 targ=  1.099133e-08 trig=  1.023660e-08
 meas tran tout when v(xs.gpgm)=4.95 rise=1 failed!
tout                =  2.5e-08
keeper_margin_x = 1160.74
pfb_min_ratio = unmeasured
const.delay = 3
v(dout2)[0] = 1.8
step: mode 0 set 0 rfuse 2700
"""


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name}" + (f": {detail}" if detail and not condition else ""), flush=True)
    if not condition:
        FAILURES.append(name)


# Parse a known log
print("parsing a known log")
figures = crossings.parse_figures(LOG)
check("keeper value", figures.get("keeper") == [5.82636e-06], figures.get("keeper"))
check("measure with its window", figures.get("pfb_low") == [1.978767], figures.get("pfb_low"))
check("trig and targ kept out", figures.get("fall") == [7.5473e-10], figures.get("fall"))
check("failed then measured", figures.get("tout") == [crossings.MEASURE_FAILED, 2.5e-08], figures.get("tout"))
check("echoed figure", figures.get("keeper_margin_x") == [1160.74], figures.get("keeper_margin_x"))
check("unmeasured word", figures.get("pfb_min_ratio") == [crossings.UNMEASURED], figures.get("pfb_min_ratio"))
check("plot prefix dropped", figures.get("delay") == [3.0], figures.get("delay"))
check("no other names", set(figures) == {"keeper", "rise", "pfb_low", "fall", "tout", "keeper_margin_x", "pfb_min_ratio", "delay"},
      sorted(figures))

# Refuse a garbled line
print("parsing garbled lines")
for line in ["keeper_margin_x = 11.60.74", "pfb_fall_ns = 3.2ns", "read_kohm =", "vref_error_pct = nan"]:
    try:
        crossings.parse_figures(LOG + line + "\n")
        check(f"garbled '{line}' refused", False, "it parsed")
    except crossings.Garbled:
        check(f"garbled '{line}' refused", True)

# Judge cells against limits
print("judging cells")
check("single value", crossings.cell_text([2.1234567]) == "2.123", crossings.cell_text([2.1234567]))
check("range of a search", crossings.cell_text([3.0, 1.0, 2.0]) == "1..3", crossings.cell_text([3.0, 1.0, 2.0]))
check("floor miss", crossings.cell_text([12.0], (20, None, False)) == "12 **miss**", crossings.cell_text([12.0], (20, None, False)))
check("floor met", crossings.cell_text([1161.0], (20, None, False)) == "1161")
check("magnitude miss", crossings.misses([-0.7, 0.2], (None, 0.5, True)) == [0.7])
check("window met", crossings.misses([2.6, 4.5], (2.6, 4.5, False)) == [])
check("unmeasured written plainly", crossings.cell_text([crossings.UNMEASURED], (0.9, None, False)) == "unmeasured")
check("limit wording", crossings.limit_text((None, 0.5, True)) == "within ±0.5" and crossings.limit_text((2.6, 4.5, False)) == "2.6 to 4.5")

# Write a table from known records
print("writing a table")
ok = {"command": "python3 tools/crossings.py", "commit": "abc1234", "cpu_s": 30.0, "fault": None}
records = {
    ("match_keeper", "tt"): ok | {"figures": {"keeper_margin_x": [2229.0], "pfb_fall_ns": [0.96]}},
    ("match_keeper", "ff"): ok | {"figures": {"keeper_margin_x": [12.0], "pfb_fall_ns": [crossings.UNMEASURED]}},
    ("match_keeper", "ss"): ok | {"fault": "ngspice: Timestep too small", "figures": {}},
}
with tempfile.TemporaryDirectory() as work:
    path = os.path.join(work, "table.md")
    found, failures = crossings.write_table(records, ["match_keeper"], ["tt", "ss", "ff"], path)
    text = open(path).read()
check("header names command and commit", "Made by `python3 tools/crossings.py` at commit abc1234." in text)
check("run row", "| match_keeper | run | ok, 30 s CPU | failed: ngspice: Timestep too small | ok, 30 s CPU |" in text, text)
check("miss in its cell", "| match_keeper | keeper_margin_x (at least 20) | 2229 | run failed | 12 **miss** |" in text, text)
check("unmeasured in its cell", "| match_keeper | pfb_fall_ns (at most 10) | 0.96 | run failed | unmeasured |" in text, text)
check("miss listed", found == ["match_keeper.keeper_margin_x at ff: 12 (at least 20)"], found)
check("failures listed", len(failures) == 3 and any("pfb_min_ratio" in line for line in failures), failures)

print("recording the command")
inside = os.path.join(crossings.ROOT, "build", "cross_b.md")
outside = os.path.join(os.sep, "elsewhere", "runs", "cross_a.md")
check("out inside the project is relative to its root",
      crossings.recorded_command(["--bench", "por", "--out", inside]) == "python3 tools/crossings.py --bench por --out build/cross_b.md",
      crossings.recorded_command(["--bench", "por", "--out", inside]))
check("out outside the project keeps its file name alone",
      crossings.recorded_command(["--out", outside, "--jobs", "2"]) == "python3 tools/crossings.py --out cross_a.md --jobs 2",
      crossings.recorded_command(["--out", outside, "--jobs", "2"]))
check("out with an equals sign is placed too",
      crossings.recorded_command([f"--out={outside}"]) == "python3 tools/crossings.py --out=cross_a.md",
      crossings.recorded_command([f"--out={outside}"]))
check("a command without out is left as given",
      crossings.recorded_command(["--bench", "slice_read", "--keep"]) == "python3 tools/crossings.py --bench slice_read --keep")

print(f"{len(FAILURES)} failed" if FAILURES else "all passed")
sys.exit(1 if FAILURES else 0)
