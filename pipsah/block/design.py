# ----------------------------------------------------------------------------
# design.py : block netlist with extracted cells in place
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
TOP = "pipsah_tha"


class DesignError(Exception):
    pass


@dataclass
class Definition:
    name: str
    ports: list
    first: int            # line index of the .subckt card
    last: int             # line index of the .ends card
    models: list          # models of the X cards inside


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read(path, noun):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no {noun}")
    try:
        return path.read_bytes().decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise DesignError(f"{path}: {noun} is not text") from None


def cards(lines, where):
    # (first line index, last line index, words) of each card, its
    # continuation lines joined
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise DesignError(f"{where}:{index + 1}: continuation line without a card")
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + line.lstrip()[1:].split())
            continue
        found.append((index, index, words))
    return found


def definitions(lines, where):
    # every .subckt of a netlist, by lower-case name
    found, inside = {}, None
    for first, last, words in cards(lines, where):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise DesignError(f"{where}:{first + 1}: .subckt inside .subckt {inside.name}")
            if len(words) < 2:
                raise DesignError(f"{where}:{first + 1}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            inside = Definition(words[1].lower(), [port.lower() for port in ports], first, None, [])
        elif keyword == ".ends":
            if inside is None or [word.lower() for word in words[1:]] not in ([], [inside.name]):
                raise DesignError(f"{where}:{first + 1}: {' '.join(words)} closes no open .subckt")
            inside.last = last
            if inside.name in found:
                raise DesignError(f"{where}: .subckt {inside.name} is defined twice")
            found[inside.name] = inside
            inside = None
        elif keyword.startswith("x") and inside is not None:
            named = [word for word in words[1:] if "=" not in word]
            if not named:
                raise DesignError(f"{where}:{first + 1}: card {words[0]} has no model")
            inside.models.append(named[-1].lower())
    if inside is not None:
        raise DesignError(f"{where}:{inside.first + 1}: .subckt {inside.name} has no .ends")
    return found


def definition(lines, where, name):
    found = definitions(lines, where)
    if name not in found:
        raise DesignError(f"{where}: no .subckt {name}")
    return found[name]


# ----------------------------------------------------------------------------
# Replacement
# ----------------------------------------------------------------------------
def replace(block, block_where, extracted, extracted_where, name):
    # the block's lines with its definition of the cell swapped for the
    # extracted one, whose ports must be the schematic's in the same order
    name = name.lower()
    ours = definition(block, block_where, name)
    theirs = definition(extracted, extracted_where, name)
    if ours.ports != theirs.ports:
        raise DesignError(f"{extracted_where}: .subckt {name} has ports {' '.join(theirs.ports)}, "
                          f"the block's {' '.join(ours.ports)}")

    # a flat extraction holds kit devices alone; anything else would be
    # missing from the copy
    foreign = sorted({model for model in theirs.models if not model.startswith(KIT_PREFIX)})
    if foreign:
        raise DesignError(f"{extracted_where}: .subckt {name} is not flat, it uses {', '.join(foreign)}")

    inserted = [f"* {name} as extracted in {extracted_where}",
                *extracted[theirs.first:theirs.last + 1]]
    return block[:ours.first] + inserted + block[ours.last + 1:]


# ----------------------------------------------------------------------------
# Branches
# ----------------------------------------------------------------------------
def branch(lines, where, top, nets, halves):
    # each half's instance takes its own copy of the branched nets, NET_p
    # or NET_n, so that the estimated top-level wire of each branch can sit
    # between the clock's port and that half
    ours = definition(lines, where, top.lower())
    found = {}
    lines = list(lines)
    for first, last, words in cards(lines[ours.first:ours.last + 1], where):
        name = words[0].lower()
        if name not in halves:
            continue
        if first != last:
            raise DesignError(f"{where}: {words[0]} runs over continuation lines, not split")
        index = ours.first + first
        tokens = lines[index].split()
        missing = [net for net in nets if net not in tokens[1:]]
        if missing:
            raise DesignError(f"{where}: {words[0]} is not on {', '.join(missing)}")
        lines[index] = " ".join([tokens[0]] + [f"{token}_{halves[name]}" if token in nets else token
                                              for token in tokens[1:]])
        found[name] = True
    absent = sorted(set(halves) - set(found))
    if absent:
        raise DesignError(f"{where}: no instance {', '.join(absent)} in .subckt {top}")
    return lines


def write(block_path, extracted_folder, names, out, nets=(), halves=None):
    lines = read(block_path, "block netlist")
    for name in names:
        path = Path(extracted_folder) / f"{name}.spice"
        lines = replace(lines, block_path, read(path, f"extraction of {name} (run signoff extract)"),
                        path, name)
    if nets:
        lines = branch(lines, block_path, TOP, nets, halves or {})
    header = f"* design-run copy of {block_path} with {', '.join(names)} as extracted"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join([header, *lines]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="design",
                                     description="block netlist with extracted cells in place")
    parser.add_argument("cells", nargs="+", help="cells to take from their extraction")
    parser.add_argument("--block", default="build/netlist/pipsah_tha.spice")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract")
    parser.add_argument("--out", default="build/design/pipsah_tha.spice")
    parser.add_argument("--branch", nargs="*", default=[], metavar="NET",
                        help="nets that each half takes as NET_SUFFIX")
    parser.add_argument("--half", nargs="*", default=[], metavar="INSTANCE=SUFFIX")
    args = parser.parse_args(argv)
    try:
        halves = {}
        for item in args.half:
            name, _, suffix = item.partition("=")
            if not name or not suffix.isalnum():
                raise DesignError(f"--half {item!r} is not INSTANCE=SUFFIX")
            halves[name.lower()] = suffix
        if bool(args.branch) != bool(halves):
            raise DesignError("--branch and --half go together")
        write(args.block, args.extracted, args.cells, args.out, args.branch, halves)
    except DesignError as error:
        print(f"design: {error}", file=sys.stderr)
        return 1
    print(f"design: wrote {args.out} with {', '.join(args.cells)} as extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
