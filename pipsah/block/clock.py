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
# phase drivers, the hold NOR and the divider in the upper tier, the track NOR
# and the delay chains in the lower one, each MOS capacitor beside its
# inverter's NMOS
REGIONS = {
    "logic_p": Region(band=0, order=0),
    "divider": Region(band=0, order=1),
    "logic_n": Region(band=1, order=0, rise=True),
    "delay_p": Region(band=2, order=0),
    "delay_n": Region(band=3, order=0, rise=True),
}

# stages left to right: clock in, ph1e, ph1, hold NOR, ph2
LOGIC = ["CK0", "CK1", "EA", "EB", "EC", "PA", "PB", "PC", "AN2", "BN2", "RA", "RB", "RC"]

# track NOR, then D2 that feeds it, D1 and D3
DELAY = ["AN1", "BN1", "D20", "D21", "D10", "D11"] + [f"D3{index}" for index in range(8)]

# row length of one MOS capacitor with its gate column, left empty in the
# PMOS row so that each delay PMOS stands over its NMOS; a capacitor of
# another size only costs tracks
CAPACITOR = 2755

# divider from clk down to vss
DIVIDER = ["XRCT0"] + [f"XRCB{index}" for index in range(12)]

# the gate phases on trunks to the edge that faces the gates, ph1, ph1b and
# clk on trunks from edge to edge, none of them on a spine
EDGE = ("ph1e", "ph1eb", "ph2", "ph2b")
ACROSS = ("ph1", "ph1b", "clk")


def places():
    # a NOR's PMOS stack node takes a column that its NMOS lacks, so the
    # NMOS after it moves one column on
    table = {}
    column = generator.STUB_PITCH
    for tier, stages in (("logic", LOGIC), ("delay", DELAY)):
        previous = ""
        for stage in stages:
            table[f"XMP{stage}"] = Place(f"{tier}_p",
                                         gap=CAPACITOR if previous.startswith("D") else 0)
            table[f"XMN{stage}"] = Place(f"{tier}_n",
                                         gap=column if previous.startswith("BN") else 0)
            if stage.startswith("D"):
                table[f"XMC{stage}"] = Place(f"{tier}_n")
            previous = stage
    for unit in DIVIDER:
        table[unit] = Place("divider")
    return table


def floorplan():
    return Floorplan(CELL, REGIONS, places(), substrate="vss", deep_well="vddi",
                     share_tracks=True, cross_trunks=ACROSS, edge_trunks=EDGE,
                     ring_ties=True, tucked_spines=True)


def main(argv=None):
    return generator.command(CELL, floorplan, argv)


if __name__ == "__main__":
    sys.exit(main())
