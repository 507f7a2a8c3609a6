# ----------------------------------------------------------------------------
# rings.py : guard and dummy rings found in GDS geometry
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import Counter
from itertools import combinations
from pathlib import Path

import klayout.db as db

from pipsah import checks, draw, maps, tech as techfile

TAP_LAYERS = ("nwell", "dnwell", "diff", "tap", "nsdm", "psdm", "poly", "rpm", "polyres")

# an NMOS bulk on any other net needs an isolated p-well
SUBSTRATE = "vss"

MODELS = {
    # kind: (model name, terminals)
    "NMOS":      (re.compile(r"sky130_fd_pr__nfet_\w+"), 4),
    "PMOS":      (re.compile(r"sky130_fd_pr__pfet_\w+"), 4),
    "resistor":  (re.compile(r"sky130_fd_pr__res_high_po\w*"), 3),
    "capacitor": (re.compile(r"sky130_fd_pr__cap_mim_m3_\d"), 2),
}
PARAMETER = re.compile(r"\w+=\S+")


class RingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def load(path):
    if not Path(path).is_file():
        raise RingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells, a layout must have exactly one")
    return layout, tops[0]


def region(layout, top, tech, name):
    return db.Region(top.begin_shapes_rec(draw.layer_index(layout, tech, name)))


def microns(layout, *values):
    return ", ".join(f"{value * layout.dbu:.10g}" for value in values)


def place(layout, box):
    return f"({microns(layout, box.left, box.bottom)}) to ({microns(layout, box.right, box.top)}) um"


def spot(layout, box):
    centre = box.center()
    return f"({microns(layout, centre.x, centre.y)}) um"


def counted(number, noun):
    if number == 1:
        return f"{number} {noun}"
    return f"{number} {noun[:-1]}ies" if noun.endswith("y") else f"{number} {noun}s"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def cards(path):
    # (line number, raw text, lower-case words) of each card, continuation
    # lines joined
    if not path.is_file():
        raise RingError(f"{path}: no such netlist")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise RingError(f"{path}: not a text netlist") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.lower().split()
        if words[:2] == ["*", "fingers"]:
            found.append((number, line.strip(), words))
            continue
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise RingError(f"{path}:{number}: continuation line without a card")
            found[-1][2].extend(line.lower().lstrip()[1:].split())
            continue
        found.append((number, line.strip(), words))
    return found


def device(words, where, raw, subckts=()):
    # kind, nodes and finger count of an X card; names first, then
    # parameters. An instance of a subcircuit of the same file is of kind
    # "instance", its model the subcircuit's name
    named = [word for word in words[1:] if "=" not in word]
    parameters = words[1 + len(named):]
    if not named or not all(PARAMETER.fullmatch(word) for word in parameters):
        raise RingError(f"{where}: card not understood: {raw}")
    model, nodes = named[-1], named[:-1]
    if model in subckts:
        if len(nodes) != len(subckts[model]):
            raise RingError(f"{where}: {raw.split()[0]} has {len(nodes)} nodes for the "
                            f"{len(subckts[model])} ports of {model}")
        return "instance", nodes, model
    for kind, (pattern, terminals) in MODELS.items():
        if pattern.fullmatch(model):
            break
    else:
        raise RingError(f"{where}: device model {model} not known to the ring check")
    if len(nodes) != terminals:
        raise RingError(f"{where}: {kind} {raw.split()[0]} has {len(nodes)} nodes, not {terminals}")

    fingers = 1
    for word in parameters:
        name, value = word.split("=", 1)
        if name in ("m", "nf"):
            if not value.isdigit() or int(value) < 1:
                raise RingError(f"{where}: {name}={value} is not a whole count")
            fingers *= int(value)
    return kind, nodes, fingers


