# ----------------------------------------------------------------------------
# matching.py : MiM group parasitics matched in extracted netlists
# ----------------------------------------------------------------------------
import re
import sys
from itertools import combinations
from pathlib import Path

from pipsah import checks

GROUPS = ("a", "b")
GROUND = ("vss", "0")
TOLERANCE = 0.02      # of the smaller figure of a pair
SHORT = 1.0           # ohm; a resistor of at most this joins its two nets
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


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
    # capacitances between net pairs (farad), the subcircuit's ports, its
    # nets and the pairs of nets shorted by a resistor
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist not found (run the sign-off first)")
    caps, nets, shorts, ports = {}, set(), [], None
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{number}"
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
        raise NetlistError(f"{path}: no .subckt card")
    return caps, ports, nets, shorts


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


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(path):
    # each group's top and bottom plate to vss (substrate included), and the
    # two cross terms, in farad
    caps, ports, nets, shorts = read(path)
    wanted = [f"{group}_{plate}" for group in GROUPS for plate in ("top", "bot")] + ["vss"]
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise NetlistError(f"{path}: net {', '.join(missing)} not in the netlist")
    ground = grounded(nets, shorts)

    # a capacitance to a net that is neither a port nor ground could be
    # left out of every sum, so such a net stops the check
    loose = sorted({net for pair in caps for net in pair} - set(ports) - ground)
    if loose:
        raise NetlistError(f"{path}: net {', '.join(loose)} is neither a port nor tied to vss or 0")

    def between(first, seconds):
        return sum(caps.get(frozenset((first, second)), 0.0) for second in seconds)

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


def check(path):
    found = figures(path)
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


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("matching: no netlist given", file=sys.stderr)
        return 2
    return checks.run("matching", paths, check, NetlistError, "netlists")


if __name__ == "__main__":
    sys.exit(main())
