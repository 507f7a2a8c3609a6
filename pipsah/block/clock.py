# ----------------------------------------------------------------------------
# clock.py : floorplan and layout of tha_clock
# ----------------------------------------------------------------------------
import sys

from pipsah.block import generator
from pipsah.block.generator import Floorplan, Place, Region

CELL = "tha_clock"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# two tiers, each a PMOS band over the NMOS band that rises into its channel,
# every stage's NMOS under its PMOS so that the stage's nets stay short; the
# phase drivers and the divider in the upper tier, the delay chains with
# their MOS capacitors beside them in the lower one
REGIONS = {
    "logic_p": Region(band=0, order=0),
    "divider": Region(band=0, order=1),
    "logic_n": Region(band=1, order=0, rise=True),
    "delay_p": Region(band=2, order=0),
    "delay_c": Region(band=2, order=1),
    "delay_n": Region(band=3, order=0, rise=True),
}

# stages left to right: clock in, track NOR, ph1e, ph1, hold NOR, ph2
LOGIC = ["CK0", "CK1", "AN1", "BN1", "EA", "EB", "EC", "PA", "PB", "PC", "AN2", "BN2",
         "RA", "RB", "RC"]

# D1, D3 and D2 in signal order
DELAY = ["D10", "D11"] + [f"D3{index}" for index in range(8)] + ["D20", "D21"]

# divider from clk down to vss
DIVIDER = ["XRCT0"] + [f"XRCB{index}" for index in range(12)]

# the ports on spines at the edge facing the gates, the gate phases outermost
EDGE = ("clk", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b")


def places():
    table = {}
    for stage in LOGIC:
        table[f"XMP{stage}"] = Place("logic_p")
        table[f"XMN{stage}"] = Place("logic_n")
    for stage in DELAY:
        table[f"XMP{stage}"] = Place("delay_p")
        table[f"XMN{stage}"] = Place("delay_n")
        table[f"XMC{stage}"] = Place("delay_c")
    for unit in DIVIDER:
        table[unit] = Place("divider")
    return table


def floorplan():
    return Floorplan(CELL, REGIONS, places(), substrate="vss", deep_well="vddi",
                     share_tracks=True, outer_spines=EDGE)


def main(argv=None):
    return generator.command(CELL, floorplan, argv)


if __name__ == "__main__":
    sys.exit(main())
