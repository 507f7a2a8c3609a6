# ----------------------------------------------------------------------------
# matching.py : MiM group and pair half parasitics matched in extractions
# ----------------------------------------------------------------------------
import re
import sys
from collections import namedtuple
from pathlib import Path

from pipsah import checks

GROUPS         = ("a", "b")
GROUND         = ("vss", "0")
MIM_NETS       = ("a_top", "a_bot", "b_top", "b_bot")
PAIR_NETS      = ("da", "db", "ga", "gb")
TWINS          = {"da": "db", "db": "da", "ga": "gb", "gb": "ga"}
ORDER          = ("da", "ga", "db", "gb", "s", "vss")
TOLERANCE      = 0.02      # of the smaller figure of a pair
AREA_TOLERANCE = 0.02      # of the smaller drain junction area
CAP_TOLERANCE  = 0.05      # of the smaller twin capacitance
CAP_FLOOR      = 0.05e-15  # farad; twin limit never below this
SHORT          = 1.0       # ohm; a resistor of at most this joins its two nets
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

Netlist = namedtuple("Netlist", "caps ports nets shorts devices")
Device  = namedtuple("Device", "where name nodes model params")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: value {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist not found (run the sign-off first)")
    return parse(path.read_text(errors="replace"), path)


def parse(text, source):
    # capacitances between net pairs (farad), the subcircuit's ports, its
    # nets, the pairs of nets shorted by a resistor and the device cards
    caps, nets, shorts, devices, ports = {}, set(), [], [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt" and len(words) >= 2:
            ports = words[2:]
            nets.update(ports)
        elif card == ".ends":
            continue
        elif card[0] == "x":
            # nodes, then the subcircuit or model name, then parameters
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 2 or words.index(named[-1]) != len(named):
                raise NetlistError(f"{where}: card not understood: {raw.strip()}")
            nets.update(named[:-1])
            params = dict(word.lower().split("=", 1) for word in words[len(named) + 1:])
            devices.append(Device(where, words[0], named[:-1], named[-1], params))
        elif card[0] in "cr" and len(words) == 4:
            first, second, amount = words[1], words[2], value(words[3], where)
            nets.update((first, second))
            if card[0] == "c":
                pair = frozenset((first, second))
                caps[pair] = caps.get(pair, 0.0) + amount
            elif amount <= SHORT:
                shorts.append((first, second))
        else:
            raise NetlistError(f"{where}: card not understood: {raw.strip()}")
    if ports is None:
        raise NetlistError(f"{source}: no .subckt card")
    return Netlist(caps, ports, nets, shorts, devices)


def kind(path, netlist):
    # a_top and its kin name a MiM array, da and its kin a pair
    mim = bool(set(MIM_NETS) & set(netlist.ports))
    pair = bool(set(PAIR_NETS) & set(netlist.ports))
    if mim == pair:
        raise NetlistError(f"{path}: ports {' '.join(netlist.ports)} are not those of a MiM array or of a pair")
    return "mim" if mim else "pair"


def grounded(nets, shorts):
    # vss, node 0 and every net joined to them through a short (the
    # substrate node of an extraction is tied to 0 that way)
    found = set(GROUND) & (nets | {"0"})
    grown = True
    while grown:
        grown = False
        for first, second in shorts:
            if (first in found) != (second in found):
                found |= {first, second}
                grown = True
    return found


def ground_of(path, netlist, wanted):
    # the wanted nets present, the ground nets, and no loose net
    missing = [net for net in wanted if net not in netlist.nets]
    if missing:
        raise NetlistError(f"{path}: net {', '.join(missing)} not in the netlist")
    ground = grounded(netlist.nets, netlist.shorts)

    # a capacitance to a net that is neither a port nor ground could be
    # left out of every sum, so such a net stops the check
    loose = sorted({net for pair in netlist.caps for net in pair} - set(netlist.ports) - ground)
    if loose:
        raise NetlistError(f"{path}: net {', '.join(loose)} is neither a port nor tied to vss or 0")
    return ground


# ----------------------------------------------------------------------------
# MiM array figures
# ----------------------------------------------------------------------------
def figures(path, netlist=None):
    # each group's top and bottom plate to vss (substrate included), and the
    # two cross terms, in farad
    netlist = netlist or read(path)
    wanted = [f"{group}_{plate}" for group in GROUPS for plate in ("top", "bot")] + ["vss"]
    ground = ground_of(path, netlist, wanted)

    def between(first, seconds):
        return sum(netlist.caps.get(frozenset((first, second)), 0.0) for second in seconds)

    found = {}
    for group in GROUPS:
        for plate in ("top", "bot"):
            found[f"{group}_{plate}"] = between(f"{group}_{plate}", ground)
    found["a_top-b_bot"] = between("a_top", ["b_bot"])
    found["b_top-a_bot"] = between("b_top", ["a_bot"])
    for name, farad in found.items():
        if farad <= 0:
            raise NetlistError(f"{path}: no capacitance found for {name}")
    return found


def matched(first, second, tolerance=TOLERANCE):
    # the difference within the tolerance of the smaller figure
    return abs(first - second) <= tolerance * min(first, second)


def check_mim(path, netlist):
    found = figures(path, netlist)
    report, passed = [], True
    for label, first, second in (("top plate to vss", "a_top", "b_top"),
                                 ("bottom plate to vss", "a_bot", "b_bot"),
                                 ("cross term", "a_top-b_bot", "b_top-a_bot")):
        x, y = found[first], found[second]
        ok = matched(x, y)
        passed &= ok
        spread = abs(x - y) / min(x, y) * 100
        report.append(f"{'pass' if ok else 'FAIL'} {path}: {label}, {first} {x * 1e15:.2f} fF, "
                      f"{second} {y * 1e15:.2f} fF, {spread:.2f}% apart "
                      f"(limit {TOLERANCE * 100:g}% of the smaller)")
    return passed, report


# ----------------------------------------------------------------------------
# Pair figures
# ----------------------------------------------------------------------------
def twin(pair):
    return frozenset(TWINS.get(net, net) for net in pair)


def ranked(net):
    return (ORDER.index(net) if net in ORDER else len(ORDER), net)


def ordered(pair):
    # half A's net first, da before ga
    first = "da" if "da" in pair else "ga"
    return first, min(pair - {first}, key=ranked)


def on_half_a(pair):
    # of two twins, the one that holds da, else the one that holds ga
    other = twin(pair)
    return ("da" in pair, "ga" in pair) > ("da" in other, "ga" in other)


def pair_figures(path, netlist=None):
    # drain junction area of da and db (um2, as written) and every
    # capacitance between two nets with ground merged into vss (farad)
    netlist = netlist or read(path)
    ground = ground_of(path, netlist, PAIR_NETS + ("s", "vss"))

    # The areas are summed as the cards carry them, because that is the area
    # a simulation of the extraction sees. Magic writes the whole area of a
    # node on one terminal of a device whose two diffusions share that node,
    # so a dummy with both sides on a drain counts that drain twice.
    areas = {"da": 0.0, "db": 0.0}
    for device in netlist.devices:
        if len(device.nodes) != 4:
            raise NetlistError(f"{device.where}: {device.name} is not a d g s b device card")
        drain, _, source, _ = device.nodes
        for net, key in ((drain, "ad"), (source, "as")):
            if net not in areas:
                continue
            if key not in device.params:
                raise NetlistError(f"{device.where}: {device.name} carries no {key} on {net}")
            areas[net] += value(device.params[key], device.where)
    for net, area in areas.items():
        if area <= 0:
            raise NetlistError(f"{path}: no drain junction area found on {net}")

    # capacitances, ground merged
    caps = {}
    for pair, farad in netlist.caps.items():
        merged = frozenset("vss" if net in ground else net for net in pair)
        if len(merged) == 2:
            caps[merged] = caps.get(merged, 0.0) + farad
    for net in ("da", "db"):
        if caps.get(frozenset((net, "vss")), 0.0) <= 0:
            raise NetlistError(f"{path}: no capacitance found for {net} to vss")
    return areas, caps


def twin_matched(first, second):
    # 5% of the smaller, never less than 0.05 fF
    return abs(first - second) <= max(CAP_TOLERANCE * min(first, second), CAP_FLOOR)


def check_pair(path, netlist):
    areas, caps = pair_figures(path, netlist)
    report = []

    # junction area
    x, y = areas["da"], areas["db"]
    passed = matched(x, y, AREA_TOLERANCE)
    report.append(f"{'pass' if passed else 'FAIL'} {path}: drain junction area, da {x:.4f} um2, "
                  f"db {y:.4f} um2, {abs(x - y) / min(x, y) * 100:.2f}% apart "
                  f"(limit {AREA_TOLERANCE * 100:g}% of the smaller)")

    # every capacitance of a half against its twin, an absent one as zero
    halves = set(TWINS)
    sides, own = set(), set()
    for pair in set(caps) | {twin(pair) for pair in caps}:
        if not pair & halves:
            continue
        if twin(pair) == pair:
            own.add(ordered(pair))
        elif on_half_a(pair):
            sides.add(ordered(pair))
    for first, second in sorted(sides, key=lambda names: [ranked(net) for net in names]):
        mate = (TWINS[first], TWINS.get(second, second))
        x, y = (caps.get(frozenset(names), 0.0) for names in ((first, second), mate))
        ok = twin_matched(x, y)
        passed &= ok
        limit = max(CAP_TOLERANCE * min(x, y), CAP_FLOOR)
        report.append(f"{'pass' if ok else 'FAIL'} {path}: C({first},{second}) {x * 1e15:.3f} fF, "
                      f"C({mate[0]},{mate[1]}) {y * 1e15:.3f} fF, {abs(x - y) * 1e15:.3f} fF apart "
                      f"(limit {limit * 1e15:.3f} fF, {CAP_TOLERANCE * 100:g}% of the smaller "
                      f"or {CAP_FLOOR * 1e15:g} fF)")
    for first, second in sorted(own, key=lambda names: [ranked(net) for net in names]):
        farad = caps[frozenset((first, second))]
        report.append(f"note {path}: C({first},{second}) {farad * 1e15:.3f} fF, its own twin, not compared")
    return passed, report


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def check(path):
    netlist = read(path)
    return {"mim": check_mim, "pair": check_pair}[kind(path, netlist)](path, netlist)


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("matching: no netlist given", file=sys.stderr)
        return 2
    return checks.run("matching", paths, check, NetlistError, "netlists")


if __name__ == "__main__":
    sys.exit(main())
