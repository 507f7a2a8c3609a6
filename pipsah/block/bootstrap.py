# ----------------------------------------------------------------------------
# bootstrap.py : floorplan and layout of tha_bootstrap
# ----------------------------------------------------------------------------
import sys

from pipsah.block import generator
from pipsah.block.generator import Floorplan, Place, Region

CELL = "tha_bootstrap"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# well domains from the top: the isolated p-wells on bb and on d, the
# n-well on bt beside the reset chain's n-well on vddi, the substrate under
# them, and Cb at the bottom with its plates' spines towards the trunks
REGIONS = {
    "switch":  Region(band=0, order=0),
    "protect": Region(band=0, order=1),
    "top":     Region(band=1, order=0),
    "logic_p": Region(band=1, order=1),
    "logic_n": Region(band=2, order=0),
    "cb":      Region(band=3, order=0),
}

PLACES = {
    # input switch, bottom-of-Cb switch and keeper pull-down on bb
    "XMSW":  Place("switch"),
    "XMBC":  Place("switch"),
    "XMKD":  Place("switch"),

    # protection NMOS on d
    "XMPR":  Place("protect"),

    # top-of-Cb PMOS, keeper and recharge on bt
    "XMTP":  Place("top"),
    "XMKP":  Place("top"),
    "XMRC":  Place("top"),

    # the keeper's clocked pull-up on vddi, then the reset delay and buffer
    "XMKU":   Place("logic_p"),
    "XMPD40": Place("logic_p"),
    "XMPD41": Place("logic_p"),
    "XMPSA":  Place("logic_p", row=1),
    "XMPSB":  Place("logic_p", row=1),
    "XMDS":   Place("logic_n"),
    "XMRS":   Place("logic_n"),
    "XMND40": Place("logic_n"),
    "XMCD40": Place("logic_n"),
    "XMND41": Place("logic_n", row=1),
    "XMCD41": Place("logic_n", row=1),
    "XMNSA":  Place("logic_n", row=1),
    "XMNSB":  Place("logic_n", row=1),

    # boost capacitor
    "XCB":   Place("cb", orientation="MY"),
}


def floorplan(arrays="build/gds"):
    return Floorplan(CELL, REGIONS, PLACES, substrate="vss", deep_well="vddi",
                     blocks={"tha_boost": f"{arrays}/tha_boost.gds"})


def main(argv=None):
    return generator.command(CELL, floorplan, argv, arrays=True)


if __name__ == "__main__":
    sys.exit(main())
