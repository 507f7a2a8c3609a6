# ----------------------------------------------------------------------------
# test_block_layout.py : reader, floorplan, wells and symmetry of the generator
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from conftest import CASES
from pipsah.block import clock, gates, generator, rail, reader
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


def pin_boxes(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal in ("met2", "met3"):
        index = layout.find_layer(*kit.layer(f"{metal}.pin"))
        if index is None:
            continue
        boxes = [shape.box for shape in top.shapes(index).each() if shape.is_box()]
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = next(box for box in boxes
                                                if box.contains(shape.text_pos))
    cells = {inst.cell.name: inst.bbox() for inst in top.each_inst()}
    return found, top.bbox(), cells, layout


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


def test_low_threshold_well_covered(kit, tmp_path):
    # LVTN over the n-well's inside, every PMOS gate under it, no NMOS gate
    gds = build(kit, tmp_path, "low_threshold.spice")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(name)))).merged()
    lvtn, wells = region("lvtn"), region("nwell")
    gates = region("poly") & region("diff")
    assert lvtn.count() == 1
    assert (lvtn - wells).is_empty()
    assert (gates & wells).count() == 2
    assert ((gates & wells) - lvtn).is_empty()
    assert (gates & lvtn).count() == 2


def test_standard_well_has_no_lvtn(kit, tmp_path):
    gds = build(kit, tmp_path, "small.spice")
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*kit.layer("lvtn"))
    assert index is None or db.Region(layout.top_cell().begin_shapes_rec(index)).is_empty()


def test_mixed_thresholds_in_one_well_refused(kit, tmp_path):
    with pytest.raises(generator.LayoutError) as caught:
        build(kit, tmp_path, "low_threshold_mixed.spice")
    assert ("small: XMP1: a low-threshold device would share region p with XMP2, whose threshold "
            "is standard") in str(caught.value)
    assert not (tmp_path / "small.gds").exists()


def test_short_low_threshold_gate_refused(kit, tmp_path):
    with pytest.raises((generator.LayoutError, generator.TechError), match=r"XMP1: L 0.15 um breaks poly.1b"):
        build(kit, tmp_path, "low_threshold_short.spice")
    assert not (tmp_path / "small.gds").exists()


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
    pins, _, _, layout = pin_boxes(twins(kit, tmp_path), kit)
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
    pins, _, _, layout = pin_boxes(gds, kit)
    top = layout.top_cell()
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
# Shared tracks and rising regions
# ----------------------------------------------------------------------------
CHAIN = {f"XM{kind}{index}": Place(kind.lower()) for kind in "PN" for index in (1, 2, 3)}


def chain_plan(rise=True, share=True, outer=(), regions=None, cross=(), edge=(), tucked=False):
    regions = regions or {"p": Region(band=0, order=0), "n": Region(band=1, order=0, rise=rise)}
    return Floorplan("chain", regions, CHAIN, share_tracks=share, outer_spines=outer,
                     cross_trunks=cross, edge_trunks=edge, tucked_spines=tucked)


def build_chain(kit, tmp_path, plan):
    gds = tmp_path / "chain.gds"
    generator.build(plan, LAYOUT / "chain.spice", gds, kit)
    return gds


