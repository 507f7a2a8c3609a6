# ----------------------------------------------------------------------------
# gates.py : floorplan and layout of tha_gates
# ----------------------------------------------------------------------------
import sys

from pipsah.block import generator
from pipsah.block.generator import Floorplan, Place, Region

CELL = "tha_gates"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# mirror-symmetric about x = 0: the readout gate on the axis at the top,
# its channel of bp and bn towards the hold array; the top-plate gates
# under it, the voutp half left and the voutn half mirrored right, NMOS
# towards the axis and the PMOS n-wells outside, their channel of voutp
# and voutn towards the output array
REGIONS = {
    "readout_p":  Region(band=0, order=0, mirror=True),
    "readout_n":  Region(band=0, order=1),
    "top_p_pfet": Region(band=1, order=0, mirror=True),
    "top_p_nfet": Region(band=1, order=1, mirror=True),
    "top_n_nfet": Region(band=1, order=2),
    "top_n_pfet": Region(band=1, order=3),
}

PLACES = {
    # readout gate between bp and bn
    "XMROP":  Place("readout_p"),
    "XMRON":  Place("readout_n"),

    # top-plate gates of voutp
    "XMTGPN": Place("top_p_pfet"),
    "XMTGNN": Place("top_p_nfet"),

    # top-plate gates of voutn
    "XMTGNP": Place("top_n_nfet"),
    "XMTGPP": Place("top_n_pfet"),
}


def floorplan():
    return Floorplan(CELL, REGIONS, PLACES, substrate="vss", deep_well="vddi", symmetric=True)


def main(argv=None):
    return generator.command(CELL, floorplan, argv)


if __name__ == "__main__":
    sys.exit(main())
