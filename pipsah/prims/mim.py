# ----------------------------------------------------------------------------
# mim.py : MiM unit capacitor and common-centroid arrays
# ----------------------------------------------------------------------------
import argparse
from dataclasses import dataclass
from pathlib import Path

from pipsah import draw, maps, netlist, tech as techfile, tiler

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
GROUPS = ("A", "B")

# ----------------------------------------------------------------------------
# Design values (nm)
# ----------------------------------------------------------------------------
PLATE = 4000          # capm side, W = L = 4 um
VIA_GAP = 200         # capm edge to a via2 or via3 on the bare plate
CUT_ENCLOSURE = 100   # metal around every cut, all four sides
TRACK = 800           # strap width, two rows of cuts
SPINE = 1000          # spine width
SPINE_GAP = 1000      # spine to the array edge


@dataclass
class Unit:
    enclosure: int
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

    def track(self, position):
        # straps in the unit frame: low (group A), mid (dummies, vss), high (group B)
        centre = {"low": self.enclosure + 700,
                  "mid": self.height // 2,
                  "high": self.height - self.enclosure - 700}[position]
        return centre - TRACK // 2, centre + TRACK // 2


def _need(holds, value, rules):
    if not holds:
        raise techfile.TechError(f"{value} breaks {rules} of this kit")


