#!/usr/bin/env python3
import re
import sys
from collections import Counter

# Estimated routing: 2 fF a net plus 0.5 fF for every device terminal on it, to vss.
BASE_FF = 2.0
PER_TERMINAL_FF = 0.5
SUPPLIES = {"vdd", "vss", "vccd"}


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def device_nodes(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        nodes = []
        for token in tokens[1:]:
            if "=" in token:
                break
            nodes.append(token)
        return nodes[:-1]  # last bare token is the model or subcircuit
    if kind in ("c", "r"):
        return tokens[1:3]
    raise ValueError(f"unexpected device line: {' '.join(tokens)}")


def add_wire_loads(text):
    lines = join_continuations(text.splitlines())
    output = []
    subckt = None
    counts = Counter()
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            output.append(line)
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            subckt = tokens[1]
            ports = tokens[2:]
            if "vss" not in ports:
                raise ValueError(f"subcircuit {subckt} has no vss port")
            counts = Counter()
        elif keyword == ".ends":
            if subckt is None:
                raise ValueError(".ends without .subckt")
            output.append(f"* estimated wire loads, made by tools/wire_loads.py")
            for index, (net, terminals) in enumerate(sorted(counts.items())):
                if net.lower() in SUPPLIES:
                    continue
                femto = BASE_FF + PER_TERMINAL_FF * terminals
                output.append(f"cwire{index} {net} vss {femto:g}f")
            subckt = None
        elif subckt is not None and not keyword.startswith("."):
            counts.update(device_nodes(tokens))
        output.append(line)
    if subckt is not None:
        raise ValueError(f"subcircuit {subckt} is not closed")
    return "\n".join(output) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: wire_loads.py NETLIST OUTPUT")
    with open(sys.argv[1]) as source:
        text = source.read()
    if not re.search(r"^\.subckt ", text, re.MULTILINE | re.IGNORECASE):
        sys.exit(f"{sys.argv[1]}: no subcircuit")
    result = add_wire_loads(text)
    with open(sys.argv[2], "w") as target:
        target.write(result)


if __name__ == "__main__":
    main()
