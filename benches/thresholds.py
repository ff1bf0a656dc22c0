#!/usr/bin/env python3
# threshold search bench
"""Search fuse thresholds on the whole circuit in one transient, for signoff's command benches.

    thresholds.py                 every column, read and verify, 6 reads
    thresholds.py --coupling      columns 0 and 23 against their neighbours' data and a read
                                  straight after a read, each as a shift from the plain search
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice_session import Session, SimulationError, crossing, value_at  # noqa: E402
from search import (MODES, Column, aim_interval, common_offset, decisions, open_side, shared_bracket,  # noqa: E402
                    shared_resistance)

COLUMNS = 24
PERIOD = 5e-9
FIRST_SLOT = 5e-9
# step in SB - VR across the last decision, 0.45% of a read threshold at tt
STEP = 0.004
# least width in SB - VR over which the third read spreads the columns, and its least
# distance from the column's own earlier decision, on the side that it left open: four
# times how far a placed read lands from its aim, twice how far the comparator's decision
# moves from one read to the next
LEAST = 0.002
# first read of a mode: the columns spread over this range, which holds the thresholds
# of every corner with room to spare
SPREAD = {"read": (1400.0, 4000.0), "verify": (8000.0, 22000.0)}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")


def subcircuits(text):
    """Subcircuit bodies of a netlist by lower-case name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = [line]
        elif name:
            found[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    return {key: "\n".join(body) for key, body in found.items()}


def inline(text):
    """Put each included project file in place, with the project's root in its paths."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[1].startswith(ROOT):
            with open(words[1]) as handle:
                lines.append(inline(handle.read().replace("$ROOT", ROOT)))
        else:
            lines.append(line)
    return "\n".join(lines)


def link_cosim(text, workdir):
    """Give each co-simulated model a short relative path in the run folder, because
    d_cosim does not load a model from a long absolute path."""
    def short(match):
        name = f"cosim{short.count}"
        short.count += 1
        link = os.path.join(workdir, name)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(match.group(1), link)
        return f'sim_args=["./{name}"]'
    short.count = 0
    return re.sub(r'sim_args=\["([^"]+)"\]', short, text)


def kit_cells(text, defined):
    """The kit's standard cells that a netlist uses and that are not yet defined."""
    with open(KIT_CELLS) as handle:
        library = subcircuits(handle.read())
    wanted, pending = [], [text]
    while pending:
        for line in pending.pop().splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            for word in words[1:]:
                name = word.lower()
                if name in library and name not in defined and name not in wanted:
                    wanted.append(name)
                    pending.append(library[name])
    return [library[name] for name in wanted]


class Schedule:
    """Reads in slots; RD rises at a slot's start and is held for two clocks."""

    def __init__(self):
        self.slots = []

    def add(self, mode, length):
        start = self.slots[-1][1] + self.slots[-1][2] if self.slots else FIRST_SLOT
        self.slots.append((mode, start, length))
        return len(self.slots) - 1

    def pwl(self, level, chosen):
        points = ["0 0"]
        for mode, start, _ in self.slots:
            if chosen(mode):
                points += [f"{start:.4g} 0", f"{start + 0.1e-9:.4g} {level}",
                           f"{start + 2 * PERIOD:.4g} {level}", f"{start + 2 * PERIOD + 0.1e-9:.4g} 0"]
        return "pwl(" + " ".join(points) + ")"

    @property
    def end(self):
        return self.slots[-1][1] + self.slots[-1][2]


def node(column, name):
    """Probe path of a column's net in the whole circuit."""
    if name in ("bl", "sb", "vr", "strobe"):
        return f"xtop.xcore.xarray.xs{column}.{name}"
    if name == "x":
        return f"xtop.xcore.xarray.x{column}"
    if name == "dout":
        return f"dout{column}"
    if column == 0:
        return "vdd" if name == "vdd" else "xtop.xcore.sl"
    return f"xtop.xcore.xarray.{name}{column}"


class Bench:
    def __init__(self, workdir, schedule, initial):
        self.schedule = schedule
        deck = os.path.join(workdir, "search.sp")
        with open(os.path.join(ROOT, "benches", "search_circuit.sp")) as handle:
            circuit = handle.read().replace("$ROOT", ROOT)
        title, body = circuit.split("\n", 1)
        body = inline(body)
        body = link_cosim(body, workdir)
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            defined = set(subcircuits(handle.read()))
        body += "\n* kit cells of the top level and the bench\n" + "\n".join(kit_cells(body, defined)) + "\n"
        lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        lines += [".param " + " ".join(f"rfuse{k}={initial[k]:g}" for k in range(COLUMNS))]
        lines += [f"VRD rd_s 0 {schedule.pwl('{vdd}', lambda mode: True)}",
                  f"VTM tm_en_s 0 {schedule.pwl('{vdd}', lambda mode: mode == 'verify')}"]
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n" + body.replace("\n.end\n", "\n", 1) + ".end\n")
        self.session = Session(os.path.join(workdir, "ngspice.log"))
        self.session.load(deck)
        saves = ["vdd", "xtop.xcore.saen"] + [node(k, name) for k in range(COLUMNS)
                                              for name in ("bl", "sb", "vr", "x", "sl", "vdd", "dout", "strobe")]
        saves = list(dict.fromkeys(saves))
        for first in range(0, len(saves), 8):
            self.session.command("save " + " ".join(f"v({name})" for name in saves[first:first + 8]))
        self.started = False

    def run_to(self, slot):
        """Simulate to the end of a slot, where the transient pauses for the next alter."""
        self.session.command("delete all")
        if slot + 1 < len(self.schedule.slots):
            self.session.command(f"stop when time > {self.schedule.slots[slot + 1][1] * 1e9:.6g}n")
        if not self.started:
            self.session.command(f"tran 250p {self.schedule.end * 1e9:.6g}n")
            self.started = True
        else:
            self.session.command("resume")

    def alter(self, column, resistance):
        self.session.command(f"alter r.xtop.xcore.xarray.xf{column}.rfuse = {resistance:.6g}")

    def saen(self, slot):
        """Time vector, half of VDD at the slot's start, and the time at which SAEN
        crosses it in the slot."""
        _, start, length = self.schedule.slots[slot]
        time = self.session.vector("time")
        half = value_at(time, self.session.vector("v(vdd)"), start) / 2
        saen = crossing(time, self.session.vector("v(xtop.xcore.saen)"), half, start)
        if saen > start + length:
            raise SimulationError(f"SAEN of slot {slot} rose outside its slot")
        return time, half, saen

    def read(self, slot, column):
        """Comparator inputs and column nodes just before the column's strobe, when the
        sample gates have closed on SB and VR, and DOUT at the end of the slot."""
        _, start, length = self.schedule.slots[slot]
        time, half, saen = self.saen(slot)
        strobe = crossing(time, self.session.vector(f"v({node(column, 'strobe')})"), half, saen)
        if strobe > start + length:
            raise SimulationError(f"the strobe of column {column} in slot {slot} rose outside its slot")
        sample = strobe - 50e-12
        values = {name: value_at(time, self.session.vector(f"v({node(column, name)})"), sample)
                  for name in ("bl", "sb", "vr", "x", "sl", "vdd")}
        values["dout"] = value_at(time, self.session.vector(f"v({node(column, 'dout')})"), start + length - 1e-9) > half
        return values


def rank(column):
    """Place of a column in a scrambled order, so that near and far columns take both
    ends of a range."""
    return (7 * column) % COLUMNS


def spread(mode, column):
    """First-read resistance of a column, spread over the range of its mode."""
    low, high = SPREAD[mode]
    return low * (high / low) ** (rank(column) / (COLUMNS - 1))


def place(state, mode):
    """Second read of a mode: every column at the resistance where the spread points,
    taken together, cross the offset that the columns share, which is returned too. A
    column's own divider, fitted far from its threshold, is no better, because the load
    switch and MN2 change their resistance with the bitline level."""
    columns = list(state.values())
    offset = common_offset(columns, mode)
    if offset is None:
        raise ValueError(f"every spread read of {mode} mode fell on one side; widen the spread")
    typical = shared_resistance(columns, mode, offset)
    print(f"{mode}: shared offset {1000 * offset:+.2f} mV, typical threshold {typical:.1f} ohm", file=sys.stderr)
    return {k: typical for k in state}, offset


def interleave(state, mode, bias):
    """Third read of a mode: the columns' SB - VR spread evenly over the offset interval
    that every decision so far leaves, in a scrambled order, so that together they cut it
    into 24 and each column's own decision still counts for itself. bias is how far the
    second read landed from where it was placed, on average, and the interval is widened
    back by it."""
    interval = shared_bracket(state.values(), mode, spread=True)
    if interval is None:
        raise ValueError(f"the decisions of {mode} mode do not bound the shared offset")
    print(f"{mode}: shared offset between {1000 * interval[0]:+.2f} and {1000 * interval[1]:+.2f} mV", file=sys.stderr)
    low, high = aim_interval(*interval, bias, LEAST)
    targets = {}
    for k, column in state.items():
        # on the side that the column's own decision left open, past it by LEAST, since the
        # comparator's decision can move by about a millivolt from one read to the next
        targets[k] = open_side(low + (high - low) * (rank(k) + 0.5) / COLUMNS, decisions([column], mode), LEAST)
    return targets


def search(bench, slots, columns, fixed, start=None):
    """Run the reads of one search; fixed maps the columns that are not searched to values.
    start, when given, holds the columns of an earlier search: their dividers and
    thresholds place the first read of each mode, and no spread read is made."""
    state = {k: Column(STEP) for k in columns}
    planned = {}
    if start:
        for k in columns:
            state[k].dividers = dict(start[k].dividers)
        planned = {mode: {k: start[k].threshold(mode)[0] for k in columns} for mode in MODES}
    resistance, aimed, bias = {}, {}, {}
    bench.sl_peak = {k: 0.0 for k in columns}
    for index, slot in enumerate(slots):
        mode = bench.schedule.slots[slot][0]
        spread_read = not start and mode not in state[columns[0]].dividers
        if not start and not spread_read and mode not in planned:
            targets = interleave(state, mode, bias[mode])
        for k in range(COLUMNS):
            if k not in state:
                resistance[k] = fixed[k]
            elif spread_read:
                resistance[k] = spread(mode, k)
            elif mode in planned:
                resistance[k] = planned[mode][k]
            elif not start:
                resistance[k] = state[k].dividers[mode].resistance(targets[k])
            else:
                resistance[k] = state[k].next_resistance(mode)
            if index > 0 or slot > 0:
                bench.alter(k, resistance[k])
        placed = planned.pop(mode, None)
        bench.run_to(slot)
        for k in state:
            values = bench.read(slot, k)
            state[k].record(mode, resistance[k], spread=spread_read, **values)
            bench.sl_peak[k] = max(bench.sl_peak[k], values["sl"])
            if k in (0, COLUMNS - 1):
                print(f"read {index + 1} of {len(slots)} ({mode}), column {k}: {resistance[k]:.1f} ohm, "
                      f"SB - VR {1000 * (values['sb'] - values['vr']):+.2f} mV, DOUT {int(values['dout'])}",
                      file=sys.stderr)
        if spread_read:
            planned[mode], aimed[mode] = place(state, mode)
        elif placed and mode in aimed:
            bias[mode] = sum(state[k].last[mode][0] for k in state) / len(state) - aimed.pop(mode)
            print(f"{mode}: the placed read landed {1000 * bias[mode]:+.2f} mV from its aim", file=sys.stderr)
    return state


def report(state, modes, label="", shared=True):
    """Thresholds by column and mode, the widest bracket in percent, and how many
    thresholds DOUT left unbracketed. With shared, every column's decisions narrow each
    column's bracket within its own decisions."""
    worst, missing, borrowed = None, 0, 0
    results = {}
    for mode in modes:
        pool = decisions(state.values(), mode, spread=True)
        for k, column in sorted(state.items()):
            value, half_width, kind = column.threshold(mode, pool if shared else None)
            results[(k, mode)] = value
            if kind:
                worst = half_width if worst is None else max(worst, half_width)
                borrowed += kind == "shared"
            else:
                missing += 1
                print(f"miss: column {k} {mode}{label} not bracketed by DOUT")
    print(f"thresholds{label} bracketed by the shared decisions alone: {borrowed}")
    return results, worst, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coupling", action="store_true")
    args = parser.parse_args()
    workdir = os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set")
    os.chdir(workdir)
    modes = MODES
    slot = 6 * PERIOD
    plain = [("read", slot), ("verify", slot)] * 3
    schedule = Schedule()
    cases = {"plain": [schedule.add(mode, length) for mode, length in plain]}
    if args.coupling:
        cases["neighbours at 75 ohm"] = [schedule.add(mode, length) for mode, length in plain]
        cases["neighbours at 30 kohm"] = [schedule.add(mode, length) for mode, length in plain]
        # the first read waits out the verify before it; the next five follow each other
        # every three clocks
        cases["read after read"] = [schedule.add("read", 6 * PERIOD)] + \
            [schedule.add("read", 3 * PERIOD) for _ in range(5)]
    initial = [spread("read", k) for k in range(COLUMNS)]
    bench = Bench(workdir, schedule, initial)

    if not args.coupling:
        state = search(bench, cases["plain"], range(COLUMNS), {})
        results, worst, missing = report(state, modes)
        for mode in modes:
            for k in range(COLUMNS):
                print(f"{mode}_kohm = {results[(k, mode)] / 1000:.5g}")
        print(f"resolution_pct = {'unmeasured' if worst is None else f'{worst:.4g}'}")
        print(f"unbracketed = {missing}")
        return

    searched = (0, COLUMNS - 1)
    plain_state = search(bench, cases["plain"], range(COLUMNS), {})
    reference, worst, missing = report(plain_state, modes, " plain")
    shifts = []
    for label, fixed_value in (("neighbours at 75 ohm", 75.0), ("neighbours at 30 kohm", 30000.0), ("read after read", None)):
        fixed = {k: (fixed_value if fixed_value else reference[(k, "read")]) for k in range(COLUMNS)}
        case_modes = modes if fixed_value else ("read",)
        state = search(bench, cases[label], searched, fixed, start=plain_state)
        results, case_worst, case_missing = report(state, case_modes, f" {label}", shared=False)
        worst = case_worst if worst is None else worst if case_worst is None else max(worst, case_worst)
        missing += case_missing
        if fixed_value == 75.0:
            print(f"sl_rise_mv = {1000 * bench.sl_peak[COLUMNS - 1]:.4g}")
        for (k, mode), value in results.items():
            shift = 100 * (value - reference[(k, mode)]) / reference[(k, mode)]
            shifts.append(abs(shift))
            print(f"column {k} {mode} {label}: {value / 1000:.4f} kohm, {shift:+.2f}%")
    print(f"shift_pct = {max(shifts):.4g}")
    print(f"resolution_pct = {'unmeasured' if worst is None else f'{worst:.4g}'}")
    print(f"unbracketed = {missing}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"thresholds: {error}")
