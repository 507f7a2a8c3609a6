# ----------------------------------------------------------------------------
# reduce.py : largest terminal-pair voltage and worst corner
# ----------------------------------------------------------------------------
import math
import tomllib
from collections import namedtuple
from collections.abc import Mapping
from numbers import Real
from pathlib import Path

import numpy as np

SENSES = ("min", "max")

Largest = namedtuple("Largest", "value device pair time")


class ReduceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def named(text):
    return isinstance(text, str) and text.strip() != ""


def as_trace(values, what):
    try:
        trace = np.asarray(values)
    except ValueError as caught:
        raise ReduceError(f"{what}: not one row of numbers ({caught})") from None
    if trace.ndim != 1 or trace.size == 0:
        raise ReduceError(f"{what}: expected one non-empty row of points, got shape {trace.shape}")
    if trace.dtype.kind not in "fiu":
        raise ReduceError(f"{what}: holds values that are not numbers ({trace.dtype})")
    trace = trace.astype(float)
    bad = np.flatnonzero(~np.isfinite(trace))
    if bad.size:
        raise ReduceError(f"{what}: point {bad[0]} is not finite ({trace[bad[0]]})")
    return trace


def as_pair(key, entry):
    if not (isinstance(key, tuple) and len(key) == 2 and all(named(part) for part in key)):
        raise ReduceError(f"key {key!r} is not a device and a pair, two non-empty strings")
    if not isinstance(entry, (tuple, list)) or len(entry) != 2:
        raise ReduceError(f"{key}: expected a time and a volts trace, got {type(entry).__name__}")
    time = as_trace(entry[0], f"{key[0]} {key[1]} time")
    volts = as_trace(entry[1], f"{key[0]} {key[1]} volts")
    if time.size != volts.size:
        raise ReduceError(f"{key[0]} {key[1]}: {time.size} time points but {volts.size} voltages")
    return time, volts


def as_mapping(values, what):
    if not isinstance(values, Mapping):
        raise ReduceError(f"{what} must be a mapping, not {type(values).__name__}")
    if not values:
        raise ReduceError(f"no {what} to reduce")
    return values


# ----------------------------------------------------------------------------
# Largest terminal-pair voltage
# ----------------------------------------------------------------------------
def largest_pair(pairs):
    # Ties go to the earlier pair in the mapping's order and, within a pair,
    # to the earlier time point, because argmax and the strict > both keep
    # the first one found.
    largest = None
    for key, entry in as_mapping(pairs, "terminal pairs").items():
        time, volts = as_pair(key, entry)
        magnitude = np.abs(volts)
        index = int(np.argmax(magnitude))
        if largest is None or magnitude[index] > largest.value:
            largest = Largest(float(magnitude[index]), key[0], key[1], float(time[index]))
    return largest


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
def as_figure(corner, value):
    if not named(corner):
        raise ReduceError(f"corner {corner!r} is not a non-empty string")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
        raise ReduceError(f"{corner}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ReduceError(f"{corner}: {value} is not finite")
    return float(value)


def worst_corner(values, sense):
    if sense not in SENSES:
        raise ReduceError(f"sense {sense!r} is neither min nor max")
    figures = {corner: as_figure(corner, value)
               for corner, value in as_mapping(values, "corners").items()}

    # min and max return the first of equal values, so ties go to the
    # earlier corner in the mapping's order
    pick = min if sense == "min" else max
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]


# ----------------------------------------------------------------------------
# Sense of a specification row
# ----------------------------------------------------------------------------
def read_rows(limits_path):
    path = Path(limits_path)
    try:
        with path.open("rb") as stream:
            limits = tomllib.load(stream)
    except OSError as caught:
        raise ReduceError(f"{path}: cannot be read ({caught.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as caught:
        raise ReduceError(f"{path}: not TOML ({caught})") from None

    rows = limits.get("spec")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise ReduceError(f"{path}: no [[spec]] tables")
    return rows


def row_sense(limits_path, row):
    found = [table for table in read_rows(limits_path) if table.get("name") == row]
    if not found:
        raise ReduceError(f"{limits_path}: no spec row named {row!r}")
    if len(found) > 1:
        raise ReduceError(f"{limits_path}: {len(found)} spec rows named {row!r}")

    bounds = [sense for sense in SENSES if sense in found[0]]
    if len(bounds) != 1:
        held = " and ".join(bounds) or "no bound"
        raise ReduceError(f"{limits_path}: row {row!r} has {held}, exactly one of min and max is needed")
    return bounds[0]
