#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def kit_subcircuits(text):
    """Each subcircuit of the kit's SPICE: its port list and its lines, continuations joined."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    name = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": [line]}
        elif name:
            cells[name]["lines"].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    if name:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return cells


def node_name(identifier):
    """A SPICE node for a Verilog net: code_in[3] becomes code_in3."""
    name = identifier.strip().lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$.]*", name):
        raise NetlistError(f"net {identifier!r} has no plain SPICE name")
    return name.replace("$", "_").replace(".", "_")


def instance_name(identifier):
    """A SPICE instance name for a Verilog one, with anything but letters, digits and _ as _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", identifier.strip().lstrip("\\").strip())


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\d+\])?)"


def parse_module(text, top):
    """The top module's ports in order and its cell instances, from a flat gate netlist."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\);(.*?)\bendmodule\b", text,
                      re.DOTALL)
    if not match:
        raise NetlistError(f"no module {top} in the netlist")
    header, body = match.groups()
    seen = {}

    def node(identifier):
        name = node_name(identifier)
        original = re.sub(r"\s+", "", identifier.lstrip("\\"))
        if seen.setdefault(name, original) != original:
            raise NetlistError(f"nets {seen[name]} and {original} both become node {name}")
        return name

    ports = [node(port) for port in re.findall(IDENTIFIER, header)]

    directions = {}
    instances = []
    for statement in re.split(r";", body):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output"):
            if re.search(r"\[\d+:\d+\]", words[1]):
                raise NetlistError(f"bus port left whole: {statement[:60]}")
            for name in re.findall(IDENTIFIER, words[1]):
                directions[node(name)] = words[0]
        elif words[0] == "wire":
            continue
        elif words[0] in ("assign", "inout", "reg") or words[0].startswith("always"):
            raise NetlistError(f"the netlist is not gates only: {statement[:60]}")
        else:
            cell = re.fullmatch(r"(\S+)\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, re.DOTALL)
            if not cell:
                raise NetlistError(f"unreadable statement: {statement[:60]}")
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", cell.group(3)):
                net = net.strip()
                if re.search(r"'[bhd]", net) or "{" in net:
                    raise NetlistError(f"{cell.group(2)}.{pin} is tied to a constant or a concatenation")
                connections[pin] = node(net) if net else None
            instances.append((cell.group(1), instance_name(cell.group(2)), connections))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError("ports without a direction: " + " ".join(missing))
    return ports, instances


def to_spice(verilog_text, kit_text, top, subckt, power, ground, source_name):
    kit = kit_subcircuits(kit_text)
    ports, instances = parse_module(verilog_text, top)
    if not instances:
        raise NetlistError("the netlist has no cells")

    supplies = {"VDD": power, "VSS": ground}
    used = []
    body = []
    for cell, instance, connections in instances:
        if cell not in kit:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        pins = kit[cell]["ports"]
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{instance} connects pins that {cell} lacks: {' '.join(sorted(unknown))}")
        nodes = []
        for pin in pins:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif connections.get(pin):
                nodes.append(connections[pin])
            elif pin in connections:
                nodes.append(f"open_{instance}_{pin}")
            else:
                raise NetlistError(f"{instance} leaves {cell} pin {pin} out")
        body.append(f"x{instance} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)

    lines = [f"* {subckt}: {top} as kit standard cells",
             f"* Generated by tools/gates_spice.py from {source_name}; do not edit.", ""]
    lines.append(f".subckt {subckt} {' '.join(ports)} {power} {ground}")
    lines += body
    lines.append(f".ends {subckt}")
    lines.append("")
    lines.append("* the kit's cells that it uses")
    for cell in sorted(used):
        lines += kit[cell]["lines"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="trim_sar")
    parser.add_argument("--subckt", default="trim_sar_gates")
    parser.add_argument("--power", default="vdd_core")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()
    try:
        spice = to_spice(Path(args.verilog).read_text(), Path(args.kit_spice).read_text(),
                         args.top, args.subckt, args.power, args.ground, Path(args.verilog).name)
    except (NetlistError, OSError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(spice)
    print(f"gates_spice: wrote {args.output}")


if __name__ == "__main__":
    main()
