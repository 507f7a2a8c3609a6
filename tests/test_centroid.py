# ----------------------------------------------------------------------------
# test_centroid.py : common-centroid check on real and test maps
# ----------------------------------------------------------------------------
import re
from fractions import Fraction

import pytest

from conftest import CASES, MAPS, REAL_MAPS
from pipsah import maps
from pipsah.checks import centroid


def failing_groups(report):
    return sorted(re.search(r"group (\w+),", line)[1] for line in report if line.startswith("FAIL"))


# ----------------------------------------------------------------------------
# Real maps
# ----------------------------------------------------------------------------
def test_every_real_map_passes(capsys):
    paths = sorted(MAPS.glob("*.map"))
    assert {path.stem for path in paths} >= set(REAL_MAPS)
    for path in paths:
        passed, report = centroid.check(maps.load(path))
        assert passed, "\n".join(report)
    assert centroid.main([str(path) for path in paths]) == 0
    assert "FAIL" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Off-centre maps
# ----------------------------------------------------------------------------
def test_one_step_off():
    path = CASES / "one_step_off.map"
    placement = maps.load(path)
    assert maps.centroid_offsets(placement) == {"A": (Fraction(1), Fraction(0)),
                                                "B": (Fraction(1), Fraction(0))}
    passed, report = centroid.check(placement)
    assert not passed
    assert failing_groups(report) == ["A", "B"]
    assert centroid.main([str(path)]) == 1


def test_smallest_move_in_8x8():
    # one unit of 32 moved one step is the least offset the grid allows
    text = (MAPS / "mim_8x8.map").read_text().replace("DABBAABBAD", "DBABAABBAD", 1)
    placement = maps.parse(text, "moved")
    assert maps.centroid_offsets(placement) == {"A": (Fraction(1, 32), Fraction(0)),
                                                "B": (Fraction(-1, 32), Fraction(0))}
    passed, report = centroid.check(placement)
    assert not passed
    assert failing_groups(report) == ["A", "B"]


def test_one_bad_map_among_good():
    paths = [str(MAPS / f"{name}.map") for name in REAL_MAPS]
    assert centroid.main(paths + [str(CASES / "one_step_off.map")]) == 1


# ----------------------------------------------------------------------------
# Unequal groups
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, counts", [
    ("a_major.map", {"A": 8, "B": 1}),
    ("b_major.map", {"A": 1, "B": 8}),
])
def test_unequal_centred(name, counts):
    placement = maps.load(CASES / name)
    assert {letter: placement.count(letter) for letter in "AB"} == counts
    passed, report = centroid.check(placement)
    assert passed, "\n".join(report)
    assert centroid.main([str(CASES / name)]) == 0


@pytest.mark.parametrize("name, counts, off, offset", [
    ("a_major_off.map", {"A": 7, "B": 1}, "A", (Fraction(-1, 7), Fraction(1, 7))),
    ("b_major_off.map", {"A": 1, "B": 7}, "B", (Fraction(-1, 7), Fraction(1, 7))),
])
def test_unequal_off_centre(name, counts, off, offset, capsys):
    placement = maps.load(CASES / name)
    assert {letter: placement.count(letter) for letter in "AB"} == counts
    assert maps.centroid_offsets(placement)[off] == offset
    passed, report = centroid.check(placement)
    assert not passed
    assert failing_groups(report) == [off]
    assert centroid.main([str(CASES / name)]) == 1
    assert f"group {off}, 7 units, centroid off" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Bad input to main
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ragged.map", "digit.map", "empty.map", "absent.map"])
def test_main_bad_map(name):
    assert centroid.main([str(CASES / name)]) != 0


def test_main_undecodable_map():
    assert centroid.main([str(CASES / "latin1.map")]) != 0


def test_main_no_map():
    assert centroid.main([]) == 2