def subcircuits(path):
    # each subcircuit's ports and its cards, with the finger count that a
    # '* fingers NAME N' line gives the card below it
    found, inside = {}, None
    for number, raw, words in cards(path):
        where = f"{path}:{number}"
        if words[0] == "*":
            if inside is None or len(words) != 4 or not words[3].isdigit() or int(words[3]) < 1:
                raise RingError(f"{where}: finger line not understood: {raw}")
            found[inside][2][words[2]] = int(words[3])
        elif words[0] == ".subckt" and len(words) >= 2 and inside is None:
            inside = words[1]
            found[inside] = (words[2:], [], {})
        elif words[0] == ".ends" and inside is not None and words[1:] in ([], [inside]):
            inside = None
        elif words[0].startswith("x") and inside is not None:
            found[inside][1].append((where, raw, words))
        else:
            raise RingError(f"{where}: card not understood: {raw}")
    if inside is not None:
        raise RingError(f"{path}: subcircuit {inside} has no .ends")
    return found


def nmos_bulks(path, cell):
    # bulk net of every NMOS finger of the cell's subcircuit and of the
    # subcircuits it places, counted
    found = subcircuits(path)
    ports = {name: item[0] for name, item in found.items()}
    if cell.lower() not in found:
        raise RingError(f"{path}: no subcircuit {cell}")
    for name, (_, lines, _) in found.items():
        for where, raw, words in lines:
            device(words, where, raw, ports)

    bulks = Counter()

    def count(name, nets, depth):
        if depth > len(found):
            raise RingError(f"{path}: subcircuit {name} places itself")
        own, lines, fingers = found[name]
        for where, raw, words in lines:
            kind, nodes, extra = device(words, where, raw, ports)
            nodes = [nets.get(node, node) for node in nodes]
            if kind == "instance":
                count(extra, dict(zip(ports[extra], nodes)), depth + 1)
            elif kind == "NMOS":
                bulks[nodes[3]] += extra * fingers.get(words[0], 1)

    count(cell.lower(), {}, 0)
    return bulks


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------
def rings(shapes):
    # a ring is a merged polygon with at least one hole, and a single dbu
    # gap leaves the merged polygon without one
    found = []
    for polygon in shapes.merged().each():
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(n))))
                 for n in range(polygon.holes())]
        if holes:
            found.append((polygon, holes))
    return found


def within(item, holes):
    return any((item - hole).is_empty() for hole in holes)


def enclosing(found, item):
    for polygon, holes in found:
        if within(item, holes):
            return polygon
    return None


def holder(merged, item):
    # the one merged polygon that holds all of item, else None
    for polygon in merged.each():
        if (item - db.Region(polygon)).is_empty():
            return polygon
    return None


def listing(layout, path, kind, found, contents):
    lines = []
    for polygon, holes in found:
        numbers = {noun: sum(within(item, holes) for item in items) for noun, items in contents.items()}
        parts = [counted(number, noun) for noun, number in numbers.items() if number]
        lines.append(f"ring {path}: {kind}, {place(layout, polygon.bbox())}, "
                     f"encloses {', '.join(parts) or 'nothing'}")
    return lines


# ----------------------------------------------------------------------------
# Gates and resistor bodies
# ----------------------------------------------------------------------------
def well_ring(layout, path, noun, item, wells, ntap_rings):
    # PMOS gates and resistor bodies: an n-tap ring in the nwell under them
    where = spot(layout, item.bbox())
    well = holder(wells, item)
    if well is None:
        return f"FAIL {path}: {noun} at {where} does not lie wholly in one nwell"
    own_well = [(polygon, holes) for polygon, holes in ntap_rings
                if (db.Region(polygon) - db.Region(well)).is_empty()]
    ring = enclosing(own_well, item)
    if ring:
        return (f"pass {path}: {noun} at {where} inside the n-well ring "
                f"at {place(layout, ring.bbox())}")
    return (f"FAIL {path}: {noun} at {where} is not inside a closed "
            f"n-well ring in the nwell that holds it")


