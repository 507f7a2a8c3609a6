# ----------------------------------------------------------------------------
# draw.py : rectangles, via arrays, labels and pins
# ----------------------------------------------------------------------------
import klayout.db as db

# all coordinates are integer nm, the layout's database unit
DBU_UM = 0.001
GRID = 5              # manufacturing grid, nm


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def layer_index(layout, tech, name):
    number, datatype = tech.layer(name)
    return layout.layer(number, datatype)


def rect(cell, tech, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty {name} rectangle ({x1}, {y1}, {x2}, {y2})")
    layer = layer_index(cell.layout(), tech, name)
    cell.shapes(layer).insert(db.Box(x1, y1, x2, y2))
    return db.Box(x1, y1, x2, y2)


# ----------------------------------------------------------------------------
# Via arrays
# ----------------------------------------------------------------------------
def _fit(low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2 // GRID * GRID
    return [start + index * (size + space) for index in range(count)]


def via_array(cell, tech, name, box, size, space):
    # fills the box with as many cuts as fit, centred; at least one must fit
    xs = _fit(box.left, box.right, size, space)
    ys = _fit(box.bottom, box.top, size, space)
    if not xs or not ys:
        raise ValueError(f"no {name} cut fits in {box}")
    for x in xs:
        for y in ys:
            rect(cell, tech, name, x, y, x + size, y + size)
    return len(xs) * len(ys)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def pin(cell, tech, metal, box, net):
    # drawn metal, pin shape and a label on the pin purpose, which Magic
    # reads as a port
    rect(cell, tech, metal, box.left, box.bottom, box.right, box.top)
    layer = layer_index(cell.layout(), tech, f"{metal}.pin")
    cell.shapes(layer).insert(box)
    centre = box.center()
    cell.shapes(layer).insert(db.Text(net, db.Trans(centre.x, centre.y)))
