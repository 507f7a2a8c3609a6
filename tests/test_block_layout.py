# ----------------------------------------------------------------------------
# test_block_layout.py : netlist reader, floorplan and wells of the generator
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from conftest import CASES
from pipsah.block import generator, rail, reader
from pipsah.block.generator import Floorplan, Place, Region

LAYOUT = CASES / "layout"

REGIONS = {"n": Region(band=0, order=0), "p": Region(band=1, order=0)}
PLACES = {"XMN": Place("n"), "XMNB": Place("n"), "XMP1": Place("p"), "XMP2": Place("p", row=1)}


def plan(places=PLACES, regions=REGIONS):
    return Floorplan("small", regions, places)


def build(kit, tmp_path, case, places=PLACES):
    gds = tmp_path / "small.gds"
    generator.build(plan(places), LAYOUT / case, gds, kit)
    return gds


def merged(gds, kit, name):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*kit.layer(name))
    return list(db.Region(layout.top_cell().begin_shapes_rec(index)).merged().each())


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------
def test_reads_cards():
    cell = reader.read(LAYOUT / "small.spice", "small")
    assert cell.ports == ["a", "b", "c", "vddi", "vss"]
    assert cell.devices["XMN"].fingers == 2
    assert cell.devices["XMN"].finger == 1000
    assert cell.devices["XMP2"].nets == {"d": "b", "g": "a", "s": "vddi", "b": "vddi"}
    assert cell.devices["XMNB"].kind == "nfet"


@pytest.mark.parametrize("case, words", [
    ("unknown_model.spice", ["small", "XMNB", "sky130_fd_pr__nfet_01v8_lvt"]),
    ("garbled_width.spice", ["small", "XMP1", "W", "1,0"]),
    ("no_fingers.spice",    ["small", "XMN", "fingers"]),
    ("off_grid.spice",      ["small", "XMN", "grid"]),
])
def test_bad_card_names_cell_and_instance(case, words, kit, tmp_path):
    with pytest.raises(reader.NetlistError) as caught:
        build(kit, tmp_path, case)
    for word in words:
        assert word in str(caught.value)
    assert not (tmp_path / "small.gds").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(reader.NetlistError, match="cannot read"):
        reader.read(tmp_path / "none.spice", "small")


def test_missing_subcircuit_fails():
    with pytest.raises(reader.NetlistError, match="no subcircuit other"):
        reader.read(LAYOUT / "small.spice", "other")


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def test_instance_missing_from_floorplan(kit, tmp_path):
    places = {name: place for name, place in PLACES.items() if name != "XMP2"}
    with pytest.raises(generator.LayoutError, match=r"small: XMP2: instance .* no place"):
        build(kit, tmp_path, "small.spice", places)
    assert not (tmp_path / "small.gds").exists()


def test_floorplan_entry_without_instance(kit, tmp_path):
    places = dict(PLACES, XMQ=Place("n"))
    with pytest.raises(generator.LayoutError, match=r"small: XMQ: floorplan entry with no instance"):
        build(kit, tmp_path, "small.spice", places)
    assert not (tmp_path / "small.gds").exists()


def test_unknown_orientation(kit, tmp_path):
    places = dict(PLACES, XMN=Place("n", orientation="R90"))
    with pytest.raises(generator.LayoutError, match=r"small: XMN: orientation 'R90'"):
        build(kit, tmp_path, "small.spice", places)


# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
def test_two_bulks_in_one_well_refused(kit, tmp_path):
    with pytest.raises(generator.LayoutError) as caught:
        build(kit, tmp_path, "two_bulks.spice")
    message = str(caught.value)
    assert "small: XMP2: bulk b would share one well with bulk vddi of XMP1" in message
    assert not (tmp_path / "small.gds").exists()


def test_one_bulk_gives_one_well(kit, tmp_path):
    gds = build(kit, tmp_path, "small.spice")
    wells = merged(gds, kit, "nwell")
    assert len(wells) == 1
    pfet_gates = db.Region()
    layout = db.Layout()
    layout.read(str(gds))
    poly = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer("poly"))))
    diff = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer("diff"))))
    gates = poly & diff
    pfet_gates = gates & db.Region(wells[0])
    assert pfet_gates.count() == 2
    assert (gates - db.Region(wells[0])).count() == 3


def test_ports_labelled(kit, tmp_path):
    gds = build(kit, tmp_path, "small.spice")
    layout = db.Layout()
    layout.read(str(gds))
    labels = set()
    for metal in ("met2.pin", "met3.pin"):
        index = layout.find_layer(*kit.layer(metal))
        if index is None:
            continue
        labels |= {shape.text_string for shape in layout.top_cell().shapes(index).each()
                   if shape.is_text()}
    assert labels == {"a", "b", "c", "vddi", "vss"}


