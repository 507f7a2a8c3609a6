# ----------------------------------------------------------------------------
# maps.py : placement maps, parsing, validation and centroids
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

DUMMY = "D"


class MapError(Exception):
    pass


@dataclass
class Map:
    path: str
    rows: list        # top row first
    lines: list       # file line of each row

    @property
    def height(self):
        return len(self.rows)

    @property
    def width(self):
        return len(self.rows[0])

    def at(self, row, column):
        return self.rows[row][column]

    def units(self):
        # (letter, row, column) with row 0 at the top
        for row, text in enumerate(self.rows):
            for column, letter in enumerate(text):
                yield letter, row, column

    def groups(self):
        found = {}
        for letter, row, column in self.units():
            if letter != DUMMY:
                found.setdefault(letter, []).append((row, column))
        return dict(sorted(found.items()))

    def count(self, letter):
        return sum(1 for unit in self.units() if unit[0] == letter)

    def first_row_with(self, letters):
        for row, text in enumerate(self.rows):
            if set(text) & set(letters):
                return row
        return None

    def ring_break(self):
        # first row whose border units are not all dummies, or None
        last = self.height - 1
        for row, text in enumerate(self.rows):
            border = text if row in (0, last) else text[0] + text[-1]
            if set(border) != {DUMMY}:
                return row
        return None

    def has_dummy_ring(self):
        return self.ring_break() is None

    def fail(self, message, row=None):
        line = self.lines[row] if row is not None else self.lines[0]
        raise MapError(f"{self.path}:{line}: {message}")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def parse(text, path="<map>"):
    rows, lines = [], []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        for letter in line:
            if not ("A" <= letter <= "Z"):
                raise MapError(f"{path}:{number}: unknown unit {letter!r} (upper-case letters only)")
        if rows and len(line) != len(rows[0]):
            raise MapError(f"{path}:{number}: row of {len(line)} units, "
                           f"the first row has {len(rows[0])}")
        rows.append(line)
        lines.append(number)
    if not rows:
        raise MapError(f"{path}:1: map has no rows")
    placement = Map(str(path), rows, lines)
    if not placement.groups():
        placement.fail("map has no active unit, only dummies")
    return placement


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"{path}: map file not found")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise MapError(f"{path}:{line}: not a text map (byte 0x{data[error.start]:02x})") from None
    return parse(text, path)


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------
def centroid_offsets(placement):
    # offset of each group's centroid from the array centre, in grid units,
    # as exact fractions (x to the right, y upwards)
    offsets = {}
    for letter, units in placement.groups().items():
        count = len(units)
        dx = sum(2 * column - (placement.width - 1) for _, column in units)
        dy = sum((placement.height - 1) - 2 * row for row, _ in units)
        offsets[letter] = (Fraction(dx, 2 * count), Fraction(dy, 2 * count))
    return offsets
