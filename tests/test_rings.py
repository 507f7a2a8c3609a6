# ----------------------------------------------------------------------------
# test_rings.py : ring check on text cases and built arrays
# ----------------------------------------------------------------------------
import random
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, MAPS, REAL_MAPS, ROOT
from pipsah import draw, maps, tech as techfile
from pipsah.checks import rings
from pipsah.prims import mim, mos

RINGS = CASES / "rings"
NETLISTS = RINGS / "netlists"
BUILT = ROOT / "build" / "netlist"
FAULT = ROOT / "tests" / "faults" / "delete_ring.py"

# isolated p-well wordings
STRADDLE  = "NMOS gate at (2, 1.5) um straddles the dnwell edge"
PTAP_MISS = "over dnwell is not inside a closed p-tap ring in its isolated p-well"
NTAP_MISS = "over dnwell is not inside a closed n-tap ring on its deep n-well"
SEAL_MISS = "n-well does not overlap the edge of the deep n-well at"


@pytest.fixture(scope="module")
def tech():
    return techfile.load()


def rects(cell, tech, name):
    # one rectangle a line, "layer x1 y1 x2 y2" in um
    for line in (RINGS / f"{name}.rects").read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            layer, *corners = fields
            draw.rect(cell, tech, layer, *(round(float(value) / draw.DBU_UM) for value in corners))


def render(name, tmp_path, tech):
    layout = draw.new_layout()
    rects(layout.create_cell(name), tech, name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(paths, capsys, netlists=RINGS, map_folder=RINGS):
    status = rings.main(["--netlists", str(netlists), "--maps", str(map_folder)]
                        + [str(path) for path in paths])
    return status, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Text cases
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, says", [
    ("nmos_ring", "p-tap, (-0.5, -0.5) to (4.5, 3.5) um, encloses 1 NMOS gate"),
    ("pmos_nwell_ring", "n-well, (-0.5, -0.5) to (4.5, 3.5) um, encloses 1 PMOS gate"),
    ("mim_ring", "1 active unit inside a ring of 8 dummy units"),
    ("iso_nmos", "n-well, (-2.8, -2.8) to (6.7, 5.7) um, encloses 1 NMOS gate"),
    ("res_ring", "n-well, (-0.5, -0.5) to (4.5, 3.5) um, encloses 2 resistor bodies"),
])
def test_closed_ring(name, says, tech, tmp_path, capsys):
    status, out = run([render(name, tmp_path, tech)], capsys)
    assert status == 0, out
    assert says in out
    assert "FAIL" not in out and "rings: 1 of 1 layouts pass" in out


@pytest.mark.parametrize("name, says", [
    ("nmos_ring_gap", "NMOS gate at (2, 1.5) um is not inside a closed p-tap ring"),
    ("nmos_bare", "NMOS gate at (2, 1.5) um is not inside a closed p-tap ring"),
    ("nmos_dnwell", f"NMOS gate at (2, 1.5) um {NTAP_MISS}"),
    ("gate_no_implant", "unclassified gate at (2, 1.5) um"),
    ("pmos_ptap_ring", "PMOS gate at (2, 1.5) um is not inside a closed n-well ring"),
    ("pmos_other_well", "PMOS gate at (2, 1.5) um is not inside a closed n-well ring"),
    ("mim_ring_open", "1 active unit not inside one ring of dummy units"),
    ("mim_ring_corner", "1 active unit not inside one ring of dummy units"),
    ("res_bare", "resistor body at (2, 1.5) um is not inside a closed n-well ring"),
    ("res_ptap_ring", "resistor body at (2, 1.5) um is not inside a closed n-well ring"),
    ("res_other_well", "resistor body at (2, 1.5) um is not inside a closed n-well ring"),
    ("res_off_well", "resistor body at (2, 1.5) um does not lie wholly in one nwell"),
])
def test_open_or_missing_ring(name, says, tech, tmp_path, capsys):
    status, out = run([render(name, tmp_path, tech)], capsys)
    assert status == 1, out
    assert says in out
    assert "rings: 0 of 1 layouts pass" in out


