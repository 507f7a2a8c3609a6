# ----------------------------------------------------------------------------
# rail.py : floorplan and layout of tha_rail
# ----------------------------------------------------------------------------
import sys

from pipsah.block import generator
from pipsah.block.generator import Floorplan, Place, Region

CELL = "tha_rail"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# one low band for the bottom row of the block: the decoupling NMOS folded
# into four rows, the fewest that keep the row under 110 um wide, and the
# divider string beside it in its n-well on vddi
REGIONS = {
    "decap":   Region(band=0, order=0),
    "divider": Region(band=0, order=1),
}

PLACES = {
    # decoupling
    "XMDEC": Place("decap", fold=4),

    # divider, top unit first
    "XRT0":  Place("divider"),
    "XRB0":  Place("divider"),
    "XRB1":  Place("divider"),
    "XRB2":  Place("divider"),
    "XRB3":  Place("divider"),
    "XRB4":  Place("divider"),
    "XRB5":  Place("divider"),
    "XRB6":  Place("divider"),
    "XRB7":  Place("divider"),
    "XRB8":  Place("divider"),
    "XRB9":  Place("divider"),
    "XRB10": Place("divider"),
    "XRB11": Place("divider"),
}


def floorplan():
    return Floorplan(CELL, REGIONS, PLACES, substrate="vss", deep_well="vddi")


def main(argv=None):
    return generator.command(CELL, floorplan, argv)


if __name__ == "__main__":
    sys.exit(main())