def isolated_rings(layout, path, item, deep_wells, wells, ptap_rings, ntap_rings):
    where = spot(layout, item.bbox())
    deep = holder(deep_wells, item)
    if deep is None:
        return [f"FAIL {path}: NMOS gate at {where} straddles the dnwell edge"]
    deep = db.Region(deep)

    # own p-tap inside this dnwell, tie n-tap in an nwell that overlaps it
    own_taps = [(polygon, holes) for polygon, holes in ptap_rings
                if (db.Region(polygon) - deep).is_empty()]
    ties = []
    for polygon, holes in ntap_rings:
        well = holder(wells, db.Region(polygon))
        if well is not None and not (db.Region(well) & deep).is_empty():
            ties.append((polygon, holes))
    ptap, ntap = enclosing(own_taps, item), enclosing(ties, item)

    if ptap and ntap:
        return [f"pass {path}: NMOS gate at {where} over dnwell inside the isolated p-well's "
                f"p-tap ring at {place(layout, ptap.bbox())} and the deep n-well's "
                f"n-tap ring at {place(layout, ntap.bbox())}"]
    findings = []
    if not ptap:
        findings.append(f"FAIL {path}: NMOS gate at {where} over dnwell is not inside "
                        f"a closed p-tap ring in its isolated p-well")
    if not ntap:
        findings.append(f"FAIL {path}: NMOS gate at {where} over dnwell is not inside "
                        f"a closed n-tap ring on its deep n-well")
    return findings


def sealed(layout, path, deep, wells):
    # every edge of an isolated p-well's deep n-well under n-well, with
    # n-well on both sides of it; an edge on the n-well's own edge is bare
    bare = db.Region(deep).edges().outside_part(wells)
    where = place(layout, deep.bbox())
    if bare.is_empty():
        return f"pass {path}: n-well overlaps the edge of the deep n-well at {where} all round"
    return (f"FAIL {path}: n-well does not overlap the edge of the deep n-well at {where} "
            f"all round, {microns(layout, bare.length())} um of the edge bare "
            f"within {place(layout, bare.bbox())}")


def isolation(path, bulks, over):
    # the netlist's NMOS fingers off the substrate against the NMOS gates
    # over dnwell, matched by count
    off = {net: count for net, count in bulks.items() if net != SUBSTRATE}
    if not off:
        return []
    needed = sum(off.values())
    told = (f"the netlist puts the bulk of {counted(needed, 'NMOS finger')} on "
            f"{', '.join(sorted(off))} rather than {SUBSTRATE}")
    if over >= needed:
        return [f"pass {path}: {told}, and the layout has {counted(over, 'NMOS gate')} over dnwell"]
    return [f"FAIL {path}: {told}, but the layout has {counted(over, 'NMOS gate')} over dnwell"]


def clear(layout, path, kind, found, items, shape):
    # a ring's tap overlaps neither the diffusion nor the poly of anything
    # it encloses
    taps = shape["tap"].merged()
    findings = []
    for polygon, holes in found:
        enclosed = db.Region()
        for item in (item for group in items.values() for item in group if within(item, holes)):
            enclosed += item
        if enclosed.is_empty():
            continue
        body = taps.interacting(db.Region(polygon))
        for noun, layer in (("diffusion", "diff"), ("poly", "poly")):
            overlap = body & shape[layer].merged().interacting(enclosed)
            if not overlap.is_empty():
                findings.append(f"FAIL {path}: {kind} ring at {place(layout, polygon.bbox())} "
                                f"overlaps the {noun} of what it encloses "
                                f"within {place(layout, overlap.bbox())}")
    return findings


