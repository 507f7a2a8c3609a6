# ----------------------------------------------------------------------------
# delete_ring.py : deliberate test bug, deletes one ring kind
# ----------------------------------------------------------------------------
# Deliberate test bug: it damages a copy of a built GDS by deleting its p-tap,
# n-well or dummy ring, so that the ring check must fail on that copy.
import sys
from pathlib import Path

import klayout.db as db

# the copy under test, not an installed checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pipsah import draw, tech as techfile  # noqa: E402
from pipsah.checks import rings  # noqa: E402

KINDS = ("ptap", "nwell", "dummy")


def ring_area(kind, layout, top, tech):
    if kind == "dummy":
        dummies, _ = rings.dummy_units(layout, top, tech)
        return "capm", db.Region(dummies)
    shape = {name: rings.region(layout, top, tech, name) for name in ("tap", "psdm", "nsdm", "nwell")}
    if kind == "ptap":
        return "tap", (shape["tap"] & shape["psdm"]) - shape["nwell"]
    return "tap", shape["tap"] & shape["nsdm"] & shape["nwell"]


def expose(layout, top, index):
    # the layer's shapes brought up into the top cell one level at a time,
    # so that a cell without any (a MiM array beside a tap ring) keeps its
    # name, which the ring check looks its map up by
    while True:
        holding = next((instance for instance in top.each_inst()
                        if not instance.cell.bbox(index).empty()), None)
        if holding is None:
            break
        holding.flatten(1)
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()


def main(argv):
    if len(argv) != 2 or argv[0] not in KINDS:
        print(f"usage: delete_ring.py {'|'.join(KINDS)} GDS", file=sys.stderr)
        return 2
    kind, path = argv
    try:
        layout, top = rings.load(path)
    except rings.RingError as error:
        print(f"delete_ring: {error}", file=sys.stderr)
        return 1
    tech = techfile.load()

    # the ring is found on a flattened copy, since the dummy test compares
    # nets that are one cluster only in a flat layout
    flat = layout.dup()
    flat.top_cell().flatten(True)
    layer, area = ring_area(kind, flat, flat.top_cell(), tech)
    index = draw.layer_index(layout, tech, layer)
    expose(layout, top, index)

    # a shape goes when any part of it is ring, so no partly covered
    # tap is left behind to close the ring again
    shapes = top.shapes(index)
    doomed = [shape for shape in shapes.each(db.Shapes.SRegions)
              if not (db.Region(shape.polygon) & area).is_empty()]
    if not doomed:
        print(f"delete_ring: no {kind} ring in {path}", file=sys.stderr)
        return 1
    for shape in doomed:
        shapes.erase(shape)
    layout.write(path)
    print(f"delete_ring: {len(doomed)} {layer} shapes deleted from {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
