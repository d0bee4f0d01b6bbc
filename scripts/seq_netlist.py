#!/usr/bin/env python3
"""Write the Yosys netlist of the wake sequencer as a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
FLOP_OUTPUTS = ("Q", "Q_N")


def read_cell_pins(path):
    with open(path) as cells:
        text = cells.read()

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(name, bits):
    if len(bits) == 1:
        return {bits[0]: spice_name(name)}
    return {bit: spice_name(name) + str(index) for index, bit in enumerate(bits)}


class NetNames:
    def __init__(self, module):
        self.names = {}
        self.taken = set()
        self.count = 0

        # ports first, then named wires, then numbered nets
        for name, port in module["ports"].items():
            self.add_bits(name, port["bits"], is_port=True)
        for name, net in module["netnames"].items():
            if not net["hide_name"]:
                self.add_bits(name, net["bits"])

    def name_buffers(self, module):
        # a buffered net takes the name of its source
        for cell in module["cells"].values():
            if re.fullmatch(CELL_PREFIX + r"(clk)?buf_\d+", cell["type"]):
                source = cell["connections"]["A"][0]
                if source in self.names:
                    self.add_bits(self.names[source] + "_buf", cell["connections"]["X"])

    def add_bits(self, name, bits, is_port=False):
        for bit, net in bit_names(name, bits).items():
            if isinstance(bit, str):
                if is_port:
                    sys.exit(f"port {name} is tied to a constant, insert a tie cell")
                continue
            if bit in self.names:
                if is_port:
                    sys.exit(f"ports {self.names[bit]} and {net} share a net, insert a buffer")
                continue
            if net.lower() in self.taken:
                continue
            self.names[bit] = net
            self.taken.add(net.lower())

    def get(self, bit):
        if isinstance(bit, str):
            sys.exit(f"constant {bit} on a cell pin, map constants to tie cells first")
        if bit not in self.names:
            self.count += 1
            while f"n{self.count}" in self.taken:
                self.count += 1
            self.names[bit] = f"n{self.count}"
            self.taken.add(self.names[bit])
        return self.names[bit]

    def unused(self, stem):
        name = stem.lower()
        while name in self.taken:
            name += "_"
        self.taken.add(name)
        return name


def port_list(module, nets):
    pins = []
    for port in module["ports"].values():
        # buses are listed MSB first
        pins += [nets.get(bit) for bit in reversed(port["bits"])]
    return pins + ["vddd", "vss"]


def pin_directions(design, kind):
    ports = design["modules"].get(kind, {}).get("ports", {})
    return {pin: port["direction"] for pin, port in ports.items()}


def instance_lines(design, module, nets, cell_pins):
    lines = []
    instances = set()
    gate_count = 0

    for cell in module["cells"].values():
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in cell_pins:
            sys.exit(f"cell {kind} is not in the kit cell netlist")
        connections = cell["connections"]
        directions = pin_directions(design, kind)

        output = next((pin for pin in FLOP_OUTPUTS if connections.get(pin)), None)
        if kind.startswith(CELL_PREFIX + "df") and output:
            instance = "X" + nets.get(connections[output][0]) + "_reg"
        else:
            gate_count += 1
            instance = f"Xg{gate_count}"
        if instance.lower() in instances:
            sys.exit(f"instance name {instance} used twice")
        instances.add(instance.lower())

        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                bits = connections[pin]
                if len(bits) != 1:
                    sys.exit(f"{kind} pin {pin} has {len(bits)} bits")
                nodes.append(nets.get(bits[0]))
            elif directions.get(pin) == "output":
                nodes.append(nets.unused(f"{instance[1:]}_{pin}"))
            else:
                sys.exit(f"{kind} input {pin} is not connected")
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            sys.exit(f"{kind} pins {sorted(unknown)} are not in the kit cell netlist")

        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="raife_seq")
    parser.add_argument("--cells", default=KIT_CELLS, help="kit cell SPICE netlist")
    args = parser.parse_args()

    with open(args.netlist) as netlist:
        design = json.load(netlist)
    module = design["modules"].get(args.top)
    if module is None:
        sys.exit(f"module {args.top} not found in {args.netlist}")
    for name, cell in module["cells"].items():
        if cell["type"] in design["modules"] and not design["modules"][cell["type"]].get(
            "attributes", {}
        ).get("blackbox"):
            sys.exit(f"instance {name} of {cell['type']} is not flattened")

    cell_pins = read_cell_pins(args.cells)
    nets = NetNames(module)
    nets.name_buffers(module)
    ports = port_list(module, nets)
    instances = instance_lines(design, module, nets, cell_pins)

    # No .include of the kit cells here because every testbench includes them next to
    # the corner models.
    header = [
        f"* {args.top}: wake sequencer on sky130_fd_sc_hd cells",
        f"* Generated by scripts/seq_netlist.py from {os.path.basename(args.netlist)}, do not edit",
        "",
    ]
    body = [f".subckt {args.top} {' '.join(ports)}", *instances, f".ends {args.top}", ""]

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as out:
        out.write("\n".join(header + body))


if __name__ == "__main__":
    main()
