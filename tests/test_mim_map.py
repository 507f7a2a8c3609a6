# ----------------------------------------------------------------------------
# test_mim_map.py : maps a MiM array accepts or refuses
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, MAPS, REAL_MAPS
from pipsah import maps
from pipsah.prims import mim


@pytest.mark.parametrize("name", REAL_MAPS)
def test_real_map_accepted(name):
    mim.check_map(maps.load(MAPS / f"{name}.map"))


@pytest.mark.parametrize("name, line, says", [
    ("group_c.map", 5, "not C"),
    ("only_a.map", 4, "both groups A and B"),
    ("open_ring.map", 5, "ring of dummy units"),
    ("rings/pair_bare.map", 4, "ring of dummy units"),
])
def test_map_refused(name, line, says):
    path = CASES / name
    with pytest.raises(maps.MapError) as caught:
        mim.check_map(maps.load(path))
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert says in str(caught.value)


# ----------------------------------------------------------------------------
# Gap straps
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("height", [3, 4, 5, 6, 7, 10])
def test_gap_straps_balanced(height):
    gaps = mim.gap_straps(height)
    assert sorted(gaps) == list(range(1, height))
    groups = [group for straps in gaps.values() for group, _ in straps]
    assert groups.count("A") == groups.count("B")
    assert gaps[1] == [("A", "whole")]
    assert gaps[height - 1] == [("B", "whole")]
    shared = [gap for gap, straps in gaps.items() if len(straps) == 2]
    assert shared == ([height // 2] if height % 2 == 0 else [])


@pytest.mark.parametrize("height", [3, 4, 5, 6, 7, 10])
def test_every_row_reaches_both_groups(height):
    gaps = mim.gap_straps(height)
    for row in range(1, height - 1):
        sides = {letter: mim.facing(gaps, letter, row) for letter in "AB"}
        assert set(sides.values()) == {"up", "down"}


def test_shared_gap_straps_reached_from_their_own_rows():
    # mim_2x2: gap 2 holds B above and A below
    gaps = mim.gap_straps(4)
    assert gaps[2] == [("B", "upper"), ("A", "lower")]
    assert mim.facing(gaps, "B", 1) == "down"
    assert mim.facing(gaps, "A", 2) == "up"


def test_row_without_a_strap_refused():
    with pytest.raises(ValueError, match="no strap of group A beside map row 2"):
        mim.facing({2: [("B", "whole")], 3: [("B", "whole")]}, "A", 2)
