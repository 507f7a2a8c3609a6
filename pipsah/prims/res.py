# ----------------------------------------------------------------------------
# res.py : high-resistance poly unit strings in n-well rings
# ----------------------------------------------------------------------------
import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pipsah import draw, maps, netlist, tech as techfile, tiler
from pipsah.prims import ring
from pipsah.tech import need

GROUP = "A"
WELL = "well"
ROOT = Path(__file__).resolve().parents[2]

# kit width (nm): model that Magic extracts for it
MODELS = {
    350:  "sky130_fd_pr__res_high_po_0p35",
    690:  "sky130_fd_pr__res_high_po_0p69",
    1410: "sky130_fd_pr__res_high_po_1p41",
    2850: "sky130_fd_pr__res_high_po_2p85",
    5730: "sky130_fd_pr__res_high_po_5p73",
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
CELLS = {
    "rstring": "maps/rstring.map",
}

# ----------------------------------------------------------------------------
# Design values (nm)
# ----------------------------------------------------------------------------
WIDTH = 690           # body width, W
LENGTH = 10000        # POLYRES, contact edge to contact edge, L

# contact slots as Magic writes them in a head under 2.014 um wide: 0.19 by
# 2.0 um, 80 nm in from the head's edge, 0.52 um apart across the head
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
SLOT_EDGE = 80
SLOT_SPACE = 520
SLOT_TURN = 2014      # heads this wide take slots across, not drawn here

# RPM and NPC past the poly on every side, the values Magic writes; neither
# deck states them as rules of their own
RPM_ENCLOSURE = 200
NPC_ENCLOSURE = 95


@dataclass
class Unit:
    width: int
    length: int
    head: int             # poly past the POLYRES at either end
    gap: int              # poly to poly between units
    mcon: int
    mcon_space: int
    m1_end: int

    @property
    def pitch(self):
        return self.width + self.gap

    @property
    def height(self):
        return self.length + 2 * self.head

    def head_span(self, side):
        # the contact head Magic reads, which reaches SLOT_EDGE into the
        # POLYRES; y range in the unit's frame
        if side == "bottom":
            return 0, self.head + SLOT_EDGE
        return self.head + self.length - SLOT_EDGE, self.height

    @property
    def slot_columns(self):
        count = (self.width - 2 * SLOT_EDGE + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE)
        used = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
        start = (self.width - used) // 2 // draw.GRID * draw.GRID
        return [start + index * (SLOT_WIDTH + SLOT_SPACE) for index in range(count)]


def unit_geometry(tech, width=WIDTH, length=LENGTH):
    unit = Unit(
        width=width, length=length, head=SLOT_EDGE + SLOT_LENGTH,
        gap=max(tech.rule("poly.2"), tech.rule("li.3")),
        mcon=tech.rule("ct.1"), mcon_space=tech.rule("ct.2"), m1_end=tech.rule("m1.5"),
    )

    # rules the derived values must meet
    if width >= SLOT_TURN:
        raise ValueError(f"a {width} nm head takes its slots across, which is not drawn here")
    need(width in MODELS, f"width {width} nm", "the fixed res_high_po widths")
    need(width >= tech.rule("res.head"), "head width", "licon.1b + 2 li.5")
    need(unit.head + SLOT_EDGE >= tech.rule("res.extend"), "head length", "licon.1c + li.5")
    need(SLOT_WIDTH >= tech.rule("licon.1"), "SLOT_WIDTH", "licon.1")
    need(min(SLOT_EDGE, unit.slot_columns[0]) >= tech.rule("li.5"), "SLOT_EDGE", "li.5")
    need(RPM_ENCLOSURE + ring.CLEARANCE >= max(tech.rule("res.ndiff"), tech.rule("res.diff")),
         "ring clearance", "rpm.3 + rpm.6 + nsd.5a, poly.9")
    need(2 * NPC_ENCLOSURE + width >= tech.rule("npc.1"), "NPC_ENCLOSURE", "npc.1")
    return unit


# ----------------------------------------------------------------------------
# Unit cell
# ----------------------------------------------------------------------------
def unit_cell(layout, tech, unit, name="rstring_unit"):
    cell = layout.create_cell(name)
    draw.rect(cell, tech, "poly", 0, 0, unit.width, unit.height)
    draw.rect(cell, tech, "polyres", 0, unit.head, unit.width, unit.head + unit.length)

    # li and slots in each head
    for side in ("bottom", "top"):
        low, high = unit.head_span(side)
        draw.rect(cell, tech, "li", 0, low, unit.width, high)
        slot_low = SLOT_EDGE if side == "bottom" else unit.head + unit.length
        for left in unit.slot_columns:
            draw.rect(cell, tech, "licon", left, slot_low, left + SLOT_WIDTH,
                      slot_low + SLOT_LENGTH)
    return cell


# ----------------------------------------------------------------------------
# String in its ring
# ----------------------------------------------------------------------------
def check_map(placement):
    if placement.height != 1:
        placement.fail(f"a resistor string is one row of units, not {placement.height}", 1)
    letters = placement.rows[0]
    unknown = set(letters) - {GROUP, maps.DUMMY}
    if unknown:
        placement.fail(f"a resistor string takes group {GROUP} and dummies D, "
                       f"not {', '.join(sorted(unknown))}", 0)
    if GROUP not in letters:
        placement.fail("a resistor string needs at least one active unit", 0)
    inner = letters[letters.index(GROUP):letters.rindex(GROUP) + 1]
    if maps.DUMMY in inner:
        placement.fail("a dummy between active units would break the string", 0)
    if letters[0] != maps.DUMMY or letters[-1] != maps.DUMMY:
        placement.fail("a resistor string ends in a dummy on either side", 0)


def head_nets(placement):
    # (bottom, top) head nets of each unit: the active units run from a to
    # b, each turning back at the far end of the one before, and a dummy
    # has both heads on the well
    check_map(placement)
    letters = placement.rows[0]
    first = letters.index(GROUP)
    count = letters.count(GROUP)
    nodes = ["a"] + [f"n{index}" for index in range(1, count)] + ["b"]
    heads = []
    for column, letter in enumerate(letters):
        if letter != GROUP:
            heads.append((WELL, WELL))
            continue
        index = column - first
        start, end = nodes[index], nodes[index + 1]
        heads.append((start, end) if index % 2 == 0 else (end, start))
    return heads


def unit_ends(placement):
    # (r0, r1) of each unit's card, in the direction a to b
    ends = []
    for column, (bottom, top) in enumerate(head_nets(placement)):
        upward = placement.rows[0][:column].count(GROUP) % 2 == 0
        ends.append((bottom, top) if upward else (top, bottom))
    return ends


def string_cell(layout, tech, placement, name):
    check_map(placement)
    unit = unit_geometry(tech)
    top = layout.create_cell(name)

    # units from the map
    cell = unit_cell(layout, tech, unit)
    grid = tiler.Grid(placement, unit.pitch, 0, unit.width, unit.height)
    units = layout.create_cell(f"{name}_units")
    tiler.place(units, grid, lambda letter, row, column: cell)
    top.insert(db.CellInstArray(units.cell_index(), db.Trans()))

    # RPM and NPC over the whole string
    rpm = implants(top, tech, db.Box(0, 0, grid.right, grid.top))

    # ring with the n-well under everything
    encircled = ring.around(top, tech, "ntap", rpm)

    # li links at the turns, metal1 pads on the two ends
    heads = head_nets(placement)
    places = {}
    for column, nets in enumerate(heads):
        for side, net in zip(("bottom", "top"), nets):
            places.setdefault(net, []).append((column, side))
    pins = {}
    for net, spots in places.items():
        if net == WELL:
            continue
        columns = [column for column, _ in spots]
        low, high = unit.head_span(spots[0][1])
        left = min(columns) * unit.pitch
        right = max(columns) * unit.pitch + unit.width
        if len(spots) > 1:
            draw.rect(top, tech, "li", left, low, right, high)
        else:
            pins[net] = _pad(top, tech, unit, db.Box(left, low, right, high))

    # dummy heads out to the ring on li
    letters = placement.rows[0]
    first, last = letters.index(GROUP), letters.rindex(GROUP)
    for side in ("bottom", "top"):
        low, high = unit.head_span(side)
        draw.rect(top, tech, "li", encircled.inner.left, low, first * unit.pitch - unit.gap, high)
        draw.rect(top, tech, "li", (last + 1) * unit.pitch, low, encircled.inner.right, high)

    pins[WELL] = encircled.sides["bottom"]
    for net in ports():
        draw.pin(top, tech, "met1", pins[net], net)
    return top


def implants(cell, tech, poly):
    # NPC and RPM over the poly box of a string, the RPM widened to its
    # least width over a single unit; returns the RPM
    npc = poly.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE)
    draw.rect(cell, tech, "npc", npc.left, npc.bottom, npc.right, npc.top)
    rpm = poly.enlarged(RPM_ENCLOSURE, RPM_ENCLOSURE)
    short = tech.rule("rpm.1a") - rpm.width()
    if short > 0:
        side = -(-short // (2 * draw.GRID)) * draw.GRID
        rpm = rpm.enlarged(side, 0)
    draw.rect(cell, tech, "rpm", rpm.left, rpm.bottom, rpm.right, rpm.top)
    return rpm


def _pad(cell, tech, unit, head):
    # metal1 over an end head, with as many mcons as fit
    draw.via_array(cell, tech, "mcon", head.enlarged(-unit.m1_end, -unit.m1_end),
                   unit.mcon, unit.mcon_space)
    return head


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def ports():
    return ["a", "b", WELL]


def read_map(path):
    placement = maps.load(path)
    check_map(placement)
    return placement


def placement_of(name):
    if name not in CELLS:
        raise ValueError(f"no resistor cell named {name!r} (cells: {', '.join(CELLS)})")
    return read_map(ROOT / CELLS[name])


def layout_cell(name, tech, placement=None):
    layout = draw.new_layout()
    top = string_cell(layout, tech, placement or placement_of(name), name)
    return layout, top


def cards(placement, width=WIDTH, length=LENGTH):
    # one card a unit; a dummy has both ends on the well
    ends = unit_ends(placement)

    def card(letter, index):
        start, end = ends[index - 1]
        return f"XR{index} {start} {end} {WELL} {MODELS[width]} L={length / 1000:g}"

    return netlist.map_devices(placement, card)


def spice(name, source, placement=None):
    return netlist.subckt(name, ports(), cards(placement or placement_of(name)), source)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="resistor string cell from its placement map")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)

    tech = techfile.load(args.kit)
    placement = placement_of(args.cell)
    layout, _ = layout_cell(args.cell, tech, placement)
    for path in (args.gds, args.spice):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    Path(args.spice).write_text(spice(args.cell, CELLS[args.cell], placement))


if __name__ == "__main__":
    main()
