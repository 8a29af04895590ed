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

    names = re.findall(IDENTIFIER, header)

    directions = {}
    widths = {}
    instances = []
    for statement in re.split(r";", body):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output"):
            declared = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\](.*)", words[1], re.DOTALL)
            if declared:
                first, last, rest = int(declared.group(1)), int(declared.group(2)), declared.group(3)
                step = 1 if last >= first else -1
                for name in re.findall(IDENTIFIER, rest):
                    widths[name] = [f"{name}[{bit}]" for bit in range(first, last + step, step)]
                    for bit in widths[name]:
                        directions[node(bit)] = words[0]
            else:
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
            instances.append((cell.group(1), cell.group(2).strip().lstrip("\\").strip(), connections))

    # Expand bus ports bit by bit in their declared order
    ports = []
    for name in names:
        ports += [node(bit) for bit in widths.get(name, [name])]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError("ports without a direction: " + " ".join(missing))
    return ports, instances


def def_components(text):
    """Instance names and cells of a DEF's COMPONENTS section, escapes removed."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError("the DEF has no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", match.group(2), re.MULTILINE)
    if len(components) != int(match.group(1)):
        raise NetlistError(f"the DEF declares {match.group(1)} components and lists {len(components)}")
    return [(re.sub(r"\\(.)", r"\1", name), cell) for name, cell in components]


def lef_outputs(text):
    """The output pins of each macro of a LEF."""
    outputs = {}
    macro = pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if len(words) < 2:
            continue
        if words[0] == "MACRO":
            macro, pin = words[1], None
            outputs[macro] = set()
        elif words[0] == "PIN" and macro:
            pin = words[1]
        elif words[0] == "DIRECTION" and macro and pin and words[1] == "OUTPUT":
            outputs[macro].add(pin)
        elif words[0] == "END":
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                macro = None
    if not outputs:
        raise NetlistError("the LEF has no macros")
    return outputs


def has_devices(kit_cell):
    """True when a kit subcircuit holds any element, not just its ports."""
    for line in kit_cell["lines"][1:]:
        words = line.split()
        if words and not words[0].startswith("*") and words[0].lower() != ".ends":
            return True
    return False


def physical_cells(instances, components, kit):
    """Cells that the DEF places but the Verilog netlist leaves out, split into
    those that run on the supplies alone and the names of those without devices."""
    listed = {name: cell for cell, name, _ in instances}
    placed = {}
    for name, cell in components:
        if placed.setdefault(name, cell) != cell:
            raise NetlistError(f"the DEF places {name} twice")
    for name, cell in listed.items():
        if placed.get(name) != cell:
            raise NetlistError(f"the DEF does not place {cell} {name} of the Verilog netlist")

    supplied = []
    empty = []
    for name, cell in components:
        if name in listed:
            continue
        if cell not in kit:
            raise NetlistError(f"placed cell {cell} is not in the kit's SPICE")
        if not has_devices(kit[cell]):
            empty.append(cell)
            continue
        signals = [pin for pin in kit[cell]["ports"] if pin not in ("VDD", "VSS")]
        if signals:
            raise NetlistError(f"placed cell {name} ({cell}) has devices and signal pins "
                               f"({' '.join(signals)}) that the Verilog netlist does not connect")
        supplied.append((cell, name, {}))
    return supplied, empty


def to_spice(verilog_text, kit_text, top, subckt, power, ground, source_name, def_text=None, port_order=None,
             outputs=None):
    kit = kit_subcircuits(kit_text)
    ports, instances = parse_module(verilog_text, top)
    if not instances:
        raise NetlistError("the netlist has no cells")

    # Set the subcircuit's ports in the order asked for
    if port_order:
        if sorted(port_order) != sorted(ports):
            missing = sorted(set(ports) - set(port_order))
            extra = sorted(set(port_order) - set(ports))
            raise NetlistError(f"the port order does not match the module's ports (missing {' '.join(missing) or 'none'}, "
                               f"unknown {' '.join(extra) or 'none'})")
        ports = list(port_order)

    # Add the placed cells that the Verilog leaves out and that draw current
    empty = []
    if def_text is not None:
        supplied, empty = physical_cells(instances, def_components(def_text), kit)
        instances = instances + supplied

    supplies = {"VDD": power, "VSS": ground}
    used = []
    body = []
    names = {}
    for cell, original, connections in instances:
        instance = instance_name(original)
        if names.setdefault(instance, original) != original:
            raise NetlistError(f"instances {names[instance]} and {original} both become x{instance}")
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
            elif pin in connections or pin in (outputs or {}).get(cell, ()):
                nodes.append(f"open_{instance}_{pin}")
            else:
                raise NetlistError(f"{instance} leaves {cell} pin {pin} out")
        body.append(f"x{instance} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)

    lines = [f"* {subckt}: {top} as kit standard cells",
             f"* Generated by tools/gates_spice.py from {source_name}; do not edit."]
    if def_text is not None:
        counts = ", ".join(f"{cell} {empty.count(cell)}" for cell in sorted(set(empty))) or "none"
        lines.append(f"* {len(body)} cells; placed cells without devices left out: {counts}")
    lines.append("")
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
    parser.add_argument("--def", dest="def_file", help="placed design whose physical cells the Verilog leaves out")
    parser.add_argument("--ports", help="the subcircuit's ports in order, as SPICE nodes")
    parser.add_argument("--lef", help="cell LEF, whose output pins may be left out of the netlist")
    args = parser.parse_args()
    try:
        def_text = Path(args.def_file).read_text() if args.def_file else None
        outputs = lef_outputs(Path(args.lef).read_text()) if args.lef else None
        spice = to_spice(Path(args.verilog).read_text(), Path(args.kit_spice).read_text(),
                         args.top, args.subckt, args.power, args.ground, Path(args.verilog).name,
                         def_text, args.ports.split() if args.ports else None, outputs)
    except (NetlistError, OSError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(spice)
    print(f"gates_spice: wrote {args.output}")


if __name__ == "__main__":
    main()
