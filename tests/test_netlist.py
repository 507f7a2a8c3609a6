# ----------------------------------------------------------------------------
# test_netlist.py : MiM subcircuit cards against the maps
# ----------------------------------------------------------------------------
from collections import Counter

import pytest

from conftest import MAPS, REAL_MAPS
from pipsah import maps
from pipsah.prims import mim


def read_subckt(text):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    header, *cards, footer = lines
    keyword, name, *ports = header.split()
    assert keyword == ".subckt"
    assert footer.split() == [".ends", name]
    return name, ports, [card.split() for card in cards]


@pytest.mark.parametrize("name", REAL_MAPS)
def test_cards_follow_map(name):
    placement = maps.load(MAPS / f"{name}.map")
    subckt, ports, cards = read_subckt(mim.spice(name, placement, f"maps/{name}.map"))

    assert subckt == name
    assert ports == ["a_top", "a_bot", "b_top", "b_bot", "vss"]

    # one card per unit
    assert len(cards) == placement.width * placement.height
    assert [card[0] for card in cards] == [f"XC{n}" for n in range(1, len(cards) + 1)]
    for card in cards:
        assert card[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=4", "L=4"]

    # terminals per group, top plate first
    terminals = Counter((card[1], card[2]) for card in cards)
    assert terminals == {("a_top", "a_bot"): placement.count("A"),
                         ("b_top", "b_bot"): placement.count("B"),
                         ("vss", "vss"): placement.count("D")}

    # cards in map order
    letters = [letter for letter, _, _ in placement.units()]
    nodes = {"A": "a_top", "B": "b_top", "D": "vss"}
    assert [card[1] for card in cards] == [nodes[letter] for letter in letters]


def test_spice_refuses_group_c():
    placement = maps.parse("DDDD\nDACD\nDBAD\nDDDD\n", "inline")
    with pytest.raises(maps.MapError):
        mim.spice("bad", placement, "inline")
