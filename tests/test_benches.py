#!/usr/bin/env python3
# bench measurement tests
import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import thresholds  # noqa: E402
from ngspice_session import Session, SimulationError, crossing, value_at  # noqa: E402
from search import Column, Divider, aim_interval, common_offset, open_side, shared_bracket, shared_resistance  # noqa: E402

WORD = [0, 0, 1, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1]
BLOWN = [k for k in range(24) if WORD[k]]
RESULTS = {"passed": 0, "failed": [], "known": []}

# Cases that show a fault in the code under test. Each prints "known miss:" without failing
# the run, and fails once the code is mended, so that its entry is removed with the fault.
KNOWN_MISSES = {}


def expect(label, condition, detail=""):
    if label in KNOWN_MISSES:
        if condition:
            RESULTS["failed"].append(label)
            print(f"FAIL: {label} (listed as a known miss but now passes, remove it from the list)", flush=True)
        else:
            RESULTS["known"].append(label)
            print(f"known miss: {label}: {KNOWN_MISSES[label]} {detail}", flush=True)
        return
    if condition:
        RESULTS["passed"] += 1
        print(f"pass: {label}", flush=True)
    else:
        RESULTS["failed"].append(label)
        print(f"FAIL: {label} {detail}", flush=True)


def close(value, target, tolerance):
    return value is not None and abs(value - target) <= tolerance


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except (ValueError, SimulationError):
        return True
    return False


# search.py

def known_divider(vdd=1.8, v_sl=0.05, r_load=3000.0, r_series=200.0, step=-0.002, vr=None):
    """Node voltages of an ideal divider as one read would sample them."""
    def read(rfuse, dout=False):
        current = (vdd - v_sl) / (r_load + r_series + rfuse)
        bl = vdd - current * r_load
        x = v_sl + current * rfuse
        return {"rfuse": rfuse, "bl": bl, "sb": bl + step, "vr": read.vr, "x": x, "sl": v_sl, "vdd": vdd,
                "dout": dout}
    read.vr = vr
    if vr is None:
        read.vr = read(2700.0)["bl"] + step
    return read


def difference(values):
    return values["sb"] - values["vr"]


def test_divider():
    read = known_divider()
    values = read(2700.0)
    divider = Divider.fit(values["rfuse"], values["bl"], values["sb"], values["vr"], values["x"], values["sl"],
                          values["vdd"])

    # recover the known elements
    fitted = (divider.vdd, divider.v_sl, divider.r_load, divider.r_series, divider.step)
    expect("divider fit recovers VDD, V_SL, R_load, R_series and step",
           all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(fitted, (1.8, 0.05, 3000.0, 200.0, -0.002))),
           f"got {fitted}")

    # predict other reads and invert them
    others = [read(r) for r in (1000.0, 5000.0, 20000.0)]
    expect("divider bl() predicts reads at other resistances",
           all(math.isclose(divider.bl(v["rfuse"]), v["bl"], rel_tol=1e-9) for v in others))
    expect("divider resistance() inverts bl()",
           all(math.isclose(divider.resistance(difference(v)), v["rfuse"], rel_tol=1e-9) for v in others))
    expect("a higher fuse resistance raises BL", divider.bl(5000.0) > divider.bl(1000.0))

    # refuse garbled reads and targets
    expect("a negative fuse resistance raises ValueError",
           raises(Divider.fit, -100.0, values["bl"], values["sb"], values["vr"], values["x"], values["sl"], 1.8))
    expect("X above BL is no divider and raises ValueError",
           raises(Divider.fit, 2700.0, values["x"], values["sb"], values["vr"], values["bl"], values["sl"], 1.8))
    expect("BL above VDD is no divider and raises ValueError",
           raises(Divider.fit, 2700.0, 1.9, values["sb"], values["vr"], values["x"], values["sl"], 1.8))
    expect("a target above VDD raises ValueError", raises(divider.resistance, 1.0))
    expect("a target below V_SL raises ValueError", raises(divider.resistance, -1.0))


def column_with(reads, step=0.004):
    column = Column(step)
    for mode, values in reads:
        column.record(mode, **values)
    return column


def test_column():
    read = known_divider()
    one, zero = read(2800.0, True), read(2600.0, False)
    near_one, near_zero = read(2750.0, True), read(2650.0, False)

    # bracket from the highest 0 and the lowest 1, given in both orders
    expected = (difference(near_zero), difference(near_one))
    for label, reads in (("ones first", [one, near_one, zero, near_zero]),
                         ("zeros first", [near_zero, zero, near_one, one])):
        bracket = column_with([("read", v) for v in reads]).bracket("read")
        expect(f"bracket takes the highest 0 and the lowest 1 ({label})",
               bracket is not None and close(bracket[0], expected[0], 1e-12) and close(bracket[1], expected[1], 1e-12),
               f"got {bracket}, expected {expected}")
    expect("no bracket while DOUT has decided one side", column_with([("read", one), ("read", near_one)]).bracket("read") is None)
    crossed = column_with([("read", read(2600.0, True)), ("read", read(2800.0, False))])
    expect("no bracket from a 0 above a 1", crossed.bracket("read") is None)

    # a spread read refits the divider but never bounds the bracket
    column = Column(0.004)
    column.record("read", spread=True, **one)
    expect("a spread read is kept apart from the decisions",
           column.spread["read"] == [(2800.0, difference(one), True)] and not column.ones["read"]
           and "read" not in column.last and "read" in column.dividers)
    expect("no step without a decision", raises(column.next_difference, "read"))

    # step across the last decision, then halve the bracket
    step = 0.004
    column = column_with([("read", one)])
    expect("after a 1 the next read steps down", close(column.next_difference("read"), difference(one) - step, 1e-12))
    column = column_with([("read", zero)])
    expect("after a 0 the next read steps up", close(column.next_difference("read"), difference(zero) + step, 1e-12))
    column = column_with([("read", one), ("read", near_one)])
    expect("the step starts from the last decision", close(column.next_difference("read"), difference(near_one) - step, 1e-12))
    column = column_with([("read", one), ("read", zero)])
    expect("with a bracket the next read is its middle",
           close(column.next_difference("read"), (difference(one) + difference(zero)) / 2, 1e-12))
    middle = column.next_resistance("read")
    expect("next resistance puts SB - VR where asked",
           2600.0 < middle < 2800.0 and close(difference(read(middle)), column.next_difference("read"), 1e-12),
           f"got {middle:.1f}")

    # threshold and half-width in each mode, kept apart
    verify = known_divider(r_load=20000.0)
    verify.vr = verify(13500.0)["bl"] - 0.002
    column = column_with([("read", v) for v in (one, near_one, zero, near_zero)]
                         + [("verify", verify(14000.0, True)), ("verify", verify(13000.0, False))])
    value, half_width, bracketed = column.threshold("read")
    expect("read threshold is the middle of the tightest bracket", close(value, 2700.0, 1e-6), f"got {value}")
    expect("read half-width is 50 ohm in 2700 ohm", close(half_width, 100 * 50 / 2700, 1e-6) and bracketed,
           f"got {half_width}")
    value, half_width, bracketed = column.threshold("verify")
    expect("verify threshold comes from the verify reads and divider alone",
           close(value, 13500.0, 1e-6) and close(half_width, 100 * 500 / 13500, 1e-6) and bracketed,
           f"got {value}, {half_width}")
    value, half_width, bracketed = column_with([("read", one)]).threshold("read")
    expect("an unbracketed threshold has no half-width and is not bracketed",
           close(value, 2800.0, 1e-6) and half_width == float("inf") and not bracketed, f"got {value}, {half_width}")

    # refuse garbled reads
    expect("recording a negative resistance raises ValueError",
           raises(Column(0.004).record, "read", **{**one, "rfuse": -1.0}))
    expect("recording a read that is no divider raises ValueError",
           raises(Column(0.004).record, "read", **{**one, "x": one["bl"] + 0.1}))
    expect("a next read outside the divider's range raises ValueError",
           raises(column_with([("read", one)], step=5.0).next_resistance, "read"))


def spread_column(reads):
    column = Column(0.004)
    for values in reads:
        column.record("read", spread=True, **values)
    return column


