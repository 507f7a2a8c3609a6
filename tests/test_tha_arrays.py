# ----------------------------------------------------------------------------
# test_tha_arrays.py : capacitor maps of the track-and-hold
# ----------------------------------------------------------------------------
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, MAPS
from pipsah import draw, maps, tech as techfile
from pipsah.checks import centroid, rings
from pipsah.prims import mim
from test_netlist import read_subckt

# map: groups, active rows and columns, units a group, dummy ring
ARRAYS = {
    "tha_hold":  (("A", "B"), 8, 15, 60, True),
    "tha_out":   (("A", "B"), 12, 4, 24, True),
    "tha_boost": (("A",), 4, 6, 24, False),
}
UNIT_CARD = ["sky130_fd_pr__cap_mim_m3_1", "W=4", "L=4"]


@pytest.fixture(scope="module")
def tech():
    return techfile.load()


def load(name):
    return maps.load(MAPS / f"{name}.map")


def active_block(placement):
    return [row[1:-1] for row in placement.rows[1:-1]]


# ----------------------------------------------------------------------------
# Maps
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ARRAYS)
def test_map_accepted(name):
    groups, rows, columns, units, ring = ARRAYS[name]
    placement = load(name)
    mim.check_map(placement, groups)

    border = 2 if ring else 0
    assert (placement.height, placement.width) == (rows + border, columns + border)
    assert placement.has_dummy_ring() == ring
    assert placement.count("D") == (2 * (rows + columns) + 4 if ring else 0)
    assert {letter: placement.count(letter) for letter in placement.groups()} == \
        {letter: units for letter in groups}
    assert len(groups) * units == rows * columns


@pytest.mark.parametrize("name", ARRAYS)
def test_centroid_at_centre(name):
    passed, report = centroid.check(load(name))
    assert passed, "\n".join(report)
    assert centroid.main([str(MAPS / f"{name}.map")]) == 0


@pytest.mark.parametrize("name", ["tha_hold", "tha_out"])
def test_groups_spread_evenly(name):
    block = active_block(load(name))
    height, width = len(block), len(block[0])

    # every row and column as near half and half as its length allows
    for line in block + ["".join(column) for column in zip(*block)]:
        assert abs(line.count("A") - line.count("B")) == len(line) % 2, line

    # units and unit edges beside the dummy ring
    border = Counter()
    edges = Counter()
    for row, text in enumerate(block):
        for column, letter in enumerate(text):
            sides = (row == 0) + (row == height - 1) + (column == 0) + (column == width - 1)
            border[letter] += sides > 0
            edges[letter] += sides
    assert border["A"] == border["B"]
    assert edges["A"] == edges["B"]


@pytest.mark.parametrize("name", ["tha_hold", "tha_out"])
def test_half_turn_swaps_groups(name):
    # so that group B sees group A's neighbours and gap straps
    block = active_block(load(name))
    turned = ["".join(reversed(row)) for row in reversed(block)]
    swapped = [row.translate(str.maketrans("AB", "BA")) for row in block]
    assert turned == swapped


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ARRAYS)
def test_active_units_in_netlist(name):
    groups, _, _, units, _ = ARRAYS[name]
    placement = load(name)
    subckt, ports, cards = read_subckt(mim.spice(name, placement, f"maps/{name}.map", groups))

    expected = [f"{letter.lower()}_{plate}" for letter in groups for plate in ("top", "bot")]
    assert subckt == name
    assert ports == expected + ["vss"]
    for card in cards:
        assert card[3:] == UNIT_CARD
    terminals = Counter((card[1], card[2]) for card in cards)
    assert terminals == Counter({**{(f"{letter.lower()}_top", f"{letter.lower()}_bot"): units
                                    for letter in groups}, ("vss", "vss"): placement.count("D")})


def test_boost_netlist():
    placement = load("tha_boost")
    _, ports, cards = read_subckt(mim.spice("tha_boost", placement, "maps/tha_boost.map", ("A",)))
    assert ports == ["a_top", "a_bot", "vss"]
    assert len(cards) == 24
    assert all(card[1:] == ["a_top", "a_bot"] + UNIT_CARD for card in cards)


# ----------------------------------------------------------------------------
# One-group option
# ----------------------------------------------------------------------------
def test_only_a_refused_by_default():
    path = CASES / "only_a.map"
    with pytest.raises(maps.MapError, match="needs both groups A and B"):
        mim.check_map(maps.load(path))
    with pytest.raises(maps.MapError, match="needs both groups A and B"):
        mim.spice("only_a", maps.load(path), "only_a.map")


def test_only_a_accepted_as_one_group():
    placement = maps.load(CASES / "only_a.map")
    mim.check_map(placement, ("A",))
    _, ports, _ = read_subckt(mim.spice("only_a", placement, "only_a.map", ("A",)))
    assert ports == ["a_top", "a_bot", "vss"]


@pytest.mark.parametrize("path, line, says", [
    (MAPS / "mim_4x4.map", 5, "a one-group MiM array holds group A only, not B"),
    (MAPS / "tha_hold.map", 5, "a one-group MiM array holds group A only, not B"),
    (CASES / "only_b.map", 5, "a one-group MiM array holds group A only, not B"),
    (CASES / "group_c.map", 5, "not C"),
    (CASES / "only_a_open.map", 7, "ring of dummy units"),
    (CASES / "only_a_stray.map", 5, "a full ring of dummy units D or no dummy at all"),
    (CASES / "only_a_odd.map", 6, "needs an even number of rows, not 3"),
])
def test_one_group_refused(path, line, says):
    with pytest.raises(maps.MapError) as caught:
        mim.check_map(maps.load(path), ("A",))
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert says in str(caught.value)


