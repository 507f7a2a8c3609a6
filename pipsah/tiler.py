# ----------------------------------------------------------------------------
# tiler.py : unit cells placed over a map, group straps
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from pipsah import draw
from pipsah.maps import Map


@dataclass
class Grid:
    placement: Map
    pitch_x: int
    pitch_y: int
    unit_width: int
    unit_height: int

    def origin(self, row, column):
        # map row 0 is the top row
        return column * self.pitch_x, (self.placement.height - 1 - row) * self.pitch_y

    @property
    def right(self):
        return (self.placement.width - 1) * self.pitch_x + self.unit_width

    @property
    def top(self):
        return (self.placement.height - 1) * self.pitch_y + self.unit_height


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def place(top, grid, unit_cell):
    # unit_cell(letter, row, column) gives the cell drawn at that place
    for letter, row, column in grid.placement.units():
        x, y = grid.origin(row, column)
        top.insert(db.CellInstArray(unit_cell(letter, row, column).cell_index(), db.Trans(x, y)))


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
def rows_with(grid, letters):
    return [row for row, text in enumerate(grid.placement.rows) if set(text) & set(letters)]


def straps(top, tech, grid, rows, layer, y_low, y_high, x_left, x_right):
    # one horizontal strap for each listed map row, at y_low..y_high of that
    # row's own frame; a strap above the frame lies in the gap over the row
    boxes = []
    for row in rows:
        _, y = grid.origin(row, 0)
        boxes.append(draw.rect(top, tech, layer, x_left, y + y_low, x_right, y + y_high))
    return boxes


def spine(top, tech, layer, x_left, x_right, straps):
    # vertical bar over the full height of the straps it joins
    if not straps:
        raise ValueError(f"no strap to join on {layer}")
    bottom = min(strap.bottom for strap in straps)
    upper = max(strap.top for strap in straps)
    return draw.rect(top, tech, layer, x_left, bottom, x_right, upper)
