#!/usr/bin/env python3
# Block benches at the crossings

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/blocks/crossings.toml"
BUILD = "build/crossings"
TABLE = "doc/crossings.md"
BENCHES = ["slice_read", "level_shifter", "rwl_boost", "sense_ref", "match_keeper", "sl_driver", "por"]
CORNERS = ["tt", "ss", "ff", "fs", "sf", "fs_hot", "ff_low", "ss_high", "tt_reshigh", "tt_reslow"]

# Plan budgets that a block bench prints: (least, most, on the magnitude)
LIMITS = {
    ("slice_read", "read_kohm"): (1.5, 3.5, False),
    ("slice_read", "read_n75_kohm"): (1.5, 3.5, False),
    ("slice_read", "read_n30k_kohm"): (1.5, 3.5, False),
    ("slice_read", "verify_kohm"): (9.9, 16.6, False),
    ("slice_read", "verify_n75_kohm"): (9.9, 16.6, False),
    ("slice_read", "verify_n30k_kohm"): (9.9, 16.6, False),
    ("slice_read", "read_again_shift_pct"): (None, 2, True),
    ("slice_read", "read_n75_shift_pct"): (None, 2, True),
    ("slice_read", "read_n75_again_shift_pct"): (None, 2, True),
    ("slice_read", "read_n30k_shift_pct"): (None, 2, True),
    ("slice_read", "read_n30k_again_shift_pct"): (None, 2, True),
    ("slice_read", "verify_again_shift_pct"): (None, 2, True),
    ("slice_read", "verify_n75_shift_pct"): (None, 2, True),
    ("slice_read", "verify_n75_again_shift_pct"): (None, 2, True),
    ("slice_read", "verify_n30k_shift_pct"): (None, 2, True),
    ("slice_read", "verify_n30k_again_shift_pct"): (None, 2, True),
    ("slice_read", "vref_error_pct"): (None, 0.5, True),
    ("slice_read", "peak_over_vdd_mv"): (None, 100, False),
    ("slice_read", "lowest_node_mv"): (-300, None, False),
    ("level_shifter", "load_margin_x"): (1.5, None, False),
    ("rwl_boost", "rwl_high"): (2.6, 4.5, False),
    ("rwl_boost", "rwl_high_heavy"): (None, 4.5, False),
    ("rwl_boost", "rwl_peak"): (None, 4.5, False),
    ("rwl_boost", "rwl_peak_heavy"): (None, 4.5, False),
    ("rwl_boost", "rwl_max_powerup"): (None, 4.5, False),
    ("rwl_boost", "well_fwd_read_vdd"): (None, 0.3, False),
    ("rwl_boost", "well_fwd_read_rwl"): (None, 0.3, False),
    ("rwl_boost", "well_fwd_powerup_fast"): (None, 0.3, False),
    ("rwl_boost", "well_fwd_powerup_slow"): (None, 0.3, False),
    ("rwl_boost", "bot_over_vdd"): (None, 0.1, False),
    ("rwl_boost", "pg_over_vdd"): (None, 0.1, False),
    ("rwl_boost", "bot_min"): (-0.3, None, False),
    ("rwl_boost", "rwl_min"): (-0.3, None, False),
    ("sense_ref", "vref_accuracy_pct"): (None, 0.5, True),
    ("sense_ref", "divider_current_ua"): (None, 10, False),
    ("match_keeper", "keeper_margin_x"): (20, None, False),
    ("match_keeper", "pfb_min_ratio"): (0.9, None, False),
    ("match_keeper", "pfb_fall_ns"): (None, 10, False),
    ("sl_driver", "sl_far_mv"): (None, 50, False),
    ("sl_driver", "pulldown_ohm"): (None, 2, False),
    ("sl_driver", "program_ma"): (15, None, False),
    ("sl_driver", "shifter_margin"): (1.5, None, False),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
UNMEASURED = "unmeasured"
MEASURE_FAILED = "measure failed"


class Garbled(ValueError):
    pass


def parse_figures(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        failed = FAILED_MEASURE.match(line)
        if failed:
            figures.setdefault((failed[1] or failed[2]).lower(), []).append(MEASURE_FAILED)
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", value)
        if real:
            figures.setdefault(name, []).append(float(real[1]))
        elif value.lower() == UNMEASURED:
            figures.setdefault(name, []).append(UNMEASURED)
        elif value.lower() == "failed" and not match[3].strip():
            figures.setdefault(name, []).append(MEASURE_FAILED)
        else:
            raise Garbled(f"line {number} is no 'name = number': {line.strip()[:120]}")
    return figures


def limit_text(limit):
    least, most, magnitude = limit
    if magnitude:
        return f"within ±{most:g}"
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


def misses(values, limit):
    least, most, magnitude = limit
    numbers = [value for value in values if isinstance(value, float)]
    if magnitude:
        numbers = [abs(value) for value in numbers]
    return [value for value in numbers if (least is not None and value < least) or (most is not None and value > most)]


def cell_text(values, limit=None):
    numbers = [value for value in values if isinstance(value, float)]
    words = [value for value in values if not isinstance(value, float)]
    parts = []
    if numbers:
        low, high = min(numbers), max(numbers)
        parts.append(f"{low:.4g}" if low == high else f"{low:.4g}..{high:.4g}")
    for word in dict.fromkeys(words):
        count = words.count(word)
        parts.append(word + (f" ({count} times)" if count > 1 else ""))
    text = ", ".join(parts)
    if limit and numbers and misses(values, limit):
        text += " **miss**"
    return text


def run_folder(bench, corner):
    return os.path.join(BUILD, f"{bench}_{corner}")


def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip()}")
    # Keep git status from refreshing the index, which belongs to the integrator
    status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode:
        raise RuntimeError(f"git status failed: {status.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def run_one(bench, corner, command, commit):
    folder = run_folder(bench, corner)
    argv = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    start = time.time()
    with open(os.path.join(ROOT, folder + ".out"), "w") as output:
        process = subprocess.Popen(argv, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {
        "bench": bench, "corner": corner, "argv": argv, "command": command, "commit": commit,
        "returncode": os.waitstatus_to_exitcode(status),
        "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start,
    }
    with open(os.path.join(ROOT, folder + ".json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return record


def outcome(bench, corner):
    """The run's record with its figures, or its fault."""
    folder = run_folder(bench, corner)
    try:
        with open(os.path.join(ROOT, folder + ".json")) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        return {"bench": bench, "corner": corner, "fault": "not run", "figures": {}}
    with open(os.path.join(ROOT, folder + ".out")) as handle:
        printed = handle.read()
    record["fault"], record["figures"] = None, {}
    if record["returncode"]:
        said = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}\S*: (.*)$", printed)
        lines = [line for line in printed.splitlines() if line.strip()]
        record["fault"] = (said[1] if said else lines[-1] if lines else f"exit code {record['returncode']}")[:200]
    logs = []
    for place, _, names in os.walk(os.path.join(ROOT, folder, "spec", bench)):
        logs += [os.path.join(place, name) for name in names if name == "run.log"]
    if len(logs) != 1:
        record["fault"] = record["fault"] or f"{len(logs)} ngspice logs in {folder}"
        return record
    with open(logs[0], errors="replace") as handle:
        try:
            record["figures"] = parse_figures(handle.read())
        except Garbled as error:
            record["fault"] = f"garbled output, {error}"
    if not record["fault"] and not record["figures"]:
        record["fault"] = "no figure printed"
    return record


def corner_rows(config):
    rows = ["| Corner | Process | VDD | Temperature | Resistors, capacitors | VPGM |", "|---|---|---|---|---|---|"]
    for corner in config["corner"]:
        rows.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | {corner['temp']} C | "
                    f"{corner.get('res', 'typical')} | {corner['params']['vpgm']:.1f} V |")
    return rows


def write_table(records, benches, corners, path):
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    expected = {bench["name"]: [name.lower() for name in bench.get("may_fail", [])] for bench in config["bench"]}
    made = sorted({(record.get("command"), record.get("commit")) for record in records.values() if record.get("command")})
    lines = ["# Block benches at the corners and crossings", ""]
    for command, commit in made or [("(nothing ran)", commit_text())]:
        lines.append(f"Made by `{command}` at commit {commit}.")
    cpu = sum(record.get("cpu_s", 0) for record in records.values())
    lines += [
        "",
        "Each block bench in benches/blocks/ is run once at the five corners of the specification and at the five "
        "crossings that the plan allows, through `signoff sim` with benches/blocks/crossings.toml. "
        "That configuration has no rows and is kept out of signoff/, so CI never runs it. "
        f"The runs took {cpu / 60:.1f} CPU-minutes, at most two at a time.",
        "",
        "You can rerun it with `python3 tools/crossings.py`, limit it with `--bench` and `--corner` "
        "(comma lists), make only the runs that build/crossings does not hold yet with `--keep`, "
        "or rebuild this page from the runs kept there with `--table-only`. "
        "The script exits non-zero when a run could not be made, printed a garbled line, or left a figure unmeasured.",
        "",
        "## Corners",
        "",
        *corner_rows(config),
        "",
        "## Figures",
        "",
        "Every line `name = number` that a bench printed is listed, including the measures that its later figures are "
        "built from. A name printed more than once in a run (a search step) shows its lowest and highest value. "
        "A figure with a budget of the plan is marked **miss** where it falls outside that budget. The budgets "
        "are applied at every corner, although the plan states some of them at one corner only.",
        "",
        "| Bench | Figure | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    failures, found = [], []
    for bench in benches:
        cells = []
        for corner in corners:
            record = records[bench, corner]
            if record["fault"]:
                cells.append("failed: " + record["fault"].replace("|", "/"))
                failures.append(f"{bench} at {corner}: {record['fault']}")
            else:
                cells.append(f"ok, {record['cpu_s']:.0f} s CPU")
        lines.append(f"| {bench} | run | " + " | ".join(cells) + " |")
        names = list(dict.fromkeys(name for corner in corners for name in records[bench, corner]["figures"]))
        for name in names:
            limit = LIMITS.get((bench, name))
            cells = []
            for corner in corners:
                record = records[bench, corner]
                values = record["figures"].get(name)
                if values is None:
                    cells.append("run failed" if record["fault"] else "not printed")
                    continue
                cells.append(cell_text(values, limit))
                if limit and misses(values, limit):
                    found.append(f"{bench}.{name} at {corner}: {cell_text(values)} ({limit_text(limit)})")
                if name not in expected.get(bench, []) and any(not isinstance(value, float) for value in values):
                    failures.append(f"{bench}.{name} at {corner}: {cell_text(values)}")
            label = name + (f" ({limit_text(limit)})" if limit else "")
            lines.append(f"| {bench} | {label} | " + " | ".join(cells) + " |")
        for (owner, name), limit in LIMITS.items():
            if owner == bench and name not in names:
                failures.append(f"{bench}.{name} was printed at no corner ({limit_text(limit)})")
    lines += ["", "## Misses", ""]
    lines += [f"- {line}" for line in found] or ["No figure missed its budget."]
    lines += ["", "## Failures", ""]
    lines += [f"- {line}" for line in failures] or ["Every run was made and every figure was measured."]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return found, failures


def chosen(text, known, what):
    names = text.split(",") if text else known
    if unknown := [name for name in names if name not in known]:
        raise SystemExit(f"unknown {what}: {', '.join(unknown)}; known: {', '.join(known)}")
    return [name for name in known if name in names]


def recorded_command(argv):
    """The command line as anyone would run it from the project's root: an --out
    path is given relative to the root, or by its file name alone when it lies
    outside the project, so that no folder of the build machine is recorded."""
    def place(path):
        full = os.path.abspath(path)
        inside = os.path.commonpath([full, ROOT]) == ROOT
        return os.path.relpath(full, ROOT) if inside else os.path.basename(full)
    words, following = [], False
    for word in argv:
        if following:
            word, following = place(word), False
        elif word == "--out":
            following = True
        elif word.startswith("--out="):
            word = "--out=" + place(word[len("--out="):])
        words.append(word)
    return " ".join(["python3", "tools/crossings.py", *words])


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at every corner and crossing, and tabulate their figures.")
    parser.add_argument("--bench", help="benches, with commas between them")
    parser.add_argument("--corner", help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2, help="runs at a time")
    parser.add_argument("--keep", action="store_true", help="keep the runs recorded in build/crossings and make only the others")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs kept in build/crossings")
    parser.add_argument("--out", default=TABLE, help="markdown file to write")
    args = parser.parse_args()
    benches = chosen(args.bench, BENCHES, "bench")
    corners = chosen(args.corner, CORNERS, "corner")
    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)

    # Run every bench at every corner
    if not args.table_only:
        command = recorded_command(sys.argv[1:])
        commit = commit_text()
        jobs = [(bench, corner) for bench in benches for corner in corners]
        if args.keep:
            jobs = [job for job in jobs if not os.path.exists(os.path.join(ROOT, run_folder(*job) + ".json"))]
        print(f"running {len(jobs)} block bench runs, {args.jobs} at a time, into {BUILD}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            waiting = {pool.submit(run_one, bench, corner, command, commit): (bench, corner) for bench, corner in jobs}
            for done, future in enumerate(concurrent.futures.as_completed(waiting), 1):
                bench, corner = waiting[future]
                record = future.result()
                state = "ok" if record["returncode"] == 0 else f"exit code {record['returncode']}"
                print(f"[{done}/{len(jobs)}] {bench} at {corner}: {state}, {record['cpu_s']:.0f} s CPU, "
                      f"{record['wall_s']:.0f} s wall", flush=True)

    # Collect the figures and write the table
    records = {(bench, corner): outcome(bench, corner) for bench in benches for corner in corners}
    found, failures = write_table(records, benches, corners, args.out)
    print(f"wrote {args.out}: {len(found)} misses, {len(failures)} failures")
    for line in found:
        print(f"miss: {line}")
    for line in failures:
        print(f"failure: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