# each missing ring or bare dnwell edge on its own line, and no other
@pytest.mark.parametrize("name, fails", [
    ("iso_nmos", []),
    ("iso_nmos_edge", []),
    ("iso_nwell_outer_edge", []),
    ("iso_nwell_outer_flush", [SEAL_MISS]),
    ("iso_nwell_one_side", [SEAL_MISS]),
    ("iso_no_ptap", [PTAP_MISS]),
    ("iso_ptap_outside", [PTAP_MISS]),
    ("iso_ptap_past", [PTAP_MISS, SEAL_MISS]),
    ("iso_ptap_gap", [PTAP_MISS]),
    ("iso_ntap_apart", [NTAP_MISS, SEAL_MISS]),
    ("iso_ntap_abut", [NTAP_MISS, SEAL_MISS]),
    ("iso_straddle", [STRADDLE, SEAL_MISS]),
])
def test_isolated_pwell(name, fails, tech, tmp_path, capsys):
    status, out = run([render(name, tmp_path, tech)], capsys)
    assert status == (1 if fails else 0), out
    for wording in (STRADDLE, PTAP_MISS, NTAP_MISS, SEAL_MISS):
        assert (wording in out) == (wording in fails), out
    if not fails:
        assert "over dnwell inside the isolated p-well's p-tap ring at" in out
        assert "and the deep n-well's n-tap ring at" in out
        assert "n-well overlaps the edge of the deep n-well at" in out


@pytest.mark.parametrize("name, says", [
    ("iso_nwell_outer_flush", "(-3, -3) to (7, 6) um all round, 9 um of the edge bare "
                              "within (7, -3) to (7, 6) um"),
    ("iso_nwell_one_side", "(-0.5, -0.5) to (6, 3.5) um all round, 16.99 um of the edge bare "
                           "within (-0.5, -0.5) to (5.995, 3.5) um"),
])
def test_bare_dnwell_edge(name, says, tech, tmp_path, capsys):
    status, out = run([render(name, tmp_path, tech)], capsys)
    assert status == 1
    assert f"{SEAL_MISS} {says}" in out


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, netlist, status, says", [
    ("iso_nmos", "iso_nmos_m2", 1, "the netlist puts the bulk of 2 NMOS fingers on bulk "
                                   "rather than vss, but the layout has 1 NMOS gate over dnwell"),
    ("nmos_ring", "nmos_ring_bulk", 1, "the netlist puts the bulk of 1 NMOS finger on bulk "
                                       "rather than vss, but the layout has 0 NMOS gates over dnwell"),
    ("nmos_ring", "nmos_ring_continued", 1, "the netlist puts the bulk of 1 NMOS finger on bulk"),
    ("iso_nmos", "iso_nmos_fingers", 1, "the netlist puts the bulk of 2 NMOS fingers on bulk "
                                        "rather than vss, but the layout has 1 NMOS gate over dnwell"),
    ("nmos_ring", "nmos_ring_instance", 1, "the netlist puts the bulk of 1 NMOS finger on bulk "
                                           "rather than vss, but the layout has 0 NMOS gates over dnwell"),
])
def test_bulk_off_substrate(name, netlist, status, says, tech, tmp_path, capsys):
    path = render(name, tmp_path, tech)
    (tmp_path / f"{name}.spice").write_text((NETLISTS / f"{netlist}.spice").read_text())
    found, out = run([path], capsys, tmp_path)
    assert found == status, out
    assert says in out


def test_bulk_on_own_net_isolated(tech, tmp_path, capsys):
    status, out = run([render("iso_nmos", tmp_path, tech)], capsys)
    assert status == 0, out
    assert ("the netlist puts the bulk of 1 NMOS finger on bulk rather than vss, "
            "and the layout has 1 NMOS gate over dnwell") in out


