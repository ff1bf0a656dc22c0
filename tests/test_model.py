#!/usr/bin/env python3
# sensing model tests
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sense  # noqa: E402
import model  # noqa: E402

failures = 0


def check(name, condition):
    global failures
    print(f"{'ok  ' if condition else 'FAIL'} {name}")
    failures += not condition


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


def close(a, b, tolerance=1e-9):
    return abs(a - b) <= tolerance * max(1.0, abs(b))


# source line and straps
check("strap sum is zero at the driver end", sense.strap_sum(0) == 0)
check("strap sum weights each pitch by the columns beyond", sense.strap_sum(2) == 23 + 22)
check("SL resistance: 24 columns on the pull-down", close(sense.sl_resistance(0.002, 0.001, 0), 0.048))
check("SL resistance: far column adds its straps", close(sense.sl_resistance(0.002, 0.001, 2), 0.048 + 0.045))
check("column VDD falls along the strap", close(sense.column_vdd(1.8, 0.3e-3, 0.01, 2), 1.8 - 0.3e-3 * 0.01 * 45))

# decision level and divider
check("decision level adds offset and settling", close(sense.decision_level(0.9, 0.005, 0.001), 0.906))
check("negative offset lowers the level", close(sense.decision_level(0.9, -0.005, 0.0), 0.895))
check("divider threshold at mid-rail", close(sense.divider_threshold(2900, 400, 50, 1.8, 0.9), 2450))
check("divider threshold above mid-rail", close(sense.divider_threshold(2900, 0, 0, 1.8, 1.2), 5800))
check("divider threshold refuses a level above VDD", raises(sense.divider_threshold, 2900, 0, 0, 1.8, 1.9))

path = sense.Path(vdd=1.8, vref=0.9, offset=0.0, settling=0.0, r_load=2900, r_mn2=400, r_pulldown=0.002, r_segment=0.0)
check("threshold with no strap is the divider's", close(sense.threshold(path, 5), 2900 - 400 - 24 * 0.002))
strapped = sense.Path(**{**path.__dict__, "r_segment": 0.05})
vdd_far = 1.8
for _ in range(6):
    vdd_far = 1.8 - (vdd_far - 0.9) / 2900 * 0.05 * 276
far = 2900 * 0.9 / (vdd_far - 0.9) - 400 - (0.048 + 0.05 * 276)
check("far column: its VDD and SL along 276 weighted pitches", close(sense.threshold(strapped, 23), far, 1e-6))
check("threshold moves up with a positive offset",
      sense.threshold(sense.Path(**{**path.__dict__, "offset": 0.01}), 0) > sense.threshold(path, 0))

# spread of the threshold
per_volt = 2900 * 1.8 / 0.9 ** 2
check("offset sigma reaches the threshold through the divider",
      close(sense.threshold_sigma(path, 1e-3, 0.0, 0.0, 0.0), per_volt * 1e-3))
check("load sigma reaches the threshold one for one at mid-rail", close(sense.threshold_sigma(path, 0, 0, 29.0, 0), 29.0))
check("MN2 sigma adds in quadrature", close(sense.threshold_sigma(path, 0, 0, 30.0, 40.0), 50.0))

# read-fail rate
check("half the population fails at its median", close(sense.read_fail(20000, 0.0, 20000, 0.3), 0.5))
z3 = 20000 * math.exp(-0.9)
check("three sigma below the median", close(sense.read_fail(z3, 0.0, 20000, 0.3), 1.3498980316e-3, 1e-6))
check("threshold spread widens the tail", sense.read_fail(z3, 0.1, 20000, 0.3) > sense.read_fail(z3, 0.0, 20000, 0.3))
check("rate refuses a zero threshold", raises(sense.read_fail, 0, 0.0, 20000, 0.3))
verified = sense.read_fail_verified(20000 * math.exp(0.3), 0.0, 20000, 0.0, 20000, 0.3)
check("verified population, read one sigma above verify at the median", abs(verified - 0.682689) < 2e-3)
check("verified population, read below verify never fails",
      sense.read_fail_verified(5000, 0.0, 15000, 0.0, 20000, 0.3) == 0.0)

