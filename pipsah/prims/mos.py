# ----------------------------------------------------------------------------
# mos.py : multi-finger MOS rows in guard rings
# ----------------------------------------------------------------------------
import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pipsah import draw, maps, netlist, tech as techfile, tiler
from pipsah.prims import ring
from pipsah.tech import need

DEVICES = {
    # kind: (model, ring kind, bulk and dummy-gate net)
    "nfet": ("sky130_fd_pr__nfet_01v8", "ptap", "vss"),
    "pfet": ("sky130_fd_pr__pfet_01v8", "ntap", "vdd"),
}
LENGTH = 150          # switch gate length, nm
ROOT = Path(__file__).resolve().parents[2]

STYLES = {
    # style: (groups, ports, metal2 buses from the bottom up)
    "switch": ("A",  ("a", "b", "g"),               ("a", "b")),
    "mirror": ("AB", ("ref", "out"),                ("rail", "out", "ref")),
    "pair":   ("AB", ("da", "db", "ga", "gb", "s"), ("db", "s", "da")),
}
WELL = "well"         # deep n-well net of an isolated row
ISOLATED_BULK = "bulk"


@dataclass(frozen=True)
class Row:
    kind: str                 # nfet or pfet
    map: str
    width: int                # finger width, nm
    length: int = LENGTH
    style: str = "switch"
    suffix: str = ""          # gate name suffix of a stacked row
    isolated: bool = False    # p-well over deep n-well

    @property
    def rail(self):
        # bulk, dummy gates and the ring around the fingers
        return ISOLATED_BULK if self.isolated else DEVICES[self.kind][2]

    @property
    def groups(self):
        return STYLES[self.style][0]

    def net(self, name):
        # a style's net name as this row calls it
        if name == "rail":
            return self.rail
        if name == "g":
            return f"g{self.suffix}"
        return name

    @property
    def buses(self):
        return [self.net(name) for name in STYLES[self.style][2]]

    @property
    def ports(self):
        return [self.net(name) for name in STYLES[self.style][1]]

    def gate(self, letter):
        # gate net of an active group
        return {"switch": {"A": self.net("g")},
                "mirror": {"A": "ref", "B": "ref"},
                "pair":   {"A": "ga", "B": "gb"}}[self.style][letter]

    @property
    def source(self):
        # shared source net of a mirror or pair
        return {"mirror": self.rail, "pair": "s"}[self.style]

    @property
    def drains(self):
        # drain net of each group beside a shared source
        return {"mirror": {"A": "ref", "B": "out"},
                "pair":   {"A": "da", "B": "db"}}[self.style]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
CELLS = {
    "nsw":        [Row("nfet", "maps/nsw.map", 2500)],
    "nsw_iso":    [Row("nfet", "maps/nsw_iso.map", 2500, isolated=True)],
    "psw":        [Row("pfet", "maps/psw.map", 2500)],
    "tgate":      [Row("nfet", "maps/tgate_n.map", 1500, suffix="n"),
                   Row("pfet", "maps/tgate_p.map", 3000, suffix="p")],
    "nmirror":    [Row("nfet", "maps/nmirror.map", 2000, 1000, style="mirror")],
    "pmirror":    [Row("pfet", "maps/pmirror.map", 2000, 1000, style="mirror")],
    "npair":      [Row("nfet", "maps/npair.map", 2000, 500, style="pair")],
    "ptap_ring":  [Row("nfet", "maps/ptap_ring.map", 1000)],
    "nwell_ring": [Row("pfet", "maps/nwell_ring.map", 1000)],
}

# ----------------------------------------------------------------------------
# Design values (nm)
# ----------------------------------------------------------------------------
STRAP_GAP = 1000      # tgate straps outside the rings

# NPC must enclose every poly contact by 0.1 um outside the core area; the
# kit's decks state it only inside areaid:core (licon.6), so it is a design
# value here
NPC_ENCLOSURE = 100