# ----------------------------------------------------------------------------
# Resistor units
# ----------------------------------------------------------------------------
DIVIDER_REGIONS = {"units": Region(band=0, order=0), "buffer": Region(band=0, order=1)}
DIVIDER_PLACES = {**{f"XR{index}": Place("units") for index in range(5)}, "XMN": Place("buffer")}


def divider(kit, tmp_path, case="divider.spice", places=DIVIDER_PLACES):
    gds = tmp_path / "divider.gds"
    generator.build(Floorplan("divider", DIVIDER_REGIONS, places), LAYOUT / case, gds, kit)
    return gds


def test_reads_resistor_cards():
    cell = reader.read(LAYOUT / "divider.spice", "divider")
    unit = cell.devices["XR2"]
    assert (unit.kind, unit.width, unit.length) == ("res", 0.69, 2.5)
    assert unit.nets == {"r0": "n2", "r1": "n1", "b": "vddi"}
    assert cell.devices["XR3"].width == 0.69


@pytest.mark.parametrize("case, error, words", [
    ("res_garbled_length.spice", reader.NetlistError, ["divider", "XR1", "L", "2,5"]),
    ("res_multiplied.spice",     reader.NetlistError, ["divider", "XR2", "parameter M"]),
    ("res_wrong_width.spice",    reader.NetlistError, ["divider", "XR3", "W 0.7", "0.69"]),
    ("res_four_nets.spice",      reader.NetlistError, ["divider", "XR0", "4 nets"]),
    ("res_wide.spice",           generator.LayoutError, ["divider", "XR4", "2p85"]),
    ("res_two_lengths.spice",    generator.LayoutError, ["divider", "XR4", "L=5", "XR0"]),
    ("res_two_bodies.spice",     generator.LayoutError,
     ["divider", "XR3", "bulk vss would share one well with bulk vddi of XR0"]),
])
def test_bad_resistor_names_cell_and_instance(case, error, words, kit, tmp_path):
    with pytest.raises(error) as caught:
        divider(kit, tmp_path, case)
    for word in words:
        assert word in str(caught.value)
    assert not (tmp_path / "divider.gds").exists()


def test_units_turn_to_share_heads():
    # a card written either way round turns so that it joins the unit
    # before it
    cell = reader.read(LAYOUT / "divider.spice", "divider")
    units = [cell.devices[f"XR{index}"] for index in range(5)]
    heads = generator.turn_units(units)
    assert heads == [("a", "m"), ("n1", "m"), ("n1", "n2"), ("n3", "n2"), ("n3", "b")]
    flipped = reader.Device("XR2", "res", units[2].model, {"r0": "n1", "r1": "n2", "b": "vddi"},
                            0.69, 2.5, 1)
    assert generator.turn_units(units[:2] + [flipped] + units[3:]) == heads
    assert generator.head_runs(heads) == [
        ("bottom", "a", 0, 0), ("bottom", "n1", 1, 2), ("bottom", "n3", 3, 4),
        ("top", "m", 0, 1), ("top", "n2", 2, 3), ("top", "b", 4, 4)]


def test_only_nets_that_go_further_take_stubs(kit):
    cell = reader.read(LAYOUT / "divider.spice", "divider")
    plan = Floorplan("divider", DIVIDER_REGIONS, DIVIDER_PLACES)
    well = generator.wells(plan, cell)["units"]
    assert (well.kind, well.net) == ("resistors", "vddi")
    laid = generator.lay_resistors(generator.draw.new_layout(), kit, plan, cell, "units", well)
    assert sorted(stub.net for stub in laid.stubs) == ["a", "b", "m", "vddi"]
    xs = sorted(stub.x for stub in laid.stubs)
    assert all(second - first >= generator.STUB_PITCH for first, second in zip(xs, xs[1:]))


def test_units_in_one_nwell_ring(kit, tmp_path):
    gds = divider(kit, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("polyres"))))
    assert bodies.merged().count() == 5
    wells = merged(gds, kit, "nwell")
    assert len(wells) == 1 and (bodies - db.Region(wells[0])).is_empty()
    heads = merged(gds, kit, "li")
    assert sum(1 for polygon in heads if polygon.bbox().width() > 1000) >= 4