def check_taps(layout, top, tech, path, bulks):
    shape = {name: region(layout, top, tech, name) for name in TAP_LAYERS}

    # gate classes, anything left over is unclassified and fails
    gate = shape["poly"] & shape["diff"]
    nmos = (gate & shape["nsdm"]) - shape["nwell"]
    pmos = gate & shape["psdm"] & shape["nwell"]
    bodies = (shape["poly"] & shape["rpm"] & shape["polyres"]).merged()
    items = {
        "NMOS gate": [db.Region(polygon) for polygon in nmos.each()],
        "PMOS gate": [db.Region(polygon) for polygon in pmos.each()],
        "unclassified gate": [db.Region(polygon) for polygon in (gate - nmos - pmos).each()],
        "resistor body": [db.Region(polygon) for polygon in bodies.each()],
    }

    # p-tap rings outside nwell, n-tap rings inside it
    ptap_rings = rings((shape["tap"] & shape["psdm"]) - shape["nwell"])
    ntap_rings = rings(shape["tap"] & shape["nsdm"] & shape["nwell"])
    wells = shape["nwell"].merged()
    deep_wells = shape["dnwell"].merged()
    found = (listing(layout, path, "p-tap", ptap_rings, items)
             + listing(layout, path, "n-well", ntap_rings, items))

    findings, isolated = [], []
    for item in items["NMOS gate"]:
        if not (item & shape["dnwell"]).is_empty():
            isolated.append(item)
            findings += isolated_rings(layout, path, item, deep_wells, wells,
                                       ptap_rings, ntap_rings)
            continue

        where = spot(layout, item.bbox())
        ring = enclosing(ptap_rings, item)
        if ring:
            findings.append(f"pass {path}: NMOS gate at {where} inside the p-tap ring "
                            f"at {place(layout, ring.bbox())}")
        else:
            findings.append(f"FAIL {path}: NMOS gate at {where} is not inside a closed p-tap ring")

    for noun in ("PMOS gate", "resistor body"):
        for item in items[noun]:
            findings.append(well_ring(layout, path, noun, item, wells, ntap_rings))

    for item in items["unclassified gate"]:
        findings.append(f"FAIL {path}: unclassified gate at {spot(layout, item.bbox())}, "
                        f"neither NMOS (nsdm, no nwell) nor PMOS (psdm in nwell)")

    # isolated p-wells: sealed all round, and as many as the netlist asks for
    for deep in deep_wells.each():
        if any(not (item & db.Region(deep)).is_empty() for item in isolated):
            findings.append(sealed(layout, path, deep, wells))
    findings += isolation(path, bulks, len(isolated))

    findings += clear(layout, path, "p-tap", ptap_rings, items, shape)
    findings += clear(layout, path, "n-well", ntap_rings, items, shape)
    return found, findings, not (gate.is_empty() and bodies.is_empty())


# ----------------------------------------------------------------------------
# MiM arrays
# ----------------------------------------------------------------------------
def dummy_units(layout, top, tech):
    # each capm polygon is one unit, a dummy when its capm and the metal3
    # under its centre are one net through via3 and met4
    index = {name: draw.layer_index(layout, tech, name) for name in ("met3", "via3", "met4", "capm")}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    met3, via3, met4, capm = (l2n.make_polygon_layer(index[name], name)
                              for name in ("met3", "via3", "met4", "capm"))

    # a via3 over capm lands on the top plate, any other on metal3; capm
    # and metal3 are never joined directly, being the two plates
    via3_top = via3 & capm
    via3_plate = via3 - capm
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_plate, "via3_plate")
    for layer in (met3, met4, capm, via3_top, via3_plate):
        l2n.connect(layer)
    l2n.connect(capm, via3_top)
    l2n.connect(via3_top, met4)
    l2n.connect(met4, via3_plate)
    l2n.connect(via3_plate, met3)
    l2n.extract_netlist()

    dummies, actives = [], []
    for unit in db.Region(top.begin_shapes_rec(index["capm"])).merged().each():
        centre = unit.bbox().center()
        plate, top_plate = l2n.probe_net(met3, centre), l2n.probe_net(capm, centre)
        shorted = (plate is not None and top_plate is not None
                   and plate.cluster_id == top_plate.cluster_id)
        (dummies if shorted else actives).append(unit)
    return dummies, actives


