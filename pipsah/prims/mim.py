# ----------------------------------------------------------------------------
# mim.py : MiM unit capacitor and common-centroid arrays
# ----------------------------------------------------------------------------
import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pipsah import draw, maps, netlist, tech as techfile, tiler
from pipsah.tech import need

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
GROUPS = ("A", "B")
ONE_GROUP = ("A",)

# ----------------------------------------------------------------------------
# Design values (nm)
# ----------------------------------------------------------------------------
PLATE = 4000          # capm side, W = L = 4 um
VIA_GAP = 200         # capm edge to a via2 or via3 on the bare plate
CUT_ENCLOSURE = 100   # metal around every cut, all four sides
CUT_BAND = 600        # two rows of cuts at the top or bottom of a plate
STRAP_CLEAR = 100     # gap strap to the plate edges either side
STUB_REACH = 300      # stub past its own plate into the gap strap
MID_TRACK = 800       # dummy and vss track across the middle of a plate
SPINE = 1000          # spine width
SPINE_GAP = 1000      # spine to the array edge
SPLIT_SPACE = 300     # between the two straps of a shared gap


@dataclass
class Unit:
    enclosure: int
    cut_edge: int
    cut: int
    cut_space: int
    via1: int
    via1_space: int
    width: int
    height: int
    pitch_x: int
    pitch_y: int

    @property
    def capm(self):
        return (self.enclosure, self.enclosure,
                self.enclosure + PLATE, self.enclosure + PLATE)

    @property
    def margin(self):
        # via column on the bare plate, right of the capm
        left = self.enclosure + PLATE + VIA_GAP
        return left, left + self.cut

    def cut_rows(self, side):
        # cuts at the top or bottom edge of the capm, toward that side's gap
        if side == "up":
            high = self.enclosure + PLATE - self.cut_edge
            return high - CUT_BAND, high
        low = self.enclosure + self.cut_edge
        return low, low + CUT_BAND

    @property
    def mid(self):
        return self.height // 2 - MID_TRACK // 2, self.height // 2 + MID_TRACK // 2

    @property
    def gap_strap(self):
        # between the plates of a row and of the row above, clear of both so
        # that it couples little to the other group's plate edges; in the
        # frame of the lower row
        return self.height + STRAP_CLEAR, self.pitch_y - STRAP_CLEAR

    def gap_part(self, part):
        # a shared gap holds two straps, the upper one reached from the row
        # above and the lower one from the row below
        low, high = self.gap_strap
        if part == "whole":
            return low, high
        width = (high - low - SPLIT_SPACE) // 2
        return (low, low + width) if part == "lower" else (high - width, high)


