# ----------------------------------------------------------------------------
# clock.py : floorplan and layout of tha_clock
# ----------------------------------------------------------------------------
import argparse
import sys

from pipsah import tech as techfile
from pipsah.block import generator, reader
from pipsah.block.generator import Floorplan, Place, Region

CELL = "tha_clock"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# two tiers, each a PMOS band over the NMOS band that rises into its channel,
# every stage's NMOS under its PMOS so that the stage's nets stay short; the
# phase drivers and the divider in the upper tier, the delay chains in the
# lower one with each MOS capacitor beside its inverter's NMOS
REGIONS = {
    "logic_p": Region(band=0, order=0),
    "divider": Region(band=0, order=1),
    "logic_n": Region(band=1, order=0, rise=True),
    "delay_p": Region(band=2, order=0),
    "delay_n": Region(band=3, order=0, rise=True),
}

# stages left to right: clock in, track NOR, ph1e, ph1, hold NOR, ph2
LOGIC = ["CK0", "CK1", "AN1", "BN1", "EA", "EB", "EC", "PA", "PB", "PC", "AN2", "BN2",
         "RA", "RB", "RC"]

# D1, D3 and D2 in signal order
DELAY = ["D10", "D11", "D30", "D31", "D32", "D33", "D20", "D21"]

# row length of one MOS capacitor with its gate column, left empty in the
# PMOS row so that each delay PMOS stands over its NMOS; a capacitor of
# another size only costs tracks
CAPACITOR = 2755

# divider from clk down to vss
DIVIDER = ["XRCT0"] + [f"XRCB{index}" for index in range(12)]

# the phase ports on spines at the edge facing the gates, the gate phases
# outermost; clk takes its trunk
EDGE = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b")


def places():
    table = {}
    for stage in LOGIC:
        table[f"XMP{stage}"] = Place("logic_p")
        table[f"XMN{stage}"] = Place("logic_n")
    for index, stage in enumerate(DELAY):
        table[f"XMP{stage}"] = Place("delay_p", gap=CAPACITOR if index else 0)
        table[f"XMN{stage}"] = Place("delay_n")
        table[f"XMC{stage}"] = Place("delay_n")
    for unit in DIVIDER:
        table[unit] = Place("divider")
    return table


def floorplan():
    return Floorplan(CELL, REGIONS, places(), substrate="vss", deep_well="vddi",
                     share_tracks=True, outer_spines=EDGE, ring_ties=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tha_clock layout from its netlist")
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