def test_offsets():
    # shared offset between the spread decisions, columns in both orders
    read = known_divider()
    offset = difference(read(2700.0))
    low, high = spread_column([read(2500.0, False), read(2900.0, True)]), spread_column([read(2650.0, False)])
    expected = (difference(read(2650.0)) + difference(read(2900.0))) / 2
    for label, columns in (("lower column first", [low, high]), ("lower column last", [high, low])):
        shared = common_offset(columns, "read")
        expect(f"common offset splits the highest 0 and the lowest 1 ({label})", close(shared, expected, 1e-12),
               f"got {shared}, expected {expected}")
    outlier = spread_column([read(2500.0, False), read(2650.0, False), read(2800.0, True), read(2850.0, False),
                             read(2900.0, True)])
    expected = (difference(read(2650.0)) + difference(read(2800.0))) / 2
    expect("common offset takes the split with fewest wrong decisions",
           close(common_offset([outlier], "read"), expected, 1e-12), f"got {common_offset([outlier], 'read')}")
    expect("common offset is None while every decision is a 1",
           common_offset([spread_column([read(2800.0, True), read(2900.0, True)])], "read") is None)
    expect("common offset is None without spread reads of that mode", common_offset([low], "verify") is None)

    # third read's interval, widened back by the placed read's miss, either sign
    for bias, expected in ((0.004, (-0.003, 0.002)), (-0.004, (0.001, 0.006))):
        found = aim_interval(0.001, 0.002, bias)
        expect(f"aim interval holds both the decided interval and its shift ({1000 * bias:+.0f} mV)",
               close(found[0], expected[0], 1e-12) and close(found[1], expected[1], 1e-12), f"got {found}")
    expect("aim interval without a miss is the decided one", aim_interval(0.001, 0.002, 0.0) == (0.001, 0.002))
    expect("aim interval refuses an empty interval", raises(aim_interval, 0.002, 0.001, 0.0))
    found = aim_interval(0.00544, 0.00553, 0.0, 0.002)
    expect("a narrow aim interval is widened to the least width about its middle",
           close(found[0], 0.004485, 1e-12) and close(found[1], 0.006485, 1e-12), f"got {found}")
    found = aim_interval(0.00544, 0.00553, 0.0005, 0.002)
    expect("a narrow aim interval is widened about the middle of its shifted span",
           close(found[0], 0.0042350, 1e-12) and close(found[1], 0.0062350, 1e-12), f"got {found}")
    expect("an aim interval wider than the least width is kept", aim_interval(0.001, 0.004, 0.0, 0.002) == (0.001, 0.004))

    # the third read goes to the side that the column's own decisions left open
    expect("a target below a lone 0 moves above it by the margin", close(open_side(0.0012, [(0.002, 0)], 0.0005), 0.0025, 1e-12))
    expect("a target above a lone 1 moves below it by the margin", close(open_side(0.0031, [(0.002, 1)], 0.0005), 0.0015, 1e-12))
    expect("a target well above a lone 0 stays", open_side(0.004, [(0.002, 0)], 0.0005) == 0.004)
    expect("a target well below a lone 1 stays", open_side(0.001, [(0.002, 1)], 0.0005) == 0.001)
    for label, decided in (("0 first", [(0.001, 0), (0.0005, 0), (0.004, 1)]), ("1 first", [(0.004, 1), (0.0005, 0), (0.001, 0)])):
        expect(f"a target outside the own bracket is pulled inside it, clear of its ends ({label})",
               close(open_side(0.0001, decided, 0.0005), 0.0015, 1e-12) and close(open_side(0.009, decided, 0.0005), 0.0035, 1e-12))
        expect(f"a target inside the own bracket stays ({label})", open_side(0.002, decided, 0.0005) == 0.002)
    expect("a bracket narrower than twice the margin gives its middle",
           close(open_side(0.0, [(0.002, 0), (0.0026, 1)], 0.0005), 0.0023, 1e-12))
    expect("a target with no decisions stays", open_side(0.003, [], 0.0005) == 0.003)

    # bracket of every column's later decisions, columns in both orders
    first, second = Column(0.004), Column(0.004)
    first.zeros["read"] += [-0.002]
    first.ones["read"] += [0.003]
    second.zeros["read"] += [-0.001]
    second.ones["read"] += [0.001]
    for label, columns in (("first column first", [first, second]), ("first column last", [second, first])):
        found = shared_bracket(columns, "read")
        expect(f"shared bracket runs from the highest 0 to the lowest 1 ({label})",
               found is not None and close(found[0], -0.001, 1e-12) and close(found[1], 0.001, 1e-12), f"got {found}")
    stray = Column(0.004)
    stray.ones["read"] += [-0.0015]
    found = shared_bracket([first, second, stray], "read")
    # one wrong decision either way: the 1 at -1.5 mV or the 0 at -1 mV, so both cuts count
    expect("shared bracket spans every equally good cut",
           found is not None and close(found[0], -0.002, 1e-12) and close(found[1], 0.001, 1e-12), f"got {found}")
    second.zeros["read"].remove(-0.001)
    found = shared_bracket([first, second, stray], "read")
    expect("shared bracket ends at a consistent 1",
           found is not None and close(found[0], -0.002, 1e-12) and close(found[1], -0.0015, 1e-12), f"got {found}")
    second.zeros["read"] += [-0.001, -0.0005]
    found = shared_bracket([first, second, stray], "read")
    expect("shared bracket widens over a 1 below the cut",
           found is not None and close(found[0], -0.0015, 1e-12) and close(found[1], 0.001, 1e-12), f"got {found}")
    expect("shared bracket is None while every decision is a 0",
           shared_bracket([Column(0.004, zeros={"read": [-0.001, 0.002], "verify": []})], "read") is None)
    spread_only = spread_column([read(2500.0, False), read(2900.0, True)])
    expect("shared bracket leaves the spread decisions out unless asked",
           shared_bracket([spread_only], "read") is None and shared_bracket([spread_only], "read", spread=True) ==
           (difference(read(2500.0)), difference(read(2900.0))))

    # resistance at the shared offset, log-interpolated between the nearest spread points
    slope = 0.05
    columns = []
    for rfuse in (2000.0, 2400.0, 2600.0, 3000.0):
        column = Column(0.004)
        column.spread["read"].append((rfuse, slope * math.log(rfuse / 2500.0), rfuse > 2500.0))
        columns.append(column)
    for target in (2500.0, 2450.0):
        found = shared_resistance(columns[::-1] if target < 2500 else columns, "read", slope * math.log(target / 2500.0))
        expect(f"shared resistance of a log-linear spread is {target:g} ohm", close(found, target, 1e-6), f"got {found}")
    expect("an offset that the spread does not straddle raises ValueError",
           raises(shared_resistance, columns, "read", 1.0) and raises(shared_resistance, columns, "read", -1.0))

    # second-read placement of identical columns
    state = {k: spread_column([read(thresholds.spread("read", k), difference(read(thresholds.spread("read", k))) > offset)])
             for k in range(thresholds.COLUMNS)}
    with contextlib.redirect_stderr(io.StringIO()):
        placed, aim = thresholds.place(state, "read")
    values = sorted(placed.values())
    expect("placement aims at the shared offset", aim == common_offset(list(state.values()), "read"), f"got {aim}")
    ladder = sorted(thresholds.spread("read", k) for k in range(thresholds.COLUMNS))
    neighbours = [r for r in ladder if r <= 2700.0][-1], [r for r in ladder if r > 2700.0][0]
    expect("identical columns are all placed at one resistance between the spread points around 2700 ohm",
           close(values[0], values[-1], 1e-6) and neighbours[0] <= values[0] <= neighbours[1],
           f"got {values[0]:.1f} to {values[-1]:.1f}, expected within {neighbours}")
    state = {k: spread_column([read(thresholds.spread("read", k), True)]) for k in range(thresholds.COLUMNS)}
    expect("placement refuses a spread read that fell on one side", raises(thresholds.place, state, "read"))

    # first-read resistances cover the range once each
    for mode, (low_end, high_end) in thresholds.SPREAD.items():
        values = sorted(thresholds.spread(mode, k) for k in range(thresholds.COLUMNS))
        ladder = [low_end * (high_end / low_end) ** (rank / (thresholds.COLUMNS - 1)) for rank in range(thresholds.COLUMNS)]
        expect(f"{mode} spread covers {low_end:g} to {high_end:g} ohm in equal ratios, once each",
               all(close(a, b, 1e-6) for a, b in zip(values, ladder)))
    expect("column 0 takes the low end of the spread", close(thresholds.spread("read", 0), thresholds.SPREAD["read"][0], 1e-9))


class FakeBench:
    """Every column as an ideal divider, at about the read and verify sensitivities of the
    whole circuit (0.19 and 0.04 mV per ohm), whose comparator decides at its own offset."""

    def __init__(self, schedule, truth):
        self.schedule = schedule
        self.resistance = {k: thresholds.spread("read", k) for k in range(thresholds.COLUMNS)}
        self.dividers = {}
        for (k, mode), threshold in truth.items():
            divider = known_divider(v_sl=0.02, r_load=2000.0 if mode == "read" else 12000.0)
            offset = (0.003 if mode == "read" else -0.002) + 0.0005 * math.sin(k)
            divider.vr = divider(threshold)["bl"] - 0.002 - offset
            self.dividers[(k, mode)] = (divider, offset)

    def alter(self, column, resistance):
        self.resistance[column] = resistance

    def run_to(self, slot):
        self.mode = self.schedule.slots[slot][0]

    def read(self, slot, column):
        divider, offset = self.dividers[(column, self.mode)]
        values = divider(self.resistance[column])
        values["dout"] = difference(values) > offset
        del values["rfuse"]
        return values


def test_search_loop():
    truth = {(k, mode): (2100.0 + 0.1 * k if mode == "read" else 11500.0 + k)
             for k in range(thresholds.COLUMNS) for mode in ("read", "verify")}
    schedule = thresholds.Schedule()
    slots = [schedule.add(mode, 6 * thresholds.PERIOD) for mode in ("read", "verify") * 3]
    bench = FakeBench(schedule, truth)
    with contextlib.redirect_stderr(io.StringIO()):
        state = thresholds.search(bench, slots, range(thresholds.COLUMNS), {})
    with contextlib.redirect_stdout(io.StringIO()):
        results, worst, missing = thresholds.report(state, ("read", "verify"))
    outside = [key for key, value in results.items()
               if abs(value - truth[key]) > state[key[0]].threshold(key[1])[1] / 100 * value + 1e-6]
    expect("search keeps every known threshold inside its bracket", not outside, f"outside {outside[:4]}")
    expect("search brackets every threshold of ideal dividers in three reads a mode", missing == 0,
           f"({missing} of {len(results)} unbracketed)")
    expect("search resolves every bracketed threshold of ideal dividers to 0.5%", worst is not None and worst <= 0.5,
           f"worst half-width {worst}%")


# ngspice_session.py

