# ----------------------------------------------------------------------------
# loads.py : extracted loads of the boosted nets against the estimates
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

from pipsah.checks import matching
from pipsah.sizing_report import table

CELL_NETS = {"g": "gp", "bt": "btp", "bb": "bbp", "d": "dp"}    # cell net: the sizing's
BLOCK = "pipsah_tha"
GROUND = ("vss", "0")
SHORT = 1.0               # ohm; a resistor of at most this joins its two nets
PIECE = "__"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SECTION = "7 Loads of the boosted nets"
COLUMNS = ["Net", "Junction area (um2)", "Well (fF)", "Plate (fF)", "Wire (fF)", "Added load (fF)"]

Netlist = namedtuple("Netlist", "name ports nets caps shorts devices")
Device = namedtuple("Device", "where name nodes model params")
Load = namedtuple("Load", "ends junction")


class LoadError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def value(text, where):
    try:
        return matching.value(text, where)
    except matching.NetlistError as error:
        raise LoadError(str(error)) from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no extracted netlist")
    return parse(path.read_text(errors="replace"), path)


def parse(text, source):
    # one flat subcircuit: its capacitor cards, the nets that resistors of
    # at most SHORT join, and its device cards
    name, ports, nets, caps, shorts, devices = None, [], set(), [], [], []
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and cards:
            cards[-1][1].extend(line.lstrip()[1:].split())
            continue
        cards.append((f"{source}:{number}", words))

    for where, words in cards:
        card = words[0].lower()
        if card == ".subckt" and len(words) >= 2:
            if name is not None:
                raise LoadError(f"{where}: a second .subckt, the netlist is not flat")
            name, ports = words[1].lower(), words[2:]
        elif card == ".ends":
            continue
        elif card[0] in "cr" and len(words) == 4:
            first, second, amount = words[1], words[2], value(words[3], where)
            nets.update((first, second))
            if card[0] == "c":
                caps.append((first, second, amount))
            elif amount <= SHORT:
                shorts.append((first, second))
        elif card[0] == "x":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 2 or len(named) != words.index(named[-1]):
                raise LoadError(f"{where}: card not understood: {' '.join(words)}")
            params = dict(word.lower().split("=", 1) for word in words[len(named) + 1:])
            nets.update(named[:-1])
            devices.append(Device(where, words[0], named[:-1], named[-1].lower(), params))
        else:
            raise LoadError(f"{where}: card not understood: {' '.join(words)}")
    if name is None:
        raise LoadError(f"{source}: no .subckt card")
    return Netlist(name, ports, nets, caps, shorts, devices)


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
def base(net):
    return net.split(PIECE, 1)[0]


def grounded(netlist):
    # vss, node 0, their pieces and every net joined to them by a short,
    # such as the extraction's substrate node
    found = {net for net in netlist.nets | {"0"} if base(net) in GROUND}
    grown = True
    while grown:
        grown = False
        for first, second in netlist.shorts:
            if (first in found) != (second in found):
                found |= {first, second}
                grown = True
    return found


def load(netlist, net, ground):
    # capacitance from the net and its pieces to each other end, and the
    # junction area of the drains and sources on it
    members = {name for name in netlist.nets if base(name) == net}
    if not members:
        raise LoadError(f"net {net} is not in the netlist")
    ends = {}
    for first, second, farad in netlist.caps:
        if (first in members) == (second in members):
            continue
        other = second if first in members else first
        key = "vss" if other in ground else base(other)
        ends[key] = ends.get(key, 0.0) + farad

    junction = 0.0
    for device in netlist.devices:
        if not MOS.fullmatch(device.model):
            continue
        if len(device.nodes) != 4:
            raise LoadError(f"{device.where}: {device.name} has {len(device.nodes)} terminals, not 4")
        for node, key in ((device.nodes[0], "ad"), (device.nodes[2], "as")):
            if node in members:
                if key not in device.params:
                    raise LoadError(f"{device.where}: {device.name} has no {key}")
                junction += value(device.params[key], device.where)
    return Load(ends, junction)


def loads(netlist):
    # a block's p half or a bootstrap cell's nets, by the sizing's names
    if netlist.name == BLOCK:
        names = {sized: sized for sized in CELL_NETS.values()}
    else:
        names = dict(CELL_NETS)
    ground = grounded(netlist)
    return {net: (sized, load(netlist, net, ground)) for net, sized in names.items()}


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------
def estimates(path):
    # the first table of the sizing report's loads section, by net
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise LoadError(f"{path}: no sizing report") from None
    starts = [index for index, line in enumerate(lines) if line.startswith(SECTION)]
    if len(starts) != 1:
        raise LoadError(f"{path}: {len(starts)} sections titled {SECTION!r}, not one")
    rules = [index for index in range(starts[0], len(lines))
             if lines[index].startswith("=") and set(lines[index]) <= {"=", " "}]
    if len(rules) < 3 or rules[1] != rules[0] + 2:
        raise LoadError(f"{path}: no table under {SECTION!r}")

    spans = [match.span() for match in re.finditer(r"=+", lines[rules[0]])]
    cells = lambda line: [line[start:end if index < len(spans) - 1 else None].strip()
                          for index, (start, end) in enumerate(spans)]
    if cells(lines[rules[0] + 1]) != COLUMNS:
        raise LoadError(f"{path}: the loads table has columns {cells(lines[rules[0] + 1])}")
    found = {}
    for index in range(rules[1] + 1, rules[2]):
        row = cells(lines[index])
        try:
            found[row[0]] = {"junction": float(row[1]), "well": float(row[2]), "plate": float(row[3]),
                             "wire": float(row[4]), "total": float(row[5])}
        except ValueError:
            raise LoadError(f"{path}:{index + 1}: loads row not understood: {lines[index]!r}") from None
    missing = [net for net in CELL_NETS.values() if net not in found]
    if missing:
        raise LoadError(f"{path}: the loads table has no row for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(found, estimated):
    breakdown, summary = [], []
    for net, (sized, entry) in found.items():
        others = sorted((end for end in entry.ends if end != "vss"), key=lambda end: -entry.ends[end])
        for end in ["vss"] + others:
            breakdown.append([net, end, f"{entry.ends.get(end, 0.0) * 1e15:.2f}"])
        guess = estimated[sized]
        label = net if net == sized else f"{net} ({sized})"
        summary.append([label, f"{entry.ends.get('vss', 0.0) * 1e15:.2f}",
                        f"{sum(entry.ends.values()) * 1e15:.2f}", f"{guess['wire']:.1f}",
                        f"{guess['well']:.1f}", f"{guess['plate']:.1f}", f"{guess['total']:.1f}",
                        f"{entry.junction:.2f}", f"{guess['junction']:.2f}"])
    return "\n\n".join([
        table(["Net", "Other end", "Extracted (fF)"], breakdown),
        table(["Net", "To vss (fF)", "Total (fF)", "Estimated wire (fF)", "Estimated well (fF)",
               "Estimated plate (fF)", "Estimated total (fF)", "Junction (um2)",
               "Estimated junction (um2)"], summary),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loads", description="extracted loads of the boosted nets")
    parser.add_argument("netlist", help="extracted tha_bootstrap or pipsah_tha")
    parser.add_argument("--estimates", default="doc/sizing.rst", help="the sizing report")
    args = parser.parse_args(argv)
    try:
        found = loads(read(args.netlist))
        estimated = estimates(args.estimates)
    except LoadError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    print(f"capacitor cards of {args.netlist} on each boosted net and its pieces, "
          f"against the estimates of {args.estimates}")
    print(report(found, estimated))
    return 0


if __name__ == "__main__":
    sys.exit(main())