def labels(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for metal in ("met2.pin", "met3.pin"):
        index = layout.find_layer(*kit.layer(metal))
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (metal, shape.text_pos.x)
    return found


def least_gap(kit):
    return generator.pad_sizes(kit)["pad2"] + kit.rule("m2.2")


def test_apart_nets_share_a_track(kit):
    gap = least_gap(kit)
    rows = generator.shared_rows(chain_plan(), kit, [("a", 0), ("b", gap)], [], set())
    assert rows == {"a": 0, "b": 0}


def test_nets_one_grid_too_close_take_two_tracks(kit):
    gap = least_gap(kit) - 5
    rows = generator.shared_rows(chain_plan(), kit, [("a", 0), ("b", gap)], [], set())
    assert rows == {"a": 0, "b": 1}


@pytest.mark.parametrize("spined, expected", [({"a"}, {"a": 0, "b": 1}),
                                              ({"b"}, {"a": 0, "b": 0})])
def test_spined_trunk_ends_its_track(kit, spined, expected):
    rows = generator.shared_rows(chain_plan(), kit, [("a", 0), ("b", 5000)], [], spined)
    assert rows == expected


@pytest.mark.parametrize("falling, rising", [("a", "b"), ("b", "a")])
def test_falling_stub_two_tracks_above_rising_stub(kit, falling, rising):
    rows = generator.shared_rows(chain_plan(), kit, [(falling, 1000)], [(rising, 1000)], set())
    assert rows[rising] - rows[falling] >= 2


@pytest.mark.parametrize("less, expected", [(0, {"a": 0, "b": 0}), (5, {"a": 2, "b": 0})])
def test_stubs_m3_2_apart_need_no_order(kit, less, expected):
    reach = generator.pad_sizes(kit)["pad2"] + kit.rule("m3.2") - less
    rows = generator.shared_rows(chain_plan(), kit, [("b", 1000 + reach)], [("a", 1000)], set())
    assert rows == expected


def test_crossed_stubs_refused(kit):
    with pytest.raises(generator.LayoutError, match=r"chain: nets a, b each need a track above"):
        generator.shared_rows(chain_plan(), kit, [("a", 0), ("b", 5000)],
                              [("b", 0), ("a", 5000)], set())


def test_rising_region_joins_the_channel_above(kit, tmp_path):
    gds = build_chain(kit, tmp_path, chain_plan())
    # one channel holds every net, so no net needs a spine
    assert {name: metal for name, (metal, _) in labels(gds, kit).items()} == {
        "a": "met2.pin", "d": "met2.pin", "vddi": "met2.pin", "vss": "met2.pin"}


def test_falling_regions_keep_a_channel_each(kit, tmp_path):
    gds = build_chain(kit, tmp_path, chain_plan(rise=False))
    found = labels(gds, kit)
    assert found["a"][0] == found["d"][0] == "met3.pin"


def test_outer_spines_at_the_edge_in_order(kit, tmp_path):
    gds = build_chain(kit, tmp_path, chain_plan(outer=("d", "a")))
    found = labels(gds, kit)
    assert found["d"][0] == found["a"][0] == "met3.pin"
    assert found["a"][1] > found["d"][1] > max(x for _, x in [found["vddi"], found["vss"]])


@pytest.mark.parametrize("plan, words", [
    (chain_plan(share=False), ["chain", "region n", "shared tracks"]),
    (chain_plan(regions={"p": Region(band=0, order=0, rise=True), "n": Region(band=1, order=0)}),
     ["chain", "region p", "first band"]),
    (chain_plan(outer=("b",)), ["chain", "outer spine b", "not a port"]),
    (chain_plan(rise=False, edge=("a",)), ["chain", "edge trunk a", "more than one channel"]),
    (chain_plan(edge=("b",)), ["chain", "edge trunk b", "not a port"]),
    (chain_plan(edge=("d",), cross=("d",)), ["chain", "d is both a cross trunk and an edge"]),
    (chain_plan(edge=("d",), outer=("d",)), ["chain", "d is both an outer spine", "edge"]),
    (chain_plan(rise=False, edge=("d",), share=False), ["chain", "edge trunk d", "shared"]),
    (chain_plan(rise=False, cross=("a",)), ["chain", "cross trunk a", "more than one channel"]),
    (chain_plan(cross=("b",)), ["chain", "cross trunk b", "not a port"]),
    (chain_plan(cross=("d",), outer=("d",)), ["chain", "d is both"]),
    (chain_plan(rise=False, cross=("d",), share=False), ["chain", "cross trunk d", "shared"]),
    (chain_plan(tucked="yes"), ["chain", "tucked_spines 'yes'"]),
    (chain_plan(rise=False, tucked=True, share=False), ["chain", "tucked spines need shared"]),
])
def test_bad_channel_or_trunk_option_refused(kit, tmp_path, plan, words):
    with pytest.raises(generator.LayoutError) as caught:
        build_chain(kit, tmp_path, plan)
    for word in words:
        assert word in str(caught.value)
    assert not (tmp_path / "chain.gds").exists()


def test_garbled_chain_names_cell_and_instance(kit, tmp_path):
    text = (LAYOUT / "chain.spice").read_text().replace("W=0.84 L=0.15\n* fingers XMP3",
                                                       "W=0,84 L=0.15\n* fingers XMP3")
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    with pytest.raises(reader.NetlistError, match=r"chain: XMP2: W '0,84'"):
        generator.build(chain_plan(), netlist, tmp_path / "chain.gds", kit)
    assert not (tmp_path / "chain.gds").exists()


def test_folded_device_may_not_rise(kit, tmp_path):
    places = dict(CHAIN, XMN1=Place("n", fold=1), XMN2=Place("n", fold=2))
    plan = Floorplan("chain", {"p": Region(band=0, order=0), "n": Region(band=1, order=0, rise=True)},
                     places, share_tracks=True)
    with pytest.raises(generator.LayoutError, match=r"chain: XMN2: only unfolded MOS rows rise"):
        build_chain(kit, tmp_path, plan)
    assert not (tmp_path / "chain.gds").exists()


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


# ----------------------------------------------------------------------------
# Ring ties and gaps
# ----------------------------------------------------------------------------
TIES = {"XMC": Place("n"), "XMN": Place("n", row=1), "XMD": Place("n", row=1)}


def ties_region(kit, ties, places=TIES):
    plan = Floorplan("ties", {"n": Region(band=0, order=0)}, places, ring_ties=ties)
    subckt = reader.read(LAYOUT / "ties.spice", "ties")
    generator.check(plan, subckt)
    well = generator.wells(plan, subckt)["n"]
    layout = generator.draw.new_layout()
    return layout, generator.lay_devices(layout, kit, plan, subckt, "n", well)


def ring_cuts(laid, kit):
    # via1 cuts on the ring's bottom and top sides
    layout = laid.cell.layout()
    index = layout.find_layer(*kit.layer("via1"))
    cuts = [shape.bbox() for shape in laid.cell.shapes(index).each()] if index is not None else []
    width = 2 * generator.ring.tap_width(kit)
    outer = laid.cell.bbox()
    bottom = sum(1 for cut in cuts if cut.top <= outer.bottom + width)
    top = sum(1 for cut in cuts if cut.bottom >= outer.top - width)
    return bottom, top


def test_ring_ties_take_the_outer_rows_off_their_columns(kit):
    (tied_layout, tied), (loose_layout, loose) = ties_region(kit, True), ties_region(kit, False)
    # the capacitor's drain ties up and XMN's source down; the capacitor's
    # source (not the bottom row) and XMD's drain (not the top row) keep
    # their columns
    assert len({stub.x for stub in tied.stubs if stub.net == "vss"}) == 3
    assert len({stub.x for stub in loose.stubs if stub.net == "vss"}) == 4
    # beyond the ring tap's own stack
    (bottom, top), (plain_bottom, plain_top) = ring_cuts(tied, kit), ring_cuts(loose, kit)
    assert bottom > plain_bottom and top > plain_top


@pytest.mark.parametrize("fold, columns", [(1, 0), (2, 1)])
def test_ring_ties_leave_a_fold_on_its_column(fold, columns, kit):
    places = dict(DIVIDER_PLACES, XMN=Place("buffer", fold=fold))
    plan = Floorplan("divider", DIVIDER_REGIONS, places, ring_ties=True)
    subckt = reader.read(LAYOUT / "divider.spice", "divider")
    generator.check(plan, subckt)
    well = generator.wells(plan, subckt)["buffer"]
    layout = generator.draw.new_layout()
    laid = generator.lay_devices(layout, kit, plan, subckt, "buffer", well)
    # the ring's own stub and the fold's column
    assert len({stub.x for stub in laid.stubs if stub.net == "vss"}) == 1 + columns


@pytest.mark.parametrize("value", ["yes", 1])
def test_bad_ring_ties_refused(value, kit, tmp_path):
    plan = Floorplan("ties", {"n": Region(band=0, order=0)}, TIES, ring_ties=value)
    with pytest.raises(generator.LayoutError, match=rf"ties: ring_ties {value!r} is neither"):
        generator.build(plan, LAYOUT / "ties.spice", tmp_path / "ties.gds", kit)
    assert not (tmp_path / "ties.gds").exists()


def gap_stubs(kit, gap):
    places = dict(PLACES, XMNB=Place("n", gap=gap))
    subckt = reader.read(LAYOUT / "small.spice", "small")
    small = plan(places)
    generator.check(small, subckt)
    well = generator.wells(small, subckt)["n"]
    laid = generator.lay_devices(generator.draw.new_layout(), kit, small, subckt, "n", well)
    return sorted(stub.x for stub in laid.stubs if stub.net == "b")


@pytest.mark.parametrize("gap", [5, 2755])
def test_gap_moves_the_device_along_its_row(gap, kit):
    assert [x - gap for x in gap_stubs(kit, gap)] == gap_stubs(kit, 0)


@pytest.mark.parametrize("places, message", [
    (dict(PLACES, XMNB=Place("n", gap=-5)), "small: XMNB: gap -5 is not a length"),
    (dict(PLACES, XMNB=Place("n", gap=3)), "small: XMNB: gap 3 is not a length in nm on the 5"),
    (dict(PLACES, XMNB=Place("n", gap="700")), "small: XMNB: gap '700' is not a length"),
    (dict(PLACES, XMNB=Place("n", gap=True)), "small: XMNB: gap True is not a length"),
])
def test_bad_gap_refused(places, message, kit, tmp_path):
    with pytest.raises(generator.LayoutError, match=message):
        build(kit, tmp_path, "small.spice", places)
    assert not (tmp_path / "small.gds").exists()


def test_resistor_takes_no_gap(kit, tmp_path):
    places = dict(DIVIDER_PLACES, XR1=Place("units", gap=700))
    with pytest.raises(generator.LayoutError, match=r"divider: XR1: a res takes no gap"):
        divider(kit, tmp_path, places=places)
    assert not (tmp_path / "divider.gds").exists()


# ----------------------------------------------------------------------------
# Cross trunks and tucked spines
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [[("a", 0), ("b", 5000)], [("b", 0), ("a", 5000)]])
def test_cross_trunk_takes_a_track_of_its_own(order, kit):
    rows = generator.shared_rows(chain_plan(cross=("a",)), kit, order, [], set())
    assert rows[order[0][0]] == 0 and rows[order[1][0]] == 1
    assert generator.shared_rows(chain_plan(), kit, order, [], set()) == {"a": 0, "b": 0}


