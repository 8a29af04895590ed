"""Latch-up tie reach and wide-metal spacing."""

import math
import os
import sys
import traceback

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH_UM = 20.0

# Rule, layer, line wider than, run above, minimum space (um)
WIDE_SPACE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

# Put the disk's corners on the circle, so that a tie's reach is never
# overstated. It is understated by at most 1.5 nm at 20 um.
DISK_CORNERS = 256
SEARCH_STEPS = 64


class RuleError(Exception):
    pass


def report(message):
    print(message, flush=True)


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, the check needs exactly one")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_units(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{value} um is not a whole number of database units ({dbu} um)")
    return round(steps)


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f} um"


def disk(radius):
    corners = []
    for index in range(DISK_CORNERS):
        angle = 2 * math.pi * index / DISK_CORNERS
        corners.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(corners)


def covered(area, ties, radius):
    # Clip the ties to the area's surroundings to keep the sum small
    nearby = ties & db.Region(area.bbox().enlarged(radius))
    return (area - nearby.minkowski_sum(disk(radius))).is_empty()


def farthest(area, ties, low):
    """Smallest tie reach in database units that covers the area, given one that does not."""
    if ties.is_empty():
        return math.inf

    # Double the reach until it covers the area
    high = max(2 * low, 1)
    for _ in range(SEARCH_STEPS):
        if covered(area, ties, high):
            break
        low, high = high, 2 * high
    else:
        raise RuleError("the distance to the nearest tie did not converge")

    # Halve the interval down to one database unit
    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            return high
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle
    raise RuleError("the distance to the nearest tie did not converge")


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    nwell = shapes(layout, top, NWELL)
    psd = shapes(layout, top, PSD)
    n_plus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).overlapping(shapes(layout, top, CONT)).merged()
    report(f"LU.b: {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    if n_plus.is_empty():
        return [], None

    # Cut away what lies within reach, then measure every part left
    reach = to_units(TIE_REACH_UM, dbu)
    if ties.is_empty():
        far_parts = n_plus
    else:
        far_parts = (n_plus - ties.minkowski_sum(disk(reach))).merged()
    violations = []
    count = far_parts.count()
    for number, part in enumerate(far_parts.each(), 1):
        report(f"LU.b: measuring far part {number} of {count}")
        distance = farthest(db.Region(part), ties, reach) * dbu
        violations.append((part.bbox(), distance))
    for box, distance in violations:
        report(f"LU.b violation at {place(box, dbu)}: {distance:.3f} um from a tie")

    if violations:
        return violations, max(distance for _, distance in violations)
    report("LU.b: measuring the farthest N+ point")
    return violations, farthest(n_plus, ties, 0) * dbu


def facing(part, other):
    """The stretch of edge other that edge part faces."""
    direction = other.d()
    length = direction.sq_length()

    def position(point):
        return min(1.0, max(0.0, (point - other.p1).sprod(direction) / length))

    return db.Edge(other.p1 + direction * position(part.p1), other.p1 + direction * position(part.p2))


def check_rule(layout, top, rule):
    name, layer, width, run, space = rule
    dbu = layout.dbu
    metal = shapes(layout, top, layer).merged()
    half_width = to_units(width / 2, dbu)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # Measure the space on the metal alone, then keep the wide stretches that
    # run far enough. A check against the wide part as a second layer misses
    # the gap between two wide lines.
    limit_run = to_units(run, dbu)
    pairs = metal.space_check(to_units(space, dbu), False, db.Metrics.Projection, None, None, None, True)
    gaps = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide).each():
                opposite = facing(part, other)
                if opposite.length() > limit_run:
                    outline = db.Polygon([part.p1, part.p2, opposite.p2, opposite.p1])
                    gaps.append((outline, pair.distance() * dbu, opposite.length() * dbu))

    # Merge the gaps, because two wide lines see the same gap from both sides
    violations = []
    for gap in db.Region([outline for outline, _, _ in gaps]).merged().each():
        inside = [(distance, length) for outline, distance, length in gaps
                  if (db.Region(outline) - db.Region(gap)).is_empty()]
        distance = min(distance for distance, _ in inside)
        length = max(length for _, length in inside)
        violations.append((name, space, gap.bbox(), distance, length))
    return violations


def check_wide_space(layout, top):
    violations = []
    for rule in WIDE_SPACE_RULES:
        report(f"wide space: checking {rule[0]}")
        violations += check_rule(layout, top, rule)
    for name, space, box, distance, length in violations:
        report(f"{name} violation at {place(box, layout.dbu)}: space {distance:.3f} um "
               f"over {length:.3f} um, limit {space:.3f} um")
    if not violations:
        return violations, None
    return violations, min(violations, key=lambda violation: violation[3] - violation[1])


def main(arguments):
    if len(arguments) != 1:
        raise RuleError("usage: rules.py FILE.gds")
    path = arguments[0]
    report(f"reading {path}")
    layout, top = load(path)
    report(f"top cell {top.name}, database unit {layout.dbu} um")

    # Refuse a layout with nothing on the layers that the rules read
    layers = [ACTIV, CONT, PSD, NWELL] + [rule[1] for rule in WIDE_SPACE_RULES]
    if all(shapes(layout, top, layer).is_empty() for layer in layers):
        raise RuleError(f"{path}: no shapes on any layer that the rules read")

    lu_b, lu_b_worst = check_latchup(layout, top)
    report(f"lu_b_violations = {len(lu_b)}")
    report(f"lu_b_worst_um = {'none' if lu_b_worst is None else f'{lu_b_worst:.3f}'}")

    wide_space, wide_space_worst = check_wide_space(layout, top)
    report(f"wide_space_violations = {len(wide_space)}")
    if wide_space_worst is None:
        report("wide_space_worst_um = none")
    else:
        name, space, _, distance, _ = wide_space_worst
        report(f"wide_space_worst_um = {distance:.3f} ({name}, limit {space:.3f})")

    return 1 if lu_b or wide_space else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        # A crash must not read as a plain rule failure
        traceback.print_exc()
        print("rules: stopped before the rules were decided", file=sys.stderr)
        sys.exit(2)
