# ----------------------------------------------------------------------------
# test_mos.py : MOS fingers and nets from the maps
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from pipsah import draw, maps, tech
from pipsah.prims import mos, ring
from test_netlist import read_subckt


def devices(name, kit):
    _, ports, cards = read_subckt(mos.spice(name, "inline", kit))
    return ports, cards


def width(card):
    return float(next(field for field in card if field.startswith("W="))[2:])


def junctions(card):
    # AD, AS, PD and PS of a card
    values = dict(field.split("=") for field in card[6:])
    return {key: float(values[key]) for key in ("AD", "AS", "PD", "PS")}


# ----------------------------------------------------------------------------
# Fingers and widths
# ----------------------------------------------------------------------------
def test_nsw_fingers_against_hand_count(kit):
    # DAAAAD with 2.5 um fingers: four gates on g, 10 um in all, and two
    # dummies with gate, bulk and both sides tied off
    ports, cards = devices("nsw", kit)
    assert ports == ["a", "b", "g", "vss"]
    active = [card for card in cards if card[2] == "g"]
    dummies = [card for card in cards if card[2] != "g"]
    assert len(active) == 4
    assert sum(width(card) for card in active) == pytest.approx(10.0)
    assert all(card[5:8] == ["sky130_fd_pr__nfet_01v8", "W=2.5", "L=0.15"] for card in cards)
    assert len(dummies) == 2
    for card in dummies:
        assert card[2] == card[4] == "vss"
        assert card[1] == card[3]


def test_tgate_widths_per_device(kit):
    ports, cards = devices("tgate", kit)
    assert ports == ["a", "b", "gn", "gp", "vdd", "vss"]
    totals = {}
    for card in cards:
        if card[2] in ("gn", "gp"):
            totals[card[2]] = totals.get(card[2], 0) + width(card)
    assert totals == {"gn": pytest.approx(6.0), "gp": pytest.approx(12.0)}
    bulks = {card[5]: card[4] for card in cards}
    assert bulks == {"sky130_fd_pr__nfet_01v8": "vss", "sky130_fd_pr__pfet_01v8": "vdd"}


def test_active_fingers_alternate_between_a_and_b(kit):
    _, cards = devices("psw", kit)
    active = [(card[1], card[3]) for card in cards if card[2] == "g"]
    assert active == [("a", "b"), ("b", "a"), ("a", "b"), ("b", "a")]


def test_isolated_switch_bulk_and_well(kit):
    # bulk on the isolated p-well's own net, the deep n-well on a port of
    # its own with no device on it
    ports, cards = devices("nsw_iso", kit)
    assert ports == ["a", "b", "g", "bulk", "well"]
    assert all(card[4] == "bulk" for card in cards)
    assert sum(card[2] == "g" for card in cards) == 4
    assert not any("well" in card[1:5] for card in cards)


def test_pair_halves_match(kit):
    # DAABBBBAAD: four fingers a side on a shared source, same width each,
    # and the end dummies on the source
    ports, cards = devices("npair", kit)
    assert ports == ["da", "db", "ga", "gb", "s", "vss"]
    for gate, drain in (("ga", "da"), ("gb", "db")):
        half = [card for card in cards if card[2] == gate]
        assert len(half) == 4
        assert sum(width(card) for card in half) == pytest.approx(8.0)
        assert all({card[1], card[3]} == {drain, "s"} for card in half)
        assert all(card[6:8] == ["W=2", "L=0.5"] for card in half)
    dummies = [card for card in cards if card[2] == "vss"]
    assert len(dummies) == 2
    assert all(card[1] == card[3] == "s" for card in dummies)


# ----------------------------------------------------------------------------
# Mirror ratio
# ----------------------------------------------------------------------------
def netlist_ratio(cards, rail):
    # output width over reference width, each finger's drain being its
    # terminal off the rail
    total = {"ref": 0.0, "out": 0.0}
    for card in cards:
        if card[2] != "ref":
            continue
        drain = card[1] if card[3] == rail else card[3]
        total[drain] += width(card)
    return total["out"] / total["ref"]


def map_ratio(placement):
    return placement.count("B") / placement.count("A")


@pytest.mark.parametrize("name, ratio", [("nmirror", 1.0), ("pmirror", 2.0)])
def test_mirror_ratio_of_the_cells(name, ratio, kit):
    _, cards = devices(name, kit)
    row = mos.CELLS[name][0]
    placement = maps.load(mos.ROOT / row.map)
    assert map_ratio(placement) == ratio
    assert netlist_ratio(cards, row.rail) == pytest.approx(ratio)


@pytest.mark.parametrize("text, ratio", [("DABBBBAD", 2.0), ("DBAAAABD", 0.5)])
def test_mirror_ratio_both_orders(text, ratio, kit):
    # the output the larger, then the reference the larger
    row = mos.Row("nfet", "inline", 2000, 1000, style="mirror")
    cards = [card.split() for card in mos.row_cards(row, maps.parse(text, "inline"), kit)]
    assert netlist_ratio(cards, "vss") == pytest.approx(ratio)