def test_waveforms():
    time = numpy.linspace(0, 20e-9, 201)
    triangle = numpy.where(time <= 10e-9, time / 10e-9, (20e-9 - time) / 10e-9) * 1.8

    expect("value_at interpolates between samples", close(value_at(time, triangle, 2.55e-9), 0.459, 1e-9))
    expect("value_at outside the run raises", raises(value_at, time, triangle, 25e-9))
    expect("value_at before the run raises", raises(value_at, time, triangle, -1e-9))
    expect("a rising crossing of a ramp is at 5 ns", close(crossing(time, triangle, 0.9, 0.0), 5e-9, 1e-15))
    expect("a falling crossing is at 15 ns, not the rising edge",
           close(crossing(time, triangle, 0.9, 0.0, rising=False), 15e-9, 1e-15))
    expect("a crossing between samples is interpolated",
           close(crossing(time, triangle, 0.5, 0.0), 0.5 / 1.8 * 10e-9, 1e-15))
    expect("no rising crossing after 6 ns raises", raises(crossing, time, triangle, 0.9, 6e-9))
    expect("a level never reached raises", raises(crossing, time, triangle, 2.0, 0.0))

    # a coarse waveform whose only rising crossing lies before the given time
    coarse = numpy.array([0.0, 1e-9, 2e-9])
    values = numpy.array([0.0, 1.8, 1.8])
    expect("crossing ignores a crossing before the given time", raises(crossing, coarse, values, 0.9, 0.8e-9),
           "(got a crossing at 0.5 ns for a search after 0.8 ns)")


def test_session(work):
    good = os.path.join(work, "divider.sp")
    with open(good, "w") as handle:
        handle.write("* divider\nV1 in 0 pwl(0 0 10n 1)\nR1 in out 1k\nR2 out 0 3k\n.end\n")
    broken = os.path.join(work, "broken.sp")
    with open(broken, "w") as handle:
        handle.write("* broken\nV1 in 0 1\nX1 in out no_such_cell\n.end\n")

    # run a divider and read its vectors
    session = Session(os.path.join(work, "session.log"))
    try:
        session.load(good)
        session.command("tran 0.1n 10n")
        time, out = session.vector("time"), session.vector("v(out)")
        expect("session runs a transient to its stop time", close(time[-1], 10e-9, 1e-15))
        expect("session reads the divider output", close(value_at(time, out, 4e-9), 0.3, 1e-6),
               f"got {value_at(time, out, 4e-9)}")
        expect("session refuses a vector that is not there", raises(session.vector, "v(nowhere)"))
        expect("session refuses a deck with an error", raises(session.load, broken))
    finally:
        session.close()


# thresholds.py

def test_threshold_helpers():
    # slot start times and the pins' PWL text
    schedule = thresholds.Schedule()
    slots = [schedule.add(mode, length) for mode, length in (("read", 30e-9), ("verify", 30e-9), ("read", 15e-9))]
    starts = [start for _, start, _ in schedule.slots]
    expect("schedule numbers its slots", slots == [0, 1, 2])
    expect("slots follow each other from the first slot",
           all(close(a, b, 1e-15) for a, b in zip(starts, (5e-9, 35e-9, 65e-9))) and close(schedule.end, 80e-9, 1e-15),
           f"got {starts}")
    expect("verify pin is high for two clocks of the verify slot only",
           schedule.pwl("1.8", lambda mode: mode == "verify") == "pwl(0 0 3.5e-08 0 3.51e-08 1.8 4.5e-08 1.8 4.51e-08 0)",
           schedule.pwl("1.8", lambda mode: mode == "verify"))

    # PWL times of the longest schedule that the bench builds stay increasing
    longest = thresholds.Schedule()
    plain = [("read", 6 * thresholds.PERIOD), ("verify", 6 * thresholds.PERIOD)] * 3
    for mode, length in plain * 3 + [("read", 3 * thresholds.PERIOD)] * 6:
        longest.add(mode, length)
    numbers = longest.pwl("1", lambda mode: True)[4:-1].split()
    times = [float(word) for word in numbers[::2]]
    expect("PWL times of the coupling schedule rise strictly", all(b > a for a, b in zip(times, times[1:])),
           f"end {longest.end:g} s")

    # probe names against the array netlist
    expect("column 0 SL and VDD are the driver's nets",
           thresholds.node(0, "sl") == "xtop.xcore.sl" and thresholds.node(0, "vdd") == "vdd")
    expect("column 7 nets are the array's",
           [thresholds.node(7, name) for name in ("bl", "sb", "vr", "x", "sl", "vdd", "dout")]
           == ["xtop.xcore.xarray.xs7.bl", "xtop.xcore.xarray.xs7.sb", "xtop.xcore.xarray.xs7.vr",
               "xtop.xcore.xarray.x7", "xtop.xcore.xarray.sl7", "xtop.xcore.xarray.vdd7", "dout7"])
    with open(os.path.join(ROOT, "spice", "array.spice")) as handle:
        array = handle.read().lower()
    missing = [k for k in range(1, 24)
               if f"\nxf{k} sl{k} x{k} " not in array or f"\nxs{k} x{k} vdd{k} " not in array]
    expect("every column's SL, X and VDD probe is a net of the array netlist", not missing, f"columns {missing}")

    # subcircuit bodies by lower-case name
    text = "* cells\nR0 a b 1\n.SUBCKT Inv A Y\nM1 Y A 0 0 n\n.ENDS Inv\n.subckt buf a y\nXI a m inv\nXO m y inv\n.ends\n"
    found = thresholds.subcircuits(text)
    expect("subcircuits finds every body by lower-case name", sorted(found) == ["buf", "inv"], f"got {sorted(found)}")
    expect("a body runs from .subckt to .ends and nothing outside",
           found["inv"].splitlines() == [".SUBCKT Inv A Y", "M1 Y A 0 0 n", ".ENDS Inv"] and "R0" not in found["buf"])

    # included project files in place, kit files left as they are
    outer = os.path.join(CASES, "inline_outer.spice")
    text = f"* top\n.include {outer}\n.include /opt/pdk/models.spice\nR9 a 0 1\n"
    lines = thresholds.inline(text).splitlines()
    expect("inline puts project files in place, nested ones too",
           "RINNER inner 0 2k" in lines and "ROUTER outer 0 1k" in lines and f".include {outer}" not in lines,
           f"got {lines}")
    expect("inline keeps a kit include and the deck's own lines",
           ".include /opt/pdk/models.spice" in lines and "R9 a 0 1" in lines)
    expect("inline fills in the project's root", not any("$ROOT" in line for line in lines))

    # kit cells that a netlist uses, with the cells that those use
    saved = thresholds.KIT_CELLS
    thresholds.KIT_CELLS = os.path.join(CASES, "cells.spice")
    try:
        netlist = "XB a y sky130_fd_sc_hd__buf_2\nXD d clk q my_flop\nXN b c sky130_fd_sc_hd__nand2_1\n"
        names = [thresholds.subcircuits(body).popitem()[0] for body in thresholds.kit_cells(netlist, {"my_flop"})]
        expect("kit_cells brings used cells and the cells inside them once each",
               sorted(names) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"],
               f"got {names}")
        names = [thresholds.subcircuits(body).popitem()[0]
                 for body in thresholds.kit_cells(netlist, {"sky130_fd_sc_hd__nand2_1"})]
        expect("kit_cells leaves out a cell that the netlist defines", "sky130_fd_sc_hd__nand2_1" not in names)
    finally:
        thresholds.KIT_CELLS = saved


def test_link_cosim(work):
    model = os.path.join(work, "a", "rather", "long", "folder", "sequencer.vvp")
    text = f'.model seq d_cosim simulation="ivlng" sim_args=["{model}"]\n.model two d_cosim sim_args=["{model}"]\n'
    linked = thresholds.link_cosim(text, work)
    expect("link_cosim gives each model a short path in the run folder",
           'sim_args=["./cosim0"]' in linked and 'sim_args=["./cosim1"]' in linked and model not in linked, linked)
    expect("link_cosim links the short path to the model",
           os.readlink(os.path.join(work, "cosim0")) == model and os.readlink(os.path.join(work, "cosim1")) == model)
    thresholds.link_cosim(text, work)
    expect("link_cosim replaces the links of an earlier run", os.readlink(os.path.join(work, "cosim0")) == model)


def test_report():
    read = known_divider()
    wide = [("read", read(2800.0, True)), ("read", read(2600.0, False))]
    narrow = [("read", read(2750.0, True)), ("read", read(2650.0, False))]
    for label, first, second in (("wide column first", wide, narrow), ("wide column last", narrow, wide)):
        state = {0: column_with(first), 1: column_with(second)}
        with contextlib.redirect_stdout(io.StringIO()) as output:
            results, worst, missing = thresholds.report(state, ("read",), shared=False)
        expect(f"report takes the worst half-width ({label})", close(worst, 100 * 100 / 2700, 1e-6),
               f"got {worst}")
        with contextlib.redirect_stdout(io.StringIO()):
            _, narrowed, _ = thresholds.report(state, ("read",))
        expect(f"report narrows the wide column to the shared bracket ({label})",
               close(narrowed, 100 * 50 / 2700, 1e-6), f"got {narrowed}")
        expect(f"report counts no unbracketed column ({label})", missing == 0 and "miss:" not in output.getvalue())
        expect(f"report gives each column its threshold ({label})",
               close(results[(0, "read")], 2700.0, 1e-6) and close(results[(1, "read")], 2700.0, 1e-6))
    for label, order in (("open column first", (0, 1)), ("open column last", (1, 0))):
        state = {order[0]: column_with([("read", read(2800.0, True))]), order[1]: column_with(narrow)}
        with contextlib.redirect_stdout(io.StringIO()) as output:
            _, worst, missing = thresholds.report(state, ("read",), shared=False)
        expect(f"report counts one unbracketed column ({label})",
               missing == 1 and f"column {order[0]} read" in output.getvalue(), f"got {missing}")
        expect(f"report leaves the unbracketed column out of the worst half-width ({label})",
               close(worst, 100 * 50 / 2700, 1e-6), f"got {worst}")
    # the open column borrows the bracket of all decisions, cut by its own 1 at 2800 ohm
    for label, order in (("open column first", (0, 1)), ("open column last", (1, 0))):
        state = {order[0]: column_with([("read", read(2800.0, True))]), order[1]: column_with(narrow)}
        with contextlib.redirect_stdout(io.StringIO()) as output:
            results, worst, missing = thresholds.report(state, ("read",))
        expect(f"report lends the shared bracket to the open column ({label})",
               missing == 0 and close(results[(order[0], "read")], 2700.0, 1e-6)
               and "shared decisions alone: 1" in output.getvalue(), f"got {missing}, {results}")
        expect(f"report takes the shared bracket's half-width ({label})", close(worst, 100 * 50 / 2700, 1e-6),
               f"got {worst}")
    # pooled decisions that disagree: column B says 0 at 2750 ohm and 1 at 2700 ohm
    for label, order in (("disagreeing column first", (1, 0)), ("disagreeing column last", (0, 1))):
        state = {order[0]: column_with([("read", read(2800.0, True))]),
                 order[1]: column_with([("read", read(2750.0, False)), ("read", read(2700.0, True))])}
        with contextlib.redirect_stdout(io.StringIO()) as output:
            results, worst, missing = thresholds.report(state, ("read",))
        expect(f"report spans the disagreement for the consistent column ({label})",
               close(results[(order[0], "read")], 2725.0, 1e-6) and close(worst, 100 * 25 / 2725, 1e-6),
               f"got {results}, {worst}")
        expect(f"report leaves the self-contradicting column unbracketed ({label})",
               missing == 1 and f"column {order[1]} read" in output.getvalue(), f"got {missing}")
    state = {0: column_with([("read", read(2800.0, True))])}
    with contextlib.redirect_stdout(io.StringIO()):
        _, worst, missing = thresholds.report(state, ("read",))
    expect("report gives no worst half-width when nothing is bracketed", worst is None and missing == 1,
           f"got {worst}, {missing}")