@dataclass
class Finger:
    width: int            # W
    length: int
    licon: int
    licon_space: int
    mcon: int
    mcon_space: int
    via1: int
    inner: int            # diffusion between two gates
    end: int              # diffusion past an outer gate
    column: int           # metal1 over a contact column
    bus: int              # metal2 bus height
    via_edge_wide: int    # metal past a via1, on two sides
    licon_edge: int       # diffusion past a contact, along the gate
    contact_diff: int     # poly contact to diffusion
    endcap: int
    bar_bottom: int       # gate bar above the diffusion
    poly_enclosure: int
    poly_enclosure_end: int
    li_end: int
    m1_enclosure: int
    m1_end: int
    npc: int

    @property
    def pitch(self):
        return self.length + self.inner

    def gate_left(self, index):
        return self.end + index * self.pitch

    def strip(self, index, count):
        # diffusion strip index 0..count, left of gate index
        if index == 0:
            return 0, self.end
        left = self.gate_left(index - 1) + self.length
        return left, left + (self.end if index == count else self.inner)

    def contact_x(self, index, count):
        # contact column of a strip, licon.11 from the gates beside it
        left, right = self.strip(index, count)
        if index == 0:
            return right - self.inner // 2 - self.licon // 2
        if index == count:
            return left + self.inner // 2 - self.licon // 2
        return (left + right) // 2 - self.licon // 2

    def row_width(self, count):
        return 2 * self.end + count * self.length + (count - 1) * self.inner

    @property
    def pad(self):
        # poly contact of a dummy gate, below the diffusion
        top = -self.contact_diff
        return top - self.licon, top

    def gate_contact(self, side):
        # poly contact row of a gate bar above (+1) or below (-1) the
        # diffusion
        if side > 0:
            bottom = self.width + self.bar_bottom + self.poly_enclosure
            return bottom, bottom + self.licon
        top = -(self.bar_bottom + self.poly_enclosure)
        return top - self.licon, top

    def bars(self, count):
        # metal2 buses over the diffusion, evenly from its bottom to its top
        step = (self.width - self.bus) // (count - 1) // draw.GRID * draw.GRID
        bottoms = [index * step for index in range(count - 1)] + [self.width - self.bus]
        return [(bottom, bottom + self.bus) for bottom in bottoms]


def finger_geometry(tech, width, length=LENGTH, buses=2):
    licon = tech.rule("licon.1")
    via1 = tech.rule("via.1a_a")
    gate_space = tech.rule("licon.11")
    licon_edge = max(tech.rule("licon.5a"), tech.rule("licon.5c"))
    via_edge = max(tech.rule("via.4a"), tech.rule("m2.4"))
    via_edge_wide = max(tech.rule("via.5a"), tech.rule("m2.5"))
    inner = 2 * gate_space + licon
    geometry = Finger(
        width=width, length=length, licon=licon, licon_space=tech.rule("licon.2"),
        mcon=tech.rule("ct.1"), mcon_space=tech.rule("ct.2"),
        via1=via1,
        inner=inner, end=gate_space + licon + licon_edge,
        column=via1 + via_edge + via_edge_wide, bus=via1 + 2 * via_edge_wide,
        via_edge_wide=via_edge_wide, licon_edge=licon_edge,
        contact_diff=max(tech.rule("licon.14"), tech.rule("licon.9")),
        endcap=tech.rule("poly.8"),
        bar_bottom=tech.rule("poly.8") + tech.rule("poly.2"),
        poly_enclosure=tech.rule("licon.8"), poly_enclosure_end=tech.rule("licon.8a"),
        li_end=tech.rule("li.5"), m1_enclosure=tech.rule("m1.4"), m1_end=tech.rule("m1.5"),
        npc=NPC_ENCLOSURE,
    )

    # rules the derived values must meet
    need(length >= tech.rule("poly.1a"), "gate length", "poly.1a")
    need(width >= tech.rule("difftap.2"), "finger width", "diff/tap.2")
    need(inner >= max(tech.rule("poly.2"), tech.rule("poly.7")), "gate pitch", "poly.2, poly.7")
    need(geometry.end >= tech.rule("poly.7"), "end diffusion", "poly.7")
    need(geometry.column - geometry.mcon >= 2 * tech.rule("m1.4"), "column metal1", "met1.4")
    need(geometry.pitch - geometry.column >= tech.rule("m1.2"), "column spacing", "m1.2")
    need(geometry.pitch - licon >= tech.rule("li.3"), "column li spacing", "li.3")
    need(licon >= tech.rule("li.1"), "li over a contact", "li.1")
    need(min(geometry.bar_bottom, geometry.contact_diff - geometry.poly_enclosure_end)
         >= tech.rule("poly.4"), "gate bar and dummy pad", "poly.4")
    need(width - buses * geometry.bus >= (buses - 1) * tech.rule("m2.2"), "finger width",
         "m2.2 between the buses")
    need(NPC_ENCLOSURE * 2 + licon >= tech.rule("npc.1"), "NPC_ENCLOSURE", "npc.1")
    need(geometry.contact_diff - NPC_ENCLOSURE + licon_edge >= tech.rule("licon.4"),
         "NPC_ENCLOSURE", "licon.4")
    return geometry


