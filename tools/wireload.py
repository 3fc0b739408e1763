#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wireload.py            add estimated wire capacitance to a netlist
# ----------------------------------------------------------------------------
"""Copy an xschem subcircuit netlist and add a wire-load capacitor on each net.

The estimate is a fixed part for the net plus a part for each device terminal
on it, to the subcircuit's ground port. The copy is for simulation only; LVS
reads the plain xschem netlist.
"""
import re
import sys

NET_FF = 1.0
TERMINAL_FF = 0.5
GROUND = "vss"


def continuation_joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def add_wire_loads(text):
    lines = continuation_joined(text.splitlines())
    subckt = None
    ports = []
    counts = {}
    out = []
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            subckt = words[1]
            ports = words[2:]
            counts = {}
            out.append(line)
            continue
        if low.startswith(".ends"):
            if subckt is None:
                raise ValueError(".ends without .subckt")
            if GROUND not in ports:
                raise ValueError(f"subcircuit {subckt} has no port {GROUND}")
            out.append("* estimated wire loads")
            for index, (net, terminals) in enumerate(sorted(counts.items())):
                if net == GROUND:
                    continue
                farads = (NET_FF + TERMINAL_FF * terminals) * 1e-15
                out.append(f"Cwire{index} {net} {GROUND} {farads:.3g}")
            out.append(line)
            subckt = None
            continue
        if subckt and re.match(r"^[xX]", line):
            for net in model_nets(line):
                counts[net] = counts.get(net, 0) + 1
        out.append(line)
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise ValueError("no .subckt in the netlist")
    return "\n".join(out) + "\n"


def model_nets(card):
    words = card.split()
    for position, word in enumerate(words):
        if position and (word.startswith("sky130_") or "=" in word):
            return words[1:position]
    raise ValueError(f"cannot find the model on: {card[:60]}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: wireload.py IN.spice OUT.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    with open(argv[2], "w") as handle:
        handle.write(add_wire_loads(text))


if __name__ == "__main__":
    main(sys.argv)