# bench measurement code
check("settled bitline at mid-rail", close(sense.settled_bitline(2450, 2900, 450, 0.0, 1.8), 0.9))
check("settled bitline lifted by SL", close(sense.settled_bitline(2450, 2900, 450, 0.1, 1.8), 0.1 + 1.7 / 2))
samples = [(2450, 0.895, 0.0, 1.8), (2450, 0.899, 0.0, 1.8)]
check("settling is the mean shortfall before SAEN", close(model.settling(samples, 2900, 450), 0.003))
check("settling of a bitline above its level is negative", model.settling([(2450, 0.91, 0.0, 1.8)], 2900, 450) < 0)
check("settling refuses no samples", raises(model.settling, [], 2900, 450))
spreads = [model.block_spread("read", k) for k in range(model.SLICES)]
check("block spread covers its range", close(min(spreads), 1400.0) and close(max(spreads), 3600.0))
check("block spread gives every slice its own value", len(set(round(x, 6) for x in spreads)) == model.SLICES)
header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-3 klu\n"
switched = model.mismatch_header(header, 7)
check("mismatch header switches mismatch on", ".param MC_MM_SWITCH=1" in switched and "MC_PR_SWITCH=0" in switched)
check("mismatch header fixes the seed", "seed=7 " in switched and "seed=1 " not in switched)
check("mismatch header refuses a header without the switch", raises(model.mismatch_header, "* tt\n.option seed=1\n", 7))
check("mismatch header refuses a header without a seed", raises(model.mismatch_header, ".param MC_MM_SWITCH=0\n", 7))

# decisions of 40 slices whose offsets are the quantiles of a normal of known mean and spread
quantiles = [-1.96, -1.44, -1.15, -0.93, -0.76, -0.6, -0.46, -0.32, -0.19, -0.06,
             0.06, 0.19, 0.32, 0.46, 0.6, 0.76, 0.93, 1.15, 1.44, 1.96]
