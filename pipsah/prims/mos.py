# ----------------------------------------------------------------------------
# mos.py : multi-finger MOS switches in guard rings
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
GROUP = "A"
LENGTH = 150          # gate length, nm
ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Cells (finger width in nm)
# ----------------------------------------------------------------------------
CELLS = {
    "nsw":        [("nfet", "maps/nsw.map", 2500, "")],
    "psw":        [("pfet", "maps/psw.map", 2500, "")],
    "tgate":      [("nfet", "maps/tgate_n.map", 1500, "n"),
                   ("pfet", "maps/tgate_p.map", 3000, "p")],
    "ptap_ring":  [("nfet", "maps/ptap_ring.map", 1000, "")],
    "nwell_ring": [("pfet", "maps/nwell_ring.map", 1000, "")],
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

    @property
    def gate_contact(self):
        bottom = self.width + self.bar_bottom + self.poly_enclosure
        return bottom, bottom + self.licon

    @property
    def bars(self):
        # metal2 buses over the diffusion: a low, b high
        return (0, self.bus), (self.width - self.bus, self.width)


def finger_geometry(tech, width, length=LENGTH):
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
    need(width - 2 * geometry.bus >= tech.rule("m2.2"), "finger width", "m2.2 between the buses")
    need(NPC_ENCLOSURE * 2 + licon >= tech.rule("npc.1"), "NPC_ENCLOSURE", "npc.1")
    need(geometry.contact_diff - NPC_ENCLOSURE + licon_edge >= tech.rule("licon.4"),
         "NPC_ENCLOSURE", "licon.4")
    return geometry


# ----------------------------------------------------------------------------
# Strip and finger cells
# ----------------------------------------------------------------------------
def strip_nets(placement, first="a", second="b"):
    # net of each diffusion strip: an active gate swaps the net across it,
    # a dummy keeps it, so a dummy has both sides on one net
    letters = placement.rows[0]
    nets = [None] * (len(letters) + 1)
    start = letters.index(GROUP)
    nets[start] = first
    for index in range(start, len(letters)):
        swap = {first: second, second: first}
        nets[index + 1] = swap[nets[index]] if letters[index] == GROUP else nets[index]
    for index in range(start - 1, -1, -1):
        nets[index] = nets[index + 1]
    return nets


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


def active_finger(layout, tech, geometry, kind):
    cell = layout.create_cell(f"{kind}_finger")
    top = geometry.width + geometry.bar_bottom
    draw.rect(cell, tech, "poly", 0, -geometry.endcap, geometry.length, top)
    return cell


def dummy_finger(layout, tech, geometry, kind):
    # gate taken down to a poly contact below the diffusion, which li takes
    # out to the ring
    cell = layout.create_cell(f"{kind}_dummy")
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


# ----------------------------------------------------------------------------
# Finger row in its ring
# ----------------------------------------------------------------------------
def check_map(placement):
    if placement.height != 1:
        placement.fail(f"a MOS map is one row of fingers, not {placement.height}", 1)
    unknown = set(placement.groups()) - {GROUP}
    if unknown:
        placement.fail(f"a switch takes group {GROUP} and dummies D, "
                       f"not {', '.join(sorted(unknown))}", 0)


def device_row(layout, tech, kind, placement, width):
    # fingers, contacts, gate bar, buses and ring in a cell of their own, the
    # diffusion's lower left corner at the origin; returns the cell, its ring
    # and its pin boxes
    check_map(placement)
    _, ring_kind, rail = DEVICES[kind]
    geometry = finger_geometry(tech, width)
    row = layout.create_cell(f"{kind}_row")
    count = placement.width
    nets = strip_nets(placement)
    row_width = geometry.row_width(count)

    # diffusion
    draw.rect(row, tech, "diff", 0, 0, row_width, width)

    # fingers from the map
    fingers = {GROUP: active_finger(layout, tech, geometry, kind),
               maps.DUMMY: dummy_finger(layout, tech, geometry, kind)}

    def finger_at(letter, row, column):
        return fingers[letter]

    grid = tiler.Grid(placement, geometry.pitch, 0, geometry.length, width)
    fingers_cell = layout.create_cell(f"{kind}_fingers")
    tiler.place(fingers_cell, grid, finger_at)
    row.insert(db.CellInstArray(fingers_cell.cell_index(), db.Trans(geometry.end, 0)))

    # contact columns, each with its via1 to the bus of its net
    bars = dict(zip(("a", "b"), geometry.bars))
    for index, net in enumerate(nets):
        contact_column(row, tech, geometry, geometry.contact_x(index, count), bars[net])

    # metal2 buses
    pins = {}
    for net, (low, high) in bars.items():
        pins[net] = ("met2", draw.rect(row, tech, "met2", 0, low, row_width, high))

    # gate bar over the active fingers, contacted along its length
    actives = [column for letter, _, column in placement.units() if letter == GROUP]
    bar_left = geometry.gate_left(actives[0])
    bar_right = geometry.gate_left(actives[-1]) + geometry.length
    contact_low, contact_high = geometry.gate_contact
    span = geometry.licon + 2 * geometry.poly_enclosure_end
    if bar_right - bar_left < span:
        middle = (bar_left + bar_right) // 2
        bar_left, bar_right = middle - span // 2, middle - span // 2 + span
    draw.rect(row, tech, "poly", bar_left, contact_low - geometry.poly_enclosure,
              bar_right, contact_high + geometry.poly_enclosure)
    run = db.Box(bar_left + geometry.poly_enclosure_end, contact_low,
                 bar_right - geometry.poly_enclosure_end, contact_high)
    draw.via_array(row, tech, "licon", run, geometry.licon, geometry.licon_space)
    draw.rect(row, tech, "npc", run.left - geometry.npc, run.bottom - geometry.npc,
              run.right + geometry.npc, run.top + geometry.npc)
    strip = draw.rect(row, tech, "li", run.left - geometry.li_end, run.bottom,
                      run.right + geometry.li_end, run.top)
    draw.via_array(row, tech, "mcon", strip, geometry.mcon, geometry.mcon_space)
    pins["g"] = ("met1", draw.rect(row, tech, "met1", strip.left - geometry.m1_end,
                                   strip.bottom - geometry.m1_enclosure,
                                   strip.right + geometry.m1_end,
                                   strip.top + geometry.m1_enclosure))

    # ring around everything drawn so far
    encircled = ring.around(row, tech, ring_kind, row.bbox())

    # dummy gates out to the ring on li
    pad_low, pad_high = geometry.pad
    for letter, _, column in placement.units():
        if letter == GROUP:
            continue
        centre = geometry.gate_left(column) + geometry.length // 2
        licon_left = centre - geometry.licon // 2
        if column < count / 2:
            draw.rect(row, tech, "li", encircled.inner.left, pad_low,
                      licon_left + geometry.licon + geometry.li_end, pad_high)
        else:
            draw.rect(row, tech, "li", licon_left - geometry.li_end, pad_low,
                      encircled.inner.right, pad_high)
    pins[rail] = ("met1", encircled.sides["bottom"])
    return row, encircled, pins


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def _rows(name):
    if name not in CELLS:
        raise ValueError(f"no MOS cell named {name!r} (cells: {', '.join(CELLS)})")
    for kind, path, width, suffix in CELLS[name]:
        yield kind, maps.load(ROOT / path), width, suffix


def ports(name):
    names = ["a", "b"]
    rails = []
    for kind, _, _, suffix in CELLS[name]:
        names.append(f"g{suffix}")
        rails.append(DEVICES[kind][2])
    return names + sorted(rails)


def layout_cell(name, tech):
    layout = draw.new_layout()
    top = layout.create_cell(name)

    # rows stacked upwards, each ring clear of the one below
    rows, pins, y = [], {}, 0
    for kind, placement, width, suffix in _rows(name):
        row, encircled, row_pins = device_row(layout, tech, kind, placement, width)
        if rows:
            below = rows[-1][1]
            space = max(tech.rule("difftap.11"), tech.rule("nwell.2a") if below.kind == "ntap" else 0)
            y = rows[-1][2] + below.bounds.top + space - encircled.bounds.bottom
        rows.append((row, encircled, y))
        top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, y)))
        for net, (metal, box) in row_pins.items():
            pins.setdefault(f"g{suffix}" if net == "g" else net, []).append((metal, box.moved(0, y)))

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


def row_cards(kind, placement, width, suffix):
    # one card a finger; a dummy has gate and bulk on the rail
    check_map(placement)
    model, _, rail = DEVICES[kind]
    nets = strip_nets(placement)

    def card(letter, index):
        gate = f"g{suffix}" if letter == GROUP else rail
        return (f"XM{suffix.upper()}{index} {nets[index - 1]} {gate} {nets[index]} {rail} "
                f"{model} W={width / 1000:g} L={LENGTH / 1000:g}")

    return netlist.map_devices(placement, card)


def spice(name, source):
    cards = []
    for kind, placement, width, suffix in _rows(name):
        cards += row_cards(kind, placement, width, suffix)
    return netlist.subckt(name, ports(name), cards, source)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="MOS switch cell from its placement maps")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)

    tech = techfile.load(args.kit)
    layout, _ = layout_cell(args.cell, tech)
    sources = ", ".join(path for _, path, _, _ in CELLS[args.cell])
    for path in (args.gds, args.spice):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    Path(args.spice).write_text(spice(args.cell, sources))


if __name__ == "__main__":
    main()