@pytest.mark.parametrize("netlist, says", [
    (None, "nmos_ring.spice: no such netlist"),
    ("nmos_ring_unknown_card", "nmos_ring.spice:6: card not understood: R1 a b 10"),
    ("nmos_ring_unknown_model", "nmos_ring.spice:5: device model nokit__nfet_01v8 not known"),
    ("nmos_ring_short_card", "nmos_ring.spice:5: NMOS XM1 has 3 nodes, not 4"),
    ("nmos_ring_other_cell", "nmos_ring.spice: no subcircuit nmos_ring"),
    ("nmos_ring_bad_count", "nmos_ring.spice:5: m=two is not a whole count"),
    ("nmos_ring_no_ends", "nmos_ring.spice: subcircuit nmos_ring has no .ends"),
    ("nmos_ring_loose_continuation", "nmos_ring.spice:4: continuation line without a card"),
    ("nmos_ring_instance_short", "nmos_ring.spice:8: XI1 has 3 nodes for the 4 ports of inner"),
    ("nmos_ring_bad_fingers", "nmos_ring.spice:5: finger line not understood: * fingers XM1 two"),
])
def test_bad_netlist(netlist, says, tech, tmp_path, capsys):
    path = render("nmos_ring", tmp_path, tech)
    if netlist:
        (tmp_path / "nmos_ring.spice").write_text((NETLISTS / f"{netlist}.spice").read_text())
    status, out = run([path], capsys, tmp_path)
    assert status == 1
    assert f"FAIL {tmp_path / says}" in out
    assert "rings: 0 of 1 layouts pass" in out


def test_garbled_netlist(tech, tmp_path, capsys):
    path = render("nmos_ring", tmp_path, tech)
    (tmp_path / "nmos_ring.spice").write_bytes(random.Random(1).randbytes(4096))
    status, out = run([path], capsys, tmp_path)
    assert status == 1
    assert "nmos_ring.spice: not a text netlist" in out


@pytest.mark.parametrize("arguments", [[], ["--maps", str(RINGS)], ["--netlists", str(RINGS)]])
def test_no_netlist_or_map_folder(arguments, tech, tmp_path):
    path = render("nmos_ring", tmp_path, tech)
    with pytest.raises(SystemExit) as stop:
        rings.main(arguments + [str(path)])
    assert stop.value.code == 2


# ----------------------------------------------------------------------------
# Ring clear of what it encloses
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, says", [
    ("nmos_ring_tap_diff_abut", None),
    ("nmos_ring_tap_diff_over", "overlaps the diffusion of what it encloses "
                                "within (1, 1.2) to (1.005, 1.8) um"),
    ("nmos_ring_tap_poly_abut", None),
    ("nmos_ring_tap_poly_over", "overlaps the poly of what it encloses "
                                "within (1.85, 2.395) to (2.15, 2.4) um"),
])
def test_ring_clear_of_device(name, says, tech, tmp_path, capsys):
    status, out = run([render(name, tmp_path, tech)], capsys)
    assert "NMOS gate at (2, 1.5) um inside the p-tap ring at (-0.5, -0.5) to (4.5, 3.5) um" in out
    if says is None:
        assert status == 0, out
    else:
        assert status == 1
        assert f"p-tap ring at (-0.5, -0.5) to (4.5, 3.5) um {says}" in out
        assert len([line for line in out.splitlines() if line.startswith("FAIL")]) == 1


# ----------------------------------------------------------------------------
# Dummy join
# ----------------------------------------------------------------------------
def test_join_distance(tech):
    # the mim_join cases sit one grid step either side of this value
    assert rings.join_distance(tech) == 2680


