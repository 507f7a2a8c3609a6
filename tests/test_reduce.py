# ----------------------------------------------------------------------------
# test_reduce.py : largest pair, worst corner and row sense
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from pipsah.analysis.reduce import ReduceError, largest_pair, row_sense, worst_corner

LIMITS = ROOT / "signoff" / "pipsah.limits.toml"
ROWS   = CASES / "reduce"
TIME   = [0.0, 1e-9, 2e-9, 3e-9]


def trace(*volts):
    return (TIME[:len(volts)], list(volts))


# ----------------------------------------------------------------------------
# Largest pair, order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, last, device, pair", [
    (1.7, 0.9, "xdut.xmswp", "gate-bulk"),
    (0.9, 1.7, "xdut.xmprot", "drain-source"),
], ids=["first_pair", "last_pair"])
def test_largest_pair_order(first, last, device, pair):
    pairs = {("xdut.xmswp", "gate-bulk"):     trace(0.2, first, 0.1),
             ("xdut.xcb", "plates"):          trace(0.5, 0.6, 0.4),
             ("xdut.xmprot", "drain-source"): trace(0.3, last, 0.2)}
    assert largest_pair(pairs) == (1.7, device, pair, 1e-9)


@pytest.mark.parametrize("volts, time", [
    ((1.8, 0.4, 0.3, 1.2), 0.0),
    ((1.2, 0.4, 0.3, 1.8), 3e-9),
], ids=["first_point", "last_point"])
def test_largest_pair_time(volts, time):
    pairs = {("xdut.xmswp", "gate-source"): trace(*volts),
             ("xdut.xmswp", "drain-bulk"):  trace(0.1, 0.1, 0.1, 0.1)}
    assert largest_pair(pairs) == (1.8, "xdut.xmswp", "gate-source", time)


def test_largest_pair_negative_wins_as_magnitude():
    pairs = {("xdut.xmrst", "drain-source"): trace(0.2, 1.9, 0.1),
             ("xdut.xmrst", "source-bulk"):  trace(0.1, -0.2, -1.95)}
    assert largest_pair(pairs) == (1.95, "xdut.xmrst", "source-bulk", 2e-9)


@pytest.mark.parametrize("volts", [1.9801, 1.9799, -1.9801])
def test_largest_pair_near_limit_unrounded(volts):
    pairs = {("xdut.xmswp", "gate-bulk"): trace(0.4, volts, 0.4),
             ("xdut.xcb", "plates"):      trace(1.9, 1.9, 1.9)}
    largest = largest_pair(pairs)
    assert largest.value == abs(volts)
    assert (largest.value > 1.98) is (abs(volts) > 1.98)


def test_largest_pair_tie_first_pair_wins():
    # equal peaks in two pairs: the one given first in the mapping is kept
    pairs = {("xdut.xmswn", "gate-drain"): trace(0.1, 1.5, 0.1),
             ("xdut.xmswp", "gate-drain"): trace(1.5, 0.1, 0.1)}
    assert largest_pair(pairs) == (1.5, "xdut.xmswn", "gate-drain", 1e-9)


def test_largest_pair_tie_first_point_wins():
    # equal magnitudes of either sign in one pair: the earlier point is kept
    pairs = {("xdut.xrdiv", "end-body"): trace(0.1, -1.5, 1.5, 0.1)}
    assert largest_pair(pairs) == (1.5, "xdut.xrdiv", "end-body", 1e-9)


def test_largest_pair_named_tuple():
    largest = largest_pair({("xdut.xcb", "plates"): trace(0.3, -1.2)})
    assert largest._asdict() == {"value": 1.2, "device": "xdut.xcb", "pair": "plates", "time": 1e-9}
    assert isinstance(largest.value, float) and isinstance(largest.time, float)


# ----------------------------------------------------------------------------
# Largest pair, refused inputs
# ----------------------------------------------------------------------------
GOOD = ("xdut.xmswp", "gate-bulk")