# ----------------------------------------------------------------------------
# Strip and finger cells
# ----------------------------------------------------------------------------
def strip_nets(placement, first="a", second="b"):
    # net of each diffusion strip of a switch: an active gate swaps the net
    # across it, a dummy keeps it, so a dummy has both sides on one net
    letters = placement.rows[0]
    nets = [None] * (len(letters) + 1)
    start = next(index for index, letter in enumerate(letters) if letter != maps.DUMMY)
    nets[start] = first
    for index in range(start, len(letters)):
        swap = {first: second, second: first}
        nets[index + 1] = swap[nets[index]] if letters[index] != maps.DUMMY else nets[index]
    for index in range(start - 1, -1, -1):
        nets[index] = nets[index + 1]
    return nets


def source_drain_nets(placement, source, drains):
    # strips alternate between the shared source and a drain; each drain
    # strip belongs to the one group beside it, and the outer strips are
    # the source where the map allows, so that the end dummies share their
    # diffusion with the source and not with one drain
    letters = placement.rows[0]
    first, last = active_span(placement)
    for outer_drain in (False, True):
        nets = {}
        for strip in range(first, last + 2):
            if ((strip - first) % 2 == 0) != outer_drain:
                nets[strip] = source
                continue
            beside = {letters[column] for column in (strip - 1, strip) if first <= column <= last}
            if len(beside) > 1:
                break
            nets[strip] = drains[beside.pop()]
        else:
            return [nets[min(max(strip, first), last + 1)] for strip in range(len(letters) + 1)]
    placement.fail("no order of sources and drains gives each drain strip one group", 0)


def active_span(placement):
    letters = placement.rows[0]
    actives = [index for index, letter in enumerate(letters) if letter != maps.DUMMY]
    return actives[0], actives[-1]


def row_nets(row, placement):
    if row.style == "switch":
        return strip_nets(placement)
    return source_drain_nets(placement, row.source, row.drains)


def contact_column(cell, tech, geometry, x, bar):
    # licons on the diffusion, li and metal1 over them, one via1 up to the bus
    top = geometry.width - geometry.licon_edge
    run = db.Box(x, geometry.licon_edge, x + geometry.licon, top)
    draw.via_array(cell, tech, "licon", run, geometry.licon, geometry.licon_space)
    draw.rect(cell, tech, "li", x, geometry.licon_edge - geometry.li_end, x + geometry.licon,
              top + geometry.li_end)
    draw.via_array(cell, tech, "mcon", run, geometry.mcon, geometry.mcon_space)

    # Magic wants the wide enclosure of a via1 on both sides in one direction
    # and the KLayout deck on two adjacent edges, so the via sits at the
    # wide distance from the column's end and from its left side
    centre = x + geometry.licon // 2
    left = centre - geometry.column // 2
    draw.rect(cell, tech, "met1", left, 0, left + geometry.column, geometry.width)
    via_left = left + geometry.via_edge_wide
    via_bottom = bar[0] + geometry.via_edge_wide
    draw.rect(cell, tech, "via1", via_left, via_bottom, via_left + geometry.via1,
              via_bottom + geometry.via1)


def active_finger(layout, tech, geometry, name, side):
    # poly from the end cap on one side to the gate bar on the other
    cell = layout.create_cell(name)
    reach = geometry.width + geometry.bar_bottom
    if side > 0:
        draw.rect(cell, tech, "poly", 0, -geometry.endcap, geometry.length, reach)
    else:
        draw.rect(cell, tech, "poly", 0, -geometry.bar_bottom, geometry.length,
                  geometry.width + geometry.endcap)
    return cell


def dummy_finger(layout, tech, geometry, name):
    # gate taken down to a poly contact below the diffusion, which li takes
    # out to the ring
    cell = layout.create_cell(name)
    pad_low, pad_high = geometry.pad
    draw.rect(cell, tech, "poly", 0, pad_high, geometry.length, geometry.width + geometry.endcap)

    centre = geometry.length // 2
    licon_left = centre - geometry.licon // 2
    pad = db.Box(licon_left - geometry.poly_enclosure, pad_low - geometry.poly_enclosure_end,
                 licon_left + geometry.licon + geometry.poly_enclosure,
                 pad_high + geometry.poly_enclosure_end)
    draw.rect(cell, tech, "poly", pad.left, pad.bottom, pad.right, pad.top)
    draw.rect(cell, tech, "licon", licon_left, pad_low, licon_left + geometry.licon, pad_high)
    draw.rect(cell, tech, "npc", licon_left - geometry.npc, pad_low - geometry.npc,
              licon_left + geometry.licon + geometry.npc, pad_high + geometry.npc)
    return cell


