#!/usr/bin/env python3
# sensing model bench
import math
import os
import re
import resource
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import sense  # noqa: E402
from ngspice_session import SimulationError, crossing, value_at  # noqa: E402
from search import MODES, Divider, cut_errors  # noqa: E402
from thresholds import (PERIOD, ROOT, Bench, Schedule, inline, kit_cells, report, search,  # noqa: E402
                        spread, subcircuits)

SLICES = 12
SEED = 7
# reads of the read-path runs, the first of each mode spread: without mismatch, for the
# offset that the slices share in each mode, and with it, for the spread of the read offset
SHARED_PLAN = [("read", 3), ("verify", 3)]
MISMATCH_PLAN = [("read", 5)]
# SAEN for a whole clock, then a clock in which the comparators reset
SLOT = {"read": 15e-9, "verify": 20e-9}
# first read of each mode: the slices spread over this range, which holds every corner's
# thresholds, with neighbouring slices 8 to 9% apart
BLOCK_SPREAD = {"read": (1400.0, 3600.0), "verify": (8000.0, 20000.0)}
SAEN_AFTER = {"read": 5e-9, "verify": 10e-9}
# half-width of the grid of bitline leads, about the shared offset, over which the
# mismatch run spreads its decisions
GRID = 0.03
# blown population
MEDIAN = 20000.0
SIGMA_LN = 0.3
MEDIANS = (5000.0, 7500.0, 10000.0, 15000.0, 20000.0, 30000.0)
# load-branch ramps: slow enough that the bitline's charging current stays near 0.2% of its read current
RAMP = 400e-9
SL_RAMP = 12e-3


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise ValueError("the header does not set MC_MM_SWITCH=0 exactly once")
    seeded, count = re.subn(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", switched)
    if count != 1:
        raise ValueError("the header does not give one seed")
    return seeded


def block_spread(mode, slice_index):
    """First-read resistance of a slice, spread over its mode's range in a scrambled order."""
    low, high = BLOCK_SPREAD[mode]
    return low * (high / low) ** (((5 * slice_index) % SLICES) / (SLICES - 1))


def pooled_resistance(points, target):
    """Fuse resistance at which the spread read's points, as (bitline lead, resistance)
    pairs of every slice, reach a bitline lead, interpolated in log R."""
    points = sorted(points)
    for (lead_low, r_low), (lead_high, r_high) in zip(points, points[1:]):
        if lead_low <= target <= lead_high and lead_high > lead_low:
            share = (target - lead_low) / (lead_high - lead_low)
            return math.exp(math.log(r_low) + share * (math.log(r_high) - math.log(r_low)))
    raise ValueError(f"the spread read does not reach a lead of {1000 * target:+.2f} mV")


def level_point(sweep, values, level):
    """Sweep value at which a rising waveform first reaches a level, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return sweep[index - 1] + share * (sweep[index] - sweep[index - 1]), index - 1, share
    raise ValueError(f"the sweep never reaches {level:.4f} V")


def branch(sweep, currents, bitline, vdd, level):
    """Load and MN2 resistance of one column where its bitline stands at the level, from
    a sweep of X: (VDD - BL) / I and (BL - X) / I."""
    x, index, share = level_point(sweep, bitline, level)
    current = abs(currents[index] + share * (currents[index + 1] - currents[index]))
    if current <= 0:
        raise ValueError("no current at the decision level")
    return (vdd - level) / current, (level - x) / current


def resistance_at(currents, voltages, current):
    """Voltage over current at one current, interpolated along a current sweep."""
    for index in range(1, len(currents)):
        if currents[index - 1] <= current <= currents[index]:
            share = (current - currents[index - 1]) / (currents[index] - currents[index - 1])
            return (voltages[index - 1] + share * (voltages[index] - voltages[index - 1])) / current
    raise ValueError(f"the sweep does not reach {1000 * current:.3f} mA")


def worst_error_pct(model, transistors):
    """Largest absolute difference of the model from the transistors, in percent, by column."""
    if not transistors or set(model) != set(transistors):
        raise ValueError("model and transistors do not cover the same columns")
    return max(100 * abs(model[k] - transistors[k]) / transistors[k] for k in transistors)


def spread_stats(values, least):
    """Mean and sample standard deviation, from at least a given number of values."""
    if len(values) < least:
        raise ValueError(f"only {len(values)} values, {least} needed")
    return statistics.fmean(values), statistics.stdev(values)


def deck(workdir, name, circuit, header, params, extra=()):
    """Write a block deck: title, header, cells, parameters and sources, then the circuit."""
    with open(os.path.join(ROOT, "benches", circuit)) as handle:
        title, body = handle.read().replace("$ROOT", ROOT).split("\n", 1)
    body = inline(body)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        defined = set(subcircuits(handle.read()))
    body = body.replace("\n.end\n", "\n", 1)
    body += "\n* kit cells of the bench\n" + "\n".join(kit_cells(body, defined)) + "\n.end\n"
    lines = [title, f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items())]
    lines += list(extra)
    path = os.path.join(workdir, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    return path


def wordline_share(netlist, cell="slice"):
    """Subcircuit rwl_share (RWL MID VSS) of one column's load on RWL, taken from the slice
    in the netlist that the bench runs, so that it follows the slice: each device whose
    gate is RWL, with its drain and source at MID, and every capacitance on RWL, to VSS."""
    inside, found = False, False
    devices, wiring = [], 0.0
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, found = True, True
            if "RWL" not in words[2:] or "VSS" not in words[2:]:
                raise ValueError(f"subcircuit {cell} has no RWL or VSS port")
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        nets = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "Xx" and len(nets) == 5 and nets[1] == "RWL":
            if nets[3] != "VSS" or "nfet" not in nets[4]:
                raise ValueError(f"{words[0]} on RWL is not an NMOS in VSS")
            params = " ".join(word for word in words[1:] if "=" in word)
            devices.append(f"{words[0]} MID RWL MID VSS {nets[4]} {params}")
        elif words[0][0] in "Cc" and "RWL" in nets[:2] and nets[0] != nets[1]:
            try:
                wiring += float(nets[2])
            except (IndexError, ValueError):
                raise ValueError(f"capacitor {words[0]} on RWL has no plain value") from None
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise ValueError(f"no device of {cell} has its gate on RWL")
    lines = [".subckt rwl_share RWL MID VSS"] + devices + [f"CW RWL VSS {wiring:.6g}", ".ends rwl_share"]
    return lines


def control_sources(slots):
    """PWL sources of the read schedule's control lines, each through a kit driver."""
    def pwl(active, level_on, level_off):
        points = [f"0 {level_off}"]
        for mode, start, _ in slots:
            on, off = active(mode, start)
            if on is None:
                continue
            points += [f"{on:.4g} {level_off}", f"{on + 0.1e-9:.4g} {level_on}",
                       f"{off:.4g} {level_on}", f"{off + 0.1e-9:.4g} {level_off}"]
        return "pwl(" + " ".join(points) + ")"

    def window(mode, start):
        return start, start + SAEN_AFTER[mode] + PERIOD / 2

    return [f"VBPRE blpre_s 0 {pwl(window, '0', '{vdd}')}",
            f"VRWLEN rwl_en_s 0 {pwl(window, '{vdd}', '0')}",
            "VSTRS strong_s 0 " + pwl(lambda m, s: window(m, s) if m == "read" else (None, None), "0", "{vdd}"),
            "VWEAKS weak_s 0 " + pwl(lambda m, s: window(m, s) if m == "verify" else (None, None), "0", "{vdd}"),
            "VSAENS saen_s 0 " + pwl(lambda m, s: (s + SAEN_AFTER[m], s + SAEN_AFTER[m] + PERIOD), "{vdd}", "0")]


def probit_fit(pairs, step=0.0005):
    """Mean and standard deviation of the offsets of many slices, from their decisions as
    (bitline lead, DOUT) pairs: the maximum-likelihood normal whose share below each lead
    is the chance of a 1 there, searched on a grid of the given step in volts."""
    if len({dout for _, dout in pairs}) < 2:
        raise ValueError("the decisions are all alike, so they give no spread")
    leads = [lead for lead, _ in pairs]
    span = max(leads) - min(leads)
    best = None
    for i in range(int(span / step) + 1):
        mean = min(leads) + i * step
        for j in range(1, int(span / step / 2) + 1):
            sigma = j * step
            total = 0.0
            for lead, dout in pairs:
                chance = min(max(sense.normal_cdf((lead - mean) / sigma), 1e-12), 1 - 1e-12)
                total += math.log(chance if dout else 1 - chance)
            if best is None or total > best[0]:
                best = (total, mean, sigma)
    return best[1], best[2]


def shared_interval(pairs):
    """Bitline-lead interval that the decisions of slices sharing one offset leave, as
    sorted (lead, DOUT) pairs: around the cuts with the fewest decisions on the wrong side,
    from the lead below the cut to the one above it. None while all decided alike."""
    if len({dout for _, dout in pairs}) < 2:
        return None
    wrong = cut_errors(pairs)
    fewest = min(wrong.values())
    cuts = [cut for cut, count in wrong.items() if count == fewest]
    return min(pairs[cut - 1][0] for cut in cuts), max(pairs[cut][0] for cut in cuts)


def read_path(session, workdir, header, plan, shared, about=None):
    """Search the slices' comparator offset against the bitline, mode by mode as the plan
    lists them (mode, reads), the first read of a mode spread. With shared, the slices have
    no mismatch and share one offset, which every later read cuts finely, and the offsets are
    returned by mode as (value, half-width). Otherwise the later reads step the slices over
    a grid of leads about the given offsets, and every decision is returned as (lead, DOUT).
    Also returns VREF as a share of VDD and RWL just before SAEN, averaged over the slices and
    reads of each mode, and each read's fuse, bitline, SL and VDD just before SAEN."""
    slots, start = [], 2e-9
    for mode, reads in plan:
        for _ in range(reads):
            slots.append((mode, start, SLOT[mode]))
            start += SLOT[mode]
    modes = [mode for mode, _ in plan]
    fuses = {k: block_spread(slots[0][0], k) for k in range(SLICES)}
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        share = wordline_share(handle.read())
    path = deck(workdir, "read_path.sp", "model_read_path.sp", header,
                {f"rfuse{k}": fuses[k] for k in range(SLICES)}, control_sources(slots) + share)
    session.load(path)
    saves = ["vdd", "vref", "sl", "rwl", "saen"] + \
        [f"xs{k}.{name}" for k in range(SLICES) for name in ("bl", "strobe", "sb", "vr")] + \
        [f"x{k}" for k in range(SLICES)] + [f"dout{k}" for k in range(SLICES)]
    for first in range(0, len(saves), 8):
        session.command("save " + " ".join(f"v({name})" for name in saves[first:first + 8]))

    dividers, pooled, points, searched = {}, {mode: [] for mode in modes}, {mode: [] for mode in modes}, {mode: [] for mode in modes}
    aimed, missed, douts = {}, {}, {}
    kept = {mode: {"vref_ratio": [], "rwl": [], "sb_step": [], "vr_step": []} for mode in modes}
    before = {mode: [] for mode in modes}
    started = False
    for index, (mode, start, length) in enumerate(slots):
        count = sum(1 for other, _, _ in slots[:index] if other == mode)
        first = count == 0
        interval = shared_interval(sorted(pooled[mode])) if shared and not first else None
        if shared and not first and interval is None:
            raise ValueError(f"every slice decided alike in {mode} mode; widen the spread")
        for k in range(SLICES):
            if first:
                fuses[k] = block_spread(mode, k)
                if index > 0:
                    session.command(f"alter rf{k} = {fuses[k]:.6g}")
                continue
            if shared:
                low, high = interval
                aimed[k] = low + (high - low) * (((5 * k) % SLICES) + 0.5) / SLICES
            else:
                # each read covers one stretch of the grid, every slice at its own lead in it
                reads = sum(1 for other, _, _ in slots if other == mode) - 1
                place = (count - 1 + (((5 * k) % SLICES) + 0.5) / SLICES) / reads
                aimed[k] = about[mode] + GRID * (2 * place - 1)
            if count == 1:
                fuses[k] = pooled_resistance(points[mode], aimed[k])
            else:
                # the divider, fitted at the last read, misses by about what it missed then
                fuses[k] = dividers[k].resistance(aimed[k] - missed[k])
            session.command(f"alter rf{k} = {fuses[k]:.6g}")
        session.command("delete all")
        if index + 1 < len(slots):
            session.command(f"stop when time > {slots[index + 1][1] * 1e9:.6g}n")
        if not started:
            session.command(f"tran 100p {(slots[-1][1] + slots[-1][2]) * 1e9:.6g}n")
            started = True
        else:
            session.command("resume")
        time = session.vector("time")
        vector = {name: session.vector(f"v({name})") for name in saves}
        half = value_at(time, vector["vdd"], start) / 2
        saen = crossing(time, vector["saen"], half, start)
        for k in range(SLICES):
            strobe = crossing(time, vector[f"xs{k}.strobe"], half, saen)
            if strobe > start + length:
                raise SimulationError(f"the strobe of slice {k} rose outside its read")
            # the sample gates close on SB and VR as SAEN rises: the bitline, VREF and the
            # column's nodes are taken just before, the instant at which the settling is taken
            sample = saen - 50e-12
            at = {name: value_at(time, vector[name], sample) for name in ("vdd", "vref", "sl", "rwl")}
            bl = value_at(time, vector[f"xs{k}.bl"], sample)
            x = value_at(time, vector[f"x{k}"], sample)
            dout = value_at(time, vector[f"dout{k}"], start + length - 0.3e-9) > half
            delta = bl - at["vref"]
            dividers[k] = Divider.fit(fuses[k], bl, bl, at["vref"], x, at["sl"], at["vdd"])
            douts[k] = dout
            pooled[mode].append((delta, int(dout)))
            missed[k] = delta - aimed[k] if count >= 2 and shared else 0.0
            if first:
                points[mode].append((delta, fuses[k]))
            else:
                searched[mode].append((delta, int(dout)))
            kept[mode]["vref_ratio"].append(at["vref"] / at["vdd"])
            kept[mode]["rwl"].append(at["rwl"])
            # steps that the closing gates give SB and VR, seen just before the strobe
            kept[mode]["sb_step"].append(value_at(time, vector[f"xs{k}.sb"], strobe - 50e-12) - bl)
            kept[mode]["vr_step"].append(value_at(time, vector[f"xs{k}.vr"], strobe - 50e-12) - at["vref"])
            before[mode].append((fuses[k], bl, at["sl"], at["vdd"]))
        print(f"read path: read {index + 1} of {len(slots)} ({mode}), slice 0 at {fuses[0]:.0f} ohm, "
              f"BL - VREF {1000 * (dividers[0].bl(fuses[0]) - dividers[0].vr):+.2f} mV, "
              f"SB - BL {1000 * kept[mode]['sb_step'][-SLICES]:+.2f} mV, "
              f"VR - VREF {1000 * kept[mode]['vr_step'][-SLICES]:+.2f} mV, DOUT {int(douts[0])}", file=sys.stderr)

    offsets = {}
    for mode in modes:
        if shared:
            low, high = shared_interval(sorted(pooled[mode]))
            offsets[mode] = [((low + high) / 2, (high - low) / 2)]
            continue
        offsets[mode] = sorted(searched[mode])
    means = {mode: {key: statistics.fmean(values) for key, values in kept[mode].items()} for mode in modes}
    session.command("remcirc")
    return offsets, means, before


def settling(samples, r_load, r_mn2):
    """Mean rise that the bitlines still had to make at SAEN: each read's settled level,
    from its fuse, SL and VDD through the load and MN2, less its level just before SAEN."""
    if not samples:
        raise ValueError("no bitline samples before SAEN")
    return statistics.fmean(sense.settled_bitline(fuse, r_load, r_mn2, sl, vdd) - bl for fuse, bl, sl, vdd in samples)


def load_branch(session, workdir, header, rwl, rnoise, strap):
    """Slow ramps of the slices' X in both modes and of the SL pull-down's current, a strap
    pitch, then a .noise run of the sampling column. KLU breaks .noise, so this deck
    selects the sparse solver."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = deck(workdir, "load_branch.sp", "model_load.sp", header,
                {"rwl": rwl["read"], "rnoise": rnoise, "strap_w": strap[0], "strap_l": strap[1], "ramp": RAMP},
                [".option sparse"])
    session.load(path)
    ramps = {}
    for mode in MODES:
        session.command(f"alter vstr dc = {0 if mode == 'read' else vdd}")
        session.command(f"alter vweak dc = {vdd if mode == 'read' else 0}")
        session.command(f"alter vrwl dc = {rwl[mode]:.6g}")
        session.command("delete all")
        session.command(f"tran 4n {RAMP * 1e9:.6g}n")
        time = session.vector("time")
        ramps[mode] = {"x": session.vector("v(xs)"), "vdd": session.vector("v(vdd)"),
                       "bl": [session.vector(f"v(xs{k}.bl)") for k in range(SLICES)],
                       "i": [session.vector(f"i(vx{k})") for k in range(SLICES)]}
        if mode == "read":
            pulldown = {"i": SL_RAMP * time / RAMP, "v": session.vector("v(sl)"),
                        "strap": session.vector("v(strap)")}
    session.command(f"alter vrwl dc = {rwl['read']:.6g}")
    session.command("alter vstr dc = 0")
    session.command(f"alter vweak dc = {vdd}")
    session.command("op")
    session.command("noise v(xsn.sb, xsn.vr) vdds dec 10 1k 100g")
    noise = float(session.vector("onoise_total")[0])
    session.command("remcirc")
    return ramps, pulldown, noise


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set")
    os.chdir(workdir)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # transistors: every column in read mode, spread, placed and cut as in the threshold bench
    schedule = Schedule()
    slots = [schedule.add("read", 4 * PERIOD) for _ in range(3)]
    bench = Bench(workdir, schedule, [spread("read", k) for k in range(sense.COLUMNS)])
    state = search(bench, slots, range(sense.COLUMNS), {})
    transistors, resolution, missing = report(state, ("read",))
    transistors = {k: value for (k, _), value in transistors.items()}
    print(f"whole circuit: read thresholds {min(transistors.values()):.1f} to {max(transistors.values()):.1f} ohm, "
          f"resolution {resolution:.3g}%, {missing} unbracketed", file=sys.stderr)
    session = bench.session
    session.command("remcirc")
    print(f"CPU after the whole-circuit search: {cpu_seconds():.0f} s", file=sys.stderr)

    # block runs: the read path without and with mismatch, then the load branch with it
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = os.path.join(workdir, "header_mismatch.spice")
        with open(header, "w") as out:
            out.write(mismatch_header(handle.read(), SEED))
    offsets, means, before = read_path(session, workdir, os.environ["SIGNOFF_HEADER"], SHARED_PLAN, shared=True)
    print(f"CPU after the read path: {cpu_seconds():.0f} s", file=sys.stderr)
    spreads, _, _ = read_path(session, workdir, header, MISMATCH_PLAN, shared=False,
                              about={mode: offsets[mode][0][0] for mode in MODES})
    spread_mean, offset_sigma = probit_fit(spreads["read"])

    # decisions that a single lead separates give no spread finer than the grid's pitch,
    # so the pitch stands in as a bound
    pitch = 2 * GRID / (SLICES * (dict(MISMATCH_PLAN)["read"] - 1))
    if offset_sigma < pitch:
        print(f"offset sigma {1000 * offset_sigma:.2f} mV lies below the grid pitch; "
              f"{1000 * pitch:.2f} mV is used as its bound", file=sys.stderr)
        offset_sigma = pitch
    print(f"CPU after the read path with mismatch: {cpu_seconds():.0f} s", file=sys.stderr)
    with open(os.path.join(ROOT, "spice", "array.spice")) as handle:
        found = re.search(r"^RSL0 \S+ \S+ \S+ w=(\S+) l=(\S+)", handle.read(), re.M)
    if not found:
        raise ValueError("no SL strap in spice/array.spice")
    strap = (float(found.group(1)), float(found.group(2)))
    typical = statistics.fmean(transistors.values())
    ramps, pulldown, noise = load_branch(session, workdir, header, {m: means[m]["rwl"] for m in MODES}, typical, strap)
    session.close()
    print(f"CPU after the load branch and noise: {cpu_seconds():.0f} s", file=sys.stderr)
    r_segment = float(pulldown["strap"][-1]) / 1e-3

    # model, mode by mode
    paths, sigma = {}, {}
    for mode in MODES:
        offset = offsets[mode][0][0]
        vref = means[mode]["vref_ratio"] * vdd
        sweep = ramps[mode]

        # load and MN2 at the decision level, which holds the settling that they give
        rise = 0.0
        for _ in range(2):
            level = sense.decision_level(vref, offset, rise)
            branches = [branch(sweep["x"], sweep["i"][k], sweep["bl"][k], float(sweep["vdd"][0]), level)
                        for k in range(SLICES)]
            r_load, sigma_load = spread_stats([b[0] for b in branches], SLICES)
            r_mn2, sigma_mn2 = spread_stats([b[1] for b in branches], SLICES)
            rise = settling(before[mode], r_load, r_mn2)
        current = sense.COLUMNS * (vdd - level) / r_load
        r_pulldown = resistance_at(pulldown["i"], pulldown["v"], current)
        paths[mode] = sense.Path(vdd=vdd, vref=vref, offset=offset, settling=rise,
                                 r_load=r_load, r_mn2=r_mn2, r_pulldown=r_pulldown, r_segment=r_segment)
        sigma[mode] = (offset_sigma, sigma_load, sigma_mn2)
        print(f"{mode}: VREF {1000 * vref:.2f} mV, offset {1000 * offset:+.2f} mV (within {1000 * offsets[mode][0][1]:.2f} mV, "
              f"sigma {1000 * offset_sigma:.2f} mV about {1000 * spread_mean:+.2f} mV with mismatch), settling {1000 * rise:.3f} mV, "
              f"load {r_load:.1f} ohm (sigma {sigma_load:.1f}), MN2 {r_mn2:.1f} ohm (sigma {sigma_mn2:.1f}), "
              f"RWL {means[mode]['rwl']:.3f} V, pull-down {1000 * r_pulldown:.1f} mohm, strap pitch {1000 * r_segment:.2f} mohm",
              file=sys.stderr)

    model = {k: sense.threshold(paths["read"], k) for k in range(sense.COLUMNS)}
    verify = {k: sense.threshold(paths["verify"], k) for k in range(sense.COLUMNS)}
    for k in range(sense.COLUMNS):
        print(f"column {k}: model {model[k]:.1f} ohm, transistors {transistors[k]:.1f} ohm, "
              f"{100 * (model[k] - transistors[k]) / transistors[k]:+.2f}%; verify model {verify[k]:.1f} ohm")

    # spread of the threshold and the read-fail rate, at the highest threshold
    if not noise > 0:
        raise ValueError(f"the noise run gave {noise}")
    worst = max(model, key=model.get)
    spread_ohm = {mode: sense.threshold_sigma(paths[mode], sigma[mode][0], noise, sigma[mode][1], sigma[mode][2])
                  for mode in MODES}
    read_ln = spread_ohm["read"] / model[worst]
    verify_ln = spread_ohm["verify"] / verify[worst]
    rate = sense.read_fail(model[worst], read_ln, MEDIAN, SIGMA_LN)
    verified = sense.read_fail_verified(model[worst], read_ln, verify[worst], verify_ln, MEDIAN, SIGMA_LN)
    for median in MEDIANS:
        print(f"median {median / 1000:g} kohm: {1e6 * sense.read_fail(model[worst], read_ln, median, SIGMA_LN):.3g} ppm")
    print("noise is an estimate: a .noise run of one column while it samples, integrated to 100 GHz, "
          "because ngspice has no periodic noise analysis")

    print(f"threshold_error_pct = {worst_error_pct(model, transistors):.4g}")
    print(f"read_fail_ppm = {1e6 * rate:.4g}")
    print(f"read_fail_verified_ppm = {1e6 * verified:.4g}")
    print(f"model_read_kohm = {max(model.values()) / 1000:.5g}")
    print(f"model_verify_kohm = {max(verify.values()) / 1000:.5g}")
    print(f"offset_mv = {1000 * paths['read'].offset:.4g}")
    print(f"offset_sigma_mv = {1000 * sigma['read'][0]:.4g}")
    print(f"noise_uv = {1e6 * noise:.4g}")
    print(f"threshold_sigma_pct = {100 * read_ln:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"model: {error}")
