# ----------------------------------------------------------------------------
# block.py : well ties and bench probes of the block schematic
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

from pipsah import checks

TOP    = "pipsah_tha"
DUT    = "xdut"
PORTS  = ("vinp", "vinn", "voutp", "voutn", "vcm", "clk", "vdd", "vss")
SUPPLY = "vdd"
RAIL   = "vddi"

# a pfet may sit in an n-well on the top of its Cb, a resistor only on vddi
PFET_WELLS     = ("vddi", "btp", "btn")
RESISTOR_WELLS = ("vddi",)

MODELS = {
    # kind: (model name, terminals)
    "nfet":      (re.compile(r"sky130_fd_pr__nfet_\w+"), 4),
    "pfet":      (re.compile(r"sky130_fd_pr__pfet_\w+"), 4),
    "resistor":  (re.compile(r"sky130_fd_pr__res_high_po\w*"), 3),
    "capacitor": (re.compile(r"sky130_fd_pr__cap_mim_m3_\d"), 2),
}
PARAMETER = re.compile(r"\w+=\S+")
NET       = re.compile(r"[\w#\[\]<>:+-]+")

# a probe name runs to the closing bracket, the next separator or the
# end of the word, so that a hierarchical or templated name stays whole
PROBE     = re.compile(DUT + r"\.([^\s(),=]*)")
BEFORE    = re.compile(r"[\w.@]")
CURRENT   = re.compile(r"\bi\([^)]*\)")
COMMENT   = re.compile(r"\{#.*?#\}", re.S)

Card   = namedtuple("Card", "name nodes model where")
Subckt = namedtuple("Subckt", "name ports cards where")
Leaf   = namedtuple("Leaf", "name kind nodes where")


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def bench_node(net):
    # a net of the block's top level as the benches name it: a port is the
    # bench's own net, and DUT.NET of a port would be a new node
    return net if net in PORTS else f"{DUT}.{net}"


def read(path, noun):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such {noun}")
    try:
        return path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise BlockError(f"{path}: not a text {noun}") from None


