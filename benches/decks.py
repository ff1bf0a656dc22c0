#!/usr/bin/env python3
# whole-circuit bench writer
"""Write the whole-circuit ngspice decks in benches/ from one clocked timeline.

Run from the project root: python3 benches/decks.py [--check]. With --check the
decks are compared with the committed ones and the script fails on a difference."""
import argparse
import os
import sys

COLUMNS = 24
PERIOD = 5.0                 # ns, 200 MHz
EDGE = 0.1                   # ns, source edge ahead of the kit buffers
HERE = os.path.dirname(os.path.abspath(__file__))

# pattern word: every nibble holds both values
WORD = 0x842184
INPUTS = ["CLK", "RST_N", "RD", "TM_EN", "PGM", "A0", "A1", "A2", "A3", "A4", "DIN"]


def bits(word):
    return [(word >> k) & 1 for k in range(COLUMNS)]


def edge(cycle):
    """Time of the CLK rising edge of a cycle, in ns."""
    return PERIOD * cycle + PERIOD / 2


class Timeline:
    """Input levels per cycle; a level set for a cycle changes at the start of that cycle,
    half a period ahead of its rising edge, and holds until changed."""

    def __init__(self):
        self.changes = {name: [] for name in INPUTS if name != "CLK"}
        self.initial = {name: 0 for name in self.changes}

    def set(self, cycle, **levels):
        for name, level in levels.items():
            if name == "A":
                for k in range(5):
                    self.changes[f"A{k}"].append((cycle, (level >> k) & 1))
            else:
                self.changes[name].append((cycle, level))

    def pwl(self, name):
        level = self.initial[name]
        points = [f"0 {'{vdd}' if level else 0}"]
        for cycle, new in sorted(self.changes[name]):
            if new == level:
                continue
            start = PERIOD * cycle
            if start > 0:
                points.append(f"{start:g}n {'{vdd}' if level else 0}")
            points.append(f"{start + EDGE:g}n {'{vdd}' if new else 0}")
            level = new
        return "pwl(" + " ".join(points) + ")"


def header(title, fuse, rfuse, vpgm="{vpgm}", vdd="{vdd}", params=""):
    lines = [
        title,
        f".include $ROOT/benches/{fuse}",
        ".include $ROOT/spice/array.spice",
        ".include $ROOT/spice/ullage_top.spice",
        "",
        "* fuse values",
    ]
    for k in range(0, COLUMNS, 6):
        lines.append(".param " + " ".join(f"rfuse{j}={rfuse[j]:g}" for j in range(k, k + 6)))
    lines += [
        "",
        "* supplies through 1 ohm; pin buffers on a supply of their own",
        f"VDDS vdd_s 0 {vdd}",
        "RDDS vdd_s vdd 1",
        f"VPGS vpgm_s 0 {vpgm}",
        "RPGS vpgm_s vpgm 1",
        f"VBUF vbuf 0 {vdd}",
        "",
    ]
    if params:
        lines += [f".param {params}", ""]
    return lines


def pins(timeline, clock=True):
    lines = ["* pins from kit buffers"]
    if clock:
        lines.append(f"VCLK clk_s 0 pulse(0 {{vdd}} {PERIOD / 2 - EDGE / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)")
    else:
        lines.append("VCLK clk_s 0 0")
    lines.append("XBCLK clk_s 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2")
    for name in timeline.changes:
        lines.append(f"V{name} {name.lower()}_s 0 {timeline.pwl(name)}")
        lines.append(f"XB{name} {name.lower()}_s 0 0 vbuf vbuf {name.lower()} sky130_fd_sc_hd__buf_2")
    return lines + [""]


def dut():
    douts = " ".join(f"dout{k}" for k in range(COLUMNS))
    lines = ["* device under test",
             "XTOP vdd vpgm 0 clk rst_n rd tm_en pgm a0 a1 a2 a3 a4 din",
             f"+ {douts} pfb ullage_top",
             "",
             "* loads: a kit flip-flop input and 20 fF on each DOUT, 0.5 pF on PFB"]
    for k in range(COLUMNS):
        lines.append(f"XLD{k} clk dout{k} 0 0 vbuf vbuf q{k} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"CLD{k} dout{k} 0 20f")
    lines += ["CPFB pfb 0 0.5p", ""]
    return lines


def control(save, tran_ns, body, step_ps=100):
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(save),
        f"tran {step_ps}p {tran_ns:g}n",
        "let half = v(vdd)[0] / 2",
        "let missing = 0",
        *body,
        ".endc",
        ".end",
        "",
    ]


