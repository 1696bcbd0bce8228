#!/usr/bin/env python3
"""SPICE writer for the synthesised imacol control logic."""

import argparse
import json
import os
import re
import sys
from collections import Counter

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_cell_pins(spice_path):
    """Return the pin order and transistor count of every kit cell."""
    pins = {}
    devices = {}
    current = None
    with open(spice_path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                pins[current] = [w for w in words[2:] if "=" not in w]
                devices[current] = 0
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xm":
                devices[current] += 1
    return pins, devices


def scalar_name(port, index, width):
    return port if width == 1 else f"{port}{index}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_netlist")
    parser.add_argument("spice_out")
    parser.add_argument("--top", default="imacol_ctrl")
    parser.add_argument("--subckt", default="ctrl")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    print(f"spice_ports: reading {args.json_netlist}")
    module = json.load(open(args.json_netlist))["modules"][args.top]
    cell_pins, cell_devices = read_cell_pins(args.cells)

    # Name every net, ports first
    names = {}
    ports = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            name = scalar_name(port, index, width)
            if not isinstance(bit, int):
                sys.exit(f"spice_ports: port {name} is tied to a constant")
            if bit in names:
                sys.exit(f"spice_ports: ports {names[bit]} and {name} share one net")
            names[bit] = name
            ports.append(name)

    for net, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\$"))
                names[bit] = f"n{bit}" if info.get("hide_name") else f"{clean}_{index}" if width > 1 else clean
    taken = Counter(names.values())
    for bit, name in names.items():
        if taken[name] > 1 and name not in ports:
            names[bit] = f"{name}_{bit}"

    # Write one instance a cell, power pins on the rails
    lines = ["* imacol control logic, sky130_fd_sc_hd cells", ""]
    # Put the supplies first: ngspice reads a late node named like a parameter (vdd) as that parameter's value.
    lines.append(f".subckt {args.subckt} vdd vss " + " ".join(ports))
    usage = Counter()
    constants = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"spice_ports: {kind} is not a kit cell")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                sys.exit(f"spice_ports: {cell_name} leaves pin {pin} open")
            bit = bits[0]
            if bit in ("0", "1"):
                constants += 1
                nodes.append("vss" if bit == "0" else "vdd")
            elif bit in ("x", "z"):
                sys.exit(f"spice_ports: {cell_name} pin {pin} is undriven")
            else:
                nodes.append(names[bit])
        label = re.sub(r"[^A-Za-z0-9_]", "_", cell_name.lstrip("\\$"))
        lines.append(f"x{label} " + " ".join(nodes) + f" {kind}")
        usage[kind] += 1
    lines.append(f".ends {args.subckt}")

    with open(args.spice_out, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Report the size
    cells = sum(usage.values())
    transistors = sum(cell_devices[kind] * n for kind, n in usage.items())
    print(f"spice_ports: wrote {args.spice_out} with {len(ports)} ports")
    print(f"spice_ports: {cells} cells, {transistors} transistors, {constants} pins on a rail")


if __name__ == "__main__":
    main()
