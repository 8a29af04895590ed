"""Merge the metal joins of an extracted netlist into wires."""

# The leakage units and the mirror's dummies join source and drain through a
# Metal1.res marker, so that Magic sees two terminals and extracts the area of
# each. The marker comes out as a resistor of about 0.15 ohm. Next to units
# that leak femtoamperes, such a resistor stops ngspice's operating point from
# converging at 27 degC, so each one is replaced by the wire that it is.

import re
import sys

JOIN_MAX_OHM = 1.0
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number, such as 0.15, 1m or 2.2meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def merge(text):
    """Netlist text with every resistor below JOIN_MAX_OHM shorted."""
    lines = text.splitlines()
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise ValueError("no .subckt line")
    ports = header.split()[2:]

    # Find the joins
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept = []
    joins = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "rR" and len(fields) == 4:
            ohms = value(fields[3])
            if ohms < JOIN_MAX_OHM:
                first, second = root(fields[1]), root(fields[2])
                if first in ports and second in ports and first != second:
                    raise ValueError(f"a join shorts two ports: {line}")
                keep, drop = (second, first) if first not in ports and (second in ports or not second.startswith("net_")) else (first, second)
                parent[drop] = keep
                joins += 1
                continue
        kept.append(line)

    # Rename the joined nodes
    out = []
    for line in kept:
        fields = line.split()
        if not fields or line.startswith(("*", ".")):
            out.append(line)
            continue
        nodes = [root(field) if "=" not in field else field for field in fields[1:]]
        if fields[0][0] in "cC" and len(nodes) >= 2 and nodes[0] == nodes[1]:
            continue
        out.append(" ".join([fields[0]] + nodes))
    return "\n".join(out) + "\n", joins


def main(arguments):
    if len(arguments) != 3:
        print("usage: join.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = arguments[1], arguments[2]
    try:
        with open(source) as handle:
            text = handle.read()
        joined, joins = merge(text)
    except (OSError, ValueError) as error:
        print(f"join: {source}: {error}", file=sys.stderr)
        return 2
    if joins == 0:
        print(f"join: {source}: no metal join found", file=sys.stderr)
        return 2
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by layout/join.py from {source}\n" + joined)
    print(f"join: {source}: {joins} joins below {JOIN_MAX_OHM:g} ohm merged into wires", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
