# ----------------------------------------------------------------------------
# gates.py : floorplan of tha_gates
# ----------------------------------------------------------------------------
from pipsah.block.generator import Floorplan, Place, Region

CELL = "tha_gates"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# the PMOS of the three gates in an n-well on vddi over their NMOS on the
# substrate, the top-plate gates either side of the readout gate
REGIONS = {
    "gates_p": Region(band=0, order=0),
    "gates_n": Region(band=1, order=0),
}

PLACES = {
    "XMTGPP": Place("gates_p"),
    "XMROP":  Place("gates_p"),
    "XMTGPN": Place("gates_p"),
    "XMTGNP": Place("gates_n"),
    "XMRON":  Place("gates_n"),
    "XMTGNN": Place("gates_n"),
}


def floorplan():
    return Floorplan(CELL, REGIONS, PLACES, substrate="vss", deep_well="vddi")
