# ----------------------------------------------------------------------------
# rail.py : floorplan and layout of tha_rail
# ----------------------------------------------------------------------------
import argparse
import sys

from pipsah import tech as techfile
from pipsah.block import generator, reader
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
    parser = argparse.ArgumentParser(description="tha_rail layout from its netlist")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    try:
        generator.build(floorplan(), args.netlist, args.gds, techfile.load(args.kit))
    except (generator.LayoutError, reader.NetlistError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