UNMEASURED = -1e30


def measure(name, arguments):
    """One transient measure; a measure that fails leaves the sentinel and counts as missing."""
    return [f"let {name} = {UNMEASURED:g}",
            f"meas tran {name} {arguments}",
            f"let missing = missing + ({name} lt {UNMEASURED / 10:g})"]


def report(figure, value):
    """Print a figure, or a word that cannot be read as a number when a measure failed."""
    return ["if missing > 0",
            f"  echo \"{figure} = unmeasured\"",
            "else",
            f"  echo \"{figure} = ${value}\"" if value.startswith("&") else f"  echo \"{figure} = {value}\"",
            "end"]


def largest(result, names):
    """The largest of measured scalars, whatever their order."""
    lines = [f"let {result} = {UNMEASURED:g}"]
    for name in names:
        lines += [f"if {name} gt {result}", f"  let {result} = {name}", "end"]
    return lines


class Checks:
    """Numbered level and peak checks, and the error count built from them."""

    def __init__(self):
        self.lines = ["let errors = 0"]
        self.count = 0

    def _judge(self, name, wrong, label):
        self.lines.append(f"let wrong = ({wrong}) + ({name} lt {UNMEASURED / 10:g})")
        self.lines.append("if wrong > 0")
        self.lines.append(f"  echo \"miss: {label}\"")
        self.lines.append("  let errors = errors + 1")
        self.lines.append("end")

    def level(self, node, time_ns, expected, label):
        self.count += 1
        name = f"m{self.count}"
        self.lines += measure(name, f"find v({node}) at={time_ns:g}n")
        self._judge(name, f"({name} gt half) ne {expected}", f"{label} expected {expected}")

    def at_most(self, expression, start_ns, stop_ns, limit, label):
        self.count += 1
        name = f"m{self.count}"
        self.lines += measure(name, f"max {expression} from={start_ns:g}n to={stop_ns:g}n")
        self._judge(name, f"{name} gt {limit}", f"{label} above {limit}")


# program and read steps on the timeline, returning the next free cycle

def program(timeline, cycle, column, din=1, hold=4, next_column=None):
    """PGM high for hold cycles at column; A and DIN may move as PGM falls."""
    timeline.set(cycle, PGM=1, A=column, DIN=din)
    fall = cycle + hold
    timeline.set(fall, PGM=0)
    if next_column is not None:
        timeline.set(fall, A=next_column)
    return fall + 3


def read(timeline, cycle, verify=False, hold=2):
    timeline.set(cycle, RD=1, TM_EN=1 if verify else 0)
    timeline.set(cycle + hold, RD=0, TM_EN=0)
    return cycle + hold + 2


def reset(timeline, cycle):
    timeline.set(cycle, RST_N=0)
    timeline.set(cycle + 1, RST_N=1)
    return cycle + 2