def gate_bar(cell, tech, geometry, columns, side):
    # poly bar over the given fingers, contacted along its length up to a
    # metal1 pin; returns the pin box
    bar_left = geometry.gate_left(columns[0])
    bar_right = geometry.gate_left(columns[-1]) + geometry.length
    contact_low, contact_high = geometry.gate_contact(side)
    span = geometry.licon + 2 * geometry.poly_enclosure_end
    if bar_right - bar_left < span:
        middle = (bar_left + bar_right) // 2
        bar_left, bar_right = middle - span // 2, middle - span // 2 + span
    draw.rect(cell, tech, "poly", bar_left, contact_low - geometry.poly_enclosure,
              bar_right, contact_high + geometry.poly_enclosure)
    run = db.Box(bar_left + geometry.poly_enclosure_end, contact_low,
                 bar_right - geometry.poly_enclosure_end, contact_high)
    draw.via_array(cell, tech, "licon", run, geometry.licon, geometry.licon_space)
    draw.rect(cell, tech, "npc", run.left - geometry.npc, run.bottom - geometry.npc,
              run.right + geometry.npc, run.top + geometry.npc)
    strip = draw.rect(cell, tech, "li", run.left - geometry.li_end, run.bottom,
                      run.right + geometry.li_end, run.top)
    draw.via_array(cell, tech, "mcon", strip, geometry.mcon, geometry.mcon_space)
    return draw.rect(cell, tech, "met1", strip.left - geometry.m1_end,
                     strip.bottom - geometry.m1_enclosure, strip.right + geometry.m1_end,
                     strip.top + geometry.m1_enclosure)


def pair_bar_clearance(tech, geometry):
    # the B bar under the diffusion ends one pitch from the poly contact of
    # an end dummy, which lies at the same height
    half = geometry.length // 2
    pad = half + geometry.licon // 2
    bar = geometry.pitch
    need(bar - pad - geometry.poly_enclosure >= tech.rule("poly.2"), "pair gate bar", "poly.2")
    need(bar - geometry.li_end + geometry.poly_enclosure_end - pad - geometry.li_end
         >= tech.rule("li.3"), "pair gate bar", "li.3")
    need(bar + geometry.poly_enclosure_end - geometry.npc - pad - geometry.npc
         >= tech.rule("npc.2"), "pair gate bar", "npc.2")


def via1_pad(cell, tech, geometry, x, y):
    # one via1 centred at (x, y) with metal1 and metal2 at the wide
    # enclosure all round
    half = geometry.via1 // 2
    reach = half + geometry.via_edge_wide
    draw.rect(cell, tech, "via1", x - half, y - half, x - half + geometry.via1,
              y - half + geometry.via1)
    for metal in ("met1", "met2"):
        draw.rect(cell, tech, metal, x - reach, y - reach, x + reach, y + reach)


# ----------------------------------------------------------------------------
# Finger row in its ring
# ----------------------------------------------------------------------------
def check_map(placement, style="switch"):
    groups = STYLES[style][0]
    if placement.height != 1:
        placement.fail(f"a MOS map is one row of fingers, not {placement.height}", 1)
    found = set(placement.groups())
    unknown = found - set(groups)
    if unknown:
        placement.fail(f"a {style} takes group{'s' if len(groups) > 1 else ''} "
                       f"{', '.join(groups)} and dummies {maps.DUMMY}, "
                       f"not {', '.join(sorted(unknown))}", 0)
    missing = set(groups) - found
    if missing:
        placement.fail(f"a {style} needs group {', '.join(sorted(missing))}", 0)
    if style == "switch":
        return

    letters = placement.rows[0]
    first, last = active_span(placement)
    if maps.DUMMY in letters[first:last + 1]:
        placement.fail(f"a {style} takes dummies at its ends only", 0)


