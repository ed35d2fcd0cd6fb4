#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices and drop shorted dummies.

Magic writes each finger of a MOS as a device of its own, which makes the extracted pb_core carry 217
transistors against the schematic's 58 and slows every bench that simulates it by a fifth. Fingers with the
same model, gate, bulk, length and finger width and the same pair of diffusion nets are one device of ng
fingers, exactly as the schematic writes it, so they are merged into one with w, as, ad, ps and pd summed.
A finger that runs the other way round gives its source area to the merged drain and back. Capacitors and
resistors pass unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parameters(text):
    pairs = [item.split("=", 1) for item in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"cannot read the parameters {text!r}")
    return dict(pairs)


def merge(lines):
    """The netlist's lines with the fingers of each device merged."""
    out, groups, order = [], {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if any(key not in values for key in SUMMED + ("l",)):
            raise ValueError(f"{name} lacks one of {SUMMED} or l")
        if int(values.get("ng", "1")) != 1:
            raise ValueError(f"{name} already has {values['ng']} fingers")

        # shorted dummy
        if drain == source == gate:
            continue

        low, high = sorted((drain, source))
        key = (model.lower(), gate, bulk, low, high, values["l"], values["w"],
               tuple(sorted((k, v) for k, v in values.items() if k not in SUMMED)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "line": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        for field in SUMMED:
            other = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(field, field) if flipped else field
            group["sums"][field] += value(values[other])

    for key in order:
        group = groups[key]
        model, gate, bulk, _, _, length, _, others = key
        sums = group["sums"]
        fields = [f"w={sums['w'] * 1e6:.6g}u", f"l={length}", f"ng={group['count']}",
                  f"as={sums['as'] * 1e12:.6g}p", f"ad={sums['ad'] * 1e12:.6g}p",
                  f"ps={sums['ps'] * 1e6:.6g}u", f"pd={sums['pd'] * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in others]
        out[group["line"]] = f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {' '.join(fields)}"
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("output", help="merged netlist")
    arguments = parser.parse_args()
    text = Path(arguments.netlist).read_text()
    if ".subckt" not in text.lower():
        raise SystemExit(f"merge_fingers: {arguments.netlist} holds no subcircuit")
    lines = merge(text.splitlines())
    before = sum(1 for line in text.splitlines() if MOS.match(line))
    after = sum(1 for line in lines if MOS.match(line))
    Path(arguments.output).write_text("* Fingers merged by layout/merge_fingers.py from " + arguments.netlist + "\n"
                                      + "\n".join(lines) + "\n")
    print(f"{before} extracted transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
