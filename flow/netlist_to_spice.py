#!/usr/bin/env python3
"""Write a flat gate netlist from Yosys as one SPICE subcircuit of kit cells.

Yosys's own write_spice takes pin order from Liberty, which differs from the
kit's SPICE subcircuits, so pins are matched here by name.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(paths):
    ports = {}
    for path in paths:
        text = Path(path).read_text(errors="replace").replace("\n+", " ")
        for name, rest in re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text):
            ports[name] = [word for word in rest.split() if "=" not in word]
    return ports


def spice_net(name):
    name = name.strip()
    name = re.sub(r"\[(\d+)\]$", r"\1", name.lstrip("\\"))
    return re.sub(r"[^\w]", "_", name).lower()


def read_netlist(path, top):
    text = re.sub(r"/\*.*?\*/|//.*", "", Path(path).read_text())
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        sys.exit(f"no module {top} in {path}")
    body = module[2]

    # buses in declaration order, each from its top bit down
    buses = {}
    for direction, width, names in re.findall(r"\b(input|output)\s+(?:wire\s+)?(\[\d+:\d+\])?\s*([^;]+);", body):
        for name in (part.strip().lstrip("\\") for part in names.split(",")):
            if width:
                high, low = map(int, width[1:-1].split(":"))
                bits = [(name, bit) for bit in range(high, low - 1, -1)]
            else:
                split = re.fullmatch(r"(.+)\[(\d+)\]", name)
                bits = [(split[1], int(split[2]))] if split else [(name, None)]
            for base, bit in bits:
                buses.setdefault(base, []).append(bit)
    ports = []
    for base, bits in buses.items():
        ports += [base if bit is None else f"{base}[{bit}]" for bit in sorted(bits, key=lambda bit: -1 if bit is None else -bit)]

    assigns = re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body)
    cells = re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S)
    return ports, assigns, cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--kit", nargs="+", required=True)
    options = parser.parse_args()

    order = kit_ports(options.kit)
    ports, assigns, cells = read_netlist(options.netlist, options.top)
    if assigns:
        sys.exit(f"{options.netlist} still has {len(assigns)} assign statements: run insbuf before writing it")

    lines = [f"* {options.top} as kit cells, written from {Path(options.netlist).name}", ""]
    lines.append(f".subckt {options.name} vdd vss " + " ".join(spice_net(port) for port in ports))

    for number, (cell, instance, pins) in enumerate(cells):
        if cell not in order:
            sys.exit(f"{cell} is not in the kit's SPICE")
        connected = {pin: spice_net(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        nodes = []
        for pin in order[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connected and connected[pin]:
                nodes.append(connected[pin])
            else:
                nodes.append(f"open_{number}_{pin.lower()}")
        lines.append(f"x{number} " + " ".join(nodes) + f" {cell}")

    lines += [f".ends {options.name}", ""]
    Path(options.spice).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