# whole-circuit decks

def control_block(deck):
    """The deck's own .control block, verbatim."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().splitlines()
    first = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    last = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    return lines[first:last + 1]


def nest(bodies):
    """Stand-in subcircuits so that a line placed under "xtop.xcore.xarray" makes nets
    named as in the real netlist; each level hangs from a node called hold."""
    paths = set()
    for path in bodies:
        parts = path.split(".")
        paths.update(".".join(parts[:n]) for n in range(1, len(parts) + 1))
    lines = []
    for path in sorted(paths, key=lambda p: -p.count(".")):
        children = [p for p in paths if p.count(".") == path.count(".") + 1 and p.startswith(path + ".")]
        lines.append(f".subckt stand_{path.replace('.', '_')} hold")
        lines += bodies.get(path, [])
        lines += [f"{child.split('.')[-1]} hold stand_{child.replace('.', '_')}" for child in sorted(children)]
        lines.append(".ends")
    lines += [f"{path} hold stand_{path}" for path in sorted(paths) if "." not in path]
    return lines + ["RHOLD hold 0 1k"]


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def edge(name, node, at, low, high, width=0.1):
    """A step at `at` ns, crossing its middle at `at` + width/2."""
    return pwl(name, node, [(0, low), (at, low), (at + width, high)])


def run_deck(work, label, circuit, block):
    path = os.path.join(work, re.sub(r"\W+", "_", label) + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join([f"* {label}", ".param vdd=1.8 vpgm=5", *circuit, *block, ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def figures(log, name):
    return re.findall(rf"^[ \t]*{name}[ \t]*=[ \t]*(\S*)", log, re.M)


def number(log, name):
    """The one number printed under a name, or None."""
    found = figures(log, name)
    if len(found) != 1:
        return None
    try:
        return float(found[0])
    except ValueError:
        return None


def unmeasured(log, name):
    return figures(log, name) == ["unmeasured"]


def test_access(work):
    block = control_block("access.sp")

    def circuit(delays, changes=None):
        """RD at 10 ns and the blown bits' DOUT after their own delays in ns."""
        lines = ["VDD vdd 0 {vdd}", pwl("VRD", "rd", [(0, 0), (10, 0), (10.1, "{vdd}"), (20, "{vdd}"), (20.1, 0)])]
        sources = {}
        for k in range(24):
            sources[k] = edge(f"VD{k}", f"dout{k}", 10 + delays[BLOWN.index(k)], 0, "{vdd}") if WORD[k] else f"VD{k} dout{k} 0 0"
        sources.update(changes or {})
        return lines + [line for line in sources.values() if line]

    # slowest bit in both orders
    delays = [3.0, 4.0, 5.0, 6.0, 7.0, 9.5]
    for label, order in (("slowest last", delays), ("slowest first", delays[::-1])):
        log = run_deck(work, f"access {label}", circuit(order), block)
        expect(f"access: 9.5 ns slowest bit ({label})",
               close(number(log, "rd_to_dout_ns"), 9.5, 0.05) and number(log, "bit_errors") == 0,
               f"got {figures(log, 'rd_to_dout_ns')}, bit_errors {figures(log, 'bit_errors')}")

    # wrong, missing and early bits
    faults = (
        ("access: a 0 bit read as 1 is an error", {5: "VD5 dout5 0 {vdd}"}, True, 1),
        ("access: a blown bit that never rises is an error", {23: "VD23 dout23 0 0"}, True, 2),
        ("access: a missing DOUT is an error", {12: ""}, True, 1),
        ("access: a missing RD gives no figure", {}, False, 6),
    )
    for label, changes, with_rd, errors in faults:
        lines = circuit(delays, changes)
        if not with_rd:
            lines = [line for line in lines if not line.startswith("VRD")]
        log = run_deck(work, label, lines, block)
        expect(label, unmeasured(log, "rd_to_dout_ns") and number(log, "bit_errors") == errors,
               f"got {figures(log, 'rd_to_dout_ns')}, bit_errors {figures(log, 'bit_errors')}")
    log = run_deck(work, "access early", circuit(delays, {8: edge("VD8", "dout8", 7, 0, "{vdd}")}), block)
    expect("access: a DOUT that rose before RD is an error",
           number(log, "bit_errors") != 0 or unmeasured(log, "rd_to_dout_ns"),
           f"(got bit_errors {figures(log, 'bit_errors')}, rd_to_dout_ns {figures(log, 'rd_to_dout_ns')})")


def test_pattern(work):
    block = control_block("pattern.sp")

    def circuit(dout=None, pfb=None, state=None, current=None):
        """DOUT, PFB and the fuses' state and current nets of the pattern run."""
        lines = ["VDD vdd 0 {vdd}",
                 pfb if pfb is not None else pwl("VPFB", "pfb", [(0, 0), (240, 0), (240.1, "{vdd}"), (440, "{vdd}"), (440.1, 0)])]
        array = []
        for k in range(24):
            lines.append((dout or {}).get(k, f"VD{k} dout{k} 0 {'{vdd}' if WORD[k] else 0}"))
            array.append((state or {}).get(k, edge(f"VS{k}", f"fuse_s{k}", 100, 0, "{vdd}") if WORD[k] else f"VS{k} fuse_s{k} 0 0"))
            peak = 20 if WORD[k] else (0.9 if k == 3 else 0.4)
            array.append((current or {}).get(k, pwl(f"VI{k}", f"fuse_i{k}", [(0, 0), (50 + k, 0), (51 + k, peak), (60 + k, peak), (61 + k, 0)])))
        return lines + nest({"xtop.xcore.xarray": [line for line in array if line]})

    log = run_deck(work, "pattern good", circuit(), block)
    expect("pattern: a good run has 189 checks and no error",
           number(log, "checks") == 189 and number(log, "bit_errors") == 0,
           f"got checks {figures(log, 'checks')}, bit_errors {figures(log, 'bit_errors')}")

    dip = pwl("VD7", "dout7", [(0, "{vdd}"), (344, "{vdd}"), (344.1, 0), (350, 0), (350.1, "{vdd}")])
    reversed_pfb = pwl("VPFB", "pfb", [(0, "{vdd}"), (240, "{vdd}"), (240.1, 0), (440, 0), (440.1, "{vdd}")])
    stuck_pfb = "VPFB pfb 0 {vdd}"
    healed = pwl("VS13", "fuse_s13", [(0, 0), (100, 0), (100.1, "{vdd}"), (400, "{vdd}"), (400.1, 0)])
    hot = pwl("VI4", "fuse_i4", [(0, 0), (50, 0), (51, 1.6), (60, 1.6), (61, 0)])
    mirrored = {k: f"VD{k} dout{k} 0 {'{vdd}' if WORD[23 - k] else 0}" for k in range(24)}
    faults = (
        ("pattern: one bit wrong at the VPGM-off read", {"dout": {7: dip}}, 1),
        ("pattern: PFB of the wrong polarity", {"pfb": reversed_pfb}, 3),
        ("pattern: PFB stuck high", {"pfb": stuck_pfb}, 2),
        ("pattern: an intact fuse at 1.6 mA", {"current": {4: hot}}, 1),
        ("pattern: a blown fuse that heals before the end", {"state": {13: healed}}, 1),
        ("pattern: a missing fuse state net", {"state": {9: ""}}, 2),
        ("pattern: a missing DOUT", {"dout": {16: ""}}, 5),
        ("pattern: a mirrored word", {"dout": mirrored}, 60),
    )
    for label, changes, errors in faults:
        log = run_deck(work, label, circuit(**changes), block)
        expect(f"{label} gives {errors} bit errors", number(log, "bit_errors") == errors,
               f"got {figures(log, 'bit_errors')}")


def test_program(work):
    block = control_block("program.sp")

    def circuit(far=True, near=True):
        array = []
        if far:
            # 30 mA before the window, then 16 mA and 20 mA for 2.5 ns each
            array.append(pwl("VI23", "fuse_i23", [(0, 30), (40, 30), (41, 16), (45, 16), (45.001, 20), (48, 20)]))
        if near:
            array.append(pwl("VI22", "fuse_i22", [(0, 0.4), (43.5, 0.4), (44, 0.7), (44.5, 0.4)]))
        return nest({"xtop.xcore.xarray": array})

    log = run_deck(work, "program good", circuit(), block)
    expect("program: 18 mA average over the window, not its peak or the earlier 30 mA",
           close(number(log, "fuse_current_ma"), 18.0, 0.05), f"got {figures(log, 'fuse_current_ma')}")
    expect("program: neighbour peak of 0.7 mA", close(number(log, "neighbour_current_ma"), 0.7, 0.01),
           f"got {figures(log, 'neighbour_current_ma')}")
    for label, changes in (("program: a missing far fuse gives no figure", {"far": False}),
                           ("program: a missing neighbour gives no figure", {"near": False})):
        log = run_deck(work, label, circuit(**changes), block)
        expect(label, unmeasured(log, "fuse_current_ma"), f"got {figures(log, 'fuse_current_ma')}")