def test_cross_trunk_runs_edge_to_edge(kit, tmp_path):
    gds = build_chain(kit, tmp_path, chain_plan(cross=("d",)))
    pins, cell, _, _ = pin_boxes(gds, kit)
    assert (pins["d"].left, pins["d"].right) == (cell.left, cell.right)
    assert pins["a"].width() < cell.width()


@pytest.mark.parametrize("edge, expected", [("a", {"a": 0, "b": 1}), ("b", {"a": 0, "b": 0})])
def test_edge_trunk_ends_its_track(edge, expected, kit):
    plan = chain_plan(edge=(edge,))
    assert generator.shared_rows(plan, kit, [("a", 0), ("b", 5000)], [], set()) == expected


def test_edge_trunk_runs_to_the_right_edge_only(kit, tmp_path):
    gds = build_chain(kit, tmp_path, chain_plan(edge=("d",)))
    pins, cell, _, _ = pin_boxes(gds, kit)
    assert pins["d"].right == cell.right and pins["d"].left > cell.left


def test_tucked_spine_clears_only_the_stubs(kit, tmp_path):
    plain, _, _, _ = pin_boxes(build_chain(kit, tmp_path, chain_plan(outer=("d",))), kit)
    gds = build_chain(kit, tmp_path, chain_plan(outer=("d",), tucked=True))
    pins, _, _, layout = pin_boxes(gds, kit)
    spine = pins["d"]
    assert spine.left < plain["d"].left
    # every other metal3 shape left of the spine by m3.2 at least
    metal3 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer("met3"))))
    others = [box for box in (polygon.bbox() for polygon in metal3.merged().each())
              if not box.overlaps(spine)]
    assert spine.left - max(box.right for box in others) >= kit.rule("m3.2")


