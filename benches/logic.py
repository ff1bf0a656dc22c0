#!/usr/bin/env python3
# Sequencer logic benches in Icarus
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "logic")
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
NETLIST = os.path.join(ROOT, "build", "rtl", "sequencer.synth.v")


class BenchError(Exception):
    pass


def work_folder(bench):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", bench)
    os.makedirs(folder, exist_ok=True)
    return folder


def run(command, folder):
    print("running: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")


def simulate(folder, sources, defines=()):
    program = os.path.join(folder, "bench.vvp")
    if os.path.exists(program):
        os.remove(program)
    run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", program, *sources], folder)
    run(["vvp", "-n", program], folder)


def rename_module(text, old, new):
    renamed, count = re.subn(rf"^module\s+{old}\b", f"module {new}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"expected one module {old} in the gate netlist, found {count}")
    return renamed


def sequencer_bench():
    folder = work_folder("sequencer")
    simulate(folder, [os.path.join(BENCHES, "sequencer_tb.sv"),
                      os.path.join(BENCHES, "sequencer_model.sv"), RTL])


def reset_bench():
    folder = work_folder("reset")
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "verilog")

    # Refuse a missing or stale netlist, because it would test another design
    if not os.path.exists(NETLIST):
        raise BenchError(f"{NETLIST} is missing; run make netlist")
    if os.path.getmtime(NETLIST) < os.path.getmtime(RTL):
        raise BenchError(f"{NETLIST} is older than {RTL}; run make netlist")

    # Rename the netlist's module so that both designs share one bench
    with open(NETLIST) as source:
        text = rename_module(source.read(), "sequencer", "sequencer_gates")
    gates = os.path.join(folder, "sequencer_gates.v")
    with open(gates, "w") as target:
        target.write(text)

    simulate(folder, [os.path.join(BENCHES, "reset_tb.sv"), RTL, gates,
                      os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v")],
             defines=["FUNCTIONAL", "UNIT_DELAY=#1"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sequencer", "reset"])
    bench = parser.parse_args().bench
    try:
        if bench == "sequencer":
            sequencer_bench()
        else:
            reset_bench()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