def compare_circuit(comp_en=True, pfb=None, comp_at=20):
    lines = ["VDD vdd 0 {vdd}", pfb if pfb is not None else "VPFB pfb 0 {vdd}"]
    core = [edge("VCMP", "comp_en", comp_at, 0, "{vdd}")] if comp_en else ["RCMP comp_en 0 1k"]
    return lines + nest({"xtop.xcore": core})


def test_verify_flip(work):
    block = control_block("verify_flip.sp")
    falling = pwl("VPFB", "pfb", [(0, "{vdd}"), (23, "{vdd}"), (23.1, 0), (40, 0), (40.1, "{vdd}")])

    log = run_deck(work, "verify_flip good", compare_circuit(pfb=falling), block)
    expect("verify_flip: PFB falls 3 ns after COMP_EN", close(number(log, "pfb_fall_ns"), 3.0, 0.02),
           f"got {figures(log, 'pfb_fall_ns')}")
    for label, circuit in (("verify_flip: a PFB that never falls gives no figure", compare_circuit()),
                           ("verify_flip: a missing COMP_EN gives no figure", compare_circuit(False, falling)),
                           ("verify_flip: a missing PFB gives no figure", compare_circuit(pfb=""))):
        log = run_deck(work, label, circuit, block)
        expect(label, unmeasured(log, "pfb_fall_ns"), f"got {figures(log, 'pfb_fall_ns')}")

    glitch = pwl("VPFB", "pfb", [(0, "{vdd}"), (8, "{vdd}"), (8.1, 0), (9, 0), (9.1, "{vdd}"), (26, "{vdd}"), (26.1, 0)])
    log = run_deck(work, "verify_flip early", compare_circuit(pfb=glitch), block)
    value = number(log, "pfb_fall_ns")
    expect("verify_flip: a PFB fall before COMP_EN gives no figure",
           unmeasured(log, "pfb_fall_ns") or close(value, 6.0, 0.02), f"(got {figures(log, 'pfb_fall_ns')})")


def test_verify_hold(work):
    block = control_block("verify_hold.sp")
    # dips to half VDD before COMP_EN and after the microsecond, 0.95 VDD inside it
    dips = pwl("VPFB", "pfb", [(0, 1.8), (5, 1.8), (6, 0.9), (14, 0.9), (15, 1.8), (500, 1.8), (505, 1.71),
                               (515, 1.71), (520, 1.8), (1025, 1.8), (1026, 0.9), (1035, 0.9), (1036, 1.8)])

    log = run_deck(work, "verify_hold good", compare_circuit(pfb=dips), block)
    expect("verify_hold: lowest PFB in the microsecond after COMP_EN is 0.95 VDD",
           close(number(log, "pfb_min_ratio"), 0.95, 0.002), f"got {figures(log, 'pfb_min_ratio')}")
    for label, circuit in (("verify_hold: a COMP_EN that never rises gives no figure",
                            compare_circuit(pfb=dips, comp_at=2000)),
                           ("verify_hold: a missing COMP_EN gives no figure", compare_circuit(False, dips)),
                           ("verify_hold: a missing PFB gives no figure", compare_circuit(pfb=""))):
        log = run_deck(work, label, circuit, block)
        expect(label, unmeasured(log, "pfb_min_ratio"), f"got {figures(log, 'pfb_min_ratio')}")

    log = run_deck(work, "verify_hold late", compare_circuit(pfb=dips, comp_at=200), block)
    expect("verify_hold: a window cut short by the end of the run gives no figure", unmeasured(log, "pfb_min_ratio"),
           f"(got {figures(log, 'pfb_min_ratio')})")


def test_energy(work):
    block = control_block("energy.sp")

    def circuit(vpgm_source="VPGS"):
        return ["VDDS vdd_s 0 {vdd}", "RDDS vdd_s vdd 1", f"{vpgm_source} vpgm_s 0 {{vpgm}}", "RPGS vpgm_s vpgm 1",
                # 25 pJ before the window and 1.8 pJ after it must not count
                "IEARLY vdd 0 pwl(0 0 5n 0 5.01n 2m 12n 2m 12.01n 0)",
                "ILATE vdd 0 pwl(0 0 33n 0 33.01n 1m 34n 1m)",
                # 18 pJ from VDD and 5 pJ from VPGM inside it
                "IREAD vdd 0 pwl(0 0 16n 0 16.01n 1m 26n 1m 26.01n 0)",
                "IPGM vpgm 0 pwl(0 0 18n 0 18.01n 0.2m 23n 0.2m 23.01n 0)"]

    log = run_deck(work, "energy good", circuit(), block)
    expect("energy: 23 pJ from both supplies inside the window", close(number(log, "read_pj"), 23.0, 0.1),
           f"got {figures(log, 'read_pj')}")
    log = run_deck(work, "energy no vpgm", circuit("VPGX"), block)
    expect("energy: a missing VPGM source gives no figure", unmeasured(log, "read_pj"), f"got {figures(log, 'read_pj')}")


def test_powerup(work):
    block = control_block("powerup.sp")

    def circuit(peaks, skip=None):
        lines = ["VPGS vpgm_s 0 {vpgm}", "RPGS vpgm_s vpgm 1", "RLEAK vpgm 0 1meg",
                 # 2 mA before and after the idle window must not count
                 "IBEFORE vpgm 0 pwl(0 0 20u 0 20.01u 2m 21u 2m 21.01u 0)",
                 "IAFTER vpgm 0 pwl(0 0 23.5u 0 23.51u 2m 24u 2m 24.01u 0)"]
        array = [pwl(f"VI{k}", f"fuse_i{k}", [(0, 0), (1000 + 1500 * k, 0), (1100 + 1500 * k, peaks.get(k, 0.1)),
                                              (1200 + 1500 * k, 0)]) for k in range(24) if k != skip]
        return lines + nest({"xtop.xcore.xarray": array})

    for label, peaks in (("largest first", {0: 0.6, 23: 0.3}), ("largest last", {0: 0.3, 23: 0.6})):
        log = run_deck(work, f"powerup {label}", circuit(peaks), block)
        expect(f"powerup: largest fuse current 0.6 mA and idle VPGM current 5 uA ({label})",
               close(number(log, "fuse_current_ma"), 0.6, 0.005) and close(number(log, "vpgm_idle_ua"), 5.0, 0.05),
               f"(got fuse_current_ma {figures(log, 'fuse_current_ma')}, vpgm_idle_ua {figures(log, 'vpgm_idle_ua')})")
    log = run_deck(work, "powerup missing", circuit({0: 0.6}, skip=12), block)
    expect("powerup: a missing fuse current gives no figure", unmeasured(log, "fuse_current_ma"),
           f"got {figures(log, 'fuse_current_ma')}")


def test_slice_program(work):
    block = control_block("slice_program.sp")

    def circuit(sl="{vpgm}", x=True):
        lines = [f"VSL sl 0 {sl}"]
        if x:
            # 3 V across 100 ohm before the window, then 1.6 V and 2 V for 5 ns each
            lines.append(pwl("VX", "x", [(0, 2), (34, 2), (34.1, 3.4), (40, 3.4), (40.001, 3.0)]))
        return lines

    log = run_deck(work, "slice_program good", circuit(), block)
    expect("slice_program: 18 mA average over the window", close(number(log, "fuse_current_ma"), 18.0, 0.05),
           f"got {figures(log, 'fuse_current_ma')}")
    log = run_deck(work, "slice_program reversed", circuit(sl=1.6), block)
    expect("slice_program: SL below X keeps the sign", close(number(log, "fuse_current_ma"), -16.0, 0.05),
           f"got {figures(log, 'fuse_current_ma')}")
    log = run_deck(work, "slice_program missing", circuit(x=False), block)
    expect("slice_program: a missing X gives no figure", unmeasured(log, "fuse_current_ma"),
           f"got {figures(log, 'fuse_current_ma')}")