def test_unit_with_two_stubs_moves_its_neighbour(kit, tmp_path):
    # the second stub of a lone unit lies beside it, on metal1 out from its
    # head, and the next unit stands clear of that metal1
    gds = tmp_path / "apart.gds"
    places = {"XR0": Place("units"), "XR1": Place("units")}
    generator.build(Floorplan("apart", {"units": Region(band=0, order=0)}, places),
                    LAYOUT / "res_apart.spice", gds, kit)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    bodies = sorted(polygon.bbox() for polygon in merged(gds, kit, "polyres"))
    assert bodies[1].left - bodies[0].right > kit.rule("poly.2")
    heads = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("poly"))))
    metal = [polygon for polygon in merged(gds, kit, "met1")
             if not (db.Region(polygon) & heads).is_empty()]
    assert len(metal) == 4


def test_resistor_takes_no_row_or_fold(kit, tmp_path):
    places = dict(DIVIDER_PLACES, XR1=Place("units", row=1))
    with pytest.raises(generator.LayoutError, match="divider: XR1: resistor units stand in one row"):
        divider(kit, tmp_path, places=places)
    places = dict(DIVIDER_PLACES, XR1=Place("units", fold=2))
    with pytest.raises(generator.LayoutError, match="divider: XR1: a res has no fingers to fold"):
        divider(kit, tmp_path, places=places)
    assert not (tmp_path / "divider.gds").exists()


def test_resistor_beside_mos_refused(kit, tmp_path):
    places = dict(DIVIDER_PLACES, XMN=Place("units"))
    regions = {"units": Region(band=0, order=0)}
    with pytest.raises(generator.LayoutError, match="divider: XMN: res and nfet in one region units"):
        generator.build(Floorplan("divider", regions, places), LAYOUT / "divider.spice",
                        tmp_path / "divider.gds", kit)


# ----------------------------------------------------------------------------
# Folded fingers
# ----------------------------------------------------------------------------
def gate_rows(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("poly"))))
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("diff"))))
    return sorted(polygon.bbox().center().y for polygon in (poly & diff).merged().each())


def test_fold_stacks_a_device_rows(kit, tmp_path):
    flat = gate_rows(build(kit, tmp_path, "small.spice"), kit)
    places = dict(PLACES, XMN=Place("n", fold=2))
    folded = gate_rows(build(kit, tmp_path, "small.spice", places), kit)
    assert len(folded) == len(flat) == 5
    assert len(set(folded)) == len(set(flat)) + 1


def test_fold_shares_fingers_first_rows_first(kit):
    device = reader.Device("XM", "nfet", "sky130_fd_pr__nfet_01v8",
                           {"d": "a", "g": "b", "s": "c", "b": "vss"}, 5, 0.15, 5)
    rows = generator.folded_rows(generator.draw.new_layout(), kit, plan(), device, 2)
    widths = [row.box.width() for row in rows]
    assert len(rows) == 2 and widths[0] > widths[1]
    rows = generator.folded_rows(generator.draw.new_layout(), kit, plan(), device, 5)
    assert len({row.box.width() for row in rows}) == 1


@pytest.mark.parametrize("fold, message", [
    (3, "small: XMN: 2 fingers cannot fill 3 rows"),
    (0, "small: XMN: fold 0 is not a count of rows"),
    ("2", "small: XMN: fold '2' is not a count of rows"),
])
def test_bad_fold_refused(fold, message, kit, tmp_path):
    places = dict(PLACES, XMN=Place("n", fold=fold))
    with pytest.raises(generator.LayoutError, match=message):
        build(kit, tmp_path, "small.spice", places)
    assert not (tmp_path / "small.gds").exists()


# ----------------------------------------------------------------------------
# Rail cell
# ----------------------------------------------------------------------------
def test_rail_drawn_with_its_ports(tmp_path, capsys):
    gds = tmp_path / "tha_rail.gds"
    assert rail.main(["--netlist", str(LAYOUT / "tha_rail.spice"), "--gds", str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert (top.name, labels) == ("tha_rail", {"vdd", "vddi", "vss"})
    assert top.dbbox().width() < 110


@pytest.mark.parametrize("case, words", [
    ("tha_rail_garbled.spice", ["tha_rail", "XRB5", "2.5u"]),
    ("none.spice",             ["none.spice", "cannot read"]),
])
def test_rail_bad_netlist_fails(case, words, tmp_path, capsys):
    gds = tmp_path / "tha_rail.gds"
    assert rail.main(["--netlist", str(LAYOUT / case), "--gds", str(gds)]) == 1
    error = capsys.readouterr().err
    for word in words:
        assert word in error
    assert not gds.exists()