@pytest.mark.parametrize("pairs, says", [
    ({}, "no terminal pairs"),
    ([(GOOD, trace(0.1))], "must be a mapping"),
    ({GOOD: ([], [])}, "got shape \\(0,\\)"),
    ({GOOD: (TIME, [0.1, 0.2, 0.3])}, "4 time points but 3 voltages"),
    ({GOOD: (TIME[:2], [0.1, 0.2, 0.3])}, "2 time points but 3 voltages"),
    ({GOOD: trace(0.1, math.nan, 0.3)}, "point 1 is not finite"),
    ({GOOD: trace(0.1, 0.2, math.inf)}, "point 2 is not finite"),
    ({GOOD: trace(0.1, -math.inf)}, "point 1 is not finite"),
    ({GOOD: ([0.0, math.nan], [0.1, 0.2])}, "time: point 1 is not finite"),
    ({GOOD: trace(0.1, "0.2")}, "not numbers"),
    ({GOOD: trace(0.1, None)}, "not numbers"),
    ({GOOD: trace(True, False)}, "not numbers"),
    ({GOOD: (["0", "1e-9"], [0.1, 0.2])}, "time: holds values that are not numbers"),
    ({GOOD: (TIME[:2], [[0.1], [0.2, 0.3]])}, "not one row of numbers"),
    ({GOOD: (TIME[:2], [[0.1, 0.2]])}, "got shape \\(1, 2\\)"),
    ({GOOD: (TIME[:2], 0.1)}, "got shape \\(\\)"),
    ({GOOD: TIME}, "expected a time and a volts trace"),
    ({GOOD: np.zeros((2, 4))}, "expected a time and a volts trace"),
    ({"xdut.xmswp": trace(0.1)}, "not a device and a pair"),
    ({("xdut.xmswp",): trace(0.1)}, "not a device and a pair"),
    ({("xdut.xmswp", "gate-bulk", "tt"): trace(0.1)}, "not a device and a pair"),
    ({("", "gate-bulk"): trace(0.1)}, "not a device and a pair"),
    ({("xdut.xmswp", " "): trace(0.1)}, "not a device and a pair"),
    ({("xdut.xmswp", 3): trace(0.1)}, "not a device and a pair"),
    ({(None, "gate-bulk"): trace(0.1)}, "not a device and a pair"),
], ids=["empty", "not_mapping", "no_points", "volts_short", "time_short", "nan", "inf",
        "minus_inf", "time_nan", "string", "none", "bool", "time_strings", "ragged", "two_rows",
        "scalar", "no_volts", "array_entry", "key_string", "key_one", "key_three",
        "device_empty", "pair_blank", "pair_number", "device_none"])
def test_largest_pair_refused(pairs, says):
    with pytest.raises(ReduceError, match=says):
        largest_pair(pairs)


def test_largest_pair_refused_after_good_pair():
    pairs = {("xdut.xcb", "plates"): trace(1.9), GOOD: trace(0.1, math.nan)}
    with pytest.raises(ReduceError, match="gate-bulk volts: point 1 is not finite"):
        largest_pair(pairs)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, sense, worst", [
    ({"ss_hot": 74.2, "tt": 80.1, "ff_cold": 78.3}, "min", ("ss_hot", 74.2)),
    ({"tt": 80.1, "ff_cold": 78.3, "ss_hot": 74.2}, "min", ("ss_hot", 74.2)),
    ({"ff_cold": 98.0, "tt": 86.5, "ss_hot": 80.2}, "max", ("ff_cold", 98.0)),
    ({"tt": 86.5, "ss_hot": 80.2, "ff_cold": 98.0}, "max", ("ff_cold", 98.0)),
], ids=["sfdr_first", "sfdr_last", "idd_first", "idd_last"])
def test_worst_corner_order(values, sense, worst):
    assert worst_corner(values, sense) == worst


