# ----------------------------------------------------------------------------
# test_block_layout.py : netlist reader, floorplan and wells of the generator
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from conftest import CASES
from pipsah.block import generator, reader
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