def test_mirror_reference_is_diode_connected(kit):
    _, cards = devices("nmirror", kit)
    for card in cards:
        if card[2] == "ref":
            assert "vss" in (card[1], card[3])
            assert {card[1], card[3]} - {"vss"} <= {"ref", "out"}


# ----------------------------------------------------------------------------
# Strip nets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("row, nets", [
    ("DAAAAD", "aababaa"),
    ("DAAAD", "aababb"),
    ("AA", "aba"),
    ("ADA", "abba"),
    ("DDA", "aaab"),
])
def test_strip_nets(row, nets):
    assert "".join(mos.strip_nets(maps.parse(row))) == nets


@pytest.mark.parametrize("row, nets", [
    ("DABBAD", "rrsosrr"),
    ("DAABBD", "ssrsoss"),
    ("DABBBBAD", "rrsososrr"),
    ("DAABBBBAAD", "ssrsososrss"),
    ("DABBAABBAD", "rrsosrsosrr"),
])
def test_source_drain_nets(row, nets):
    found = mos.source_drain_nets(maps.parse(row), "s", {"A": "r", "B": "o"})
    assert "".join(found) == nets


# ----------------------------------------------------------------------------
# Junction areas
# ----------------------------------------------------------------------------
def test_nsw_junctions_against_hand_count(kit):
    # end strip: gate space, contact and contact enclosure, 0.285 um; inner
    # strip: a contact between two gate spaces, 0.28 um; fingers 2.5 um
    end = kit.rule("licon.11") + kit.rule("licon.1") + max(kit.rule("licon.5a"),
                                                           kit.rule("licon.5c"))
    inner = 2 * kit.rule("licon.11") + kit.rule("licon.1")
    assert (end, inner) == (285, 280)

    _, cards = devices("nsw", kit)
    whole = {"area": 0.7125, "perimeter": 5.57}
    half = {"area": 0.35, "perimeter": 2.78}
    expected = [(whole, half)] + [(half, half)] * 4 + [(half, whole)]
    for card, (drain, source) in zip(cards, expected, strict=True):
        assert junctions(card) == pytest.approx({"AD": drain["area"], "AS": source["area"],
                                                 "PD": drain["perimeter"],
                                                 "PS": source["perimeter"]})


def drawn_strips(kit, row, placement):
    # area (um2) and perimeter (um) of each net's diffusion outside the
    # gates, from the row as drawn
    layout = draw.new_layout()
    cell, _, _ = mos.device_row(layout, kit, row, placement)
    diffusion = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, kit, "diff")))
    poly = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, kit, "poly")))
    strips = sorted((diffusion - poly).each_merged(), key=lambda polygon: polygon.bbox().left)
    nets = mos.row_nets(row, placement)
    assert len(strips) == len(nets) == placement.width + 1
    found = {}
    for net, strip in zip(nets, strips):
        area, perimeter = found.get(net, (0.0, 0.0))
        found[net] = (area + strip.area() / 1e6, perimeter + strip.perimeter() / 1000)
    return found


def card_sums(cards):
    # AD and AS, PD and PS summed on each diffusion net
    found = {}
    for card in cards:
        values = junctions(card)
        for net, area, perimeter in ((card[1], values["AD"], values["PD"]),
                                     (card[3], values["AS"], values["PS"])):
            total_area, total_perimeter = found.get(net, (0.0, 0.0))
            found[net] = (total_area + area, total_perimeter + perimeter)
    return found


@pytest.mark.parametrize("name", sorted(mos.CELLS))
def test_net_sums_equal_drawn_strips(name, kit):
    for row in mos.CELLS[name]:
        placement = maps.load(mos.ROOT / row.map)
        cards = [card.split() for card in mos.row_cards(row, placement, kit)]
        drawn = drawn_strips(kit, row, placement)
        sums = card_sums(cards)
        assert sums.keys() == drawn.keys()
        for net, (area, perimeter) in drawn.items():
            assert sums[net] == pytest.approx((area, perimeter), abs=1e-6), net


def test_pair_dummies_carry_their_strips(kit):
    # DAABBBBAAD on 2 um fingers: each dummy has its end strip whole (0.285
    # um) on one side and half an inner strip (0.28 um) on the other, both
    # on the source
    _, cards = devices("npair", kit)
    first, last = cards[0], cards[-1]
    for card in (first, last):
        assert card[1:5] == ["s", "vss", "s", "vss"]
    assert junctions(first) == pytest.approx({"AD": 0.57, "AS": 0.28, "PD": 4.57, "PS": 2.28})
    assert junctions(last) == pytest.approx({"AD": 0.28, "AS": 0.57, "PD": 2.28, "PS": 4.57})


