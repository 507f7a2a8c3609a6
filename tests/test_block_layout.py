# ----------------------------------------------------------------------------
# test_block_layout.py : reader, floorplan, wells and symmetry of the generator
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from conftest import CASES
from pipsah.block import gates, generator, reader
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
# Mirrored regions and symmetric bands
# ----------------------------------------------------------------------------
def drawn(layout, cell):
    # merged shapes of a cell and its children, by layer
    found = {}
    for index in layout.layer_indexes():
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        if not shapes.is_empty():
            found[layout.get_info(index).to_s()] = shapes
    return found


def region_cell(kit, mirror):
    regions = {"n": Region(band=0, order=0, mirror=mirror), "p": Region(band=1, order=0)}
    subckt = reader.read(LAYOUT / "small.spice", "small")
    layout, _ = generator.generate(plan(regions=regions), subckt, kit)
    return drawn(layout, layout.cell("small_n"))


def test_mirrored_region_is_the_mirror_image(kit):
    plain, turned = region_cell(kit, False), region_cell(kit, True)
    flip = db.Trans(db.Trans.M90)
    assert plain.keys() == turned.keys()
    for layer, shapes in plain.items():
        assert (turned[layer] ^ shapes.transformed(flip)).is_empty(), layer
    # the region is not its own mirror image, so the test can tell
    assert not (plain["69/20"] ^ plain["69/20"].transformed(flip)).is_empty()


def boxes(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    return {item.cell.name.removeprefix(f"{cell}_"): item.bbox()
            for item in layout.top_cell().each_inst()}


@pytest.mark.parametrize("left, right", [("XMP", "XMN"), ("XMN", "XMP")])
def test_symmetric_band_has_equal_gaps(left, right, kit, tmp_path):
    # a PMOS beside the axis PMOS needs the n-well spacing, an NMOS less;
    # both sides get the wider gap, whichever side the PMOS is on
    regions = {"left": Region(band=0, order=0, mirror=True), "axis": Region(band=0, order=1),
               "right": Region(band=0, order=2), "under": Region(band=1, order=0)}
    places = {left: Place("left"), "XMQ": Place("axis"), right: Place("right"),
              "XMM": Place("under")}
    gds = tmp_path / "wells.gds"
    generator.build(Floorplan("wells", regions, places, symmetric=True), LAYOUT / "wells.spice",
                    gds, kit)
    found = boxes(gds, "wells")
    assert found["axis"].left - found["left"].right == kit.rule("nwell.2a")
    assert found["right"].left - found["axis"].right == kit.rule("nwell.2a")
    for name in ("axis", "under"):
        assert abs(found[name].left + found[name].right) <= 2 * 5, name


def twins(kit, tmp_path):
    regions = {"a": Region(band=0, order=0, mirror=True), "b": Region(band=0, order=1)}
    places = {"XMA": Place("a"), "XMB": Place("b")}
    gds = tmp_path / "twins.gds"
    generator.build(Floorplan("twins", regions, places, symmetric=True), LAYOUT / "twins.spice",
                    gds, kit)
    return gds


def test_even_band_splits_its_gap_about_the_axis(kit, tmp_path):
    found = boxes(twins(kit, tmp_path), "twins")
    assert -found["a"].right == found["b"].left == generator.REGION_GAP // 2


def test_twins_share_a_track_and_the_cell_is_its_own_mirror(kit, tmp_path):
    gds = twins(kit, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    pins = {}
    index = layout.find_layer(*kit.layer("met2.pin"))
    texts = [shape for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    for shape in layout.top_cell().shapes(index).each():
        for text in texts:
            if shape.is_box() and shape.box.contains(text.text_pos):
                pins[text.text_string] = shape.box
    assert pins["a"].transformed(db.Trans(db.Trans.M90)) == pins["b"]
    assert pins["a"].right < 0
    flip = db.Trans(db.Trans.M90)
    for layer, shapes in drawn(layout, layout.top_cell()).items():
        assert (shapes ^ shapes.transformed(flip)).is_empty(), layer


@pytest.mark.parametrize("regions, symmetric, words", [
    ({**REGIONS, "n": Region(band=0, order=0, mirror="yes")}, False,
     "small: region n: mirror 'yes' is neither True nor False"),
    (REGIONS, "both", "small: symmetric 'both' is neither True nor False"),
])
def test_bad_symmetry_option_fails(regions, symmetric, words, kit, tmp_path):
    gds = tmp_path / "small.gds"
    with pytest.raises(generator.LayoutError) as caught:
        generator.build(Floorplan("small", regions, PLACES, symmetric=symmetric),
                        LAYOUT / "small.spice", gds, kit)
    assert words in str(caught.value)
    assert not gds.exists()


# ----------------------------------------------------------------------------
# tha_gates
# ----------------------------------------------------------------------------
def test_gates_top_plate_half_is_its_own_mirror(kit, tmp_path):
    gds = tmp_path / "tha_gates.gds"
    assert gates.main(["--netlist", str(LAYOUT / "tha_gates.spice"), "--gds", str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = {}
    for metal in ("met2.pin", "met3.pin"):
        index = layout.find_layer(*kit.layer(metal))
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in top.shapes(index).each():
            for text in texts:
                if shape.is_box() and shape.box.contains(text.text_pos):
                    pins[text.text_string] = shape.box
    assert set(pins) == {"voutp", "voutn", "bp", "bn", "vcm", "ph1e", "ph1eb", "ph2", "ph2b",
                         "vddi", "vss"}
    flip = db.Trans(db.Trans.M90)
    assert pins["voutp"].transformed(flip) == pins["voutn"]
    assert pins["voutp"].right < 0

    # the readout gate on the axis above the top-plate gates, which with
    # their channel and spines are mirror images to the nm
    found = {item.cell.name: item.bbox() for item in top.each_inst()}
    band = max(box.top for name, box in found.items() if name.startswith("tha_gates_top_"))
    assert min(box.bottom for name, box in found.items() if "readout" in name) > band
    below = db.Region(db.Box(top.bbox().left, top.bbox().bottom, top.bbox().right, band))
    labels = {"{}/{}".format(*kit.layer(name)) for name in ("met2.pin", "met3.pin")}
    for layer, shapes in drawn(layout, top).items():
        if layer in labels:
            continue
        part = shapes & below
        assert (part ^ part.transformed(flip)).is_empty(), layer


def test_gates_command_refuses_a_garbled_card(tmp_path, capsys):
    gds = tmp_path / "tha_gates.gds"
    assert gates.main(["--netlist", str(LAYOUT / "gates_garbled.spice"), "--gds", str(gds)]) == 1
    assert "tha_gates: XMTGPP: W '22o' is not a number" in capsys.readouterr().err
    assert not gds.exists()