def pattern():
    word = bits(WORD)
    ones = [k for k in range(COLUMNS) if word[k]]
    zeros = [k for k in range(COLUMNS) if not word[k]]
    timeline = Timeline()
    checks = Checks()
    timeline.set(2, RST_N=1)
    cycle = 3

    # program the 1 bits; A moves to an intact column as each PGM falls
    for index, column in enumerate(ones):
        cycle = program(timeline, cycle, column, next_column=zeros[index % len(zeros)])
    programmed = cycle

    # verify read: PD holds the word, PFB must stay high
    start = cycle
    cycle = read(timeline, cycle, verify=True, hold=7)
    for k in range(COLUMNS):
        checks.level(f"dout{k}", edge(start + 6), word[k], f"verify read bit {k}")
    checks.level("pfb", edge(start + 6), 1, "PFB after verify of the programmed word")

    # normal read after reset
    cycle = reset(timeline, cycle)
    start = cycle
    cycle = read(timeline, cycle)
    for k in range(COLUMNS):
        checks.level(f"dout{k}", edge(start + 3), word[k], f"normal read bit {k}")

    # normal read with VPGM at 0 V
    vpgm_off = edge(cycle)
    cycle += 4
    cycle = reset(timeline, cycle)
    start = cycle
    cycle = read(timeline, cycle)
    for k in range(COLUMNS):
        checks.level(f"dout{k}", edge(start + 3), word[k], f"read with VPGM at 0 V bit {k}")
    vpgm_on = edge(cycle)
    cycle += 4

    # refused program: RD and PGM rise together at address 27
    cycle = reset(timeline, cycle)
    refused = cycle
    timeline.set(cycle, RD=1, PGM=1, A=27, DIN=1)
    timeline.set(cycle + 2, RD=0)
    timeline.set(cycle + 8, PGM=0)
    for k in range(COLUMNS):
        checks.level(f"dout{k}", edge(cycle + 6), word[k], f"read with refused program bit {k}")
    cycle += 10

    # its verify must fail, because PD was cleared and nothing was written
    start = cycle
    cycle = read(timeline, cycle, verify=True, hold=7)
    checks.level("pfb", edge(start + 6), 0, "PFB after verify of a refused program")

    # verify requested during the last steps of a program of column ones[0]
    cycle = reset(timeline, cycle)
    fall = cycle + 6
    timeline.set(cycle, PGM=1, A=ones[0], DIN=1)
    timeline.set(fall, PGM=0)
    # the verify waits for idle, at most four cycles after PGM falls; PFB is judged
    # while RD and TM_EN still hold COMP_EN high
    timeline.set(fall + 1, RD=1, TM_EN=1)
    done = fall + 10
    timeline.set(done + 1, RD=0, TM_EN=0)
    for k in range(COLUMNS):
        checks.level(f"dout{k}", edge(done), word[k], f"verify after program bit {k}")
    # PD holds only ones[0], so the compare must fail
    checks.level("pfb", edge(done), 0, "PFB after verify requested during a program")
    cycle = done + 2
    stop = edge(cycle)

    # fuses: 1 bits blown, 0 bits intact, nothing changed after programming
    for k in range(COLUMNS):
        state = f"xtop.xarray.xf{k}.st"
        checks.level(state, edge(programmed), word[k], f"fuse {k} after programming")
        checks.level(state, stop - 1, word[k], f"fuse {k} at the end")
    for k in zeros:
        checks.at_most(f"v(xtop.xarray.xf{k}.im)", 0, edge(programmed), 1, f"current in intact fuse {k} (mA)")

    lines = header("* pattern bench", "efuse_blow.spice", [75] * COLUMNS,
                   vpgm=f"pwl(0 {{vpgm}} {vpgm_off:g}n {{vpgm}} {vpgm_off + 10:g}n 0 {vpgm_on:g}n 0 {vpgm_on + 10:g}n {{vpgm}})")
    lines += pins(timeline) + dut()
    save = [f"v(dout{k})" for k in range(COLUMNS)] + ["v(pfb)", "v(vdd)"]
    save += [f"v(xtop.xarray.xf{k}.st)" for k in range(COLUMNS)]
    save += [f"v(xtop.xarray.xf{k}.im)" for k in zeros]
    body = checks.lines + [f"echo \"checks = {checks.count}\""] + report("bit_errors", "&errors")
    return lines + control(save, stop, body, step_ps=250)


def threshold_search(mode, low, high, steps, sample_ns, stop_ns, setup, resistor="r.xtop.xarray.xf{k}.rfuse"):
    """Log bisection of every column at once; a column reading 1 lies above its threshold.

    Each step alters the fuse resistors and runs a fresh transient from reset, so the
    circuit is parsed once and a mismatch sample stays the same for the whole search."""
    body = [f"* {mode} mode", *setup, "let missing = 0"]
    for k in range(COLUMNS):
        body.append(f"let lo{k} = {low}")
        body.append(f"let hi{k} = {high}")
    body.append(f"repeat {steps}")
    for k in range(COLUMNS):
        body.append(f"  let mid{k} = sqrt(lo{k} * hi{k})")
        body.append(f"  alter {resistor.format(k=k)} = $&mid{k}")
    body += [f"  tran 200p {stop_ns:g}n", "  let half = v(vdd)[0] / 2"]
    for k in range(COLUMNS):
        body += ["  " + line for line in measure(f"out{k}", f"find v(dout{k}) at={sample_ns:g}n")]
        body += [f"  if out{k} gt half", f"    let hi{k} = mid{k}", "  else", f"    let lo{k} = mid{k}", "  end"]
    body.append("end")
    for k in range(COLUMNS):
        body += [f"let th{k} = sqrt(lo{k} * hi{k}) / 1000", f"echo \"column {k}\""] + report(f"{mode}_kohm", f"&th{k}")
    return body


