# Layouts of leak_dac, mirror and bias

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  The kit's PCell library is written against pya.

# The kit's PCell library writes and removes a fixed-name file in the temporary folder
# while it loads, so two drawings at once (planted faults are built side by side) race
# on it; each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="gunlek-draw-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thick_oxide": (44, 0), "substrate": (40, 0),
    "metal1": (8, 0), "metal1_res": (8, 29), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


def on_grid(value):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return steps * GRID


class Sheet:
    """Shapes of one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(*(on_grid(value) for value in (x1, y1, x2, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, on_grid(x), on_grid(y)))

    def place(self, child, x, y, mirror=False, quarter_turns=0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(quarter_turns, mirror, db.DVector(on_grid(x), on_grid(y)))))

    def contact(self, x, y):
        self.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via1(self, x, y):
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
        self.rect("metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect("metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def hline(self, metal, x1, x2, y, width=0.3):
        self.rect(metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=0.3):
        self.rect(metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def metal1_join(self, x1, y1, x2, y2):
        """A horizontal piece of Metal1 marked as a metal resistor (Metal1.res) over all but its ends."""
        self.rect("metal1", x1, y1, x2, y2)
        self.rect("metal1_res", x1 + 0.05, y1 - 0.05, x2 - 0.05, y2 + 0.05)

    def ptap(self, x1, y1, x2, y2):
        """A substrate tie: P+ Activ with contacts every um, marked as the kit's ptap1 is. Its metal is the caller's."""
        self.rect("activ", x1, y1, x2, y2)
        self.rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect("substrate", x1, y1, x2, y2)
        self.contacts_along(x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        """A well tie: N+ Activ with contacts, to sit inside an n-well."""
        self.rect("activ", x1, y1, x2, y2)
        self.rect("metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.contacts_along(x1, y1, x2, y2)

    def ntap_stripe(self, x1, y1, x2, y2):
        """A long well tie with its Metal1 over the whole length."""
        self.rect("activ", x1, y1, x2, y2)
        self.rect("metal1", x1, y1 + 0.1, x2, y2 - 0.1)
        self.contacts_along(x1, y1, x2, y2)

    def contacts_along(self, x1, y1, x2, y2):
        """One row of contacts down the middle of a tie, or a 2 x 2 block on a square one."""
        width, height = x2 - x1, y2 - y1
        if abs(width - height) < 1e-6:
            for dx in (-0.17, 0.17):
                for dy in (-0.17, 0.17):
                    self.contact((x1 + x2) / 2 + dx, (y1 + y2) / 2 + dy)
            return
        count = int((max(width, height) - 0.3) // 1.0) + 1
        start = (max(width, height) - (count - 1) * 1.0) / 2
        for n in range(count):
            if width > height:
                self.contact(on_grid(x1 + start + n * 1.0), (y1 + y2) / 2)
            else:
                self.contact((x1 + x2) / 2, on_grid(y1 + start + n * 1.0))


class Kit:
    """The kit's PCells, each size made once and placed as often as needed."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def device(self, name, width, length):
        key = name, width, length
        if key not in self.made:
            self.made[key] = self.layout.create_cell(name, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": 1})
        return self.made[key]


# Leakage units

UNIT_WIDTH = 10.0
SPINE = 1.0
TOOTH_WIDTH = 0.2
TOOTH_SPACE = 0.34

# Nineteen teeth give each side 61.8 um2 and 540 um of edge, the gate edge included
TEETH = [13.64] * 19

DIFFUSION = SPINE + max(TEETH)
GATE = 0.5
UNIT_LENGTH = 2 * DIFFUSION + GATE
PITCH_X = UNIT_LENGTH + 1.0
PITCH_Y = 12.5
COLUMNS = 9
ROWS = 7
STRAP_Y = (0.45, 9.71)


def leak_unit(layout):
    """sg13_hv_nmos 10/0.5 with a combed source and drain, joined over the gate and with the gate tied down."""
    unit = Sheet(layout, "leak_unit")
    gate_left, gate_right = DIFFUSION, DIFFUSION + GATE
    unit.rect("poly", gate_left, -0.6, gate_right, UNIT_WIDTH + 0.18)

    # Draw both spines with the channel, then the teeth away from the gate
    unit.rect("activ", gate_left - SPINE, 0, gate_right + SPINE, UNIT_WIDTH)
    for n, length in enumerate(TEETH):
        bottom = n * (TOOTH_WIDTH + TOOTH_SPACE)
        unit.rect("activ", gate_left - SPINE - length, bottom, gate_left - SPINE, bottom + TOOTH_WIDTH)
        unit.rect("activ", gate_right + SPINE, bottom, gate_right + SPINE + length, bottom + TOOTH_WIDTH)

    # Contact the source and drain next to the gate
    for x in (gate_left - 0.11 - 0.08, gate_right + 0.11 + 0.08):
        for n in range(10):
            unit.contact(x, 0.58 + n * 1.0)
        unit.rect("metal1", x - 0.13, STRAP_Y[0], x + 0.13, STRAP_Y[1])

    # Join them over the gate end
    # The join is a metal resistor of 0.15 ohm. Where source and drain share a net, Magic
    # sees one terminal, gives it one side's area and the other none, and the model then
    # falls back to its own minimum junctions. LVS takes the resistor for a wire.
    unit.rect("metal1", gate_left - 0.32, STRAP_Y[1], gate_left, STRAP_Y[1] + 0.3)
    unit.rect("metal1", gate_right, STRAP_Y[1], gate_right + 0.32, STRAP_Y[1] + 0.3)
    unit.metal1_join(gate_left, STRAP_Y[1], gate_right, STRAP_Y[1] + 0.3)

    # Tie the gate to the substrate tie below
    centre = (gate_left + gate_right) / 2
    unit.contact(centre, -0.37)
    unit.rect("metal1", centre - 0.13, -1.5, centre + 0.13, -0.24)
    return unit.cell


# The centroid pattern of the 5 x 7 core, top row first: F is the fixed base on s, 0 to 4
# the groups of 1 to 16 units, X a dummy. Every group is symmetric about the centre unit.
CORE = [
    "4 3 4 4 4 3 4",
    "3 4 2 F 2 4 3",
    "X 4 1 0 1 4 X",
    "3 4 2 F 2 4 3",
    "4 3 4 4 4 3 4",
]

# Tracks over each core row, in um above the row, and the trunks right of the array
TRACKS = {"g4": 1.2, "g2": 2.5, "s": 3.8, "g0": 5.1, "d": 6.4, "g1": 7.7, "g3": 9.0}
BUNDLE_X = (COLUMNS - 1) * PITCH_X + UNIT_LENGTH + 6.5
TRUNKS = {"s": -3.0, "g4": -2.0, "g2": -1.0, "g0": 0.0, "g1": 1.0, "g3": 2.0, "d": 3.0, "vdd": 4.5}

# Switch pairs by group, three below the tracks and two above them
SWITCH_ROWS = {0: 0.0, 1: 5.0, 2: 10.0, 3: 73.0, 4: 78.0}
SWITCH_GAP = 0.9
SWITCH_ROW = 2.6
GROUP_TAP = 1.1
SIDE_TAP = 1.9
GATE_TAP = SWITCH_GAP + 0.59


def core_net(row, column):
    """The net of the core unit at (row, column) counted from the bottom left, or None for a dummy."""
    letter = CORE[len(CORE) - 1 - row].split()[column]
    return {"F": "s", "X": None}.get(letter, f"g{letter}")


def switch_pair(layout, kit):
    """Both transmission gates of one group: sel above, selb below, s on the left, d on the right."""
    pair = Sheet(layout, "leak_switch_pair")
    nmos, pmos = kit.device("nmosHV", 0.5, 0.5), kit.device("pmosHV", 0.5, 0.5)
    left, right, top = -SWITCH_GAP - 1.18, SWITCH_GAP, SWITCH_ROW
    pair.place(nmos, left, top)
    pair.place(pmos, right, top)
    pair.place(pmos, left, 0)
    pair.place(nmos, right, 0)

    # Contact the gates, upwards in the top row and downwards in the bottom one
    for x in (left + 0.59, right + 0.59):
        pair.rect("poly", x - 0.25, top + 0.68, x + 0.25, top + 1.2)
        pair.contact(x, top + 0.98)
        pair.rect("poly", x - 0.25, -0.7, x + 0.25, -0.18)
        pair.contact(x, -0.48)
    pair.rect("metal1", left + 0.46, top + 0.85, right + 0.72, top + 1.11)
    pair.rect("metal1", left + 0.46, -0.61, right + 0.72, -0.35)
    pair.via1(GATE_TAP, top + 0.98)
    pair.via1(GATE_TAP, -0.48)

    # Join the four inner terminals on g
    for y in (0, top):
        pair.rect("metal1", left + 0.95, y + 0.12, right + 0.23, y + 0.38)
    pair.rect("metal1", -0.13, 0.12, 0.13, top + 0.38)
    pair.via1(0, GROUP_TAP)

    # Join the outer terminals on s and d and take them to their trunks
    for side, net in ((-1, "s"), (1, "d")):
        outer = side * (SWITCH_GAP + 1.03)
        pair.rect("metal1", outer - 0.13, 0, outer + 0.13, top + 0.5)
        pair.via1(outer, SIDE_TAP)
        pair.hline("metal2", outer, TRUNKS[net], SIDE_TAP)
        pair.via2(TRUNKS[net], SIDE_TAP)

    # Give each PMOS its own well with a tie to the vdd trunk
    for side, y in ((-1, 0), (1, top)):
        near, far = side * (SWITCH_GAP + 1.6), side * (SWITCH_GAP + 2.4)
        pair.ntap(min(near, far), y - 0.15, max(near, far), y + 0.65)
        pair.rect("nwell", min(side * (SWITCH_GAP - 0.62), far + side * 0.62), y - 0.77,
                  max(side * (SWITCH_GAP - 0.62), far + side * 0.62), y + 1.27)
        pair.via1((near + far) / 2, y + 0.25)
        pair.hline("metal2", (near + far) / 2, TRUNKS["vdd"], y + 0.25)
        pair.via2(TRUNKS["vdd"], y + 0.25)
    return pair.cell


def leak_dac(layout, kit):
    top = Sheet(layout, "leak_dac")
    unit = leak_unit(layout)
    pair = switch_pair(layout, kit)
    right_edge = (COLUMNS - 1) * PITCH_X + UNIT_LENGTH
    height = (ROWS - 1) * PITCH_Y + UNIT_WIDTH

    # Place the units, and tie each dummy's drain to its gate, so that its source
    # reaches vss through the unit's metal resistor and keeps its own junction
    connections = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = column * PITCH_X, row * PITCH_Y
            top.place(unit, x, y)
            core = 1 <= row <= ROWS - 2 and 1 <= column <= COLUMNS - 2
            net = core_net(row - 1, column - 1) if core else None
            if net is None:
                top.rect("metal1", x + DIFFUSION + 0.12, y - 0.24, x + DIFFUSION + GATE + 0.32, y + 0.2)
                top.rect("metal1", x + DIFFUSION + GATE + 0.06, y + 0.2, x + DIFFUSION + GATE + 0.32, y + STRAP_Y[0])
            else:
                connections.setdefault(net, []).append((x + DIFFUSION + GATE + 0.19, y))

    # Run substrate ties between the rows and around the array
    for row in range(ROWS + 1):
        top.ptap(-1.75, row * PITCH_Y - 1.75, right_edge + 1.75, row * PITCH_Y - 1.25)
        top.hline("metal1", -1.5, right_edge + 1.5, row * PITCH_Y - 1.5)
    for x in (-1.5, right_edge + 1.5):
        for row in range(ROWS):
            top.ptap(x - 0.25, row * PITCH_Y - 1.25, x + 0.25, row * PITCH_Y + PITCH_Y - 1.75)
        top.vline("metal1", x, -1.5, ROWS * PITCH_Y - 1.5)
    top.label("metal1", "vss", -1.5, PITCH_Y * 3 - 1.5)

    # Tap each unit onto its own track, which runs from its first unit to its trunk
    tracks = {}
    for net, places in connections.items():
        for x, y in places:
            top.via1(x, y + TRACKS[net])
            tracks[net, y] = min(x, tracks.get((net, y), x)) - 1.0

    # Give d a track of the same length beside every one of s
    for (net, y), start in list(tracks.items()):
        if net == "s":
            tracks["d", y] = start + TRUNKS["d"] - TRUNKS["s"]
    for (net, y), start in tracks.items():
        top.hline("metal2", start, BUNDLE_X + TRUNKS[net], y + TRACKS[net])
        top.via2(BUNDLE_X + TRUNKS[net], y + TRACKS[net])

    # Place the switch pairs beside the array
    for group, y in SWITCH_ROWS.items():
        trunk = TRUNKS[f"g{group}"]
        top.place(pair, BUNDLE_X, y)
        top.hline("metal2", BUNDLE_X + min(0, trunk) - 0.3, BUNDLE_X + max(0, trunk) + 0.3, y + GROUP_TAP)
        top.via2(BUNDLE_X + trunk, y + GROUP_TAP)
        top.label("metal3", f"g{group}", BUNDLE_X + trunk, y + GROUP_TAP)
        for port, level in ((f"sel{group}", y + SWITCH_ROW + 0.98), (f"selb{group}", y - 0.48)):
            top.hline("metal2", BUNDLE_X + GATE_TAP, BUNDLE_X + 5.5, level)
            top.label("metal2", port, BUNDLE_X + 5.5, level)

    # Draw the trunks from their lowest tap to their highest
    for net, offset in TRUNKS.items():
        taps = [y + TRACKS[net] for track, y in tracks if track == net]
        if net in ("s", "d"):
            taps += [y + SIDE_TAP for y in SWITCH_ROWS.values()]
        elif net == "vdd":
            taps += [y + level for y in SWITCH_ROWS.values() for level in (0.25, SWITCH_ROW + 0.25)]
        else:
            taps.append(SWITCH_ROWS[int(net[1])] + GROUP_TAP)
        top.vline("metal3", BUNDLE_X + offset, min(taps), max(taps))
    for net in ("s", "d", "vdd"):
        top.label("metal3", net, BUNDLE_X + TRUNKS[net], SWITCH_ROWS[0] + SIDE_TAP)

    # Cover every device with thick oxide
    top.rect("thick_oxide", -2.2, -2.2, BUNDLE_X + 4.3, height + 2.2)
    return top.cell


# Mirror

STACK_PITCH_X = 5.6
STACK_PITCH_Y = 5.0
CASCODE = 2.0
STACK_COLUMNS = 13
STACK_ROWS = 3
INPUT = (1, 6)
RIGHT_TRUNKS = {"m1": 73.0, "in": 74.0}
LEFT_TRUNKS = {"out": -2.2, "vdd": -1.2}
WELL_END = 75.0

# Sense and dump cascodes in the substrate right of the well
CASCODE_Y = 1.0
DUMP_X = 78.5
SENSE_X = 85.0
TIE_X = 77.0


def pins(length):
    """x of the left and right terminals and of the gate centre of a PCell MOS of this length."""
    return 0.15, length + 0.53, 0.34 + length / 2


def gate_contact(sheet, x, y, width, length, above):
    """Contact the gate of the PCell MOS at (x, y) past one end, and return the centre of its Metal1 pad."""
    centre = x + pins(length)[2]
    if above:
        sheet.rect("poly", centre - 0.25, y + width + 0.1, centre + 0.25, y + width + 0.75)
        level = y + width + 0.52
    else:
        sheet.rect("poly", centre - 0.25, y - 0.75, centre + 0.25, y - 0.1)
        level = y - 0.52
    sheet.contact(centre, level)
    sheet.rect("metal1", centre - 0.13, level - 0.13, centre + 0.13, level + 0.13)
    return centre, level


def mirror(layout, kit):
    top = Sheet(layout, "mirror")
    unit = kit.device("pmosHV", 1, 4)
    left, right, gate = pins(4)

    # Place the stacks: input at the centre, 32 outputs around it, a dummy at each end of a row
    for row in range(STACK_ROWS):
        y = row * STACK_PITCH_Y
        top.rect("psd", -0.18, y - 0.4, (STACK_COLUMNS - 1) * STACK_PITCH_X + 4.86, y + CASCODE + 1.4)
        for column in range(STACK_COLUMNS):
            x = column * STACK_PITCH_X
            top.place(unit, x, y)
            top.place(unit, x, y + CASCODE)
            gate_contact(top, x, y, 1, 4, above=False)
            gate_contact(top, x, y + CASCODE, 1, 4, above=True)
            top.via1(x + left, y + 0.5)

            # Join the lower drain to the cascode source
            top.rect("metal1", x + right - 0.13, y, x + right + 0.13, y + CASCODE + 1)

            # Tie every terminal of a dummy to vdd, through a metal resistor on the drain side as in leak_unit
            if column in (0, STACK_COLUMNS - 1):
                for low, high in ((y - 0.65, y - 0.39), (y + CASCODE + 1.39, y + CASCODE + 1.65)):
                    top.rect("metal1", x + left - 0.13, low, x + right - 0.6, high)
                    top.metal1_join(x + right - 0.6, low, x + right - 0.13, high)
                    top.rect("metal1", x + right - 0.13, low, x + right + 0.13, high)
                for pin in (left, right):
                    top.rect("metal1", x + pin - 0.13, y - 0.65, x + pin + 0.13, y)
                    top.rect("metal1", x + pin - 0.13, y + CASCODE + 1, x + pin + 0.13, y + CASCODE + 1.65)

            # Make the input stack two diodes, and tap each output cascode onto out
            elif (row, column) == INPUT:
                top.rect("metal1", x + right - 0.13, y - 0.65, x + right + 0.13, y)
                top.rect("metal1", x + left - 0.13, y + CASCODE + 1, x + left + 0.13, y + CASCODE + 1.65)
            else:
                top.via1(x + left, y + CASCODE + 0.5)

        # Join the gates of each row: m1 below, in above
        start, last = STACK_PITCH_X + gate, (STACK_COLUMNS - 2) * STACK_PITCH_X + gate
        top.rect("metal1", start - 0.13, y - 0.65, last + 0.13, y - 0.39)
        top.rect("metal1", start - 0.13, y + CASCODE + 1.39, last + 0.13, y + CASCODE + 1.65)
        top.via1(last, y - 0.52)
        top.via1(last, y + CASCODE + 1.52)
        top.hline("metal2", last, RIGHT_TRUNKS["m1"], y - 0.52)
        top.hline("metal2", last, RIGHT_TRUNKS["in"], y + CASCODE + 1.52)
        top.via2(RIGHT_TRUNKS["m1"], y - 0.52)
        top.via2(RIGHT_TRUNKS["in"], y + CASCODE + 1.52)

        # Run vdd under the sources and out over the cascode drains
        top.hline("metal2", LEFT_TRUNKS["vdd"], (STACK_COLUMNS - 1) * STACK_PITCH_X + left, y + 0.5)
        top.hline("metal2", LEFT_TRUNKS["out"], (STACK_COLUMNS - 2) * STACK_PITCH_X + left, y + CASCODE + 0.5)
        top.via2(LEFT_TRUNKS["vdd"], y + 0.5)
        top.via2(LEFT_TRUNKS["out"], y + CASCODE + 0.5)

    # Draw the trunks
    top.vline("metal3", RIGHT_TRUNKS["m1"], -0.52, (STACK_ROWS - 1) * STACK_PITCH_Y - 0.52)
    top.vline("metal3", RIGHT_TRUNKS["in"], CASCODE + 1.52, (STACK_ROWS - 1) * STACK_PITCH_Y + CASCODE + 1.52)
    top.vline("metal3", LEFT_TRUNKS["out"], CASCODE + 0.5, (STACK_ROWS - 1) * STACK_PITCH_Y + CASCODE + 0.5)
    top.vline("metal3", LEFT_TRUNKS["vdd"], -1.55, STACK_ROWS * STACK_PITCH_Y - 0.35)
    for net in ("out", "vdd"):
        top.label("metal3", net, LEFT_TRUNKS[net], STACK_PITCH_Y + 2.5)

    # Tie the well to vdd below and above the stacks, and join the ties to the vdd trunk
    well_top = STACK_ROWS * STACK_PITCH_Y - 0.6
    for y in (-1.8, well_top):
        top.ntap_stripe(-0.6, y, WELL_END, y + 0.5)
        top.via1(LEFT_TRUNKS["vdd"] + 0.6, y + 0.25)
        top.hline("metal2", LEFT_TRUNKS["vdd"], LEFT_TRUNKS["vdd"] + 0.6, y + 0.25)
        top.via2(LEFT_TRUNKS["vdd"], y + 0.25)
    top.rect("nwell", -1.3, -2.5, WELL_END + 0.7, STACK_ROWS * STACK_PITCH_Y + 0.6)

    # Place the cascodes, dump (9.2/4) then sense (4/4), gates joined on vb below them
    dump, sense = kit.device("nmosHV", 9.2, 4), kit.device("nmosHV", 4, 4)
    top.place(dump, DUMP_X, CASCODE_Y)
    top.place(sense, SENSE_X, CASCODE_Y)
    first = gate_contact(top, DUMP_X, CASCODE_Y, 9.2, 4, above=False)
    last = gate_contact(top, SENSE_X, CASCODE_Y, 4, 4, above=False)
    top.rect("metal1", first[0] - 0.13, first[1] - 0.13, last[0] + 0.13, last[1] + 0.13)
    top.label("metal1", "vb", (first[0] + last[0]) / 2, first[1])

    # Take the dump drain up to the upper well tie, and the sources up to their labels
    top.vline("metal1", DUMP_X + left, CASCODE_Y, well_top + 0.25, width=0.26)
    top.hline("metal1", WELL_END, DUMP_X + left, well_top + 0.25)
    top.vline("metal1", DUMP_X + right, CASCODE_Y, CASCODE_Y + 10.5, width=0.26)
    top.label("metal1", "d", DUMP_X + right, CASCODE_Y + 10.0)
    top.vline("metal1", SENSE_X + right, CASCODE_Y, CASCODE_Y + 6.0, width=0.26)
    top.label("metal1", "s", SENSE_X + right, CASCODE_Y + 5.5)

    # Feed the sense drain from the in trunk
    level = CASCODE + 1.52
    top.hline("metal2", RIGHT_TRUNKS["in"], SENSE_X + left, level)
    top.via1(SENSE_X + left, level)

    # Tie the substrate left of and below the cascodes
    tie_right = SENSE_X + 4.68 + 1.0
    top.ptap(TIE_X, -1.8, tie_right, -1.3)
    top.ptap(TIE_X, -1.3, TIE_X + 0.5, 11.5)
    top.hline("metal1", TIE_X + 0.25, tie_right - 0.25, -1.55)
    top.vline("metal1", TIE_X + 0.25, -1.55, 11.25)
    top.label("metal1", "vss", TIE_X + 0.25, 5.0)

    top.rect("thick_oxide", -1.3, -2.5, tie_right + 0.7, STACK_ROWS * STACK_PITCH_Y + 0.6)
    return top.cell


# Bias

# vb runs on Metal1 along the top of the hold capacitor and enters the PMOS well only at
# its corner, where the leakage source's drain and the precharge switch sit. vdd is
# wired along the lower edge and the far side of the well, so that a supply step
# couples into vb through the devices alone.
HOLD_PITCH = 9.3
STACK_X = 29.0
STACK_PITCH = 4.4
VB_LINE = 20.52
TOP_ROW = 21.6
FOLLOWER_X = 41.0
SOURCE_X = 46.0
WELL_X = (45.2, 60.4)
PMOS_X = 49.0
LOWER_ROW = -4.0
TIE_LINES = {"bottom": -1.75, "top": 24.45, "lower": -9.25, "left": -1.25}
PRE_X = -2.7
HALF_SOURCE = (49.68, -0.9)


def terminals(x, length):
    """x of the left terminal, gate centre and right terminal of a PCell MOS placed at x."""
    left, right, gate = pins(length)
    return x + left, x + gate, x + right


def diode_strap(sheet, x, y, width, length, drain):
    """Contact the gate above the PCell MOS at (x, y) and join it to the drain on the given side."""
    centre, level = gate_contact(sheet, x, y, width, length, above=True)
    side = terminals(x, length)[0 if drain == "left" else 2]
    sheet.rect("metal1", min(centre, side) - 0.13, level - 0.13, max(centre, side) + 0.13, level + 0.13)
    sheet.rect("metal1", side - 0.13, y + width, side + 0.13, level)


def bias(layout, kit):
    top = Sheet(layout, "bias")

    # Place the hold capacitor
    hold = kit.device("nmosHV", 20, 8)
    for n in range(3):
        x = n * HOLD_PITCH
        top.place(hold, x, 0)
        gate_contact(top, x, 0, 20, 8, above=True)
        for pin in terminals(x, 8)[0::2]:
            top.vline("metal1", pin, TIE_LINES["bottom"], 0, width=0.26)

    # Stack the bias diodes, xa1 on top
    width = 0.3
    diode = kit.device("nmosHV", width, 10)
    left, _, right = terminals(STACK_X, 10)
    levels = [VB_LINE - 0.52 - width - n * STACK_PITCH for n in range(4)]
    for n, y in enumerate(levels):
        top.place(diode, STACK_X, y)
        diode_strap(top, STACK_X, y, width, 10, "left" if n % 2 == 0 else "right")

    # Join each source to the next drain down, the last to the tie
    top.vline("metal1", right, levels[1], levels[0] + width, width=0.26)
    top.vline("metal1", left, levels[2], levels[1] + width, width=0.26)
    top.vline("metal1", right, levels[3], levels[2] + width, width=0.26)
    top.vline("metal1", left, TIE_LINES["bottom"], levels[3], width=0.26)

    # Copy the bottom diode below it, its source on the same line to the tie
    watch_y = levels[3] - STACK_PITCH
    top.place(diode, STACK_X, watch_y)
    watch_gate = gate_contact(top, STACK_X, watch_y, width, 10, above=True)
    top.vline("metal1", watch_gate[0], watch_gate[1], levels[3] + width + 0.52, width=0.26)

    # Place the lift follower
    follower = kit.device("nmosHV", 10, 1)
    follower_y = VB_LINE - 0.52 - 10
    top.place(follower, FOLLOWER_X, follower_y)
    gate_contact(top, FOLLOWER_X, follower_y, 10, 1, above=True)
    s_pin, _, l2_pin = terminals(FOLLOWER_X, 1)
    top.vline("metal1", s_pin, follower_y, follower_y + 10, width=0.26)
    top.label("metal1", "s", s_pin, follower_y + 5)

    # Place the leakage source
    source = kit.device("pmosHV", 20, 0.5)
    top.place(source, SOURCE_X, 0)
    vb_pin, _, vdd_pin = terminals(SOURCE_X, 0.5)
    pad = gate_contact(top, SOURCE_X, 0, 20, 0.5, above=False)
    top.rect("metal1", pad[0] - 0.13, pad[1] - 0.13, vdd_pin + 0.13, pad[1] + 0.13)
    top.vline("metal1", vdd_pin, TIE_LINES["bottom"], 0, width=0.26)

    # Join vb
    top.rect("metal1", terminals(0, 8)[1] - 0.13, VB_LINE - 0.13, vb_pin + 0.13, VB_LINE + 0.13)
    top.rect("metal1", left - 0.13, levels[0] + width, left + 0.13, VB_LINE)
    top.rect("metal1", vb_pin - 0.13, 20, vb_pin + 0.13, TOP_ROW)
    top.label("metal1", "vb", 15.0, VB_LINE)

    # Place the precharge switch above the vb line
    switch_n, switch_p = kit.device("nmosHV", 0.5, 0.5), kit.device("pmosHV", 0.5, 0.5)
    top.place(switch_n, FOLLOWER_X, TOP_ROW)
    top.place(switch_p, SOURCE_X, TOP_ROW)
    q_pin, _, vb_switch = terminals(FOLLOWER_X, 0.5)
    top.rect("metal1", vb_switch - 0.13, VB_LINE, vb_switch + 0.13, TOP_ROW)
    pre_pad = gate_contact(top, FOLLOWER_X, TOP_ROW, 0.5, 0.5, above=True)
    pre_n_pad = gate_contact(top, SOURCE_X, TOP_ROW, 0.5, 0.5, above=True)
    q_level = TOP_ROW + 0.25
    top.via1(q_pin, q_level)
    top.via1(terminals(SOURCE_X, 0.5)[2], q_level)

    # Chain the precharge diodes
    q_diode = kit.device("nmosHV", 1, 1)
    previous = q_pin
    for x in (38.0, 35.6, 33.2):
        top.place(q_diode, x, TOP_ROW)
        diode_strap(top, x, TOP_ROW, 1, 1, "right")
        top.hline("metal1", terminals(x, 1)[2], previous, TOP_ROW + 0.5)
        previous = terminals(x, 1)[0]
    top.vline("metal1", previous, TOP_ROW + 1, TIE_LINES["top"], width=0.26)

    # Place the other PMOS on one vdd line
    feed, ok, lift = kit.device("pmosHV", 0.3, 10), kit.device("pmosHV", 2, 0.5), kit.device("pmosHV", 0.5, 1)
    feed_y = {"q": 19.0, "r": 16.5}
    ok_y, lift_y = 12.5, 10.0
    for y in feed_y.values():
        top.place(feed, PMOS_X, y)
    top.place(ok, PMOS_X, ok_y)
    top.place(lift, PMOS_X, lift_y)
    top.place(lift, PMOS_X + 2.5, lift_y)
    vdd_line, feed_gate, feed_drain = terminals(PMOS_X, 10)
    top.vline("metal1", vdd_line, TIE_LINES["bottom"], feed_y["q"] + 0.3, width=0.2)

    # Wire pre_n
    for y in feed_y.values():
        gate_contact(top, PMOS_X, y, 0.3, 10, above=True)
    top.rect("metal1", pre_n_pad[0] - 0.13, pre_n_pad[1] - 0.13, feed_gate + 0.13, pre_n_pad[1] + 0.13)
    top.vline("metal1", feed_gate, feed_y["r"] + 0.82, pre_n_pad[1], width=0.26)
    top.label("metal1", "pre_n", 51.0, pre_n_pad[1])

    # Wire q
    top.via1(feed_drain, feed_y["q"] + 0.15)
    top.vline("metal2", feed_drain, feed_y["q"] + 0.15, q_level)
    top.hline("metal2", q_pin, feed_drain, q_level)

    # Wire r to the diodes below the well
    r_x = 60.5
    _, ok_gate, okv_pin = terminals(PMOS_X, 0.5)
    gate_contact(top, PMOS_X, ok_y, 2, 0.5, above=True)
    r_level = ok_y + 2.52
    top.rect("metal1", ok_gate - 0.13, r_level - 0.13, r_x + 0.13, r_level + 0.13)
    top.vline("metal1", feed_drain, r_level, feed_y["r"] + 0.3, width=0.26)
    top.vline("metal1", r_x, LOWER_ROW - 2.0, r_level, width=0.26)
    r_diode = kit.device("nmosHV", 4, 1)
    r_chain = {"xr1": 56.0, "xr2": 53.5}
    for x in r_chain.values():
        top.place(r_diode, x, LOWER_ROW - 4.0)
        diode_strap(top, x, LOWER_ROW - 4.0, 4, 1, "right")
    top.hline("metal1", terminals(r_chain["xr1"], 1)[2], r_x, LOWER_ROW - 2.0)
    top.hline("metal1", terminals(r_chain["xr2"], 1)[2], terminals(r_chain["xr1"], 1)[0], LOWER_ROW - 2.0)
    top.vline("metal1", terminals(r_chain["xr2"], 1)[0], TIE_LINES["lower"], LOWER_ROW - 4.0, width=0.26)

    # Wire the lift pair
    lift_level = lift_y + 0.25
    first = gate_contact(top, PMOS_X, lift_y, 0.5, 1, above=False)
    second = gate_contact(top, PMOS_X + 2.5, lift_y, 0.5, 1, above=False)
    top.rect("metal1", first[0] - 0.13, first[1] - 0.13, second[0] + 0.13, second[1] + 0.13)
    top.label("metal1", "blank_n", (first[0] + second[0]) / 2, first[1])
    top.hline("metal1", terminals(PMOS_X, 1)[2], terminals(PMOS_X + 2.5, 1)[0], lift_level)
    l2_right = terminals(PMOS_X + 2.5, 1)[2]
    top.via1(l2_right, lift_level)
    top.via1(l2_pin, lift_level)
    top.hline("metal2", l2_pin, l2_right, lift_level)

    # Wire okv to the pull-down
    pull = kit.device("nmosHV", 0.3, 50)
    top.place(pull, 0, LOWER_ROW)
    vss_pin, _, pull_drain = terminals(0, 50)
    okv_x = 51.0
    top.via1(okv_pin, ok_y + 0.5)
    top.hline("metal2", okv_pin, okv_x, ok_y + 0.5)
    top.via2(okv_x, ok_y + 0.5)
    top.via1(pull_drain, LOWER_ROW + 0.15)
    top.hline("metal2", pull_drain, okv_x, LOWER_ROW + 0.15)
    top.via2(okv_x, LOWER_ROW + 0.15)
    top.vline("metal3", okv_x, LOWER_ROW + 0.15, ok_y + 0.5)
    top.label("metal3", "okv", okv_x, 5.0)
    top.vline("metal1", vss_pin, LOWER_ROW + 0.3, TIE_LINES["bottom"], width=0.26)

    # Wire pre round the left side
    pull_pad = gate_contact(top, 0, LOWER_ROW, 0.3, 50, above=False)
    top.via1(*pre_pad)
    top.via1(*pull_pad)
    top.vline("metal2", pre_pad[0], pre_pad[1], TIE_LINES["top"] - 0.85)
    top.hline("metal2", PRE_X, pre_pad[0], TIE_LINES["top"] - 0.85)
    top.vline("metal2", PRE_X, pull_pad[1], TIE_LINES["top"] - 0.85)
    top.hline("metal2", PRE_X, pull_pad[0], pull_pad[1])
    top.label("metal2", "pre", PRE_X, 10.0)

    # Lay the half source below the well tie, gate and source on the vdd line
    # It lies on its side, because a long finger upright does not fit between
    # the well ties. Its drain is the lower row and its gate is contacted at the left end.
    half = kit.device("pmosHV", 5, 0.5)
    half_x, half_y = HALF_SOURCE
    top.place(half, half_x + 5, half_y, quarter_turns=1)
    top.rect("poly", half_x - 0.75, half_y + 0.34, half_x - 0.1, half_y + 0.84)
    top.contact(half_x - 0.52, half_y + 0.59)
    top.rect("metal1", half_x - 0.65, half_y + 0.46, half_x + 0.12, half_y + 1.11)

    # Place the hold gate of lost below the follower
    hold_lost = kit.device("nmosHV", 8, 2)
    top.place(hold_lost, FOLLOWER_X, 0)
    lost_pad = gate_contact(top, FOLLOWER_X, 0, 8, 2, above=False)
    for pin in terminals(FOLLOWER_X, 2)[0::2]:
        top.vline("metal1", pin, TIE_LINES["bottom"], 0, width=0.26)

    # Wire lost on Metal2 under the leakage source, clear of vb
    lost_y = half_y + 0.15
    watch_drain = terminals(STACK_X, 10)[2]
    top.via1(watch_drain, watch_y + 0.15)
    top.via1(*lost_pad)
    top.via1(half_x + 0.62, lost_y)
    top.vline("metal2", watch_drain, lost_y, watch_y + 0.15)
    top.hline("metal2", watch_drain, half_x + 0.62, lost_y)
    top.label("metal2", "lost", 44.0, lost_y)

    # Tie the substrate and the well
    top.ptap(-1.5, -2.0, 43.5, -1.5)
    top.ptap(-1.5, 24.2, 43.0, 24.7)
    top.ptap(-1.5, -9.5, 60.0, -9.0)
    top.ptap(-1.5, -9.0, -1.0, -2.0)
    top.ptap(-1.5, -1.5, -1.0, 24.2)
    top.hline("metal1", -1.25, 43.25, TIE_LINES["bottom"])
    top.hline("metal1", -1.25, 42.75, TIE_LINES["top"])
    top.hline("metal1", -1.25, 59.75, TIE_LINES["lower"])
    top.vline("metal1", TIE_LINES["left"], TIE_LINES["lower"], TIE_LINES["top"])
    top.label("metal1", "vss", TIE_LINES["left"], 10.0)
    top.ntap_stripe(WELL_X[0] + 0.62, -2.0, 59.5, -1.5)
    top.ntap_stripe(PMOS_X - 0.7, 7.0, 59.5, 7.5)
    top.label("metal1", "vdd", 55.0, TIE_LINES["bottom"])
    top.rect("nwell", WELL_X[0], -2.7, WELL_X[1], TOP_ROW + 1.2)

    top.rect("thick_oxide", PRE_X - 0.6, -10.2, r_x + 0.8, 25.4)
    return top.cell


# Output

def write_png(gds, name, png):
    """Save a picture of the cell. The pictures in doc/ are made here and committed."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), 1000, 40 + round(1000 * box.height() / box.width()))
    print(f"wrote {png}")


def main():
    gds_folder, doc_folder, *names = sys.argv[1:]
    gds_folder, doc_folder = Path(gds_folder), Path(doc_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    for name, draw in (("leak_dac", leak_dac), ("mirror", mirror), ("bias", bias)):
        if names and name not in names:
            continue
        print(f"drawing {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout, Kit(layout))
        for other in [index for index in layout.each_top_cell() if index != cell.cell_index()]:
            layout.delete_cell(other)
        gds = gds_folder / f"{name}.gds"
        layout.write(str(gds))
        print(f"wrote {gds}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
        write_png(gds, name, doc_folder / f"{name}.png")


if __name__ == "__main__":
    main()