def device_row(layout, tech, row, placement):
    # fingers, contacts, gate bars, buses and rings in a cell of their own,
    # the diffusion's lower left corner at the origin; returns the cell, its
    # outermost ring and its pin boxes
    check_map(placement, row.style)
    ring_kind = DEVICES[row.kind][1]
    buses = row.buses
    geometry = finger_geometry(tech, row.width, row.length, len(buses))
    name = f"{row.kind}_{row.style}{row.suffix}"
    cell = layout.create_cell(f"{name}_row")
    count = placement.width
    letters = placement.rows[0]
    nets = row_nets(row, placement)
    row_width = geometry.row_width(count)

    # diffusion
    draw.rect(cell, tech, "diff", 0, 0, row_width, row.width)

    # fingers from the map; a pair's group B is gated from below
    sides = {letter: (-1 if row.style == "pair" and letter == "B" else 1) for letter in row.groups}
    fingers = {letter: active_finger(layout, tech, geometry, f"{name}_{letter.lower()}", side)
               for letter, side in sides.items()}
    fingers[maps.DUMMY] = dummy_finger(layout, tech, geometry, f"{name}_dummy")

    def finger_at(letter, _row, _column):
        return fingers[letter]

    grid = tiler.Grid(placement, geometry.pitch, 0, geometry.length, row.width)
    fingers_cell = layout.create_cell(f"{name}_fingers")
    tiler.place(fingers_cell, grid, finger_at)
    cell.insert(db.CellInstArray(fingers_cell.cell_index(), db.Trans(geometry.end, 0)))

    # contact columns, each with its via1 to the bus of its net
    bars = dict(zip(buses, geometry.bars(len(buses))))
    for index, net in enumerate(nets):
        contact_column(cell, tech, geometry, geometry.contact_x(index, count), bars[net])

    # metal2 buses
    pins = {}
    for net, (low, high) in bars.items():
        pins[net] = ("met2", draw.rect(cell, tech, "met2", 0, low, row_width, high))

    # gate bars, one for each gate net and side
    bar_groups = {}
    for letter in row.groups:
        bar_groups.setdefault((row.gate(letter), sides[letter]), []).append(letter)
    for (gate, side), group in bar_groups.items():
        columns = [index for index, letter in enumerate(letters) if letter in group]
        if row.style == "pair":
            # both bars run the whole active span, so that B's gate wiring
            # is A's mirrored about the diffusion's centre line
            columns = list(active_span(placement))
            pair_bar_clearance(tech, geometry)
        pins[gate] = ("met1", gate_bar(cell, tech, geometry, columns, side))

    # a mirror's reference drain up to the gate on a metal2 strap from the
    # top bus
    if row.style == "mirror":
        gate_pin = pins["ref"][1]
        x = gate_pin.center().x // draw.GRID * draw.GRID
        y = gate_pin.center().y // draw.GRID * draw.GRID
        half = geometry.bus // 2
        draw.rect(cell, tech, "met2", x - half, bars["ref"][0], x - half + geometry.bus, y)
        via1_pad(cell, tech, geometry, x, y)

    # ring around everything drawn so far
    encircled = ring.around(cell, tech, ring_kind, cell.bbox())

    # dummy gates out to the ring on li
    pad_low, pad_high = geometry.pad
    for letter, _, column in placement.units():
        if letter != maps.DUMMY:
            continue
        centre = geometry.gate_left(column) + geometry.length // 2
        licon_left = centre - geometry.licon // 2
        if column < count / 2:
            draw.rect(cell, tech, "li", encircled.inner.left, pad_low,
                      licon_left + geometry.licon + geometry.li_end, pad_high)
        else:
            draw.rect(cell, tech, "li", licon_left - geometry.li_end, pad_low,
                      encircled.inner.right, pad_high)
    pins[row.rail] = ("met1", encircled.sides["bottom"])

    # a source bus on the rail out to the ring on both sides
    if row.rail in bars:
        low, high = bars[row.rail]
        draw.rect(cell, tech, "met2", encircled.outer.left, low, encircled.outer.right, high)
        middle = (low + high) // 2 // draw.GRID * draw.GRID
        for side in ("left", "right"):
            box = encircled.sides[side]
            via1_pad(cell, tech, geometry, box.center().x // draw.GRID * draw.GRID, middle)

    if row.isolated:
        encircled = ring.isolate(cell, tech, encircled)
        pins[WELL] = ("met1", encircled.sides["bottom"])
    return cell, encircled, pins


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def _rows(name):
    if name not in CELLS:
        raise ValueError(f"no MOS cell named {name!r} (cells: {', '.join(CELLS)})")
    for row in CELLS[name]:
        yield row, maps.load(ROOT / row.map)


def ports(name):
    if name not in CELLS:
        raise ValueError(f"no MOS cell named {name!r} (cells: {', '.join(CELLS)})")
    names, rails = [], set()
    for row in CELLS[name]:
        names += [net for net in row.ports if net not in names]
        rails.add(row.rail)
        if row.isolated:
            rails.add(WELL)
    return names + sorted(rails)


def layout_cell(name, tech):
    layout = draw.new_layout()
    top = layout.create_cell(name)

    # rows stacked upwards, each ring clear of the one below
    rows, pins, y = [], {}, 0
    for row, placement in _rows(name):
        cell, encircled, row_pins = device_row(layout, tech, row, placement)
        if rows:
            below = rows[-1][1]
            space = max(tech.rule("difftap.11"), tech.rule("nwell.2a") if below.kind == "ntap" else 0)
            y = rows[-1][2] + below.bounds.top + space - encircled.bounds.bottom
        rows.append((cell, encircled, y))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, y)))
        for net, (metal, box) in row_pins.items():
            pins.setdefault(net, []).append((metal, box.moved(0, y)))

    if len(rows) > 1:
        left = min(encircled.bounds.left for _, encircled, _ in rows) - STRAP_GAP
        right = max(encircled.bounds.right for _, encircled, _ in rows) + STRAP_GAP
        pins["a"] = [("met2", _strap(top, tech, [box for _, box in pins["a"]], left, -1))]
        pins["b"] = [("met2", _strap(top, tech, [box for _, box in pins["b"]], right, 1))]

    for net in ports(name):
        metal, box = pins[net][0]
        draw.pin(top, tech, metal, box, net)
    return layout, top