def thresholds():
    # reset is released and RD sampled at the first edge, to keep each read short
    timeline = Timeline()
    timeline.set(0, RST_N=1, RD=1)
    lines = header("* thresholds bench", "efuse_static.spice", [1000] * COLUMNS)
    lines += pins(timeline)
    # TM_EN is a level held through each read, set per mode
    lines = [line.replace("VTM_EN tm_en_s 0 pwl(0 0)", "VTM_EN tm_en_s 0 dc 0") for line in lines]
    lines += dut()
    save = [f"v(dout{k})" for k in range(COLUMNS)] + ["v(vdd)"]
    # SAEN rises at edge(1) in read and edge(2) in verify. At ss the decision lands
    # after the falling edge that ends the read, so DOUT is sampled one clock later,
    # where the SR latch holds it.
    body = ["set num_threads=1", "save " + " ".join(save)]
    body += threshold_search("read", 800, 6250, 6, edge(2) + 2.4, edge(2) + 2.6, ["alter vtm_en dc = 0"])
    body += threshold_search("verify", 6400, 25000, 5, edge(3) + 2.4, edge(3) + 2.6,
                             ["tran 20p 1n", "let level = v(vdd)[0]", "alter vtm_en dc = $&level"])
    return lines + [".control", *body, ".endc", ".end", ""]


def program_current():
    timeline = Timeline()
    timeline.set(1, RST_N=1)
    timeline.set(2, PGM=1, A=0, DIN=1)
    rfuse = [100] + [75] * (COLUMNS - 1)
    lines = header("* program bench", "efuse_static.spice", rfuse)
    lines += pins(timeline) + dut()
    body = measure("current", f"avg v(xtop.xarray.xf0.im) from={edge(8):g}n to={edge(9):g}n")
    body += measure("others", f"max v(xtop.xarray.xf1.im) from={edge(8):g}n to={edge(9):g}n")
    body += report("fuse_current_ma", "&current") + report("neighbour_current_ma", "&others")
    save = ["v(xtop.xarray.xf0.im)", "v(xtop.xarray.xf1.im)", "v(vdd)"]
    return lines + control(save, edge(9) + 0.5, body)


def access():
    word = bits(WORD)
    timeline = Timeline()
    timeline.set(1, RST_N=1)
    timeline.set(2, RD=1)
    timeline.set(4, RD=0)
    rfuse = [10000 if bit else 75 for bit in word]
    lines = header("* access bench", "efuse_static.spice", rfuse)
    lines += pins(timeline) + dut()
    checks = Checks()
    body, delays = [], []
    for k in range(COLUMNS):
        if word[k]:
            body += measure(f"delay{k}", f"trig v(rd) val=$&half rise=1 targ v(dout{k}) val=$&half rise=1")
            delays.append(f"delay{k}")
        checks.level(f"dout{k}", edge(6), word[k], f"bit {k}")
    body += largest("slowest", delays) + checks.lines
    body += ["let access_ns = slowest * 1e9"] + report("bit_errors", "&errors") + report("rd_to_dout_ns", "&access_ns")
    save = [f"v(dout{k})" for k in range(COLUMNS)] + ["v(rd)", "v(vdd)"]
    return lines + control(save, edge(6) + 0.5, body, step_ps=100)