@pytest.mark.parametrize("groups", [("B",), ("B", "A"), ("A", "B", "C"), ()])
def test_unknown_group_set_refused(groups):
    with pytest.raises(ValueError, match="groups A and B, or A alone"):
        mim.check_map(load("tha_boost"), groups)


def test_command_line(tmp_path):
    gds, spice = tmp_path / "only_a.gds", tmp_path / "only_a.spice"
    arguments = [str(CASES / "only_a.map"), "--gds", str(gds), "--spice", str(spice)]
    with pytest.raises(maps.MapError, match="needs both groups A and B"):
        mim.main(arguments)
    assert not gds.exists() and not spice.exists()

    with pytest.raises(SystemExit) as caught:
        mim.main(arguments + ["--groups", "B"])
    assert caught.value.code == 2

    mim.main(arguments + ["--groups", "A"])
    assert read_subckt(spice.read_text())[1] == ["a_top", "a_bot", "vss"]
    assert gds.is_file()

    two = [str(MAPS / "mim_2x2.map"), "--gds", str(gds), "--spice", str(spice), "--groups", "A"]
    with pytest.raises(maps.MapError, match="holds group A only, not B"):
        mim.main(two)


# ----------------------------------------------------------------------------
# One-group straps
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("height", [3, 4, 5, 12])
def test_single_straps(height):
    gaps = mim.single_straps(height)
    assert sorted(gaps) == list(range(1, height, 2))
    assert all(straps == [("A", "whole")] for straps in gaps.values())
    sides = [mim.facing(gaps, "A", row) for row in range(1, height - 1)]
    assert sides == ["up", "down"] * ((height - 2) // 2) + ["up"] * (height % 2)


def test_boost_straps_alike_at_both_edges():
    gaps = mim.single_straps(load("tha_boost").height)
    assert sorted(gaps) == [1, 3]


# ----------------------------------------------------------------------------
# Boost array layout
# ----------------------------------------------------------------------------
def labels(layout, top, tech, layer):
    index = draw.layer_index(layout, tech, layer)
    found = []
    for shape in top.shapes(index).each(db.Shapes.STexts):
        point = shape.text.trans.disp
        pins = db.Region(top.shapes(index))
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
        found.append(shape.text.string)
    return found


def plate_nets(layout, top, tech):
    # the pin names reached from each unit's top plate and bottom plate
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_polygon_layer(draw.layer_index(layout, tech, name), name)
             for name in ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")}
    for item in layer.values():
        l2n.connect(item)
    for lower, upper in (("capm", "via3"), ("via3", "met4"), ("met3", "via2"), ("via2", "met2"),
                         ("met2", "via1"), ("via1", "met1")):
        l2n.connect(layer[lower], layer[upper])
    for metal in ("met1", "met4"):
        label = l2n.make_text_layer(draw.layer_index(layout, tech, f"{metal}.pin"), f"{metal}_pin")
        l2n.connect(layer[metal], label)
    l2n.extract_netlist()

    nets = []
    for unit in rings.region(layout, top, tech, "capm").merged().each():
        centre = unit.bbox().center()
        nets.append(tuple(l2n.probe_net(layer[name], centre).name for name in ("capm", "met3")))
    return nets


def test_boost_layout(tech, tmp_path):
    placement = load("tha_boost")
    layout, _ = mim.array("tha_boost", placement, tech, ("A",))
    path = tmp_path / "tha_boost.gds"
    layout.write(str(path))
    (tmp_path / "tha_boost.spice").write_text(
        mim.spice("tha_boost", placement, "maps/tha_boost.map", ("A",)))

    # read back as written
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["tha_boost"]
    top = layout.top_cells()[0]
    top.flatten(True)
    for layer in ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm"):
        assert not rings.region(layout, top, tech, layer).is_empty(), layer

    # every unit's plates on the group's two nets
    assert plate_nets(layout, top, tech) == [("a_top", "a_bot")] * 24

    # the group's spines at the left, and no vss spine on either side
    geometry = mim.unit_geometry(tech)
    right = (placement.width - 1) * geometry.pitch_x + geometry.width
    upper = (placement.height - 1) * geometry.pitch_y + geometry.height
    assert top.bbox() == db.Box(-mim.SPINE_GAP - mim.SPINE, 0, right, upper)

    # ports on their pin layers, and nothing of a group B or of vss
    assert labels(layout, top, tech, "met4.pin") == ["a_top"]
    assert labels(layout, top, tech, "met1.pin") == ["a_bot"]
    assert labels(layout, top, tech, "met2.pin") == []
    assert labels(layout, top, tech, "met3.pin") == []

    passed, report = rings.check(path, tmp_path, MAPS, tech)
    assert passed, "\n".join(report)
    assert any("24 active units of one group, exempt from the dummy ring" in line for line in report)


def test_ringed_one_group_layout(tech):
    # a one-group map with its ring keeps the vss spines on both sides
    placement = maps.load(CASES / "only_a.map")
    layout, top = mim.array("only_a", placement, tech, ("A",))
    assert labels(layout, top, tech, "met2.pin") == ["vss"]
    geometry = mim.unit_geometry(tech)
    right = (placement.width - 1) * geometry.pitch_x + geometry.width
    side = mim.SPINE_GAP // 2 + mim.SPINE
    assert top.bbox().left == -mim.SPINE_GAP - mim.SPINE - side
    assert top.bbox().right == right + side


def test_boost_refused_as_two_groups(tech):
    with pytest.raises(maps.MapError, match="needs both groups A and B"):
        mim.array("tha_boost", load("tha_boost"), tech)
