#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wireload.py            add estimated wire capacitance to a netlist
# ----------------------------------------------------------------------------
"""Copy a subcircuit netlist and add a wire-load capacitor on each net.

A leaf cell (an xschem netlist) gets a fixed part for each net plus a part
for each device terminal on it. A SPICE level (--level) gets one route leg
for each block pin past the first on a net, because its nets run between
blocks, and the supply gets none there. Every capacitor goes to the
subcircuit's ground port. The copies are for simulation only; LVS reads
the plain netlists.
"""
import argparse
import re
import sys

GROUND = "vss"
SUPPLY = "vdd"

# leaf cells
NET_FF = 1.0
TERMINAL_FF = 0.5

# SPICE levels: a leg of about 120 um of metal 2 between two blocks
LEG_FF = 10.0


def continuation_joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def leaf_farads(terminals):
    return (NET_FF + TERMINAL_FF * terminals) * 1e-15


def level_farads(pins):
    return LEG_FF * (pins - 1) * 1e-15 if pins > 1 else 0.0


def add_wire_loads(text, level=False):
    lines = continuation_joined(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the netlist")
    nets_of = block_nets if level else model_nets
    farads_of = level_farads if level else leaf_farads

    subckt = None
    ports = []
    counts = {}
    out = []
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            if subckt is not None:
                raise ValueError(f".subckt inside {subckt}")
            words = line.split()
            if len(words) < 3:
                raise ValueError(f"subcircuit with no ports: {line[:60]}")
            subckt = words[1]
            ports = [word.lower() for word in words[2:]]
            counts = {}
            out.append(line)
            continue
        if low.startswith(".ends"):
            if subckt is None:
                raise ValueError(".ends without .subckt")
            if GROUND not in ports:
                raise ValueError(f"subcircuit {subckt} has no port {GROUND}")
            out.append("* estimated wire loads")
            index = 0
            for net, terminals in sorted(counts.items()):
                farads = farads_of(terminals)
                if net == GROUND or farads == 0 or (level and net == SUPPLY):
                    continue
                out.append(f"Cwire{index} {net} {GROUND} {farads:.3g}")
                index += 1
            out.append(line)
            subckt = None
            continue
        if subckt and re.match(r"^[xX]", line):
            for net in nets_of(line):
                counts[net.lower()] = counts.get(net.lower(), 0) + 1
        elif subckt and level and re.match(r"^[a-zA-Z]", line):
            raise ValueError(f"a SPICE level holds only subcircuit instances: {line[:60]}")
        out.append(line)
    if subckt is not None:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    return "\n".join(out) + "\n"


def model_nets(card):
    words = card.split()
    for position, word in enumerate(words):
        if position and (word.startswith("sky130_") or "=" in word):
            return words[1:position]
    raise ValueError(f"cannot find the model on: {card[:60]}")


def block_nets(card):
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 3:
        raise ValueError(f"instance with no pins: {card[:60]}")
    return words[1:-1]


def main(argv):
    parser = argparse.ArgumentParser(description="add estimated wire loads to a netlist")
    parser.add_argument("--level", action="store_true",
                        help="the netlist is a SPICE level of block instances")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv[1:])
    with open(args.source) as handle:
        text = handle.read()
    try:
        result = add_wire_loads(text, level=args.level)
    except ValueError as error:
        sys.exit(f"wireload.py: {args.source}: {error}")
    with open(args.target, "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main(sys.argv)