def test_vref_wake(work):
    block = control_block("vref_wake.sp")

    def circuit(dout=None, vref=True, saen=True, drift=0.0, dip=False, follow=False):
        """VREF settles as exp(-t / 0.72 us) from 4% high and moves by `drift` after 11.9 us,
        and SAEN rises 20 ns into each read. With dip, VDD falls by 2% from 15 to 35 ns
        into each read; with follow, VREF is VDD / 2 at every moment."""
        starts = (500, 1000, 2000, 4000, 6000, 8000, 10000, 12000)
        supply = [(0, 1.8)] + [point for start in starts for point in
                               ((start + 15, 1.8), (start + 15.1, 1.764), (start + 35, 1.764), (start + 35.1, 1.8))]
        core = []
        if follow:
            core.append(pwl("VREF", "vref", [(time, level / 2) for time, level in supply]))
        elif vref:
            core.append(f"BREF vref 0 V = 0.9 * (1 + 0.04 * exp(-time / 0.72u) + (time > 11.9u ? {drift} : 0))")
        if saen:
            points = [(0, 0)] + [point for start in starts for point in ((start + 20, 0), (start + 20.1, 1.8),
                                                                          (start + 30, 1.8), (start + 30.1, 0))]
            core.append(pwl("VSAEN", "saen", points))
        lines = ["VDD vdd 0 {vdd}"]
        if dip:
            lines = [pwl("VDD", "vdd", supply)]
        for k in range(24):
            lines.append((dout or {}).get(k, f"VD{k} dout{k} 0 {'{vdd}' if WORD[k] else 0}"))
        return lines + nest({"xtop.xcore": core})

    log = run_deck(work, "vref_wake good", circuit(), block)
    expect("vref_wake: first read within 0.5% is the one at 2 us", close(number(log, "vref_wake_us"), 2.0, 1e-6),
           f"got {figures(log, 'vref_wake_us')}")
    flipped = pwl("VD5", "dout5", [(0, 0), (8030, 0), (8030.1, 1.8), (8040, 1.8), (8040.1, 0)])
    log = run_deck(work, "vref_wake bit error", circuit(dout={5: flipped}), block)
    expect("vref_wake: a wrong bit at 8 us restarts the count at 10 us", close(number(log, "vref_wake_us"), 10.0, 1e-6),
           f"got {figures(log, 'vref_wake_us')}")
    log = run_deck(work, "vref_wake VREF follows a dip of VDD", circuit(dip=True, follow=True), block)
    expect("vref_wake: VREF that follows VDD through the read's dip is right from the first read",
           close(number(log, "vref_wake_us"), 0.5, 1e-6), f"got {figures(log, 'vref_wake_us')}")
    for label, changes in (("vref_wake: VREF 0.9% off again at 12 us gives no figure", {"drift": 0.009}),
                           ("vref_wake: VREF that stays at the idle VDD / 2 through a 2% dip gives no figure",
                            {"dip": True}),
                           ("vref_wake: a missing SAEN gives no figure", {"saen": False}),
                           ("vref_wake: a missing VREF gives no figure", {"vref": False})):
        log = run_deck(work, label, circuit(**changes), block)
        expect(label, unmeasured(log, "vref_wake_us"), f"got {figures(log, 'vref_wake_us')}")


def test_powerup_forced(work):
    block = control_block("powerup_forced.sp")

    def circuit(first, second, skip=None, with_switch=True):
        """Each quantity takes its first value with VPGM first (VSEL at 1) and its second with
        VDD first: the largest fuse current in mA, the VPGM leak in uA and SL_PGM at the start."""
        pick = [f"(v(sel) > 0.5 ? {a} : {b})" for a, b in zip(first, second)]
        lines = [".global sel", "VSEL sel 0 dc 1", "VPGR ramp 0 pwl(0 0 200n 0 300n {vpgm})",
                 "BPGS vpgm_b 0 V = v(sel) > 0.5 ? {vpgm} : v(ramp)", "VPGS vpgm_b vpgm_s 0", "RPGS vpgm_s vpgm 1",
                 f"BLEAK vpgm 0 I = {pick[1]} * 1e-6 * v(vpgm) / {{vpgm}}"]
        array = ["VSHAPE shape 0 pwl(0 0 100n 0 110n 1 120n 0)"]
        array += [f"BI{k} fuse_i{k} 0 V = {pick[0] if k == 7 else 0.1} * v(shape)" for k in range(24) if k != skip]
        top = ["VCOL pgm_col0 0 0"]
        if with_switch:
            top.append(f"BSLPGM sl_pgm 0 V = {pick[2]} * (time < 2n ? 1 : 0)")
        return lines + nest({"xtop": top, "xtop.xcore.xarray": array})

    cases = (("VPGM first worse", (0.7, 10.0, 0.8), (0.4, 5.0, 0.2)),
             ("VDD first worse", (0.4, 5.0, 0.2), (0.7, 10.0, 0.8)))
    for label, first, second in cases:
        log = run_deck(work, f"powerup_forced {label}", circuit(first, second), block)
        expect(f"powerup_forced: largest fuse current 0.7 mA over both orders ({label})",
               close(number(log, "fuse_current_ma"), 0.7, 0.005), f"got {figures(log, 'fuse_current_ma')}")
        expect(f"powerup_forced: idle VPGM current 10 uA, the larger of both orders ({label})",
               close(number(log, "vpgm_idle_ua"), 10.0, 0.05), f"(got {figures(log, 'vpgm_idle_ua')})")
        expect(f"powerup_forced: SL_PGM start level 0.2 V, the lower of both orders ({label})",
               close(number(log, "sl_pgm_start_v"), 0.2, 0.005), f"got {figures(log, 'sl_pgm_start_v')}")
    for label, changes in (("powerup_forced: a missing fuse current gives no figure", {"skip": 12}),
                           ("powerup_forced: a missing SL_PGM gives no figure", {"with_switch": False})):
        log = run_deck(work, label, circuit(*cases[0][1:], **changes), block)
        expect(label, unmeasured(log, "fuse_current_ma"), f"got {figures(log, 'fuse_current_ma')}")


# block decks

def block_control(name):
    return control_block(os.path.join("blocks", name))


def printed(log, names):
    return ", ".join(f"{name} {figures(log, name)}" for name in names)


def test_sense_ref(work):
    block = block_control("sense_ref.sp")

    def circuit(offset, with_vref=True):
        lines = ["VDDS vdd_s 0 pwl(0 1u 0.1u 1u 0.11u {vdd})", "RREF vdd_s vdd_meter 1", "VMETER vdd_meter vdd_ref dc 0",
                 "RLOAD vdd_ref 0 180k", "VSUPPLY supply 0 dc {vdd}", "RSUPPLY supply 0 1meg"]
        if with_vref:
            # settles as 10% times exp(-t / 0.5 us) onto its own offset from half VDD, with a
            # 10 mV step from 2.5 to 2.6 us that only the last crossing sees
            lines += ["VBUMP bump 0 pwl(0 0 2.5u 0 2.501u 0.01 2.6u 0.01 2.601u 0)",
                      f"BREF vref 0 V = v(vdd_ref) / 2 * {1 + offset} * (1 - 0.1 * exp(-max(time - 0.11u, 0) / 0.5u))"
                      " + v(bump)"]
        return lines

    def wake(offset, limit):
        settled = 0.11 + 0.5 * math.log((1 + offset) * 0.1 / (offset + limit))
        return max(settled, 2.6005) - 0.109

    for offset in (0.0005, -0.0005):
        log = run_deck(work, f"sense_ref {offset}", circuit(offset), block)
        expect(f"sense_ref: wake times to 0.5% and 0.1% (offset {100 * offset:+.2f}%)",
               close(number(log, "wake_us"), wake(offset, 0.005), 0.005)
               and close(number(log, "wake_fine_us"), wake(offset, 0.001), 0.005),
               f"got {printed(log, ('wake_us', 'wake_fine_us'))}, expected {wake(offset, 0.005):.4f} and "
               f"{wake(offset, 0.001):.4f}")
        expect(f"sense_ref: accuracy keeps its sign (offset {100 * offset:+.2f}%)",
               close(number(log, "vref_accuracy_pct"), 100 * offset, 0.001), printed(log, ("vref_accuracy_pct",)))
        expect(f"sense_ref: 10 uA divider current (offset {100 * offset:+.2f}%)",
               close(number(log, "divider_current_ua"), 10.0, 0.01), printed(log, ("divider_current_ua",)))
    log = run_deck(work, "sense_ref missing", circuit(0.0005, False), block)
    expect("sense_ref: a missing VREF gives no wake time or accuracy",
           number(log, "wake_us") is None and number(log, "vref_accuracy_pct") is None,
           printed(log, ("wake_us", "vref_accuracy_pct")))


def test_level_shifter(work):
    block = block_control("level_shifter.sp")

    def circuit(with_gate=True):
        # the gate flips 0.5 ns times the load multiple after PGM_COL, up to a multiple of 6
        lines = [".param wextra=0.42 lextra=20", ".param multiple={1 + wextra / lextra / 0.42}",
                 ".param tflip={20n + 0.5n * multiple}", ".param flipped={multiple < 6 ? 4.9 : 0.3}",
                 "VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0)", "VPGM vpgm 0 {vpgm}",
                 "VCOL pgm_col 0 pwl(0 0 20n 0 20.1n {vdd})", "VCLR clr_hv 0 0"]
        gate = ["VG gpgm 0 pwl(0 0 {tflip} 0 {tflip + 0.1n} {flipped} 130n {flipped} 131n 0)"] if with_gate else []
        return lines + nest({"xs": gate})

    def delay(multiple):
        return 0.5 * multiple + 0.1 * 4.5 / 4.9 - 0.1 * 0.8 / 1.8

    log = run_deck(work, "level_shifter good", circuit(), block)
    expect("level_shifter: flip delays at 1.05 and 1.5 times the load",
           close(number(log, "flip_delay_ns"), delay(1.05), 0.01)
           and close(number(log, "flip_delay_1p5x_ns"), delay(1.5), 0.01),
           f"got {printed(log, ('flip_delay_ns', 'flip_delay_1p5x_ns'))}, expected {delay(1.05):.4f}, {delay(1.5):.4f}")
    expect("level_shifter: load margin is the last multiple that flips", number(log, "load_margin_x") == 5,
           printed(log, ("load_margin_x",)))
    expect("level_shifter: gate at 98% of VPGM, low once VDD is gone",
           close(number(log, "gate_level_pct"), 98.0, 0.05) and close(number(log, "gate_level_v"), 4.9, 0.005)
           and close(number(log, "gate_after_vdd_off_v"), 0.0, 0.005),
           printed(log, ("gate_level_pct", "gate_level_v", "gate_after_vdd_off_v")))
    expect("level_shifter: gate clears 30.9 ns after VDD starts to fall",
           close(number(log, "clear_after_vdd_fall_ns"), 30 + 4.4 / 4.9, 0.01), printed(log, ("clear_after_vdd_fall_ns",)))
    log = run_deck(work, "level_shifter missing", circuit(False), block)
    expect("level_shifter: a missing gate gives no flip delay or gate voltage",
           number(log, "flip_delay_ns") is None and number(log, "gate_level_v") is None,
           printed(log, ("flip_delay_ns", "gate_level_v")))
    expect("level_shifter: a missing gate gives no gate level in percent", number(log, "gate_level_pct") is None,
           f"(got {printed(log, ('gate_level_pct',))})")


