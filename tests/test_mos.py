# ----------------------------------------------------------------------------
# test_mos.py : MOS fingers and nets from the maps
# ----------------------------------------------------------------------------
import pytest

from pipsah import maps, tech
from pipsah.prims import mos
from test_netlist import read_subckt


def devices(name):
    _, ports, cards = read_subckt(mos.spice(name, "inline"))
    return ports, cards


def width(card):
    return float(next(field for field in card if field.startswith("W="))[2:])


# ----------------------------------------------------------------------------
# Fingers and widths
# ----------------------------------------------------------------------------
def test_nsw_fingers_against_hand_count():
    # DAAAAD with 2.5 um fingers: four gates on g, 10 um in all, and two
    # dummies with gate, bulk and both sides tied off
    ports, cards = devices("nsw")
    assert ports == ["a", "b", "g", "vss"]
    active = [card for card in cards if card[2] == "g"]
    dummies = [card for card in cards if card[2] != "g"]
    assert len(active) == 4
    assert sum(width(card) for card in active) == pytest.approx(10.0)
    assert all(card[5:] == ["sky130_fd_pr__nfet_01v8", "W=2.5", "L=0.15"] for card in cards)
    assert len(dummies) == 2
    for card in dummies:
        assert card[2] == card[4] == "vss"
        assert card[1] == card[3]


def test_tgate_widths_per_device():
    ports, cards = devices("tgate")
    assert ports == ["a", "b", "gn", "gp", "vdd", "vss"]
    totals = {}
    for card in cards:
        if card[2] in ("gn", "gp"):
            totals[card[2]] = totals.get(card[2], 0) + width(card)
    assert totals == {"gn": pytest.approx(6.0), "gp": pytest.approx(12.0)}
    bulks = {card[5]: card[4] for card in cards}
    assert bulks == {"sky130_fd_pr__nfet_01v8": "vss", "sky130_fd_pr__pfet_01v8": "vdd"}


def test_active_fingers_alternate_between_a_and_b():
    _, cards = devices("psw")
    active = [(card[1], card[3]) for card in cards if card[2] == "g"]
    assert active == [("a", "b"), ("b", "a"), ("a", "b"), ("b", "a")]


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


# ----------------------------------------------------------------------------
# Maps refused
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, says", [
    ("DAAD\nDAAD\n", "one row of fingers"),
    ("DABD\n", "not B"),
])
def test_map_refused(text, says):
    with pytest.raises(maps.MapError) as caught:
        mos.check_map(maps.parse(text, "inline"))
    assert says in str(caught.value)


def test_unknown_cell_refused():
    with pytest.raises(ValueError) as caught:
        mos.spice("nokit_switch", "inline")
    assert "nokit_switch" in str(caught.value)


def test_narrow_finger_refused(pdk_root):
    # the two metal2 buses no longer fit over the diffusion
    with pytest.raises(tech.TechError) as caught:
        mos.finger_geometry(tech.load("sky130A"), 700)
    assert "m2.2" in str(caught.value)