@pytest.mark.parametrize("gap, joined", [(2675, True), (2680, False)])
@pytest.mark.parametrize("across", ["side by side", "one above the other"])
def test_joins_either_order(gap, joined, across):
    first = db.Box(0, 0, 2000, 2000)
    second = first.moved(2000 + gap, 0) if across == "side by side" else first.moved(0, 2000 + gap)
    for boxes in ([first, second], [second, first]):
        found = rings.joins(boxes, 2680)
        assert found.count() == (1 if joined else 0)
        if joined:
            assert (found.bbox().width(), found.bbox().height()) in ((gap, 2000), (2000, gap))


def test_joins_diagonal():
    first = db.Box(0, 0, 2000, 2000)
    assert rings.joins([first, first.moved(2500, 2500)], 2680).is_empty()


@pytest.mark.parametrize("name, status, says", [
    ("mim_join_inside", 0, "1 active unit inside a ring of 8 dummy units"),
    ("mim_join_past", 1, "1 active unit not inside one ring of dummy units"),
])
def test_dummy_join(name, status, says, tech, tmp_path, capsys):
    found, out = run([render(name, tmp_path, tech)], capsys)
    assert found == status, out
    assert says in out


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path, capsys):
    status, out = run([tmp_path / "absent.gds"], capsys)
    assert status == 1
    assert "absent.gds: no such file" in out


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    status, out = run([path], capsys)
    assert status == 1
    assert "garbled.gds: not a readable GDS" in out


@pytest.mark.parametrize("cells, says", [
    (["empty"], "no gate, no MiM unit and no resistor body, nothing to check"),
    (["one", "two"], "2 top cells, a layout must have exactly one"),
])
def test_top_cells(cells, says, tmp_path, capsys):
    layout = draw.new_layout()
    for name in cells:
        layout.create_cell(name)
    path = tmp_path / "cells.gds"
    layout.write(str(path))
    (tmp_path / "cells.spice").write_text(f".subckt {cells[0]}\n.ends\n")
    status, out = run([path], capsys, tmp_path)
    assert status == 1
    assert says in out


# ----------------------------------------------------------------------------
# Built arrays
# ----------------------------------------------------------------------------
def test_built_mim_arrays(capsys):
    paths = [ROOT / "build" / "gds" / f"{name}.gds" for name in REAL_MAPS]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built, run make first")
    status, out = run(paths, capsys, BUILT, MAPS)
    assert status == 0, out
    for active, dummy in ((4, 12), (16, 20), (64, 36)):
        assert f"{active} active units inside a ring of {dummy} dummy units" in out
    assert "rings: 3 of 3 layouts pass" in out


@pytest.mark.parametrize("name, says", [
    ("nsw", ["p-tap", "encloses 6 NMOS gates"]),
    ("nsw_iso", ["p-tap", "encloses 6 NMOS gates", "n-well", "encloses 6 NMOS gates"]),
    ("psw", ["n-well", "encloses 6 PMOS gates"]),
    ("tgate", ["p-tap", "encloses 6 NMOS gates", "n-well", "encloses 6 PMOS gates"]),
    ("nmirror", ["p-tap", "encloses 6 NMOS gates"]),
    ("pmirror", ["n-well", "encloses 8 PMOS gates"]),
    ("npair", ["p-tap", "encloses 10 NMOS gates"]),
    ("rstring", ["n-well", "encloses 8 resistor bodies"]),
    ("ptap_ring", ["p-tap", "encloses 3 NMOS gates"]),
    ("nwell_ring", ["n-well", "encloses 3 PMOS gates"]),
])
def test_built_cells(name, says, capsys):
    # every finger or unit of the map, dummies included, inside the ring
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path.name} not built, run make first")
    status, out = run([path], capsys, BUILT)
    assert status == 0, out
    listed = [line for line in out.splitlines() if line.startswith("ring ")]
    assert len(listed) == len(says) // 2
    for kind, count in zip(says[::2], says[1::2]):
        assert any(f": {kind}," in line and count in line for line in listed), out