@pytest.mark.parametrize("values, sense, worst", [
    ({"tt": 72.0, "ss_hot": 71.99, "ff_cold": 75.0}, "min", ("ss_hot", 71.99)),
    ({"tt": 200.0, "ss_hot": 150.0, "ff_cold": 200.01}, "max", ("ff_cold", 200.01)),
], ids=["sfdr_past_72", "idd_past_200"])
def test_worst_corner_just_past_limit(values, sense, worst):
    assert worst_corner(values, sense) == worst


@pytest.mark.parametrize("values, sense, worst", [
    ({"tt": 80.0, "ss_hot": 74.0, "ff_cold": 74.0}, "min", ("ss_hot", 74.0)),
    ({"ff_cold": 98.0, "tt": 98.0, "ss_hot": 80.0}, "max", ("ff_cold", 98.0)),
], ids=["min", "max"])
def test_worst_corner_tie_first_wins(values, sense, worst):
    # equal worst values: the corner given first in the mapping is kept
    assert worst_corner(values, sense) == worst


def test_worst_corner_whole_and_numpy_values():
    values = {"tt": 86, "ss_hot": np.float64(80.5), "ff_cold": np.int64(98)}
    assert worst_corner(values, "max") == ("ff_cold", 98.0)
    assert worst_corner(values, "min") == ("ss_hot", 80.5)


@pytest.mark.parametrize("values, sense, says", [
    ({}, "min", "no corners"),
    ([("tt", 80.0)], "min", "must be a mapping"),
    ({"tt": 80.0, "ss_hot": math.nan}, "min", "ss_hot: nan is not finite"),
    ({"tt": math.inf, "ss_hot": 74.0}, "max", "tt: inf is not finite"),
    ({"tt": -math.inf}, "min", "tt: -inf is not finite"),
    ({"tt": "80.0"}, "min", "is not a number"),
    ({"tt": None}, "max", "is not a number"),
    ({"tt": True}, "max", "is not a number"),
    ({"tt": np.bool_(True)}, "max", "is not a number"),
    ({"tt": [80.0]}, "max", "is not a number"),
    ({"": 80.0}, "max", "is not a non-empty string"),
    ({"tt": 80.0}, "mean", "neither min nor max"),
    ({"tt": 80.0}, "MAX", "neither min nor max"),
    ({"tt": 80.0}, None, "neither min nor max"),
], ids=["empty", "not_mapping", "nan", "inf", "minus_inf", "string", "none", "bool",
        "numpy_bool", "list", "corner_empty", "sense_mean", "sense_upper", "sense_none"])
def test_worst_corner_refused(values, sense, says):
    with pytest.raises(ReduceError, match=says):
        worst_corner(values, sense)


# ----------------------------------------------------------------------------
# Row sense
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("row, sense", [
    ("sfdr", "min"),
    ("sndr", "min"),
    ("idd", "max"),
    ("vmax", "max"),
    ("vmax_startup", "max"),
])
def test_row_sense_of_project_limits(row, sense):
    assert row_sense(LIMITS, row) == sense


@pytest.mark.parametrize("path, row, says", [
    (ROWS / "both.toml", "vmax", "has min and max"),
    (ROWS / "neither.toml", "vmax", "has no bound"),
    (ROWS / "garbled.toml", "vmax", "not TOML"),
    (ROWS / "twice.toml", "idd", "2 spec rows named 'idd'"),
    (ROWS / "no_spec.toml", "vmax", "no \\[\\[spec\\]\\] tables"),
    (ROWS / "absent.toml", "vmax", "cannot be read"),
    (ROWS, "vmax", "cannot be read"),
    (LIMITS, "gain", "no spec row named 'gain'"),
], ids=["both", "neither", "garbled", "twice", "no_spec", "missing", "folder", "no_row"])
def test_row_sense_refused(path, row, says):
    with pytest.raises(ReduceError, match=says):
        row_sense(path, row)


def test_row_sense_not_utf8(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(b'[[spec]]\nname = "vmax"\nunit = "\xb5V"\nmax = 1.98\n')
    with pytest.raises(ReduceError, match="not TOML"):
        row_sense(path, "vmax")