def lines(path):
    # (line number, lower-case words) of each card, continuation lines joined
    found = []
    for number, line in enumerate(read(path, "netlist").splitlines(), start=1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise BlockError(f"{path}:{number}: continuation line without a card")
            found[-1][1].extend(line.lower().lstrip()[1:].split())
            continue
        found.append((number, words))
    return found


def split(words, where):
    # names first, then parameters
    named = [word for word in words if "=" not in word]
    parameters = words[len(named):]
    if not all(PARAMETER.fullmatch(word) for word in parameters):
        raise BlockError(f"{where}: card not understood: {' '.join(words)}")
    return named


def parse(path, skip_passives=False):
    # skip_passives leaves out an extraction's own R and C cards, which are
    # wiring and not devices
    subckts, inside = {}, None
    for number, words in lines(path):
        where = f"{path}:{number}"
        keyword = words[0]
        if skip_passives and keyword[0] in "rc":
            continue

        if keyword == ".subckt":
            if inside is not None:
                raise BlockError(f"{where}: .subckt inside .subckt {inside.name}")
            named = split(words[1:], where)
            if not named:
                raise BlockError(f"{where}: .subckt without a name")
            if named[0] in subckts:
                raise BlockError(f"{where}: second .subckt {named[0]}")
            inside = Subckt(named[0], named[1:], [], where)
        elif keyword == ".ends":
            if inside is None or words[1:] not in ([], [inside.name]):
                raise BlockError(f"{where}: {' '.join(words)} does not close an open .subckt")
            subckts[inside.name] = inside
            inside = None
        elif keyword == ".end":
            break
        elif keyword.startswith("x"):
            if inside is None:
                raise BlockError(f"{where}: card {keyword} outside any .subckt")
            named = split(words[1:], where)
            if not named:
                raise BlockError(f"{where}: card {keyword} has no model")
            if any(card.name == keyword for card in inside.cards):
                raise BlockError(f"{where}: second card {keyword} in .subckt {inside.name}")
            inside.cards.append(Card(keyword, named[:-1], named[-1], where))
        else:
            raise BlockError(f"{where}: line not understood by the block check: {' '.join(words)}")

    if inside is not None:
        raise BlockError(f"{inside.where}: .subckt {inside.name} has no .ends")
    for subckt in subckts.values():
        for card in subckt.cards:
            terminals(card, subckts)
    return subckts


def kind(model):
    for name, (pattern, _) in MODELS.items():
        if pattern.fullmatch(model):
            return name
    return None


def terminals(card, subckts):
    # a card with more or fewer nodes than its device or subcircuit has
    # terminals is garbled
    device = kind(card.model)
    if device:
        needed = MODELS[device][1]
    elif card.model in subckts:
        device, needed = card.model, len(subckts[card.model].ports)
    else:
        raise BlockError(f"{card.where}: {card.name} uses {card.model}, neither a device "
                         f"the block check knows nor a .subckt of the netlist")
    if len(card.nodes) != needed:
        raise BlockError(f"{card.where}: {device} {card.name} has {len(card.nodes)} "
                         f"terminals, not {needed}")
    return device


def top(subckts, path):
    if TOP not in subckts:
        raise BlockError(f"{path}: no .subckt {TOP} in the netlist")
    return subckts[TOP]


def top_nets(subckts):
    subckt = subckts[TOP]
    return set(subckt.ports) | {node for card in subckt.cards for node in card.nodes}


def leaves(subckts, name=TOP, prefix="", nets=None, stack=()):
    # every device card under the subcircuit, its nodes named as at the top
    if name in stack:
        raise BlockError(f"{subckts[name].where}: .subckt {name} instantiates itself")
    subckt = subckts[name]
    if nets is None:
        nets = {port: port for port in subckt.ports}
    found = []
    for card in subckt.cards:
        nodes = [node if node == "0" else nets.get(node, prefix + node) for node in card.nodes]
        device = kind(card.model)
        if device:
            found.append(Leaf(prefix + card.name, device, nodes, card.where))
        else:
            inner = dict(zip(subckts[card.model].ports, nodes))
            found += leaves(subckts, card.model, f"{prefix}{card.name}.", inner, stack + (name,))
    return found


# ----------------------------------------------------------------------------
# Well ties
# ----------------------------------------------------------------------------
def either(names):
    return " or ".join(filter(None, [", ".join(names[:-1]), names[-1]]))


def well_faults(devices):
    # (where, text) of every pfet n-well and resistor body off its allowed nets
    faults = []
    for leaf in devices:
        if leaf.kind == "pfet" and leaf.nodes[3] not in PFET_WELLS:
            faults.append((leaf.where, f"pfet {leaf.name} has its n-well on {leaf.nodes[3]}, "
                                       f"not on {either(PFET_WELLS)}"))
        elif leaf.kind == "resistor" and leaf.nodes[2] not in RESISTOR_WELLS:
            faults.append((leaf.where, f"resistor {leaf.name} has its body on {leaf.nodes[2]}, "
                                       f"not on {either(RESISTOR_WELLS)}"))
    return faults


def divider_top(leaf, devices, uses):
    # a resistor with one end on vdd whose other end reaches vddi through
    # resistor ends alone, each joint shared by exactly two of them
    if leaf.kind != "resistor" or leaf.nodes[:2].count(SUPPLY) != 1:
        return False
    chain = {leaf.name}
    far = leaf.nodes[1] if leaf.nodes[0] == SUPPLY else leaf.nodes[0]
    while far != RAIL:
        if uses[far] != 2:
            return False
        following = [other for other in devices if other.kind == "resistor"
                     and other.name not in chain and far in other.nodes[:2]]
        if len(following) != 1:
            return False
        here = following[0]
        chain.add(here.name)
        far = here.nodes[1] if here.nodes[0] == far else here.nodes[0]
    return True


def supply_faults(devices):
    # (where, text) of every card on vdd other than the one top divider unit
    uses = Counter(node for leaf in devices for node in leaf.nodes)
    touching = [leaf for leaf in devices if SUPPLY in leaf.nodes]
    if not touching:
        return [(None, f"no card touches {SUPPLY}, so the {RAIL} divider has no top unit")], None
    tops = [leaf for leaf in touching if divider_top(leaf, devices, uses)]
    faults = []
    for leaf in touching:
        if leaf not in tops:
            faults.append((leaf.where, f"{leaf.kind} {leaf.name} touches {SUPPLY}, "
                                       f"only the top unit of the {RAIL} divider may"))
        elif len(tops) > 1:
            faults.append((leaf.where, f"resistor {leaf.name} is one of {len(tops)} units "
                                       f"from {SUPPLY} to {RAIL}, the divider has one top unit"))
    return faults, tops[0] if len(tops) == 1 else None


def check_netlist(path, subckts):
    devices = leaves(subckts)
    faults = well_faults(devices)
    supply, divider = supply_faults(devices)
    report = [f"FAIL {where or path}: {text}" for where, text in faults + supply]

    # what passed
    pfets = sum(leaf.kind == "pfet" for leaf in devices)
    resistors = sum(leaf.kind == "resistor" for leaf in devices)
    if not faults:
        report.append(f"pass {path}: {pfets} pfet n-wells on {either(PFET_WELLS)}, "
                      f"{resistors} resistor bodies on {either(RESISTOR_WELLS)}")
    if not supply:
        report.append(f"pass {path}: {SUPPLY} reaches only {divider.name}, "
                      f"the top unit of the {RAIL} divider")
    return not faults and not supply, report


# ----------------------------------------------------------------------------
# Bench probes
# ----------------------------------------------------------------------------
def probes(path):
    # (line number, name) of every xdut.NAME outside a current probe and a
    # comment; the template is read as written, not rendered
    text = COMMENT.sub(lambda match: "\n" * match[0].count("\n"), read(path, "bench"))
    found = []
    for number, line in enumerate(text.lower().splitlines(), start=1):
        if line.lstrip().startswith("*"):
            continue
        line = CURRENT.sub("", line)
        for match in PROBE.finditer(line):
            if match.start() and BEFORE.match(line, match.start() - 1):
                continue
            found.append((number, match[1]))
    return found


def owners(name, subckts):
    return sorted(subckt.name for subckt in subckts.values() if subckt.name != TOP
                  and (name in subckt.ports or any(name in card.nodes for card in subckt.cards)))


def probe_fault(name, nets, subckts):
    if name in nets:
        return None
    if not NET.fullmatch(name):
        if "." in name:
            return f"{DUT}.{name} reaches inside the instance {name.split('.')[0]}, not a net of {TOP}"
        return f"{DUT}.{name} is not a net name the block check can read"
    inner = owners(name, subckts)
    if inner:
        return f"{DUT}.{name} is a net inside {', '.join(inner)} only, not of the top level of {TOP}"
    return f"{DUT}.{name} is no net of the schematic"


def check_bench(path, subckts):
    nets = top_nets(subckts)
    found = probes(path)
    report = []
    for number, name in found:
        fault = probe_fault(name, nets, subckts)
        if fault:
            report.append(f"FAIL {path}:{number}: {fault}")
    if report:
        return False, report
    if not found:
        return True, [f"pass {path}: probes no net inside {DUT}"]
    names = sorted({name for _, name in found})
    return True, [f"pass {path}: {len(found)} probes of {len(names)} nets, every one on the "
                  f"top level of {TOP} ({', '.join(names)})"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="block", description="well ties and bench probes "
                                     "of the block schematic")
    parser.add_argument("--netlist", required=True, help="rendered block schematic")
    parser.add_argument("--benches", nargs="+", required=True, metavar="TEMPLATE")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    # a netlist that cannot be read fails every bench with it
    try:
        subckts = parse(args.netlist)
        top(subckts, args.netlist)
        error = None
    except BlockError as caught:
        subckts, error = None, caught

    def check(path):
        if error and path == args.netlist:
            raise error
        if error:
            raise BlockError(f"{path}: no probe checked, the netlist was not read")
        if path == args.netlist:
            return check_netlist(path, subckts)
        return check_bench(path, subckts)

    return checks.run("block", [args.netlist] + args.benches, check, BlockError, "files")


if __name__ == "__main__":
    sys.exit(main())