# ----------------------------------------------------------------------------
# Ring fault
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind, name, says", [
    ("ptap", "nmos_ring", "is not inside a closed p-tap ring"),
    ("nwell", "pmos_nwell_ring", "is not inside a closed n-well ring"),
    ("dummy", "mim_ring", "1 active unit not inside one ring of dummy units"),
    ("ptap", "iso_nmos", PTAP_MISS),
    ("nwell", "iso_nmos", NTAP_MISS),
    ("nwell", "res_ring", "resistor body at (2, 1.075) um is not inside a closed n-well ring"),
])
def test_fault_breaks_check(kind, name, says, tech, tmp_path, capsys):
    path = render(name, tmp_path, tech)
    assert run([path], capsys)[0] == 0
    subprocess.run([sys.executable, str(FAULT), kind, str(path)], cwd=ROOT, check=True)
    status, out = run([path], capsys)
    assert status == 1
    assert says in out


def test_fault_finds_nothing(tech, tmp_path):
    path = render("nmos_ring", tmp_path, tech)
    result = subprocess.run([sys.executable, str(FAULT), "dummy", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no dummy ring" in result.stderr


# ----------------------------------------------------------------------------
# Damaged cells
# ----------------------------------------------------------------------------
def build(name, tmp_path, tech):
    # the cell as its generator draws it, GDS and netlist side by side
    if name in mos.CELLS:
        layout, _ = mos.layout_cell(name, tech)
        text = mos.spice(name, "the ring tests", tech)
    else:
        placement = maps.load(MAPS / f"{name}.map")
        layout, _ = mim.array(name, placement, tech)
        text = mim.spice(name, placement, "the ring tests")
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    (tmp_path / f"{name}.spice").write_text(text)
    return path


def replace(top, index, region):
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def box_of(polygon, what):
    box = polygon.bbox()
    if db.Polygon(box) != polygon:
        raise ValueError(f"{what} is not a rectangle")
    return box


def damage_edge(layout, top, tech, layer, side, distance):
    # one edge of every shape on the layer moved in
    top.flatten(True)
    index = draw.layer_index(layout, tech, layer)
    boxes = [box_of(polygon, layer) for polygon in rings.region(layout, top, tech, layer).merged().each()]
    if not boxes:
        raise ValueError(f"no {layer} to damage")
    moved = db.Region()
    for box in boxes:
        left, bottom, right, upper = box.left, box.bottom, box.right, box.top
        if side == "left":
            left += distance
        elif side == "right":
            right -= distance
        elif side == "bottom":
            bottom += distance
        elif side == "top":
            upper -= distance
        else:
            raise ValueError(f"no side {side!r}")
        moved.insert(db.Box(left, bottom, right, upper))
    replace(top, index, moved)


def damage_ring(layout, top, tech, layer, distance):
    # every ring on the layer, outer and inner edge alike, moved in on every
    # side; shapes without a hole stay
    top.flatten(True)
    index = draw.layer_index(layout, tech, layer)
    kept, moved = db.Region(), db.Region()
    for polygon in rings.region(layout, top, tech, layer).merged().each():
        if polygon.holes() != 1:
            kept.insert(polygon)
            continue
        hull = box_of(db.Polygon(list(polygon.each_point_hull())), f"{layer} ring")
        hole = box_of(db.Polygon(list(polygon.each_point_hole(0))), f"{layer} ring hole")
        moved += db.Region(hull.enlarged(-distance, -distance)) - db.Region(hole.enlarged(-distance, -distance))
    if moved.is_empty():
        raise ValueError(f"no {layer} ring to damage")
    replace(top, index, kept + moved)


def damage_units(top, name, distance):
    # instances of the named cell on the outer columns and rows moved in
    instances = [instance for instance in top.each_inst() if instance.cell.name == name]
    if not instances:
        raise ValueError(f"no instance of {name} to damage")
    boxes = [instance.bbox() for instance in instances]
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    bottom = min(box.bottom for box in boxes)
    upper = max(box.top for box in boxes)
    for instance, box in zip(instances, boxes):
        dx = distance * ((box.left == left) - (box.right == right))
        dy = distance * ((box.bottom == bottom) - (box.top == upper))
        instance.transform(db.Trans(dx, dy))


def damage_steps(name):
    # the cell of a damage case and the steps after it
    lines = [line.split("#")[0].split() for line in (RINGS / f"{name}.damage").read_text().splitlines()]
    steps = [fields for fields in lines if fields]
    if not steps or steps[0][0] != "cell" or len(steps[0]) != 2:
        raise ValueError(f"{name}.damage does not begin with its cell")
    return steps[0][1], steps[1:]


def damaged(name, folder, tech):
    # the cell named in the case, built in the folder with the case's damage
    cell, steps = damage_steps(name)
    folder.mkdir(exist_ok=True)
    path = build(cell, folder, tech)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def nm(text):
        return round(float(text) / draw.DBU_UM)

    for step in steps:
        match step:
            case ["delete", layer]:
                top.flatten(True)
                top.shapes(draw.layer_index(layout, tech, layer)).clear()
            case ["edge", layer, side, distance]:
                damage_edge(layout, top, tech, layer, side, nm(distance))
            case ["ring", layer, "inward", distance]:
                damage_ring(layout, top, tech, layer, nm(distance))
            case ["units", cell, "inward", distance]:
                damage_units(top, cell, nm(distance))
            case _:
                raise ValueError(f"{name}.damage: step not understood: {' '.join(step)}")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, status, says", [
    ("nsw_iso_dnwell_in", 1, [
        "n-well does not overlap the edge of the deep n-well at (-0.87, -2.475) to (4.84, 5.13) um "
        "all round, 5.545 um of the edge bare within (-0.87, -1.445) to (-0.87, 4.1) um"]),
    ("nsw_iso_no_dnwell", 1, [
        "the netlist puts the bulk of 6 NMOS fingers on bulk rather than vss, "
        "but the layout has 0 NMOS gates over dnwell"]),
    ("nwell_ring_inward", 1, [
        "n-well ring at (-0.315, -0.82) to (1.895, 1.975) um overlaps the diffusion of what it "
        "encloses within (0, 0) to (1.58, 1) um",
        "n-well ring at (-0.315, -0.82) to (1.895, 1.975) um overlaps the poly of what it "
        "encloses within (0.225, -0.485) to (1.355, 1.61) um"]),
    ("mim_8x8_dummies_in", 0, ["64 active units inside a ring of 36 dummy units"]),
])
def test_damaged_cell(name, status, says, tech, tmp_path, capsys):
    clean, _ = damage_steps(name)
    assert run([build(clean, tmp_path, tech)], capsys, tmp_path)[0] == 0

    path = damaged(name, tmp_path / "damaged", tech)
    found, out = run([path], capsys, tmp_path / "damaged")
    assert found == status, out
    for wording in says:
        assert wording in out, out
    assert len([line for line in out.splitlines() if line.startswith("FAIL")]) == len(says) * status


