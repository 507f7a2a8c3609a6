# ----------------------------------------------------------------------------
# netlist.py : SPICE subcircuits written from placement maps
# ----------------------------------------------------------------------------


def map_devices(placement, device):
    # one card per unit of the map, in map order; device(letter, index)
    # returns the card
    return [device(letter, index) for index, (letter, _, _) in enumerate(placement.units(), start=1)]


def subckt(name, ports, cards, source):
    lines = [
        f"* {name} : written by pipsah from {source}",
        f".subckt {name} {' '.join(ports)}",
        *cards,
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"