def plate_nets(layout, top, tech, units):
    # the top-plate and bottom-plate nets of the units, capm up through
    # via3 to metal4 and metal3 down through via2 and via1 to metal1; the
    # layout must be flat, since cluster ids are counted within one cell
    names = ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_polygon_layer(draw.layer_index(layout, tech, name), name) for name in names}
    via3_top = layer["via3"] & layer["capm"]
    via3_plate = layer["via3"] - layer["capm"]
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_plate, "via3_plate")
    stack = [layer[name] for name in ("met1", "via1", "met2", "via2", "met3")]
    stack += [via3_plate, layer["met4"]]
    for item in stack + [via3_top, layer["capm"]]:
        l2n.connect(item)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layer["capm"], via3_top)
    l2n.connect(via3_top, layer["met4"])
    l2n.extract_netlist()

    tops, bottoms = set(), set()
    for unit in units:
        centre = unit.bbox().center()
        for found, name in ((tops, "capm"), (bottoms, "met3")):
            net = l2n.probe_net(layer[name], centre)
            found.add(None if net is None else net.cluster_id)
    return tops, bottoms


def unit_paths(layout, top, tech):
    # each capm shape in the top cell's frame, with the instances down to
    # it as (cell name, placement) pairs, read before the layout is
    # flattened
    found = []
    shapes = top.begin_shapes_rec(draw.layer_index(layout, tech, "capm"))
    while not shapes.at_end():
        path = tuple((layout.cell(element.cell_inst().cell_index).name,
                      str(element.specific_cplx_trans())) for element in shapes.path())
        found.append((shapes.shape().bbox().transformed(shapes.trans()), path))
        shapes.next()
    return found


def array_cell(top, paths, array):
    # the deepest cell of which one instance holds every unit of the array
    held = [path for box, path in paths if array.inside(box.center())]
    common = held[0] if held else ()
    for path in held[1:]:
        depth = 0
        while depth < min(len(common), len(path)) and common[depth] == path[depth]:
            depth += 1
        common = common[:depth]
    return common[-1][0] if common else top.name


def join_distance(tech):
    # Two dummies facing each other join when their gap could not hold a capm
    # of the kit's least width at the least capm spacing on both sides, so a
    # missing unit always opens the ring and a join never passes over an
    # active unit, which is apart from the ring when it lies in one of its
    # holes.
    return tech.rule("capm.1") + 2 * tech.rule("capm.2a")


def joins(boxes, reach):
    # the gap between two units side by side or one above the other, when it
    # is narrower than reach; diagonal neighbours never join, so a missing
    # corner unit opens the ring
    found = db.Region()
    for first, second in combinations(boxes, 2):
        low, high = max(first.bottom, second.bottom), min(first.top, second.top)
        left, right = sorted((first, second), key=lambda box: box.left)
        if high > low and 0 < right.left - left.right < reach:
            found.insert(db.Box(left.right, low, right.left, high))

        low, high = max(first.left, second.left), min(first.right, second.right)
        lower, upper = sorted((first, second), key=lambda box: box.bottom)
        if high > low and 0 < upper.bottom - lower.top < reach:
            found.insert(db.Box(low, lower.top, high, upper.bottom))
    return found


def ringless(layout, top, tech, path, name, where, dummies, actives, folder):
    # an array outside every dummy ring passes only as a one-group array
    # whose own map has no ring either, and only with the units its map
    # draws
    told = (f"FAIL {path}: MiM array {name} at {where}, "
            f"{counted(len(actives), 'active unit')} not inside one ring of dummy units")
    try:
        placement = maps.load(Path(folder) / f"{name}.map")
    except maps.MapError as error:
        return f"{told}, and its map cannot be read: {error}"
    groups = list(placement.groups())
    if placement.has_dummy_ring():
        return f"{told}, though its map {placement.path} draws one"
    if len(groups) != 1:
        return (f"{told}, and its map {placement.path} holds groups {' and '.join(groups)}, "
                f"where only a one-group array may go without a dummy ring")

    drawn = (len(actives), len(dummies))
    mapped = (placement.count(groups[0]), placement.count(maps.DUMMY))
    if drawn != mapped:
        return (f"{told}, and the layout's {counted(drawn[0], 'active unit')} and "
                f"{counted(drawn[1], 'dummy unit')} differ from the {mapped[0]} and {mapped[1]} "
                f"of its map {placement.path}")
    tops, bottoms = plate_nets(layout, top, tech, actives)
    if None in bottoms:
        return f"{told}, and an active unit of it has no metal3 plate under its capm"
    if len(tops) != 1 or len(bottoms) != 1:
        return (f"{told}, and its active units lie on {counted(len(tops), 'top-plate net')} and "
                f"{counted(len(bottoms), 'bottom-plate net')}, not on the one group that "
                f"its map {placement.path} holds")
    return (f"pass {path}: MiM array {name} at {where}, {counted(len(actives), 'active unit')} "
            f"of one group, exempt from the dummy ring as its map {placement.path} has none")