# ----------------------------------------------------------------------------
# Arrays without a dummy ring
# ----------------------------------------------------------------------------
def drawn(name, folder, tech, source=None):
    # a case map drawn by the generator under the given cell name, with its
    # netlist beside it
    placement = maps.load(RINGS / f"{source or name}.map")
    groups = tuple(placement.groups())
    layout, _ = mim.array(name, placement, tech, groups)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    (folder / f"{name}.spice").write_text(mim.spice(name, placement, "the ring tests", groups))
    return path


def delete(kind, path):
    subprocess.run([sys.executable, str(FAULT), kind, str(path)], cwd=ROOT, check=True,
                   capture_output=True)


def own_map(tmp_path, text):
    # a map folder of its own holding cb_bare.map
    folder = tmp_path / "maps"
    folder.mkdir()
    path = folder / "cb_bare.map"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return folder, path


def fails(out):
    return [line for line in out.splitlines() if line.startswith("FAIL")]


def test_one_group_without_ring(tech, tmp_path, capsys):
    path = drawn("cb_bare", tmp_path, tech)
    status, out = run([path], capsys, tmp_path)
    assert status == 0, out
    assert (f"pass {path}: MiM array cb_bare at (0.14, 0.14) to (21.66, 9.62) um, 8 active units "
            f"of one group, exempt from the dummy ring as its map {RINGS / 'cb_bare.map'} "
            f"has none") in out


