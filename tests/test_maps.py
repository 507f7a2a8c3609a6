# ----------------------------------------------------------------------------
# test_maps.py : placement map parsing and errors
# ----------------------------------------------------------------------------
import re

import pytest

from conftest import CASES, MAPS
from pipsah import maps

WHERE = re.compile(r"^(?P<path>.+?):(?P<line>\d+): ")


def where(error):
    match = WHERE.match(str(error))
    assert match, f"message does not start PATH:LINE: -- {error}"
    return match["path"], int(match["line"])


# ----------------------------------------------------------------------------
# Good maps
# ----------------------------------------------------------------------------
def test_real_map_shape():
    placement = maps.load(MAPS / "mim_4x4.map")
    assert placement.rows[0] == "DDDDDD"
    assert placement.rows[1] == "DABBAD"
    assert placement.lines[0] == 4
    assert (placement.height, placement.width) == (6, 6)
    assert list(placement.groups()) == ["A", "B"]
    assert placement.count("A") == placement.count("B") == 8
    assert placement.count("D") == 20
    assert placement.has_dummy_ring()


def test_rows_top_first():
    placement = maps.parse("DDD\nDAD\nDBD\nDDD\n", "inline")
    assert placement.groups() == {"A": [(1, 1)], "B": [(2, 1)]}


# ----------------------------------------------------------------------------
# Garbled maps
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, line", [
    ("ragged.map", 6),
    ("lower_case.map", 5),
    ("digit.map", 7),
    ("empty.map", 1),
    ("comments_only.map", 1),
    ("only_dummies.map", 4),
])
def test_garbled_map(name, line):
    path = CASES / name
    with pytest.raises(maps.MapError) as caught:
        maps.load(path)
    assert where(caught.value) == (str(path), line)


def test_undecodable_map():
    # a stray Latin-1 byte must come back as a MapError, not a decode crash
    path = CASES / "latin1.map"
    with pytest.raises(maps.MapError) as caught:
        maps.load(path)
    assert where(caught.value) == (str(path), 5)


def test_missing_map(tmp_path):
    path = tmp_path / "absent.map"
    with pytest.raises(maps.MapError) as caught:
        maps.load(path)
    assert str(caught.value) == f"{path}: map file not found"