def expect_figures(block, log, expected):
    """Each figure that a block bench printed against its known value and tolerance."""
    for name, (value, tolerance) in expected.items():
        expect(f"{block}: {name} is {value:.4g}", close(number(log, name), value, tolerance), printed(log, (name,)))


def test_por(work):
    block = block_control("por.sp")
    clear_off, clear_on = 2000 + 10000 * 0.6 / 1.8, 15000 + 10000 * 1.3 / 1.8
    por_on, por_off = 2000 + 10000 * 1.2 / 1.8, 15000 + 10000 * 0.8 / 1.8

    def vdd_a(t):
        return 1.8 * min(max(t - 2000, 0) / 10000, 1) if t < 15000 else 1.8 * (25000 - t) / 10000

    def circuit(with_por=True):
        lines = [
            pwl("VDDA", "vdd_a", [(0, 0), (2000, 0), (12000, 1.8), (15000, 1.8), (25000, 0)]),
            pwl("VPGA", "vpgm_a", [(0, 0), (1000, 5)]),
            pwl("VCLA", "clr_a", [(0, 0), (1000, 5), (clear_off, 5), (clear_off + 10, 0), (clear_on, 0), (clear_on + 10, 5)]),
            pwl("VPNA", "porn_a", [(0, 0), (por_on, 0), (por_on + 10, 1.8), (por_off, 1.8), (por_off + 10, 0)]) if with_por else "",
            pwl("VQA", "q_a", [(0, 0), (3000, 0), (3010, 0.2), (3050, 0), (8700, 0), (8710, 1.8)]),
            pwl("VDDB", "vdd_b", [(0, 0), (2000, 0), (2100, 1.8)]),
            pwl("VPGB", "vpgm_b", [(0, 0), (1000, 5)]),
            pwl("VCLB", "clr_b", [(0, 0), (1000, 5), (2030, 5), (2031, 0)]),
            pwl("VPNB", "porn_b", [(0, 0), (2070, 0), (2071, 1.8)]),
            pwl("VQB", "q_b", [(0, 0), (500, 0), (510, 0.3), (550, 0), (2100, 0), (2110, 1.8)]),
            pwl("VDDC", "vdd_c", [(0, 0), (2000, 0), (12000, 1.8)]),
            pwl("VPGC", "vpgm_c", [(0, 0), (14000, 0), (15000, 5)]),
            pwl("VCLC", "clr_c", [(0, 0), (4000, 0), (4100, 0.4), (4200, 0)]),
            pwl("VPNC", "porn_c", [(0, 0), (por_on, 0), (por_on + 10, 1.8)]),
            "VQC q_c 0 0",
            pwl("VDDD", "vdd_d", [(0, 0), (2000, 0), (2100, 1.8)]),
            pwl("VPGD", "vpgm_d", [(0, 0), (3000, 0), (3100, 5)]),
            "VCLD clr_d 0 0",
            pwl("VPND", "porn_d", [(0, 0), (2070, 0), (2071, 1.8)]),
            "VQD q_d 0 0",
        ]
        # 100 uA into the reset until 12 us, 2 uA after
        return lines + nest({"xa": ["VIPOR pa 0 0", "IPOR 0 pa pwl(0 100u 12u 100u 12.001u 2u)"]})

    log = run_deck(work, "por good", circuit(), block)
    expected = {
        "por_after_clr_v": (vdd_a(por_on + 5) - vdd_a(clear_off + 5), 0.002),
        "por_reassert_vdd": (vdd_a(por_off + 5), 0.002),
        "clr_reassert_vdd": (vdd_a(clear_on + 5), 0.002),
        "por_idle_ua": (2.0, 0.01),
        "fast_por_after_clr_ns": (40.0, 0.05),
        "por_before_vpgm_us": ((14200 - por_on - 5) / 1000, 0.002),
        "por_before_vpgm_fast_us": ((3020 - 2070.5) / 1000, 0.002),
        "q_max_before_por": (0.2, 0.001),
        "q_max_before_por_fast": (0.3, 0.001),
        "clr_max_vdd_first": (0.4, 0.001),
        "q_end": (1.8, 0.001),
    }
    expect_figures("por", log, expected)
    log = run_deck(work, "por missing", circuit(False), block)
    expect("por: a missing POR_N gives no release figure", number(log, "por_after_clr_v") is None,
           printed(log, ("por_after_clr_v",)))


def test_rwl_boost(work):
    block = block_control("rwl_boost.sp")

    def circuit(with_enable=True):
        lines = ["VDDS vdd_s 0 {vdd}", "RDDS vdd_s vdd 1", "VUPF vupf 0 pwl(0 0 100n 0 200n {vdd})",
                 "VUPS vups 0 pwl(0 0 100n 0 10.1u {vdd})",
                 "VEN rwl_en 0 pulse(0 {vdd} 10n 0.1n 0.1n 7.4n 15n 3)" if with_enable else "",
                 # three reads at 3.0, 3.1 and 3.2 V, an overshoot to 3.3 V and a dip to -0.15 V; each
                 # falls at 1 V/ns from 0.5 ns after RWL_EN
                 pwl("VRWL", "rwl", [(0, 0), (10.5, 0), (11, 3.3), (11.5, 3.0), (18.05, 3.0), (21.05, 0), (22, 0),
                                     (22.5, -0.15), (23, 0), (25.5, 0), (26, 3.1), (33.05, 3.1), (36.15, 0), (40.5, 0),
                                     (41, 3.2), (48.05, 3.2), (51.25, 0)]),
                 pwl("VRWLH", "rwlh", [(0, 0), (10.5, 0), (11, 2.9), (18, 2.9), (19, 0), (25.5, 0), (26, 2.9),
                                       (33, 2.9), (34, 0)]),
                 pwl("VRWLF", "rwlf", [(0, 0), (140, 0), (150, 0.25), (160, 0)]),
                 "VRWLS rwls 0 pwl(0 0 5u 0.2 6u 0)",
                 # 2 pC from VDD in each read
                 "VIR vdd vdd_r 0",
                 "IRD vdd_r 0 pwl(0 0 10.5n 0 10.51n 1m 12.5n 1m 12.51n 0 25.5n 0 25.51n 1m 27.5n 1m 27.51n 0"
                 " 40.5n 0 40.51n 1m 42.5n 1m 42.51n 0)"]
        return lines + nest({
            # the precharge well dips to 1.6 V at 45 ns (light) and 1.7 V at 48 ns (heavy)
            "xr": [pwl("VBOOT", "boot", [(0, 3.5), (54, 3.5), (55, 1.6), (56, 3.5)]),
                   pwl("VWELL", "well", [(0, 3.5), (44, 3.5), (45, 1.6), (46, 3.5)]),
                   pwl("VBOT", "bot", [(0, 1.5), (29, 1.5), (30, 1.2), (31, 1.5)]),
                   pwl("VPG", "pg", [(0, 1.8), (34, 1.8), (35, 2.05), (36, 1.8)]), "VPD pd 0 0"],
            "xh": ["VBOOT boot 0 3.5", pwl("VWELL", "well", [(0, 3.5), (47, 3.5), (48, 1.7), (49, 3.5)])],
            "xf": ["VBOOT boot 0 pwl(0 0 100n 0 200n 1.5)", "VWELL well 0 pwl(0 0 100n 0 200n 1.5)"],
            "xs": ["VBOOT boot 0 pwl(0 0 100n 0 10.1u 1.7)", "VWELL well 0 pwl(0 0 100n 0 10.1u 1.7)"]})

    log = run_deck(work, "rwl_boost good", circuit(), block)
    expected = {
        "rwl_high": (3.1, 0.001), "rwl_high_heavy": (2.9, 0.001), "rwl_peak": (3.3, 0.001),
        "rwl_off_ns": (3.5, 0.02), "read_energy_pj": (3.6, 0.02), "well_fwd_read_vdd": (0.2, 0.002),
        "well_fwd_read_rwl": (-0.2, 0.002), "well_fwd_powerup_fast": (0.3, 0.002),
        "well_fwd_powerup_slow": (0.1, 0.002), "rwl_max_powerup": (0.25, 0.001), "bot_over_vdd": (-0.3, 0.002),
        "well_fwd_read_boot": (1.9, 0.002), "well_fwd_heavy_vdd": (0.1, 0.002), "well_fwd_heavy_boot": (1.8, 0.002),
        "well_fwd_heavy_rwl": (-0.6, 0.002), "rwl_peak_heavy": (2.9, 0.001), "rwl_max_powerup_slow": (0.2, 0.002),
        "rwl_rise_ns": (0.869, 0.01), "rwl_rise_heavy_ns": (0.898, 0.01),
        "pg_over_vdd": (0.25, 0.002), "bot_min": (1.2, 0.001), "rwl_min": (-0.15, 0.001),
    }
    expect_figures("rwl_boost", log, expected)
    log = run_deck(work, "rwl_boost missing", circuit(False), block)
    expect("rwl_boost: a missing RWL_EN gives no turn-off time or read energy",
           number(log, "rwl_off_ns") is None and number(log, "read_energy_pj") is None,
           printed(log, ("rwl_off_ns", "read_energy_pj")))