def test_built_boost(capsys):
    path = ROOT / "build" / "gds" / "tha_boost.gds"
    if not path.is_file():
        pytest.fail(f"{path.name} not built, run make first")
    status, out = run([path], capsys, BUILT, MAPS)
    assert status == 0, out
    assert (f"24 active units of one group, exempt from the dummy ring as its map "
            f"{MAPS / 'tha_boost.map'} has none") in out


@pytest.mark.parametrize("name, source, map_folder, says", [
    ("mim_8x8", None, MAPS, "64 active units not inside one ring of dummy units, "
                            f"though its map {MAPS / 'mim_8x8.map'} draws one"),
    ("cb_ringed", "cb_ringed", RINGS, "4 active units not inside one ring of dummy units, "
                                      f"though its map {RINGS / 'cb_ringed.map'} draws one"),
    ("pair_bare", "pair_ringed", RINGS, f"its map {RINGS / 'pair_bare.map'} holds groups A and B, "
                                        "where only a one-group array may go without a dummy ring"),
])
def test_ring_deleted(name, source, map_folder, says, tech, tmp_path, capsys):
    path = drawn(name, tmp_path, tech, source) if source else build(name, tmp_path, tech)
    status, out = run([path], capsys, tmp_path, map_folder)
    assert status == 0, out

    delete("dummy", path)
    status, out = run([path], capsys, tmp_path, map_folder)
    assert status == 1
    assert [line.endswith(says) for line in fails(out)] == [True], out


@pytest.mark.parametrize("folder", ["maps", "absent"])
def test_map_missing(folder, tech, tmp_path, capsys):
    path = drawn("cb_bare", tmp_path, tech)
    (tmp_path / "maps").mkdir()
    status, out = run([path], capsys, tmp_path, tmp_path / folder)
    assert status == 1
    assert (f"8 active units not inside one ring of dummy units, and its map cannot be read: "
            f"{tmp_path / folder / 'cb_bare.map'}: map file not found") in out


@pytest.mark.parametrize("text, says", [
    (random.Random(1).randbytes(512), "not a text map"),
    ("AAAA\nAA?A\n", ":2: unknown unit '?'"),
    ("AAAA\nAAA\n", ":2: row of 3 units, the first row has 4"),
    ("# nothing but a comment\n", ":1: map has no rows"),
])
def test_map_garbled(text, says, tech, tmp_path, capsys):
    path = drawn("cb_bare", tmp_path, tech)
    folder, source = own_map(tmp_path, text)
    status, out = run([path], capsys, tmp_path, folder)
    assert status == 1
    assert len(fails(out)) == 1, out
    assert f"and its map cannot be read: {source}" in out and says in out


@pytest.mark.parametrize("text, says", [
    ("AA\nAA\n", "the layout's 8 active units and 0 dummy units differ from the 4 and 0"),
    ("AAAA\nAAAA\nAAAA\nAAAA\n", "the layout's 8 active units and 0 dummy units differ from "
                                   "the 16 and 0"),
    ("AAAA\nADDA\n", "the layout's 8 active units and 0 dummy units differ from the 6 and 2"),
    ("ABBA\nBAAB\n", "holds groups A and B, where only a one-group array may go without"),
])
def test_map_differs_from_layout(text, says, tech, tmp_path, capsys):
    path = drawn("cb_bare", tmp_path, tech)
    folder, _ = own_map(tmp_path, text)
    status, out = run([path], capsys, tmp_path, folder)
    assert status == 1
    assert len(fails(out)) == 1 and says in out, out