def _strap(top, tech, buses, x, side):
    # buses of one net carried past the rings to a vertical metal2 strap on
    # the given side, so that neither net's strap crosses the other's buses
    width = buses[0].height()
    for bus in buses:
        if side < 0:
            draw.rect(top, tech, "met2", x, bus.bottom, bus.left, bus.top)
        else:
            draw.rect(top, tech, "met2", bus.right, bus.bottom, x, bus.top)
    low = min(bus.bottom for bus in buses)
    high = max(bus.top for bus in buses)
    if side < 0:
        return draw.rect(top, tech, "met2", x - width, low, x, high)
    return draw.rect(top, tech, "met2", x, low, x + width, high)


def strip_junction(geometry, index, count):
    # area (um2) and perimeter (um) of a strip that one finger beside it
    # carries. Magic gives an end strip whole to its finger, splits an inner
    # one between its two fingers and counts all four sides, gate edges
    # included (the models take PS and PD that way, permod = 1)
    left, right = geometry.strip(index, count)
    shares = 1 if index in (0, count) else 2
    width = right - left
    return (width * geometry.width / shares / 1e6,
            2 * (width + geometry.width) / shares / 1000)


def row_cards(row, placement, tech):
    # one card a finger; a dummy has gate and bulk on the rail
    check_map(placement, row.style)
    model = DEVICES[row.kind][0]
    nets = row_nets(row, placement)
    geometry = finger_geometry(tech, row.width, row.length, len(row.buses))
    count = placement.width

    def card(letter, index):
        gate = row.rail if letter == maps.DUMMY else row.gate(letter)
        drain_area, drain_perimeter = strip_junction(geometry, index - 1, count)
        source_area, source_perimeter = strip_junction(geometry, index, count)
        return (f"XM{row.suffix.upper()}{index} {nets[index - 1]} {gate} {nets[index]} {row.rail} "
                f"{model} W={row.width / 1000:g} L={row.length / 1000:g} "
                f"AD={drain_area:g} AS={source_area:g} PD={drain_perimeter:g} "
                f"PS={source_perimeter:g}")

    return netlist.map_devices(placement, card)


def spice(name, source, tech):
    cards = []
    for row, placement in _rows(name):
        cards += row_cards(row, placement, tech)
    return netlist.subckt(name, ports(name), cards, source)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="MOS cell from its placement maps")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)

    tech = techfile.load(args.kit)
    layout, _ = layout_cell(args.cell, tech)
    sources = ", ".join(row.map for row in CELLS[args.cell])
    for path in (args.gds, args.spice):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    Path(args.spice).write_text(spice(args.cell, sources, tech))


if __name__ == "__main__":
    main()
