#!/usr/bin/env python3
"""Turn a Yosys JSON netlist of SG13G2 standard cells into a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
RAILS = {"1": "VDD", "0": "VSS"}

# Estimated wire load of a net in a block of about a hundred cells, in fF
WIRE_BASE_FF = 2.0
WIRE_PER_LOAD_FF = 1.0


class NetlistError(Exception):
    pass


def default_cell_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell netlist {path}: {error}") from error

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def read_netlist(path):
    try:
        with open(path) as handle:
            netlist = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise NetlistError(f"{path} holds no Yosys modules")
    return netlist


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_") or "net"


def port_nets(module):
    """Subcircuit pins in port order, multi-bit ports MSB first, and the name of each port bit."""
    pins = []
    names = {}
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        offset = info.get("offset", 0)
        single = len(bits) == 1
        labelled = [(bit, port if single else f"{port}{offset + i}") for i, bit in enumerate(bits)]
        if not info.get("upto"):
            labelled.reverse()
        for bit, label in labelled:
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {label} is the constant {bit!r}; it needs a tie cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} share one net")
            names[bit] = label
            pins.append(label)
    return pins, names


def net_names(module, names):
    """Readable names for the internal nets, unique without regard to case."""
    taken = {name.lower() for name in names.values()} | {supply.lower() for supply in SUPPLIES}
    for netname, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for i, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(netname if len(bits) == 1 else f"{netname}_{i}")
            name = base
            suffix = 1
            while name.lower() in taken:
                name = f"{base}_{suffix}"
                suffix += 1
            taken.add(name.lower())
            names[bit] = name
    return names


def convert(netlist, cell_pins, top="pb_sar", subckt="pb_sar_cells"):
    modules = netlist["modules"]
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    pins, names = port_nets(module)
    names = net_names(module, names)

    driven = {bit for port, info in module["ports"].items() if info.get("direction") == "input" for bit in info["bits"]}
    loads = []
    instances = []
    rail_ties = []
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")

    for index, (cell_name, cell) in enumerate(cells.items()):
        cell_type = cell.get("type", "")
        if not cell_type.startswith("sg13g2_") or cell_type not in cell_pins:
            raise NetlistError(f"cell {cell_name} is {cell_type!r}, not a kit standard cell")
        instance = spice_name(cell_name) if not cell.get("hide_name") else f"c{index}"
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of {cell_name} is not connected")
                nodes.append(f"{instance}_{pin}_open")
                continue
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} must hold one bit")
            bit = bits[0]
            if bit in RAILS:
                rail_ties.append(f"{instance}.{pin}")
                nodes.append(RAILS[bit])
            elif isinstance(bit, int):
                nodes.append(names.setdefault(bit, f"n{bit}"))
                if directions.get(pin) == "output":
                    driven.add(bit)
                else:
                    loads.append((bit, f"{cell_name}.{pin}"))
            else:
                raise NetlistError(f"pin {pin} of {cell_name} is tied to {bit!r}")
        instances.append(f"X{instance} {' '.join(nodes)} {cell_type}")

    fanout = {}
    for bit, where in loads:
        if bit not in driven:
            raise NetlistError(f"{where} is driven by nothing")
        fanout[bit] = fanout.get(bit, 0) + 1
    for port, info in module["ports"].items():
        if info.get("direction") == "output" and not all(bit in driven for bit in info["bits"]):
            raise NetlistError(f"output {port} is driven by nothing")

    lines = [f"* {top} as SG13G2 standard cells, converted from the Yosys netlist by rtl/netlist_spice.py"]
    if rail_ties:
        # Yosys left these constant pins without a tie cell.
        lines.append(f"* pins tied straight to a rail: {' '.join(rail_ties)}")
    lines.append(f".subckt {subckt} {' '.join(SUPPLIES)} {' '.join(pins)}")
    lines += instances
    lines.append("* estimated wire loads")
    for bit in sorted(driven):
        load = WIRE_BASE_FF + WIRE_PER_LOAD_FF * fanout.get(bit, 0)
        lines.append(f"Cw_{names[bit]} {names[bit]} VSS {load:g}f")
    lines += [f".ends {subckt}", ""]
    return "\n".join(lines), rail_ties


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="pb_sar")
    parser.add_argument("--subckt", default="pb_sar_cells")
    parser.add_argument("--cells", type=Path, default=default_cell_spice(), help="kit standard cell SPICE")
    args = parser.parse_args(argv)

    try:
        text, rail_ties = convert(read_netlist(args.json), read_cell_pins(args.cells), args.top, args.subckt)
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"netlist_spice: {count} cells, {len(rail_ties)} pins tied straight to a rail, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