def test_two_groups_under_one_group_map(tech, tmp_path, capsys):
    # four active units of two groups with their ring deleted, under a map
    # of four units of one group
    path = drawn("cb_bare", tmp_path, tech, "pair_ringed")
    delete("dummy", path)
    folder, source = own_map(tmp_path, "AA\nAA\n")
    status, out = run([path], capsys, tmp_path, folder)
    assert status == 1
    assert (f"4 active units not inside one ring of dummy units, and its active units lie on "
            f"2 top-plate nets and 2 bottom-plate nets, not on the one group that its map "
            f"{source} holds") in out


def test_active_unit_without_plate(tech, tmp_path, capsys):
    path = drawn("cb_bare", tmp_path, tech)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    top.shapes(draw.layer_index(layout, tech, "met3")).clear()
    layout.write(str(path))
    status, out = run([path], capsys, tmp_path)
    assert status == 1
    assert fails(out)[0].endswith("8 active units not inside one ring of dummy units, and an "
                                  "active unit of it has no metal3 plate under its capm"), out


def holder(tmp_path, tech, offsets, flat=False):
    # cb_bare as a subcell of a larger cell, beside an NMOS in its p-tap
    # ring, once for each offset in um
    layout, array = mim.array("cb_bare", maps.load(RINGS / "cb_bare.map"), tech, ("A",))
    top = layout.create_cell("holder")
    for x, y in offsets:
        top.insert(db.CellInstArray(array.cell_index(), db.Trans(round(x / draw.DBU_UM),
                                                                  round(y / draw.DBU_UM))))
    rects(top, tech, "nmos_ring")
    if flat:
        top.flatten(True)
    path = tmp_path / "holder.gds"
    layout.write(str(path))
    (tmp_path / "holder.spice").write_text(
        ".subckt holder a b g vss\nXM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3\n.ends holder\n")
    return path


@pytest.mark.parametrize("offsets", [[(20, 0)], [(20, 0), (20, 40)]])
def test_exemption_follows_the_array_cell(offsets, tech, tmp_path, capsys):
    status, out = run([holder(tmp_path, tech, offsets)], capsys, tmp_path)
    assert status == 0, out
    assert "NMOS gate at (2, 1.5) um inside the p-tap ring at (-0.5, -0.5) to (4.5, 3.5) um" in out
    for x, y in offsets:
        assert (f"MiM array cb_bare at ({x + 0.14:g}, {y + 0.14:g}) to ({x + 21.66:g}, "
                f"{y + 9.62:g}) um, 8 active units of one group, exempt from the dummy ring") in out


@pytest.mark.parametrize("offsets, flat, says", [
    ([(20, 0)], True, "8 active units"),
    ([(20, 0), (20, 10.3)], False, "16 active units"),
])
def test_exemption_not_for_the_top_cell(offsets, flat, says, tech, tmp_path, capsys):
    # flattened, or two instances close enough to make one array, the
    # units belong to the holder, which has no map
    status, out = run([holder(tmp_path, tech, offsets, flat)], capsys, tmp_path)
    assert status == 1
    assert len(fails(out)) == 1, out
    assert (f"MiM array holder at (20.14, 0.14) to (41.66, {offsets[-1][1] + 9.62:g}) um, {says} "
            f"not inside one ring of dummy units, and its map cannot be read: "
            f"{RINGS / 'holder.map'}: map file not found") in out


def test_tap_ring_deleted_beside_the_array(tech, tmp_path, capsys):
    # the copy keeps the array's cell, and with it the exemption
    path = holder(tmp_path, tech, [(20, 0)])
    delete("ptap", path)
    status, out = run([path], capsys, tmp_path)
    assert status == 1
    assert fails(out) == [f"FAIL {path}: NMOS gate at (2, 1.5) um is not inside a closed p-tap ring"]
    assert ("MiM array cb_bare at (20.14, 0.14) to (41.66, 9.62) um, 8 active units of one group, "
            "exempt from the dummy ring") in out
