#!/usr/bin/env python3
# bench measurement tests
"""Run the benches' measurement code on small circuits with known answers.

Each case is a plain ngspice deck without the kit: ideal sources stand in for the
memory, so that only the measurement code is judged."""
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import decks  # noqa: E402

FAILURES = []
PASSED = 0


def run(lines):
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "case.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figures(log, name):
    return re.findall(rf"^{name} = (\S+)$", log, re.M)


def expect(label, condition, detail=""):
    global PASSED
    if condition:
        PASSED += 1
        print(f"pass: {label}")
    else:
        FAILURES.append(label)
        print(f"FAIL: {label} {detail}")


def case_threshold_search():
    # each column's output reads 1 once its resistor carries more than its threshold;
    # thresholds are spread by 8.5% from column to column
    thresholds = [850 * 1.085 ** k for k in range(decks.COLUMNS)]
    lines = ["* threshold search with known thresholds", ".subckt fuse a", "rfuse a 0 1k", ".ends fuse",
             "vdd vdd 0 1.8"]
    for k in range(decks.COLUMNS):
        lines += [f"i{k} 0 n{k} 1m", f"xf{k} n{k} fuse",
                  f"b{k} dout{k} 0 V = (V(n{k}) > {thresholds[k] / 1000:.4f}) ? 1.8 : 0"]
    lines += [".control", "set num_threads=1"]
    lines += decks.threshold_search("read", 800, 6250, 6, 0.5, 1, [], resistor="r.xf{k}.rfuse")
    lines += [".endc", ".end"]
    found = [float(value) for value in figures(run(lines), "read_kohm")]
    expect("threshold search prints every column", len(found) == decks.COLUMNS, f"got {len(found)}")
    if len(found) == decks.COLUMNS:
        worst = max(abs(found[k] * 1000 / thresholds[k] - 1) for k in range(decks.COLUMNS))
        expect("threshold search within 2% of the known thresholds", worst < 0.02, f"worst error {worst:.3%}")


def case_levels():
    checks = decks.Checks()
    checks.level("high", 1, 1, "high reads 1")
    checks.level("low", 1, 0, "low reads 0")
    checks.level("low", 1, 1, "low read as 1 is a miss")
    lines = ["* level checks", "vh high 0 1.8", "vl low 0 0.1", "vdd vdd 0 1.8",
             *decks.control(["v(high)", "v(low)", "v(vdd)"], 2, checks.lines + decks.report("bit_errors", "&errors"))]
    found = figures(run(lines), "bit_errors")
    expect("level checks count exactly one miss", found == ["1"], f"got {found}")


def case_falling_edge_is_not_rising():
    # a node that falls must fail a check that expects it high at the end
    checks = decks.Checks()
    checks.level("node", 9, 1, "falling node")
    lines = ["* falling node", "vn node 0 pwl(0 1.8 5n 1.8 5.1n 0)", "vdd vdd 0 1.8",
             *decks.control(["v(node)", "v(vdd)"], 10, checks.lines + decks.report("bit_errors", "&errors"))]
    found = figures(run(lines), "bit_errors")
    expect("a node that fell is judged low", found == ["1"], f"got {found}")


def case_largest_both_orders():
    for first, second in ((2.0, 3.0), (3.0, 2.0)):
        body = ["let missing = 0"]
        body += decks.measure("peak_a", "max v(a) from=0 to=2n")
        body += decks.measure("peak_b", "max v(b) from=0 to=2n")
        body += decks.largest("peak", ["peak_a", "peak_b"]) + decks.report("peak_v", "&peak")
        lines = [f"* largest of {first} and {second}", f"va a 0 pwl(0 0 1n {first} 2n 0)",
                 f"vb b 0 pwl(0 0 1n {second} 2n 0)", "vdd vdd 0 1.8",
                 *decks.control(["v(a)", "v(b)", "v(vdd)"], 2, body)]
        found = figures(run(lines), "peak_v")
        expect(f"largest of {first} and {second} is 3", len(found) == 1 and abs(float(found[0]) - 3) < 1e-3, f"got {found}")


def case_delay_known():
    # a 2 ns delay measured between two edges, not its double or its negative
    body = decks.measure("delay", "trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1")
    body += ["let delay_ns = delay * 1e9"] + decks.report("delay_ns", "&delay_ns")
    lines = ["* known delay", "va a 0 pwl(0 0 1n 0 1.1n 1.8)", "vb b 0 pwl(0 0 3n 0 3.1n 1.8)", "vdd vdd 0 1.8",
             *decks.control(["v(a)", "v(b)", "v(vdd)"], 5, body)]
    found = figures(run(lines), "delay_ns")
    expect("delay of 2 ns measured as 2 ns", len(found) == 1 and abs(float(found[0]) - 2) < 0.01, f"got {found}")


def case_missing_node():
    # a measure of a node that is not there must not print a number
    body = decks.measure("delay", "trig v(a) val=0.9 rise=1 targ v(nowhere) val=0.9 rise=1")
    body += ["let delay_ns = delay * 1e9"] + decks.report("delay_ns", "&delay_ns")
    lines = ["* missing node", "va a 0 pwl(0 0 1n 0 1.1n 1.8)", "vdd vdd 0 1.8",
             *decks.control(["v(a)", "v(vdd)"], 5, body)]
    found = figures(run(lines), "delay_ns")
    expect("a missing node is reported unmeasured", found == ["unmeasured"], f"got {found}")


def case_edge_never_seen():
    # a level that never crosses gives no threshold figure
    body = decks.measure("rise", "when v(a)=0.9 rise=1") + decks.report("rise_s", "&rise")
    lines = ["* edge never seen", "va a 0 0.2", "vdd vdd 0 1.8", *decks.control(["v(a)", "v(vdd)"], 5, body)]
    found = figures(run(lines), "rise_s")
    expect("an edge that never comes is reported unmeasured", found == ["unmeasured"], f"got {found}")


def main():
    for case in (case_threshold_search, case_levels, case_falling_edge_is_not_rising,
                 case_largest_both_orders, case_delay_known, case_missing_node, case_edge_never_seen):
        print(f"running {case.__name__}", flush=True)
        case()
    print(f"{PASSED} passed, {len(FAILURES)} failed")
    sys.exit(1 if FAILURES else 0)


if __name__ == "__main__":
    main()
