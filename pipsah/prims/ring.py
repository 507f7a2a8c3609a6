# ----------------------------------------------------------------------------
# ring.py : p-tap and n-well guard rings
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from pipsah import draw
from pipsah.tech import need

# ----------------------------------------------------------------------------
# Design values (nm)
# ----------------------------------------------------------------------------
CLEARANCE = 400       # ring inner edge to anything inside it but the implant

KINDS = {
    # kind: (tap implant, implant inside the ring, n-well over all)
    "ptap": ("psdm", "nsdm", False),
    "ntap": ("nsdm", "psdm", True),
}


@dataclass
class Ring:
    kind: str
    inner: db.Box         # inner edge of the tap
    outer: db.Box         # outer edge of the tap
    bounds: db.Box        # everything the ring draws, n-well included
    sides: dict           # side name: its metal1 box


def tap_width(tech):
    # one column of contacts with the tap's one-direction overlap both sides
    return tech.rule("licon.1") + 2 * tech.rule("licon.7")


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
def around(cell, tech, kind, contents):
    # a closed tap ring CLEARANCE outside the contents box, contacted all
    # round up to metal1, with its implant and, for an n-tap ring, the n-well
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is neither ptap nor ntap")
    tap_implant, inside_implant, in_nwell = KINDS[kind]
    width = tap_width(tech)
    licon = tech.rule("licon.1")
    mcon = tech.rule("ct.1")
    enclosure = tech.rule("psd.5a" if kind == "ptap" else "nsd.5a")
    need(CLEARANCE >= max(tech.rule("difftap.3"), tech.rule("poly.5"), tech.rule("li.3"),
                          tech.rule("m1.2")),
         "CLEARANCE", "difftap.3, poly.5, li.3, m1.2")
    need(CLEARANCE >= 2 * enclosure, "CLEARANCE", "psd.5a, nsd.5a")
    need(width >= tech.rule("difftap.1"), "ring tap", "difftap.1")
    need(width + 2 * enclosure >= max(tech.rule("nsdm.2"), tech.rule("psdm.2")),
         "ring implant", "nsdm.2, psdm.2")
    need(width - mcon >= 2 * tech.rule("m1.4"), "ring metal1", "met1.4")

    inner = contents.enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(width, width)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    db.Box(outer.left, inner.top, outer.right, outer.top),
        "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }

    # tap, li and metal1 over the same band
    for box in sides.values():
        for layer in ("tap", "li", "met1"):
            draw.rect(cell, tech, layer, box.left, box.bottom, box.right, box.top)

    # contacts along the centre of each side, clear of the corners
    middle = (width - licon) // 2
    runs = {
        "bottom": db.Box(inner.left, outer.bottom + middle, inner.right, outer.bottom + middle + licon),
        "top":    db.Box(inner.left, outer.top - middle - licon, inner.right, outer.top - middle),
        "left":   db.Box(outer.left + middle, inner.bottom, outer.left + middle + licon, inner.top),
        "right":  db.Box(outer.right - middle - licon, inner.bottom, outer.right - middle, inner.top),
    }
    for run in runs.values():
        draw.via_array(cell, tech, "licon", run, licon, tech.rule("licon.2"))
        draw.via_array(cell, tech, "mcon", run, mcon, tech.rule("ct.2"))

    # implants abut at the middle of the clearance
    implant = outer.enlarged(enclosure, enclosure)
    hole = inner.enlarged(-enclosure, -enclosure)
    region = db.Region(implant) - db.Region(hole)
    cell.shapes(draw.layer_index(cell.layout(), tech, tap_implant)).insert(region)
    draw.rect(cell, tech, inside_implant, hole.left, hole.bottom, hole.right, hole.top)

    bounds = implant
    if in_nwell:
        well = tech.rule("difftap.10")
        bounds = outer.enlarged(well, well)
        draw.rect(cell, tech, "nwell", bounds.left, bounds.bottom, bounds.right, bounds.top)
    return Ring(kind, inner, outer, bounds, sides)