def verify_flip():
    timeline = Timeline()
    timeline.set(1, RST_N=1)
    # PGM rising with RD is refused but still writes PD[5], so one bit differs.
    # RD and TM_EN last two clocks only: the latched request must still run the
    # whole verify and hold COMP_EN long enough for PFB to fall.
    timeline.set(2, RD=1, TM_EN=1, PGM=1, A=5, DIN=1)
    timeline.set(4, RD=0, TM_EN=0, PGM=0)
    lines = header("* verify with one flipped bit", "efuse_static.spice", [75] * COLUMNS)
    lines += pins(timeline) + dut()
    body = measure("fall", "trig v(xtop.comp_en) val=$&half rise=1 targ v(pfb) val=$&half fall=1")
    body += ["let fall_ns = fall * 1e9"] + report("pfb_fall_ns", "&fall_ns")
    save = ["v(xtop.comp_en)", "v(pfb)", "v(vdd)"]
    return lines + control(save, edge(10), body)


def verify_hold():
    hold = 1000.0
    timeline = Timeline()
    timeline.set(1, RST_N=1)
    timeline.set(2, RD=1, TM_EN=1)
    end = int((edge(5) + hold) / PERIOD) + 3
    timeline.set(end, RD=0, TM_EN=0)
    lines = header("* verify of a matched word held", "efuse_static.spice", [75] * COLUMNS)
    lines += pins(timeline) + dut()
    body = measure("rise", "when v(xtop.comp_en)=$&half rise=1")
    body += [f"let until = rise + {hold:g}n"]
    body += measure("lowest", "min v(pfb) from=$&rise to=$&until")
    body += ["let ratio = lowest / v(vdd)[0]"] + report("pfb_min_ratio", "&ratio")
    save = ["v(xtop.comp_en)", "v(pfb)", "v(vdd)"]
    return lines + control(save, edge(end), body, step_ps=250)


def energy():
    timeline = Timeline()
    timeline.set(1, RST_N=1)
    timeline.set(3, RD=1)
    timeline.set(5, RD=0)
    lines = header("* read energy", "efuse_static.spice", [75] * COLUMNS)
    lines += pins(timeline) + dut()
    start, stop = edge(3) - PERIOD / 2, edge(3) + 3 * PERIOD
    body = ["let power = -(i(vdds) * v(vdd_s) + i(vpgs) * v(vpgm_s))",
            *measure("joules", f"integ power from={start:g}n to={stop:g}n"),
            "let read_pj = joules * 1e12", *report("read_pj", "&read_pj")]
    save = ["i(vdds)", "i(vpgs)", "v(vdd_s)", "v(vpgm_s)", "v(vdd)"]
    return lines + control(save, stop + 1, body, step_ps=100)


def powerup():
    timeline = Timeline()
    # VDD first, then VPGM; both off; VPGM first, then VDD
    vdd = "pwl(0 0 20n 0 120n {vdd} 300n {vdd} 350n 0 490n 0 590n {vdd})"
    vpgm = "pwl(0 0 150n 0 250n {vpgm} 300n {vpgm} 350n 0 380n 0 480n {vpgm})"
    lines = header("* power-up in both supply orders", "efuse_static.spice", [75] * COLUMNS, vpgm=vpgm, vdd=vdd)
    lines += pins(timeline, clock=False) + dut()
    body = ["let missing = 0"]
    for k in range(COLUMNS):
        body += measure(f"peak{k}", f"max v(xtop.xarray.xf{k}.im) from=0 to=620n")
    body += largest("peak", [f"peak{k}" for k in range(COLUMNS)]) + report("fuse_current_ma", "&peak")
    save = [f"v(xtop.xarray.xf{k}.im)" for k in range(COLUMNS)] + ["v(vdd)"]
    return lines + [".control", "set num_threads=1", "save " + " ".join(save), "tran 500p 620n", *body, ".endc", ".end", ""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="compare with the committed decks")
    args = parser.parse_args()
    decks = {"pattern.sp": pattern(), "thresholds.sp": thresholds(), "program.sp": program_current(),
             "access.sp": access(), "verify_flip.sp": verify_flip(), "verify_hold.sp": verify_hold(),
             "energy.sp": energy(), "powerup.sp": powerup()}
    stale = []
    for name, lines in decks.items():
        path = os.path.join(HERE, name)
        text = "\n".join(lines)
        if args.check:
            with open(path) as handle:
                if handle.read() != text:
                    stale.append(name)
            print(f"checked {name}")
        else:
            with open(path, "w") as handle:
                handle.write(text)
            print(f"wrote {name}")
    if stale:
        sys.exit("stale decks, rerun benches/decks.py: " + " ".join(stale))


if __name__ == "__main__":
    main()
