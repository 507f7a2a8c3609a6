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

# n-well past the deep n-well's edge; Magic states it with the inner
# overlap in one message, "0.4um outside, 1.03um inside (nwell.5a, 7)",
# which carries no value to read
DNWELL_OVERLAP = 400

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
# Rings
# ----------------------------------------------------------------------------
def tap_band(cell, tech, kind, inner):
    # a closed tap ring outside the inner box, contacted all round up to
    # metal1, with its own implant
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is neither ptap nor ntap")
    tap_implant = KINDS[kind][0]
    width = tap_width(tech)
    licon = tech.rule("licon.1")
    mcon = tech.rule("ct.1")
    enclosure = tech.rule("psd.5a" if kind == "ptap" else "nsd.5a")
    need(width >= tech.rule("difftap.1"), "ring tap", "difftap.1")
    need(width + 2 * enclosure >= max(tech.rule("nsdm.2"), tech.rule("psdm.2")),
         "ring implant", "nsdm.2, psdm.2")
    need(width - mcon >= 2 * tech.rule("m1.4"), "ring metal1", "met1.4")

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

    # implant over the band
    implant = outer.enlarged(enclosure, enclosure)
    hole = inner.enlarged(-enclosure, -enclosure)
    region = db.Region(implant) - db.Region(hole)
    cell.shapes(draw.layer_index(cell.layout(), tech, tap_implant)).insert(region)
    return Ring(kind, inner, outer, implant, sides)


def around(cell, tech, kind, contents):
    # a tap ring CLEARANCE outside the contents box, the implant of the
    # devices inside it, and for an n-tap ring the n-well over all; the two
    # implants abut at the middle of the clearance
    enclosure = tech.rule("psd.5a" if kind == "ptap" else "nsd.5a")
    need(CLEARANCE >= max(tech.rule("difftap.3"), tech.rule("poly.5"), tech.rule("li.3"),
                          tech.rule("m1.2")),
         "CLEARANCE", "difftap.3, poly.5, li.3, m1.2")
    need(CLEARANCE >= 2 * enclosure, "CLEARANCE", "psd.5a, nsd.5a")
    ring = tap_band(cell, tech, kind, contents.enlarged(CLEARANCE, CLEARANCE))

    inside_implant, in_nwell = KINDS[kind][1:]
    hole = ring.inner.enlarged(-enclosure, -enclosure)
    draw.rect(cell, tech, inside_implant, hole.left, hole.bottom, hole.right, hole.top)
    if in_nwell:
        well = tech.rule("difftap.10")
        ring.bounds = ring.outer.enlarged(well, well)
        draw.rect(cell, tech, "nwell", ring.bounds.left, ring.bounds.bottom,
                  ring.bounds.right, ring.bounds.top)
    return ring


def isolate(cell, tech, ptap):
    # deep n-well under a p-tap ring, closed by an n-well ring over the deep
    # n-well's edge with an n-tap ring in it, so the p-well inside is its
    # own net
    if ptap.kind != "ptap":
        raise ValueError(f"only a p-tap ring can be isolated, not {ptap.kind!r}")
    tap_gap = tech.rule("difftap.11")
    well_tap = tech.rule("difftap.10")
    hole = ptap.outer.enlarged(tap_gap, tap_gap)
    deep = hole.enlarged(tech.rule("nwell.6"), tech.rule("nwell.6"))
    well = deep.enlarged(DNWELL_OVERLAP, DNWELL_OVERLAP)
    need(tap_gap + well_tap >= tech.rule("difftap.3"), "n-tap ring", "difftap.3")
    need(tech.rule("nwell.6") + DNWELL_OVERLAP >= 2 * well_tap + tap_width(tech),
         "n-well ring", "diff/tap.10")
    need(min(deep.width(), deep.height()) >= tech.rule("dnwell.2"), "deep n-well", "dnwell.2")
    need(tech.rule("nwell.6") + DNWELL_OVERLAP >= tech.rule("nwell.1"), "n-well ring", "nwell.1")
    need(CLEARANCE + tap_width(tech) + tap_gap >= tech.rule("difftap.9"),
         "n-well hole", "diff/tap.9")

    ntap = tap_band(cell, tech, "ntap", hole.enlarged(well_tap, well_tap))
    region = db.Region(well) - db.Region(hole)
    cell.shapes(draw.layer_index(cell.layout(), tech, "nwell")).insert(region)
    draw.rect(cell, tech, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
    ntap.bounds = well
    return ntap
