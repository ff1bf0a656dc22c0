#!/usr/bin/env python3
# Yosys JSON netlist to a SPICE subcircuit of kit cells
import argparse
import json
import os
import re
import sys

TOP = "sequencer"

# Subcircuit interface, buses flattened from bit 0 up
PORTS = [
    ("CLK", 1), ("RST_N", 1), ("RD", 1), ("TM_EN", 1), ("PGM", 1), ("A", 5), ("DIN", 1),
    ("BLPRE", 1), ("STRONG_N", 1), ("WEAK_N", 1), ("RWL_EN", 1), ("SAEN", 1),
    ("COMP_EN", 1), ("DCLR", 1), ("SL_PD", 1), ("SL_PGM", 1), ("PGM_COL", 24), ("PD", 24),
]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def fail(message):
    sys.exit(f"to_spice: error: {message}")


# Read the port order and the text of every kit subcircuit
def read_kit(path):
    ports = {}
    bodies = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = words[2:]
                bodies[current] = [line.rstrip()]
                in_header = True
                continue
            if current is None:
                continue
            bodies[current].append(line.rstrip())
            if in_header and words and words[0].startswith("+"):
                ports[current].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
            else:
                in_header = False
            if words and words[0].lower() == ".ends":
                current = None
    return ports, bodies


def flat_name(name, width, index):
    return name if width == 1 else f"{name}{index}"


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def main():
    parser = argparse.ArgumentParser(
        description="Write the Yosys netlist of the sequencer as a SPICE subcircuit of kit cells")
    parser.add_argument("netlist", nargs="?", default="build/rtl/sequencer.json")
    parser.add_argument("output", nargs="?", default="build/rtl/sequencer.spice")
    parser.add_argument("--kit", help="kit SPICE library (default from $PDK_ROOT)")
    args = parser.parse_args()

    kit = args.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            fail("PDK_ROOT is not set and --kit was not given")
        kit = os.path.join(os.environ["PDK_ROOT"],
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(kit):
        fail(f"kit SPICE library {kit} not found")
    kit_ports, kit_bodies = read_kit(kit)
    print(f"to_spice: {len(kit_ports)} subcircuits in {kit}")

    with open(args.netlist) as handle:
        design = json.load(handle)
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"module {TOP} not in {args.netlist}")

    # Check the interface against the netlist
    expected = {name: width for name, width in PORTS}
    found = {name: len(port["bits"]) for name, port in module["ports"].items()}
    if expected != found:
        fail(f"ports of {TOP} differ from the interface: netlist {found}, expected {expected}")

    # Name port nets first, then public nets, then the rest by number
    net_names = {}
    used = set(SUPPLIES.values())
    for name, width in PORTS:
        for index, bit in enumerate(module["ports"][name]["bits"]):
            if isinstance(bit, str):
                fail(f"port {name}[{index}] is tied to the constant {bit}")
            if bit in net_names:
                fail(f"ports {net_names[bit]} and {flat_name(name, width, index)} share one net")
            net_names[bit] = flat_name(name, width, index)
            used.add(net_names[bit])
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in net_names:
                continue
            candidate = spice_name(name if len(net["bits"]) == 1 else f"{name}_{index}")
            if candidate and candidate not in used:
                net_names[bit] = candidate
                used.add(candidate)

    def net(bit, where):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                fail(f"{where} is connected to the undefined value {bit}")
            return CONSTANTS[bit]
        if bit not in net_names:
            candidate = f"n{bit}"
            while candidate in used:
                candidate += "_"
            net_names[bit] = candidate
            used.add(candidate)
        return net_names[bit]

    # Write one instance per cell, in the kit's port order
    lines = []
    counts = {}
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_ports:
            fail(f"cell {name} of type {kind} is not a subcircuit of {kit}")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(kit_ports[kind])
        if unknown:
            fail(f"cell {name} ({kind}) has pins {sorted(unknown)} that the kit does not define")
        pins = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    fail(f"cell {name} pin {pin} has {len(bits)} bits")
                pins.append(net(bits[0], f"cell {name} pin {pin}"))
            elif directions.get(pin) == "output" or pin in ("Q_N", "HI", "LO"):
                pins.append(f"nc{number}_{pin}")
            else:
                fail(f"cell {name} ({kind}) leaves its input {pin} unconnected")
        # flip-flops are named after their output, so that a bench can reach their latches
        # whatever order synthesis gives the cells
        label = f"x{number}"
        if "__df" in kind and "Q" in connections:
            label = "xff_" + net(connections["Q"][0], f"cell {name} pin Q")
        lines.append(f"{label} " + " ".join(pins) + f" {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    # Assemble the subcircuit
    ports = [flat_name(name, width, index) for name, width in PORTS for index in range(width)]
    ports += ["VDD", "VSS"]
    header = [f"* Generated by synth/to_spice.py from {args.netlist}; do not edit",
              f"* {len(lines)} cells of sky130_fd_sc_hd, whose kit subcircuits are copied inside",
              ""]
    subckt = [".subckt " + TOP + " " + " ".join(ports)]

    # Nest the kit subcircuits, so the file stands alone and clashes with no copy outside
    cells = ["", "* kit cells"]
    for kind in sorted(counts):
        cells += kit_bodies[kind]
    text = "\n".join(header + subckt + lines + cells + [".ends " + TOP, ""])

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"to_spice: wrote {args.output} with {len(lines)} cells "
          f"({sum(v for k, v in counts.items() if '__df' in k)} flip-flops)")


if __name__ == "__main__":
    main()