def unit_geometry(tech):
    enclosure = tech.rule("capm.3")
    cut = max(tech.rule("via2.1a_a"), tech.rule("via3.1_a"))
    cut_space = max(tech.rule("via2.2"), tech.rule("via3.2"))
    cut_edge = tech.rule("capm.4")

    # rules the fixed values must meet
    need(VIA_GAP >= max(tech.rule("capm.5"), tech.rule("capm.8")), "VIA_GAP", "capm.5, capm.8")
    need(CUT_ENCLOSURE >= max(tech.rule("m3.4"), tech.rule("via2.5"), tech.rule("via3.4"),
                              tech.rule("via3.5"), tech.rule("m4.3"), tech.rule("via2.4"),
                              tech.rule("via.5a"), tech.rule("m2.5")),
         "CUT_ENCLOSURE", "metal enclosure of via, via2 and via3")
    need(CUT_BAND >= cut, "CUT_BAND", "via2.1a_a, via3.1_a")
    need(MID_TRACK - 2 * CUT_ENCLOSURE >= cut, "MID_TRACK", "via2.1a_a, via3.1_a")
    need(PLATE >= tech.rule("capm.1"), "PLATE", "capm.1")

    width = enclosure + PLATE + VIA_GAP + cut + CUT_ENCLOSURE
    height = enclosure + PLATE + enclosure

    # capm to any other unit's metal3 (capm.11), which also clears the bottom
    # plate spacing (capm.2b) and wide metal3 spacing (m3.3cd)
    space = tech.rule("capm.11") - enclosure
    need(space >= max(tech.rule("capm.2b"), tech.rule("m3.3cd")), "unit spacing", "capm.2b, m3.3cd")

    geometry = Unit(enclosure, cut_edge, cut, cut_space, tech.rule("via.1a_a"), tech.rule("via.2"),
                    width, height, width + space, height + space)
    low, high = geometry.gap_part("lower")
    need(high - low >= max(tech.rule("m4.1"), tech.rule("m2.1"),
                           geometry.via1 + 2 * CUT_ENCLOSURE), "shared gap strap", "m2.1, m4.1, via.1a")
    need(SPLIT_SPACE >= max(tech.rule("m4.2"), tech.rule("m2.2")), "SPLIT_SPACE", "m2.2, m4.2")
    need(SPINE_GAP // 2 >= tech.rule("m2.2"), "SPINE_GAP", "m2.2 from a gap strap's end to a vss spine")
    # a stub ends inside the near strap of a shared gap, clear of the far one
    reach = geometry.height + STUB_REACH
    need(low < reach - CUT_ENCLOSURE and reach <= high, "STUB_REACH", "the lower strap of a shared gap")
    need(geometry.gap_part("upper")[0] - reach >= max(tech.rule("m4.2"), tech.rule("m2.2")),
         "STUB_REACH", "m2.2, m4.2 to the upper strap of a shared gap")
    return geometry


# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
def unit_cell(layout, tech, geometry, letter, side):
    # an active unit reaches the gap strap on one side (up or down) with a
    # metal4 stub from its capm and a metal2 stub from its bare plate
    cell = layout.create_cell(f"mim_unit_{letter.lower()}" + (f"_{side}" if side else ""))
    x1, y1, x2, y2 = geometry.capm
    margin_left, margin_right = geometry.margin
    draw.rect(cell, tech, "met3", 0, 0, geometry.width, geometry.height)
    draw.rect(cell, tech, "capm", x1, y1, x2, y2)

    if letter == "D":
        # top plate shorted to its own bottom plate, both to the vss track
        low, high = geometry.mid
        draw.rect(cell, tech, "met4", x1, low, geometry.width, high)
        top_cuts = db.Box(x1 + geometry.cut_edge, low + CUT_ENCLOSURE,
                          x2 - geometry.cut_edge, high - CUT_ENCLOSURE)
        draw.via_array(cell, tech, "via3", top_cuts, geometry.cut, geometry.cut_space)
        plate_cuts = db.Box(margin_left, low + CUT_ENCLOSURE, margin_right, high - CUT_ENCLOSURE)
        draw.via_array(cell, tech, "via3", plate_cuts, geometry.cut, geometry.cut_space)
        draw.via_array(cell, tech, "via2", plate_cuts, geometry.cut, geometry.cut_space)
        return cell

    low, high = geometry.cut_rows(side)
    if side == "up":
        stub = (low - CUT_ENCLOSURE, geometry.height + STUB_REACH)
    else:
        stub = (-STUB_REACH, high + CUT_ENCLOSURE)

    # top plate
    draw.rect(cell, tech, "met4", x1, stub[0], x2, stub[1])
    cuts = db.Box(x1 + geometry.cut_edge, low, x2 - geometry.cut_edge, high)
    draw.via_array(cell, tech, "via3", cuts, geometry.cut, geometry.cut_space)

    # bottom plate
    draw.rect(cell, tech, "met2", margin_left - CUT_ENCLOSURE, stub[0],
              margin_right + CUT_ENCLOSURE, stub[1])
    cuts = db.Box(margin_left, low, margin_right, high)
    draw.via_array(cell, tech, "via2", cuts, geometry.cut, geometry.cut_space)
    return cell


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def ports(placement):
    # vss stays a port of an array with no dummy, unconnected inside, so
    # that its instance in the block's schematic keeps its nodes
    names = []
    for letter in placement.groups():
        names += [f"{letter.lower()}_top", f"{letter.lower()}_bot"]
    return names + ["vss"]


def check_map(placement, groups=GROUPS):
    if tuple(groups) not in (GROUPS, ONE_GROUP):
        raise ValueError(f"a MiM array has groups A and B, or A alone, not {''.join(groups) or 'none'}")
    found = set(placement.groups())
    unknown = found - set(GROUPS)
    if unknown:
        placement.fail(f"MiM arrays take groups {', '.join(GROUPS)} and dummies D, "
                       f"not {', '.join(sorted(unknown))}", placement.first_row_with(unknown))
    extra = found - set(groups)
    if extra:
        placement.fail(f"a one-group MiM array holds group A only, not {', '.join(sorted(extra))}",
                       placement.first_row_with(extra))
    if found != set(groups):
        placement.fail("a MiM array needs both groups A and B, unless it is asked for as "
                       "a one-group array of A")
    if placement.has_dummy_ring():
        return
    if tuple(groups) == GROUPS:
        placement.fail("a MiM array must sit inside a ring of dummy units D", placement.ring_break())

    # one group with no dummy ring: no dummy at all, and rows in pairs that
    # share a strap, since a last odd row would have none beside it; a
    # stray dummy is shown where the ring breaks when the top row starts one
    if placement.count(maps.DUMMY):
        started = maps.DUMMY in placement.rows[0]
        placement.fail("a one-group MiM array holds a full ring of dummy units D or no dummy "
                       "at all", placement.ring_break() if started else
                       placement.first_row_with(maps.DUMMY))
    if placement.height % 2:
        placement.fail(f"a one-group MiM array without a dummy ring needs an even number "
                       f"of rows, not {placement.height}", placement.height - 1)


def other(letter):
    return GROUPS[1 - GROUPS.index(letter)]


def gap_straps(height):
    # straps of each gap as (group, part); gap k lies between map rows k - 1
    # and k. The bottom half mirrors the top half with the groups swapped,
    # so both groups get as many straps and one edge gap each. An odd middle
    # gap holds one strap of each group, so that the alternation that gives
    # every row both groups can turn there.
    count = height - 1
    top = [GROUPS[(gap - 1) % len(GROUPS)] for gap in range(1, count // 2 + 1)]
    gaps = [[(letter, "whole")] for letter in top]
    if count % 2:
        gaps.append([(other(top[-1]), "upper"), (top[-1], "lower")])
    gaps += [[(other(letter), "whole")] for letter in reversed(top)]
    return {gap: straps for gap, straps in enumerate(gaps, start=1)}


def facing(gaps, letter, row):
    # the side of a unit in map row `row` with its group's strap beside it:
    # the gap above (its lower or whole strap) or the gap below (its upper
    # or whole strap)
    above = [group for group, part in gaps.get(row, []) if part in ("whole", "lower")]
    below = [group for group, part in gaps.get(row + 1, []) if part in ("whole", "upper")]
    if letter in above:
        return "up"
    if letter in below:
        return "down"
    raise ValueError(f"no strap of group {letter} beside map row {row}")


def single_straps(height):
    # one-group array: a strap in every other gap from the top, each reached
    # from the rows on both sides of it
    return {gap: [(ONE_GROUP[0], "whole")] for gap in range(1, height, 2)}


def array(name, placement, tech, groups=GROUPS):
    check_map(placement, groups)
    geometry = unit_geometry(tech)
    layout = draw.new_layout()
    top = layout.create_cell(name)
    grid = tiler.Grid(placement, geometry.pitch_x, geometry.pitch_y,
                      geometry.width, geometry.height)

    # units, each active one facing its group's gap
    cells = {}
    gaps = gap_straps(placement.height) if len(groups) == 2 else single_straps(placement.height)

    def cell_at(letter, row, column):
        side = None if letter == "D" else facing(gaps, letter, row)
        if (letter, side) not in cells:
            cells[letter, side] = unit_cell(layout, tech, geometry, letter, side)
        return cells[letter, side]

    tiler.place(top, grid, cell_at)

    # the straps and spines of group B are those of group A turned half a
    # turn about the array centre, so both groups see the same wiring; a
    # vss spine lies beyond each group spine, or by the array's right edge
    # when there is no group B
    right = grid.right
    spine_a = (-SPINE_GAP - SPINE, -SPINE_GAP)
    spine_b = (right + SPINE_GAP, right + SPINE_GAP + SPINE)
    vss_left = (spine_a[0] - SPINE_GAP // 2 - SPINE, spine_a[0] - SPINE_GAP // 2)
    outer = spine_b[1] if "B" in groups else right
    vss_right = (outer + SPINE_GAP // 2, outer + SPINE_GAP // 2 + SPINE)

    # gap straps: metal4 to a metal4 spine for the top plates, metal2 to a
    # metal1 spine through via1 for the bottom plates
    pins = {}
    wiring = {"A": (spine_a, (spine_a[0], right)), "B": (spine_b, (0, spine_b[1]))}
    for letter in groups:
        columns, extent = wiring[letter]
        top_straps, bottom_straps = [], []
        for gap, straps in gaps.items():
            for group, part in straps:
                if group != letter or letter not in placement.rows[gap - 1] + placement.rows[gap]:
                    continue
                low, high = geometry.gap_part(part)
                top_straps += tiler.straps(top, tech, grid, [gap], "met4", low, high, *extent)
                bottom_straps += tiler.straps(top, tech, grid, [gap], "met2", low, high, *extent)
        pins[f"{letter.lower()}_top"] = ("met4", tiler.spine(top, tech, "met4", *columns, top_straps))
        pins[f"{letter.lower()}_bot"] = ("met1", tiler.spine(top, tech, "met1", *columns, bottom_straps))
        for strap in bottom_straps:
            cuts = db.Box(columns[0] + CUT_ENCLOSURE, strap.bottom + CUT_ENCLOSURE,
                          columns[1] - CUT_ENCLOSURE, strap.top - CUT_ENCLOSURE)
            draw.via_array(top, tech, "via1", cuts, geometry.via1, geometry.via1_space)

    # dummies: metal2 track across the middle of each row, from one vss
    # spine to the other, so that it crosses both groups' spines alike
    dummy_rows = tiler.rows_with(grid, maps.DUMMY)
    if dummy_rows:
        mid_low, mid_high = geometry.mid
        straps = tiler.straps(top, tech, grid, dummy_rows, "met2",
                              mid_low, mid_high, vss_left[0], vss_right[1])
        pins["vss"] = ("met2", tiler.spine(top, tech, "met2", *vss_left, straps))
        tiler.spine(top, tech, "met2", *vss_right, straps)

    for net, (metal, box) in pins.items():
        draw.pin(top, tech, metal, box, net)
    return layout, top


def spice(name, placement, source, groups=GROUPS):
    w = l = PLATE / 1000

    def card(letter, index):
        if letter == "D":
            top, bottom = "vss", "vss"
        else:
            top, bottom = f"{letter.lower()}_top", f"{letter.lower()}_bot"
        return f"XC{index} {top} {bottom} {DEVICE} W={w:g} L={l:g}"

    check_map(placement, groups)
    return netlist.subckt(name, ports(placement), netlist.map_devices(placement, card), source)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="MiM array from a placement map")
    parser.add_argument("map")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--kit", default=None)
    parser.add_argument("--groups", choices=("AB", "A"), default="AB",
                        help="A for a one-group array such as Cb")
    args = parser.parse_args(argv)
    groups = tuple(args.groups)

    name = Path(args.map).stem
    placement = maps.load(args.map)
    tech = techfile.load(args.kit)
    layout, _ = array(name, placement, tech, groups)

    for path in (args.gds, args.spice):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    Path(args.spice).write_text(spice(name, placement, args.map, groups))


if __name__ == "__main__":
    main()