def check_mim(layout, top, tech, path, paths, folder):
    dummies, actives = dummy_units(layout, top, tech)
    reach = round(join_distance(tech) * 0.001 / layout.dbu)
    joined = db.Region(dummies) + joins([unit.bbox() for unit in dummies], reach)
    dummy_rings = rings(joined)
    found = []
    for polygon, holes in dummy_rings:
        around = sum(polygon.inside(unit.bbox().center()) for unit in dummies)
        inside = sum(within(db.Region(unit), holes) for unit in actives)
        found.append(f"ring {path}: dummy, {place(layout, polygon.bbox())}, "
                     f"{counted(around, 'dummy unit')} around {counted(inside, 'active unit')}")

    # units less than a join apart make one array
    findings = []
    for array in db.Region(dummies + actives).sized(reach // 2).merged().each():
        array_dummies = [unit for unit in dummies if array.inside(unit.bbox().center())]
        array_actives = [unit for unit in actives if array.inside(unit.bbox().center())]
        name = array_cell(top, paths, array)
        where = place(layout, db.Region(array_dummies + array_actives).bbox())
        if not array_actives:
            findings.append(f"pass {path}: MiM array {name} at {where}, "
                            f"{counted(len(array_dummies), 'dummy unit')} and no active unit")
            continue

        active_area = db.Region(array_actives)
        ring = None
        for polygon, holes in dummy_rings:
            if array.inside(next(polygon.each_point_hull())) and within(active_area, holes):
                ring = polygon
                break
        if ring:
            ring_dummies = sum(ring.inside(unit.bbox().center()) for unit in array_dummies)
            findings.append(f"pass {path}: MiM array {name} at {where}, "
                            f"{counted(len(array_actives), 'active unit')} inside a ring of "
                            f"{counted(ring_dummies, 'dummy unit')}")
        else:
            findings.append(ringless(layout, top, tech, path, name, where, array_dummies,
                                     array_actives, folder))
    return found, findings, bool(dummies or actives)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def check(path, netlists, folder, tech):
    # the array cells are found before the layout is flattened
    layout, top = load(path)
    paths = unit_paths(layout, top, tech)
    top.flatten(True)

    bulks = nmos_bulks(Path(netlists) / f"{Path(path).stem}.spice", top.name)
    tap_rings, tap_findings, has_items = check_taps(layout, top, tech, path, bulks)
    mim_rings, mim_findings, has_units = check_mim(layout, top, tech, path, paths, folder)
    report = tap_rings + mim_rings + tap_findings + mim_findings
    if not (has_items or has_units):
        report.append(f"FAIL {path}: no gate, no MiM unit and no resistor body, nothing to check")
    return not any(line.startswith("FAIL") for line in report), report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rings", description="guard and dummy rings of GDS layouts")
    parser.add_argument("--netlists", required=True, metavar="DIR",
                        help="folder holding CELL.spice for each CELL.gds")
    parser.add_argument("--maps", required=True, metavar="DIR",
                        help="folder holding CELL.map for each MiM array cell")
    parser.add_argument("layouts", nargs="*", metavar="GDS")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not args.layouts:
        print("rings: no layout given", file=sys.stderr)
        return 2
    try:
        tech = techfile.load()
    except techfile.TechError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2
    return checks.run("rings", args.layouts, lambda path: check(path, args.netlists, args.maps, tech),
                      RingError, "layouts")


if __name__ == "__main__":
    sys.exit(main())
