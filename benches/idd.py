"""Supply current bench: every block of the analog top, and the routed search's gates."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
GATES = os.path.join(ROOT, "build", "logic", "trim_sar_routed.spice")
GATES_SUBCKT = "trim_sar_routed"
TOP_SUBCKT = "gunlek"

# Supply nets of the top, each with the suffix of its share figures
SUPPLIES = {"vdd": "", "vdd_core": "_core"}

# Instance of the top in benches/code_drive.cir
DUT = "xdut"

# Files that the analog deck reads and writes in the run folder
TOP_FILE = "idd_top.spice"
SWEEP_FILE = "idd_sweep.raw"

# Half the last digit of idd_na. The rails' own rshunt (about 9 fA at 1e15 ohm)
# is in the supplies' current but in no share.
ROUNDING_NA = 0.5e-4


def deck(title, source, skip_title=False, params=None):
    """A whole deck: a title, the corner's header and cells, the given
    parameters and a bench file."""
    with open(os.path.join(ROOT, "benches", source)) as handle:
        lines = handle.read().splitlines()
    if skip_title:
        lines = lines[1:]
    return spice.deck(title, "\n".join(lines), params=params)


def run(folder, name, text):
    """Run one deck with ngspice in the run folder and return its values."""
    spice.run(folder, name, text, "idd")
    return measure.read_values(os.path.join(folder, f"{name}.log"))


def joined_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    """First and last line of the one definition of a subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [name]]
    if len(starts) != 1:
        raise measure.MeasureError(f"{len(starts)} definitions of subcircuit {name}, expected one")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise measure.MeasureError(f"subcircuit {name} holds another subcircuit")
        if words and words[0].lower() == ".ends":
            return starts[0], index
    raise measure.MeasureError(f"subcircuit {name} has no .ends")


def instance_nodes(words):
    """The nodes of a subcircuit instance line, without its cell and parameters."""
    words = words[:words.index("params:")] if "params:" in words else list(words)
    while words and "=" in words[-1]:
        words.pop()
    if len(words) < 3:
        raise measure.MeasureError(f"instance {words[0]} has no nodes or no subcircuit")
    return words[1:-1]


def split_top(text, name=TOP_SUBCKT):
    """The netlist with a 0 V ammeter on the supply pins of every instance of
    the top subcircuit, and the ammeters as (figure, source) pairs."""
    lines = joined_lines(text)
    start, end = subckt_span(lines, name)
    ports = lines[start].split()[2:]
    absent = [supply for supply in SUPPLIES if supply not in ports]
    if absent:
        raise measure.MeasureError(f"subcircuit {name} has no port {' '.join(absent)}")
    taken = {word.lower() for line in lines[start:end] for word in line.split()}

    body = []
    meters = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            body.append(line)
            continue

        # Leave capacitors on the rail, because they carry no current at the operating point
        if words[0][0].lower() != "x":
            if words[0][0].lower() != "c" and any(word.lower() in SUPPLIES for word in words[1:]):
                raise measure.MeasureError(f"{words[0]} sits on a supply outside any block, so no share holds its current")
            body.append(line)
            continue

        # Feed each supply pin of an instance through an ammeter of its own
        nodes = [node.lower() for node in instance_nodes(words)]
        for supply, suffix in SUPPLIES.items():
            if supply not in nodes:
                continue
            block = words[0][1:].lower()
            private = f"{supply}_{words[0].lower()}"
            meter = f"vshare_{block}{suffix}"
            if not block or private in taken or meter in taken:
                raise measure.MeasureError(f"instance {words[0]} gives a name that the top already uses")
            taken.update((private, meter))
            body.append(f"{meter} {supply} {private} 0")
            meters.append((f"share_{block}{suffix}_na", meter))
            nodes = [private if node == supply else node for node in nodes]
        body.append(" ".join([words[0]] + nodes + words[len(nodes) + 1:]))

    if not meters:
        raise measure.MeasureError(f"no instance of subcircuit {name} is on a supply")
    figures = [figure for figure, _ in meters]
    if len(set(figures)) != len(figures):
        raise measure.MeasureError("two instances give the same share figure")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", meters