def unit_geometry(tech):
    enclosure = tech.rule("capm.3")
    cut = max(tech.rule("via2.1a_a"), tech.rule("via3.1_a"))
    cut_space = max(tech.rule("via2.2"), tech.rule("via3.2"))

    # rules the fixed values must meet
    _need(VIA_GAP >= max(tech.rule("capm.5"), tech.rule("capm.8")), "VIA_GAP", "capm.5, capm.8")
    _need(CUT_ENCLOSURE >= max(tech.rule("m3.4"), tech.rule("via2.5"), tech.rule("via3.4"),
                                tech.rule("via3.5"), tech.rule("m4.3"), tech.rule("via2.4"),
                                tech.rule("via.5a"), tech.rule("m2.5")),
          "CUT_ENCLOSURE", "metal enclosure of via, via2 and via3")
    _need(700 - TRACK // 2 >= tech.rule("capm.4"), "TRACK", "capm.4")
    _need(PLATE >= tech.rule("capm.1"), "PLATE", "capm.1")

    width = enclosure + PLATE + VIA_GAP + cut + CUT_ENCLOSURE
    height = enclosure + PLATE + enclosure

    # capm to any other unit's metal3 (capm.11), which also clears the bottom
    # plate spacing (capm.2b) and wide metal3 spacing (m3.3cd)
    space = tech.rule("capm.11") - enclosure
    _need(space >= max(tech.rule("capm.2b"), tech.rule("m3.3cd")), "unit spacing", "capm.2b, m3.3cd")

    return Unit(enclosure, cut, cut_space, tech.rule("via.1a_a"), tech.rule("via.2"),
                width, height, width + space, height + space)


# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
def unit_cell(layout, tech, geometry, letter):
    cell = layout.create_cell(f"mim_unit_{letter.lower()}")
    x1, y1, x2, y2 = geometry.capm
    margin_left, margin_right = geometry.margin
    draw.rect(cell, tech, "met3", 0, 0, geometry.width, geometry.height)
    draw.rect(cell, tech, "capm", x1, y1, x2, y2)

    position = {"A": "low", "B": "high", "D": "mid"}[letter]

    # top plate to its metal4 strap
    low, high = geometry.track(position)
    cuts = draw.db.Box(x1 + tech.rule("capm.4"), low + CUT_ENCLOSURE,
                       x2 - tech.rule("capm.4"), high - CUT_ENCLOSURE)
    draw.via_array(cell, tech, "via3", cuts, geometry.cut, geometry.cut_space)

    # bottom plate to its metal2 strap
    low, high = geometry.track(position)
    cuts = draw.db.Box(margin_left, low + CUT_ENCLOSURE, margin_right, high - CUT_ENCLOSURE)
    draw.via_array(cell, tech, "via2", cuts, geometry.cut, geometry.cut_space)

    # dummy: top plate shorted to its own bottom plate
    if letter == "D":
        draw.rect(cell, tech, "met4", x1, low, geometry.width, high)
        draw.via_array(cell, tech, "via3", cuts, geometry.cut, geometry.cut_space)
    return cell


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def ports(placement):
    names = []
    for letter in placement.groups():
        names += [f"{letter.lower()}_top", f"{letter.lower()}_bot"]
    return names + ["vss"]


def check_map(placement):
    unknown = set(placement.groups()) - set(GROUPS)
    if unknown:
        placement.fail(f"MiM arrays take groups {', '.join(GROUPS)} and dummies D, "
                       f"not {', '.join(sorted(unknown))}", placement.first_row_with(unknown))
    if set(placement.groups()) != set(GROUPS):
        placement.fail("a MiM array needs both groups A and B")
    if not placement.has_dummy_ring():
        placement.fail("a MiM array must sit inside a ring of dummy units D", placement.ring_break())


def array(name, placement, tech):
    check_map(placement)
    geometry = unit_geometry(tech)
    layout = draw.new_layout()
    top = layout.create_cell(name)
    units = {letter: unit_cell(layout, tech, geometry, letter) for letter in ("A", "B", "D")}
    grid = tiler.Grid(placement, geometry.pitch_x, geometry.pitch_y,
                      geometry.width, geometry.height)
    tiler.place(top, grid, units)

    right = grid.right
    spine_a = (-SPINE_GAP - SPINE, -SPINE_GAP)
    spine_b = (right + SPINE_GAP, right + SPINE_GAP + SPINE)
    spine_vss = (spine_a[0] - SPINE_GAP // 2 - SPINE, spine_a[0] - SPINE_GAP // 2)

    # top plates: metal4 straps to a metal4 spine on each side
    low, high = geometry.track("low")
    straps = tiler.strap_rows(top, tech, grid, "A", "met4", low, high, spine_a[0], right)
    a_top = tiler.spine(top, tech, "met4", *spine_a, straps)
    low, high = geometry.track("high")
    straps = tiler.strap_rows(top, tech, grid, "B", "met4", low, high, 0, spine_b[1])
    b_top = tiler.spine(top, tech, "met4", *spine_b, straps)

    # bottom plates: metal2 straps to a metal1 spine through via1
    bottoms = {}
    for letter, position, extent in (("A", "low", (spine_a[0], right)),
                                     ("B", "high", (0, spine_b[1]))):
        low, high = geometry.track(position)
        straps = tiler.strap_rows(top, tech, grid, letter, "met2", low, high, *extent)
        columns = spine_a if letter == "A" else spine_b
        bottoms[letter] = tiler.spine(top, tech, "met1", *columns, straps)
        for strap in straps:
            cuts = draw.db.Box(columns[0] + CUT_ENCLOSURE, strap.bottom + CUT_ENCLOSURE,
                               columns[1] - CUT_ENCLOSURE, strap.top - CUT_ENCLOSURE)
            draw.via_array(top, tech, "via1", cuts, geometry.via1, geometry.via1_space)

    # dummies: metal2 straps to a metal2 spine outside the group A spine
    low, high = geometry.track("mid")
    straps = tiler.strap_rows(top, tech, grid, "D", "met2", low, high, spine_vss[0], right)
    vss = tiler.spine(top, tech, "met2", *spine_vss, straps)

    draw.pin(top, tech, "met4", a_top, "a_top")
    draw.pin(top, tech, "met1", bottoms["A"], "a_bot")
    draw.pin(top, tech, "met4", b_top, "b_top")
    draw.pin(top, tech, "met1", bottoms["B"], "b_bot")
    draw.pin(top, tech, "met2", vss, "vss")
    return layout, top


def spice(name, placement, source):
    w = l = PLATE / 1000

    def card(letter, index):
        if letter == "D":
            top, bottom = "vss", "vss"
        else:
            top, bottom = f"{letter.lower()}_top", f"{letter.lower()}_bot"
        return f"XC{index} {top} {bottom} {DEVICE} W={w:g} L={l:g}"

    check_map(placement)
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
    args = parser.parse_args(argv)

    name = Path(args.map).stem
    placement = maps.load(args.map)
    tech = techfile.load(args.kit)
    layout, _ = array(name, placement, tech)

    for path in (args.gds, args.spice):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    Path(args.spice).write_text(spice(name, placement, args.map))


if __name__ == "__main__":
    main()