def test_tgate_pfet_row(kit):
    # 3 um fingers of the p-row: an end strip 0.855 um2 and 6.57 um, half an
    # inner strip 0.42 um2 and 3.28 um; the n-row keeps its own 1.5 um
    _, cards = devices("tgate", kit)
    pfets = [card for card in cards if card[5] == "sky130_fd_pr__pfet_01v8"]
    assert [card[0] for card in pfets] == [f"XMP{index}" for index in range(1, 7)]
    assert junctions(pfets[0]) == pytest.approx({"AD": 0.855, "AS": 0.42, "PD": 6.57, "PS": 3.28})
    assert junctions(pfets[-1]) == pytest.approx({"AD": 0.42, "AS": 0.855, "PD": 3.28, "PS": 6.57})
    for card in pfets[1:-1]:
        assert junctions(card) == pytest.approx({"AD": 0.42, "AS": 0.42, "PD": 3.28, "PS": 3.28})
    assert card_sums(pfets) == {"a": pytest.approx((4.23, 32.82)),
                                "b": pytest.approx((1.68, 13.12))}
    nfets = [card for card in cards if card[5] == "sky130_fd_pr__nfet_01v8"]
    assert card_sums(nfets) == {"a": pytest.approx((2.115, 17.82)),
                                "b": pytest.approx((0.84, 7.12))}


# ----------------------------------------------------------------------------
# Maps refused
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, style, says", [
    ("DAAD\nDAAD\n", "switch", "inline:2: a MOS map is one row of fingers, not 2"),
    ("DABD\n", "switch", "inline:1: a switch takes group A and dummies D, not B"),
    ("DABCAD\n", "mirror", "inline:1: a mirror takes groups A, B and dummies D, not C"),
    ("DAXBBAD\n", "pair", "inline:1: a pair takes groups A, B and dummies D, not X"),
    ("DAAD\n", "mirror", "inline:1: a mirror needs group B"),
    ("DABDBAD\n", "mirror", "inline:1: a mirror takes dummies at its ends only"),
    ("DAABDBBAAD\n", "pair", "inline:1: a pair takes dummies at its ends only"),
])
def test_map_refused(text, style, says):
    with pytest.raises(maps.MapError) as caught:
        mos.check_map(maps.parse(text, "inline"), style)
    assert str(caught.value) == says


def test_mixed_drain_refused(kit):
    # ABAB leaves a drain strip between A and B whichever end is the source
    row = mos.Row("nfet", "inline", 2000, style="mirror")
    with pytest.raises(maps.MapError) as caught:
        mos.row_cards(row, maps.parse("DABABD\n", "inline"), kit)
    assert "no order of sources and drains" in str(caught.value)


def test_unknown_cell_refused(kit):
    with pytest.raises(ValueError) as caught:
        mos.spice("nokit_switch", "inline", kit)
    assert "nokit_switch" in str(caught.value)


def test_narrow_finger_refused(pdk_root):
    # the two metal2 buses no longer fit over the diffusion
    with pytest.raises(tech.TechError) as caught:
        mos.finger_geometry(tech.load("sky130A"), 700)
    assert "m2.2" in str(caught.value)


def test_three_buses_need_width(pdk_root):
    # three 0.32 um buses and two 0.14 um spaces: 1.24 um fits, 1.235 does not
    kit = tech.load("sky130A")
    mos.finger_geometry(kit, 1240, 1000, 3)
    with pytest.raises(tech.TechError) as caught:
        mos.finger_geometry(kit, 1235, 1000, 3)
    assert "m2.2" in str(caught.value)


@pytest.mark.parametrize("length, fits", [(390, True), (380, False)])
def test_pair_bar_clear_of_dummy_contact(length, fits, pdk_root):
    # the B bar's NPC ends L/2 + 75 nm from a dummy's, against 270 nm
    kit = tech.load("sky130A")
    geometry = mos.finger_geometry(kit, 2000, length, 3)
    if fits:
        mos.pair_bar_clearance(kit, geometry)
        return
    with pytest.raises(tech.TechError) as caught:
        mos.pair_bar_clearance(kit, geometry)
    assert "npc.2" in str(caught.value)


def test_pair_bars_mirrored(pdk_root):
    # both gate bars span every active finger, A's above the diffusion and
    # B's below it at the same distance
    kit = tech.load("sky130A")
    layout = draw.new_layout()
    row = mos.CELLS["npair"][0]
    _, _, pins = mos.device_row(layout, kit, row, maps.load(mos.ROOT / row.map))
    above, below = pins["ga"][1], pins["gb"][1]
    assert (above.left, above.right) == (below.left, below.right)
    assert above.bottom - row.width == -below.top
    assert above.height() == below.height()


def test_only_a_ptap_ring_is_isolated(pdk_root):
    kit = tech.load("sky130A")
    layout = draw.new_layout()
    cell = layout.create_cell("isolate")
    encircled = ring.around(cell, kit, "ntap", db.Box(0, 0, 2000, 2000))
    with pytest.raises(ValueError) as caught:
        ring.isolate(cell, kit, encircled)
    assert "only a p-tap ring can be isolated" in str(caught.value)