def read_raw(path):
    """The vectors of an ngspice ASCII raw file of one real plot, by name,
    the scale first."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}")
    fields = {}
    names_at = None
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            names_at = number + 1
        if key == "Values":
            values_at = number + 1
            break
    else:
        raise measure.MeasureError(f"{path}: no Values section")
    if names_at is None:
        raise measure.MeasureError(f"{path}: no Variables section")
    if fields.get("Flags") != "real":
        raise measure.MeasureError(f"{path}: not a real plot (flags {fields.get('Flags')})")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: unreadable variable or point count")

    names = []
    for line in lines[names_at:names_at + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise measure.MeasureError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(words[1])
    if len(names) != count or len(set(names)) != count:
        raise measure.MeasureError(f"{path}: {count} variables declared, {len(set(names))} distinct listed")

    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise measure.MeasureError(f"{path}: point {point} is numbered {row[0]}")
        for name, field in zip(names, row[1:]):
            try:
                value = float(field)
            except ValueError:
                raise measure.MeasureError(f"{path}: point {point}: {name} is not a number: {field}")
            if not math.isfinite(value):
                raise measure.MeasureError(f"{path}: point {point}: {name} is {field}")
            vectors[name].append(value)
    return vectors


def values_at(vectors, scale_value, path):
    """Every vector's value at the one point where the scale equals scale_value."""
    scale = next(iter(vectors.values()))
    points = [index for index, value in enumerate(scale) if abs(value - scale_value) < 1e-3]
    if len(points) != 1:
        raise measure.MeasureError(f"{path}: {len(points)} points at {scale_value:g}, expected one")
    return {name: values[points[0]] for name, values in vectors.items()}


def need_vector(point, name, path):
    if name not in point:
        raise measure.MeasureError(f"{path}: no vector {name}")
    return point[name]


def share_residual(shares, total_na):
    """What the shares leave of the supply current, which must be within rounding."""
    residual = sum(shares.values()) - total_na
    if abs(residual) > ROUNDING_NA:
        raise measure.MeasureError(f"the shares add up to {sum(shares.values()):.6f} nA, "
                                   f"the supplies give {total_na:.6f} nA")
    return residual


def gate_count(path, name=GATES_SUBCKT):
    """The number of instances in the gate subcircuit that the logic deck runs."""
    with open(path) as handle:
        lines = joined_lines(handle.read())
    start, end = subckt_span(lines, name)
    count = sum(1 for line in lines[start + 1:end] if re.match(r"\s*x", line, re.IGNORECASE))
    if not count:
        raise measure.MeasureError(f"{path}: subcircuit {name} has no cells")
    return count


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    if not folder or any(name not in os.environ for name in names):
        print(f"idd: {', '.join(names)} must be set (run through signoff)", file=sys.stderr)
        return 2
    try:
        die_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        print(f"idd: SIGNOFF_TEMP is not a temperature: {os.environ['SIGNOFF_TEMP']!r}", file=sys.stderr)
        return 2
    if not os.path.isfile(GATES):
        print(f"idd: FAILED: the routed search's netlist {os.path.relpath(GATES, ROOT)} is missing; "
              "make build/logic/trim_sar_routed.spice runs the flow and converts its 6_final.v", file=sys.stderr)
        return 1
    problem = spice.core_problem("idd", os.environ["SIGNOFF_NETLIST"])
    if problem:
        print(problem, file=sys.stderr)
        return 1

    try:
        # Run the routed gates
        logic_cells = gate_count(GATES)
        print(f"idd: the routed search has {logic_cells} cells", flush=True)
        logic = run(folder, "logic", deck("Gunlek search leakage", "idd_logic.cir"))
        logic_na = measure.need(logic, "logic_na", "logic.log")
        logic_1ms_na = measure.need(logic, "logic_1ms_na", "logic.log")

        # Split the top's supplies by block
        with open(spice.TOP) as handle:
            top, meters = split_top(handle.read())
        saves = "".join(f".save v.{DUT}.{meter}#branch\n" for _, meter in meters)
        with open(os.path.join(folder, TOP_FILE), "w") as handle:
            handle.write(top + "\n" + saves)
        print(f"idd: {len(meters)} supply pins of the top split into shares", flush=True)

        # Run the analog top and read its sweep at the die temperature
        run(folder, "analog", deck("Gunlek supply current with the flag low", "idd.sp", skip_title=True,
                                   params={"die_c": f"{die_c:g}"}))
        sweep = os.path.join(folder, SWEEP_FILE)
        point = values_at(read_raw(sweep), die_c, sweep)
        analog_na = -(need_vector(point, "i(vsupply)", sweep) + need_vector(point, "i(vcore)", sweep)) * 1e9
        shares = {figure: need_vector(point, f"i(v.{DUT}.{meter})", sweep) * 1e9 for figure, meter in meters}
        schmitt_input_v = need_vector(point, f"v({DUT}.out)", sweep)

        # Check that the shares add up to the supply current
        residual = share_residual(shares, analog_na)
    except (OSError, measure.MeasureError) as error:
        print(f"idd: {error}", file=sys.stderr)
        return 1

    print(f"logic_cells = {logic_cells}")
    print(f"logic_na = {logic_na:.4f}")
    print(f"logic_1ms_na = {logic_1ms_na:.4f}")
    print(f"analog_na = {analog_na:.4f}")
    for figure, value in shares.items():
        print(f"{figure} = {value:.6f}")
    print(f"share_residual_na = {residual:.6f}")
    print(f"schmitt_input_v = {schmitt_input_v:.4f}")
    print(f"idd_na = {analog_na + logic_na:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