offsets = [0.010 + 0.005 * q for q in quantiles * 2]
leads = [-0.005 + 0.0009 * i for i in range(40)]
pairs = [(lead, int(lead > offset)) for offset in offsets for lead in leads[::4]]
mean, sigma = model.probit_fit(pairs)
check("probit mean of known decisions", abs(mean - 0.010) <= 0.001)
check("probit spread of known decisions", abs(sigma - 0.005) <= 0.001)
wide = [(lead, int(lead > 0.010 + 2 * (offset - 0.010))) for offset in offsets for lead in leads[::4]]
check("probit spread doubles with the offsets' spread", abs(model.probit_fit(wide)[1] - 0.010) <= 0.0015)
check("probit takes the pairs in any order", model.probit_fit(list(reversed(pairs))) == (mean, sigma))
check("probit refuses decisions all alike", raises(model.probit_fit, [(0.0, 1), (0.01, 1)]))
pairs = sorted([(-0.004, 0), (0.001, 0), (0.003, 1), (0.009, 1)])
check("shared interval between the highest 0 and the lowest 1", model.shared_interval(pairs) == (0.001, 0.003))
pairs = sorted([(-0.004, 0), (0.002, 1), (0.003, 0), (0.009, 1)])
check("shared interval spans a decision on the wrong side", model.shared_interval(pairs) == (-0.004, 0.009))
check("shared interval needs both decisions", model.shared_interval([(0.0, 1), (0.1, 1)]) is None)
spread_points = [(-0.1, 1000.0), (0.1, 4000.0), (0.0, 2000.0)]
check("pooled resistance on a point", close(model.pooled_resistance(spread_points, 0.0), 2000.0))
check("pooled resistance between points, in log R", close(model.pooled_resistance(spread_points, 0.05), 2000 * math.sqrt(2)))
check("pooled resistance refuses a lead beyond the spread", raises(model.pooled_resistance, spread_points, 0.2))
sweep = [0.01 * step for step in range(100)]
check("level point on a ramp", close(model.level_point(sweep, [2 * v for v in sweep], 0.5)[0], 0.25))
check("level point refuses a level never reached", raises(model.level_point, sweep, sweep, 2.0))
vdd, r_load, r_mn2 = 1.8, 2900.0, 450.0
currents = [-(vdd - x) / (r_load + r_mn2) for x in sweep]
bitline = [x - i * r_mn2 for x, i in zip(sweep, currents)]
found_load, found_mn2 = model.branch(sweep, currents, bitline, vdd, 0.9)
check("branch gives the load", abs(found_load - r_load) < 1e-6 * r_load)
check("branch gives MN2", abs(found_mn2 - r_mn2) < 1e-6 * r_load)
check("pull-down resistance along a current sweep", close(model.resistance_at([0, 1e-3, 2e-3], [0, 2e-3, 4e-3], 1.5e-3), 2.0))
check("pull-down refuses a current beyond the sweep", raises(model.resistance_at, [0, 1e-3], [0, 2e-3], 3e-3))
check("worst error, larger first", close(model.worst_error_pct({0: 110, 1: 95}, {0: 100, 1: 100}), 10))
check("worst error, larger second", close(model.worst_error_pct({0: 95, 1: 110}, {0: 100, 1: 100}), 10))
check("worst error counts a low model", close(model.worst_error_pct({0: 80, 1: 105}, {0: 100, 1: 100}), 20))
check("worst error refuses unequal columns", raises(model.worst_error_pct, {0: 1}, {1: 1}))
mean, deviation = model.spread_stats([1.0, 2.0, 3.0], 3)
check("spread of three values", close(mean, 2.0) and close(deviation, 1.0))
check("spread refuses too few values", raises(model.spread_stats, [1.0, 2.0], 3))

# wordline load of the absent columns, from a slice netlist
slice_text = """* two cells
.subckt other A RWL VSS
X1 A RWL A VSS sky130_fd_pr__nfet_g5v0d10v5 w=99 l=0.5
.ends other
.subckt slice X VDD VSS RWL VREF
X1 X RWL bl VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5
+ m=2
X2 VREF RWL vrpass VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 bl VREF sb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw1 RWL VSS 3e-15
Cw2 bl RWL 2e-15
Cw3 bl VSS 7e-15
.ends slice
"""
share = model.wordline_share(slice_text)
check("wordline load takes the devices gated by RWL, from the slice alone",
      [line.split()[0] for line in share if line.startswith("X")] == ["X1", "X2"])
check("wordline load keeps a continued line's parameters", "m=2" in share[1] and "w=3.5" in share[1])
check("wordline load puts drain and source at MID", all(line.split()[1:4] == ["MID", "RWL", "MID"] for line in share[1:3]))
check("wordline load sums the capacitance on RWL alone", close(float(share[-2].split()[3]), 5e-15, 1e-21))
check("wordline load refuses a netlist without the slice", raises(model.wordline_share, slice_text.replace("slice", "cell")))
check("wordline load refuses a slice with nothing on RWL",
      raises(model.wordline_share, slice_text.replace(" RWL bl", " G bl").replace(" RWL vrpass", " G vrpass")))
check("wordline load refuses a PMOS on RWL", raises(model.wordline_share, slice_text.replace("X2 VREF RWL vrpass VSS sky130_fd_pr__nfet", "X2 VREF RWL vrpass VSS sky130_fd_pr__pfet")))
check("wordline load refuses a garbled capacitance", raises(model.wordline_share, slice_text.replace("3e-15", "three")))

print(f"{failures} failed")
sys.exit(1 if failures else 0)