def test_tucked_spines_keep_their_gap_from_a_level_band(kit, tmp_path):
    gds = build_chain(kit, tmp_path, chain_plan(rise=False, tucked=True))
    pins, _, cells, _ = pin_boxes(gds, kit)
    pad = generator.pad_sizes(kit)["pad2"]
    level = cells["chain_n"].right
    assert min(pins[net].left + pad // 2 for net in ("a", "d")) >= level + generator.SPINE_GAP


# ----------------------------------------------------------------------------
# Clock cell
# ----------------------------------------------------------------------------
def test_clock_ports_reach_their_edges(kit, tmp_path, capsys):
    gds = tmp_path / "tha_clock.gds"
    assert clock.main(["--netlist", str(LAYOUT / "tha_clock.spice"), "--gds", str(gds)]) == 0
    pins, cell, _, _ = pin_boxes(gds, kit)
    assert set(pins) == {"clk", "clkd", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "vddi",
                         "vss"}
    # the gate phases at the edge facing the gates, ph1, ph1b and clk at both;
    # a spine's via pads stand a few nm out of the trunks' width
    reach = generator.pad_sizes(kit)["pad3"] - generator.pad_sizes(kit)["pad2"]
    for net in clock.EDGE + clock.ACROSS:
        assert cell.right - pins[net].right <= reach
    for net in clock.ACROSS:
        assert pins[net].left == cell.left
    assert cell.height() <= 48500


# ----------------------------------------------------------------------------
# Cell commands
# ----------------------------------------------------------------------------
COMMANDS = {"tha_rail": rail, "tha_clock": clock}


@pytest.mark.parametrize("cell, case, words", [
    ("tha_rail",  "tha_rail_garbled.spice",  ["tha_rail", "XRB5", "2.5u"]),
    ("tha_rail",  "none.spice",              ["none.spice", "cannot read"]),
    ("tha_clock", "tha_clock_garbled.spice", ["tha_clock", "XMND30", "0,15"]),
    ("tha_clock", "none.spice",              ["none.spice", "cannot read"]),
])
def test_cell_bad_netlist_fails(cell, case, words, tmp_path, capsys):
    gds = tmp_path / f"{cell}.gds"
    assert COMMANDS[cell].main(["--netlist", str(LAYOUT / case), "--gds", str(gds)]) == 1
    error = capsys.readouterr().err
    for word in words:
        assert word in error
    assert not gds.exists()