def test_sl_driver(work):
    block = block_control("sl_driver.sp")

    def circuit(with_switch=True):
        lines = ["VPGM vpgm 0 {vpgm}", "VSL sl 0 0.012", "VS23 s23 0 0.03", "VRWL rwl 0 3.4",
                 # 20 mA through the program switch, 0.2 V below VPGM
                 "VIPG vpgm vpgm_p 0", "IPG vpgm_p 0 20m", "VSLP slp 0 4.8", "VSLH slh 0 4.8",
                 "VRAMP ramp 0 pwl(0 0 100n 0 1.1u {vdd})", "VREP rep 0 2.5", "BREP rep 0 I = 1e-4 * v(ramp) ^ 2",
                 "VPGR vpgmr 0 pwl(0 0 200n 0 1.2u {vpgm})", "VCLRO clr_o 0 pwl(0 0 200n 0 210n 4.5)",
                 pwl("VSLO", "slo", [(0, 0), (500, 0), (510, 0.05), (520, 0)])]
        hand_over = [pwl("VGN", "gn", [(0, 1.8), (20.3, 1.8), (20.5, 0), (100.3, 0), (100.5, 1.8)])]
        if with_switch:
            hand_over.append(pwl("VGP", "gp", [(0, 5), (26, 5), (27, 2), (96, 2), (97, 5)]))
        return lines + nest({"xh": hand_over, "xm": [pwl("VGP", "gp", [(0, 5), (600, 5), (601, 2)])],
                             "xo": ["VGP gp 0 0"], "xr": ["VGN gn 0 1.8"], "xc23": ["VX x 0 0.0675"]})

    flip = 600 + 1 / 3
    log = run_deck(work, "sl_driver good", circuit(), block)
    expected = {
        "sl_far_mv": (30.0, 0.01), "sl_driver_mv": (12.0, 0.01), "column_ma": (0.5, 0.001),
        "pulldown_ohm": (1.0, 0.002), "program_ma": (20.0, 0.01), "switch_ohm": (10.0, 0.01),
        "switch_drop_18ma": (0.18, 0.001), "handover_on_ns": (26 + 1 / 3 - 20.3 - 0.2 * 1.4 / 1.8, 0.01),
        "handover_off_ns": (100.3 + 0.2 * 0.4 / 1.8 - 96 - 2 / 3, 0.01),
        "shifter_margin": ((1000 / (flip - 100)) ** 2, 0.005), "clr_fraction_no_vdd": (4.5 / 4.95, 0.001),
        "sl_max_no_vdd": (0.05, 0.001),
    }
    expect_figures("sl_driver", log, expected)
    log = run_deck(work, "sl_driver missing", circuit(False), block)
    expect("sl_driver: a missing switch gate gives no hand-over time", number(log, "handover_on_ns") is None,
           printed(log, ("handover_on_ns",)))


def test_slice_read(work):
    block = block_control("slice_read.sp")
    slope = 0.1
    plain = {"read": 3000.0, "verify": 12000.0}
    shifts = {"": 0.0, "_n75": 0.002, "_n30k": -0.001}

    def deck(errors, with_dout=True):
        """Column 0's SB - VR rises 0.1 V per e-fold of its fuse above 3 kohm (read) or 12 kohm
        (verify), 0.5% later in the second read, and column 1's fuse moves it; VREF is off by
        the given percentages at the two SAEN edges."""
        first, second = errors
        lines = [
            "VDDS vdd 0 {vdd}", "VMODE mode 0 dc 0",
            f"BREF vref 0 V = time < 15n ? {0.9 * (1 + first / 100)} : {0.9 * (1 + second / 100)}",
            "VSAEN saen 0 pwl(0 0 7n 0 7.1n {vdd} 9.5n {vdd} 9.6n 0 22n 0 22.1n {vdd} 24.5n {vdd} 24.6n 0)",
            ".subckt stand_fuse sense", "RFUSE sense 0 75", "IFUSE 0 sense 1m", ".ends",
            ".subckt stand_column sense", "XF sense stand_fuse", ".ends",
            ".subckt stand_slice sense neighbour mode out",
            "BTH threshold 0 V = v(mode) > 0.5 ? 12 : 3",
            "BSHIFT shift 0 V = v(neighbour) < 0.1 ? 0.002 : (v(neighbour) > 20 ? -0.001 : 0)",
            f"BD1 d1 0 V = {slope} * ln(v(sense) / v(threshold)) + v(shift)",
            f"BD2 d2 0 V = {slope} * ln(v(sense) / (1.005 * v(threshold))) + v(shift)",
            "VR vr 0 0.9", "BSB sb 0 V = 0.9 + (time < 15n ? v(d1) : v(d2))",
            "VSAMPLE sample 0 pwl(0 1.8 8n 1.8 8.1n 0 15n 0 15.1n 1.8 23n 1.8 23.1n 0)",
            # a 120 mV overshoot inside the read and 300 mV in the clear pulse, which is no read
            pwl("VP1", "p1", [(0, 1.8), (10, 1.8), (10.1, 1.92), (10.4, 1.92), (10.5, 1.8), (19.6, 1.8), (19.7, 2.1),
                              (20.3, 2.1), (20.4, 1.8)]),
            "VTAIL tail 0 pwl(0 0 11n 0 11.5n -0.05 12n 0)",
            *[f"V{name} {name} 0 {level}" for name, level in (("p2", 1), ("on", 1), ("op", 1), ("sbpass", 0.9),
                                                              ("vrpass", 0.9), ("q", 0), ("qb", 0), ("strobe", 0),
                                                              ("strobed", 0), ("sampleb", 0))],
            "BOUT out 0 V = (time < 15n ? v(d1) : v(d2)) > 0 ? 1.8 : 0", ".ends",
            ".subckt stand_column0 sense neighbour mode out", "XF sense stand_fuse",
            "XS sense neighbour mode out stand_slice", ".ends",
            f"XC0 sense0 sense1 mode {'dout0' if with_dout else 'loose'} stand_column0",
        ]
        lines += [f"XC{k} sense{k} stand_column" for k in range(1, 24)]
        return lines

    def threshold(mode, data):
        return plain[mode] * math.exp(-shifts[data] / slope) / 1000

    for errors in ((0.3, -0.4), (-0.4, 0.3)):
        log = run_deck(work, f"slice_read {errors}", deck(errors), block)
        for mode in ("read", "verify"):
            names = [f"{mode}_kohm", f"{mode}_again_shift_pct", f"{mode}_bracket_ok"]
            expect(f"slice_read: {mode} threshold, its second read and its bracket (VREF errors {errors})",
                   close(number(log, names[0]), threshold(mode, ""), 0.001 * threshold(mode, ""))
                   and close(number(log, names[1]), 0.5, 0.01) and number(log, names[2]) == 1,
                   printed(log, names))
            for data in ("_n75", "_n30k"):
                shift = 100 * (threshold(mode, data) / threshold(mode, "") - 1)
                names = [f"{mode}{data}_kohm", f"{mode}{data}_shift_pct"]
                expect(f"slice_read: {mode} threshold with neighbours{data.replace('_n', ' at ')} shifts {shift:+.2f}%",
                       close(number(log, names[0]), threshold(mode, data), 0.001 * threshold(mode, data))
                       and close(number(log, names[1]), shift, 0.02), printed(log, names))
        expect(f"slice_read: worst VREF error is -0.4% (VREF errors {errors})",
               close(number(log, "vref_error_pct"), -0.4, 0.005),
               printed(log, ("vref_error_pct",)))
        expect(f"slice_read: 120 mV overshoot outside the clear pulse, lowest node -50 mV (VREF errors {errors})",
               close(number(log, "peak_over_vdd_mv"), 120.0, 0.5) and close(number(log, "lowest_node_mv"), -50.0, 0.5),
               printed(log, ("peak_over_vdd_mv", "lowest_node_mv")))
    log = run_deck(work, "slice_read missing", deck((0.3, -0.4), with_dout=False), block)
    for mode in ("read", "verify"):
        expect(f"slice_read: a missing DOUT leaves the {mode} bracket unconfirmed",
               number(log, f"{mode}_bracket_ok") != 1, f"(got {printed(log, (f'{mode}_bracket_ok',))})")


def test_vref_data():
    import vref_data
    ratios = [0.5, 0.503, 0.4988, 0.501]
    expect("vref_data: the largest distance from one half, above it", close(vref_data.ratio_error_pct(ratios), 0.6, 1e-9))
    expect("vref_data: the largest distance from one half, below it",
           close(vref_data.ratio_error_pct([0.5005, 0.497, 0.5012]), 0.6, 1e-9))
    expect("vref_data: the distance from one half in either order",
           vref_data.ratio_error_pct(list(reversed(ratios))) == vref_data.ratio_error_pct(ratios))
    expect("vref_data: no reads is refused", raises(vref_data.ratio_error_pct, []))
    data = [30000.0, 30000.0, 75.0, 75.0]
    swing = vref_data.swing_pct([0.502, 0.504, 0.499, 0.497], data, 30000.0, 75.0)
    expect("vref_data: the swing is the high data's mean less the low data's", close(swing, 1.0, 1e-9), f"(got {swing})")
    expect("vref_data: the swing changes sign with the data",
           close(vref_data.swing_pct([0.499, 0.497, 0.502, 0.504], data, 30000.0, 75.0), -1.0, 1e-9))
    expect("vref_data: a ratio missing for a read is refused", raises(vref_data.swing_pct, [0.5] * 3, data, 30000.0, 75.0))
    expect("vref_data: reads of one data set alone are refused",
           raises(vref_data.swing_pct, [0.5] * 2, [75.0, 75.0], 30000.0, 75.0))


TESTS = (test_divider, test_column, test_offsets, test_search_loop, test_waveforms, test_threshold_helpers,
         test_link_cosim, test_report, test_session, test_access, test_pattern, test_program, test_verify_flip,
         test_verify_hold, test_energy, test_powerup, test_slice_program, test_vref_wake, test_powerup_forced,
         test_sense_ref, test_level_shifter, test_por, test_rwl_boost, test_sl_driver, test_slice_read, test_vref_data)


def main():
    with tempfile.TemporaryDirectory() as work:
        for test in TESTS:
            print(f"running {test.__name__}", flush=True)
            # count a test that stops on an exception as one failure and go on
            try:
                test(work) if test.__code__.co_argcount else test()
            except Exception as error:
                expect(f"{test.__name__} runs to its end", False, f"{type(error).__name__}: {error}")
    print(f"known misses: {len(RESULTS['known'])}")
    print(f"{RESULTS['passed']} passed, {len(RESULTS['failed'])} failed")
    sys.exit(1 if RESULTS["failed"] else 0)


if __name__ == "__main__":
    main()
