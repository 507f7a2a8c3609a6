# ----------------------------------------------------------------------------
# generator.py : cell layout from its netlist and floorplan
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from pipsah import draw
from pipsah import tech as techfile
from pipsah.block import reader
from pipsah.prims import mos, res, ring
from pipsah.tech import TechError, need

ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90}
PIN_ORDER = ("g", "d", "s")
SIDES = ("bottom", "top")

# ----------------------------------------------------------------------------
# Design values (nm)
# ----------------------------------------------------------------------------
SOURCE_GAP = 140      # diffusion to the source bus beneath it
SLOT_GAP = 300        # last contact column to the first stub column
STUB_PITCH = 700      # metal3 stubs, pad 370 and m3.2 apart
TRACK_PITCH = 550     # metal2 trunks of a channel
TRACK_CLEAR = 600     # channel to the band above or below it
ROW_GAP = 600         # device rows within a region
REGION_GAP = 600      # least gap between two regions' drawn shapes
SPINE_GAP = 1500      # devices, or a block, to the first spine beside them
JUMPER = 400          # metal width of a block pin's jumper
JUMPER_STEP = 2000    # between the jumpers of one block
TWIN_SLACK = 350      # mirrored stubs of twin nets, an n-well's margin apart


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Floorplan table
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Place:
    region: str
    row: int = 0
    orientation: str = "R0"
    fold: int = 1         # finger rows of one device, stacked
    gap: int = 0          # nm left empty in its row before the device


@dataclass(frozen=True)
class Region:
    band: int
    order: int
    mirror: bool = False  # stubs left of the devices, taps on the right
    rise: bool = False    # stubs up to the channel above the band


@dataclass
class Floorplan:
    cell: str
    regions: dict         # region name: Region
    places: dict          # instance name: Place
    substrate: str = "vss"
    deep_well: str = "vddi"
    blocks: dict = field(default_factory=dict)  # subcircuit: GDS path
    symmetric: bool = False   # every band centred on the axis x = 0
    share_tracks: bool = False   # nets whose trunks do not overlap share a track
    outer_spines: tuple = ()     # nets spined outermost, in this order
    ring_ties: bool = False      # well-net sources and drains strapped to the ring
    cross_trunks: tuple = ()     # ports trunked edge to edge, in place of a spine
    edge_trunks: tuple = ()      # ports trunked to the right edge, in place of a spine
    tucked_spines: bool = False  # spines under the bands that end above them


def check(plan, subckt):
    # every instance placed once and every place an instance, before any
    # shape is drawn
    cell = plan.cell
    for name in subckt.names():
        if name not in plan.places:
            raise LayoutError(f"{cell}: {name}: instance of the netlist has no place in the floorplan")
    for name, place in plan.places.items():
        if name not in subckt.devices and name not in subckt.instances:
            raise LayoutError(f"{cell}: {name}: floorplan entry with no instance in the netlist")
        if place.region not in plan.regions:
            raise LayoutError(f"{cell}: {name}: region {place.region!r} is not in the floorplan")
        if place.orientation not in ORIENTATIONS:
            raise LayoutError(f"{cell}: {name}: orientation {place.orientation!r} is neither "
                              f"{' nor '.join(ORIENTATIONS)}")
        if not isinstance(place.row, int) or place.row < 0:
            raise LayoutError(f"{cell}: {name}: row {place.row!r} is not a row number")
        if not isinstance(place.fold, int) or place.fold < 1:
            raise LayoutError(f"{cell}: {name}: fold {place.fold!r} is not a count of rows")
        if not isinstance(place.gap, int) or isinstance(place.gap, bool) or place.gap < 0 \
                or place.gap % draw.GRID:
            raise LayoutError(f"{cell}: {name}: gap {place.gap!r} is not a length in nm on the "
                              f"{draw.GRID} nm grid")
        device = subckt.devices.get(name)
        kind = device.kind if device else "subcircuit"
        if place.fold > 1 and kind not in ("nfet", "pfet"):
            raise LayoutError(f"{cell}: {name}: a {kind} has no fingers to fold")
        if place.fold > 1 and place.fold > device.fingers:
            raise LayoutError(f"{cell}: {name}: {device.fingers} fingers cannot fill "
                              f"{place.fold} rows")
        if place.gap and kind not in ("nfet", "pfet"):
            raise LayoutError(f"{cell}: {name}: a {kind} takes no gap in a row")
        if kind == "res" and (place.row, place.orientation) != (0, "R0"):
            raise LayoutError(f"{cell}: {name}: resistor units stand in one row and turn "
                              f"themselves, so take neither row nor orientation")
    for name, instance in subckt.instances.items():
        if instance.subckt not in plan.blocks:
            raise LayoutError(f"{cell}: {name}: no layout given for subcircuit {instance.subckt}")
    for name, region in plan.regions.items():
        if not isinstance(region.mirror, bool):
            raise LayoutError(f"{cell}: region {name}: mirror {region.mirror!r} is neither True "
                              f"nor False")
    if not isinstance(plan.symmetric, bool):
        raise LayoutError(f"{cell}: symmetric {plan.symmetric!r} is neither True nor False")
    if not isinstance(plan.ring_ties, bool):
        raise LayoutError(f"{cell}: ring_ties {plan.ring_ties!r} is neither True nor False")
    first = min((region.band for region in plan.regions.values()), default=0)
    for name, region in plan.regions.items():
        if not region.rise:
            continue
        if not plan.share_tracks:
            raise LayoutError(f"{cell}: region {name} rises, which needs shared tracks")
        if region.band == first:
            raise LayoutError(f"{cell}: region {name} rises from the first band, with no "
                              f"channel above it")
        for item, place in plan.places.items():
            if place.region != name:
                continue
            device = subckt.devices.get(item)
            if device is None or device.kind not in ("nfet", "pfet") or place.fold > 1:
                raise LayoutError(f"{cell}: {item}: only unfolded MOS rows rise, in region "
                                  f"{name}")
    for net in plan.outer_spines:
        if net not in subckt.ports:
            raise LayoutError(f"{cell}: outer spine {net} is not a port")
    if not isinstance(plan.tucked_spines, bool):
        raise LayoutError(f"{cell}: tucked_spines {plan.tucked_spines!r} is neither True nor "
                          f"False")
    if plan.tucked_spines and (not plan.share_tracks or subckt.instances):
        raise LayoutError(f"{cell}: tucked spines need shared tracks and no subcircuit")
    for kind, nets in (("cross", plan.cross_trunks), ("edge", plan.edge_trunks)):
        for net in nets:
            if net not in subckt.ports:
                raise LayoutError(f"{cell}: {kind} trunk {net} is not a port")
            if net in plan.outer_spines:
                raise LayoutError(f"{cell}: {net} is both an outer spine and one of the {kind} "
                                  f"trunks")
            if not plan.share_tracks:
                raise LayoutError(f"{cell}: {kind} trunk {net} needs shared tracks")
    for net in plan.edge_trunks:
        if net in plan.cross_trunks:
            raise LayoutError(f"{cell}: {net} is both a cross trunk and an edge trunk")
    if plan.symmetric and (plan.share_tracks or any(region.rise for region in plan.regions.values())):
        raise LayoutError(f"{cell}: a symmetric cell neither shares tracks nor rises")


# ----------------------------------------------------------------------------
# Wells from the bulk nets
# ----------------------------------------------------------------------------
@dataclass
class Well:
    kind: str             # substrate, isolated, nwell, resistors or block
    net: str              # bulk net, None for a block
    members: list
    low_threshold: bool = False   # LVTN over the devices inside the ring


def wells(plan, subckt):
    # one well for each region, on the one bulk net of its devices; two
    # bulk nets in one region would tie a device's bulk to its neighbours'
    cell = plan.cell
    found = {}
    for region in plan.regions:
        members = [name for name, place in plan.places.items() if place.region == region]
        if not members:
            raise LayoutError(f"{cell}: region {region} holds no instance")
        blocks = [name for name in members if name in subckt.instances]
        if blocks:
            if len(blocks) != len(members):
                raise LayoutError(f"{cell}: {blocks[0]}: a subcircuit shares region {region} "
                                  f"with devices")
            found[region] = Well("block", None, members)
            continue
        kinds = {subckt.devices[name].kind for name in members}
        if len(kinds) > 1:
            first = subckt.devices[members[0]].kind
            name = next(name for name in members if subckt.devices[name].kind != first)
            raise LayoutError(f"{cell}: {name}: {first} and {subckt.devices[name].kind} in one "
                              f"region {region}")
        bulks = {}
        for name in members:
            bulks.setdefault(subckt.devices[name].nets["b"], name)
        if len(bulks) > 1:
            (first, one), (second, other) = list(bulks.items())[:2]
            raise LayoutError(f"{cell}: {other}: bulk {second} would share one well with bulk "
                              f"{first} of {one} in region {region}")
        net = next(iter(bulks))
        flavours = {subckt.devices[name].model in reader.LOW_THRESHOLD for name in members}
        if len(flavours) > 1:
            low = next(name for name in members if subckt.devices[name].model in reader.LOW_THRESHOLD)
            other = next(name for name in members if name != low and
                         subckt.devices[name].model not in reader.LOW_THRESHOLD)
            raise LayoutError(f"{cell}: {low}: a low-threshold device would share region {region} "
                              f"with {other}, whose threshold is standard")
        if kinds == {"res"}:
            kind = "resistors"
        elif kinds == {"pfet"}:
            kind = "nwell"
        elif net == plan.substrate:
            kind = "substrate"
        else:
            kind = "isolated"
        found[region] = Well(kind, net, members, flavours == {True})
    return found


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
def square(cell, tech, layer, x, y, size):
    half = size // 2
    return draw.rect(cell, tech, layer, x - half, y - half, x - half + size, y - half + size)


def pad_sizes(tech):
    via1 = tech.rule("via.1a_a")
    via2 = tech.rule("via2.1a_a")
    via3 = tech.rule("via3.1_a")
    wide1 = max(tech.rule("via.5a"), tech.rule("m2.5"))
    wide2 = max(tech.rule("via2.5"), tech.rule("m3.4"))
    wide3 = max(tech.rule("via3.5"), tech.rule("m4.3"))
    return {
        "via1": via1, "via2": via2, "via3": via3,
        "pad1": via1 + 2 * wide1, "pad2": via2 + 2 * wide2, "pad3": via3 + 2 * wide3,
    }


def stack(cell, tech, x, y, low, high):
    # cuts and pads from metal `low` up to metal `high` at (x, y); returns
    # the pad on `high`
    sizes = pad_sizes(tech)
    x, y = x // draw.GRID * draw.GRID, y // draw.GRID * draw.GRID
    metals = ["met1", "met2", "met3", "met4"]
    pads = {"met1": sizes["pad1"], "met2": max(sizes["pad1"], sizes["pad2"]),
            "met3": max(sizes["pad2"], sizes["pad3"]), "met4": sizes["pad3"]}
    cuts = {"met1": ("via1", sizes["via1"]), "met2": ("via2", sizes["via2"]),
            "met3": ("via3", sizes["via3"])}
    first, last = metals.index(low), metals.index(high)
    box = None
    for index in range(first, last + 1):
        metal = metals[index]
        box = square(cell, tech, metal, x, y, pads[metal])
        if index < last:
            name, cut = cuts[metal]
            square(cell, tech, name, x, y, cut)
    return box


# ----------------------------------------------------------------------------
# Finger row of one device
# ----------------------------------------------------------------------------
@dataclass
class Drawn:
    cell: db.Cell
    pins: dict            # terminal: (metal, box)
    box: db.Box           # everything drawn, origin at the diffusion's corner


def finger_row(layout, tech, plan, device, count=None):
    # the fingers, contacts and gate bar of pipsah/prims/mos.py with the
    # netlist's sizes; the drain strips join on a metal2 bus over the top of
    # the diffusion and the source strips on one beneath it, so that a
    # single narrow finger still gets both buses
    geometry = mos.finger_geometry(tech, device.finger, round(device.length * 1000), buses=1)
    need(SOURCE_GAP >= tech.rule("m2.2"), "SOURCE_GAP", "m2.2")
    if device.model in reader.LOW_THRESHOLD:
        need(round(device.length * 1000) >= tech.rule("poly.1b"),
             f"{plan.cell}: {device.name}: L {device.length:g} um", "poly.1b")
    count = device.fingers if count is None else count
    share = "" if count == device.fingers else f"_{count}"
    cell = layout.create_cell(f"{plan.cell}_{device.name.lower()}{share}")
    row_width = geometry.row_width(count)
    draw.rect(cell, tech, "diff", 0, 0, row_width, geometry.width)

    finger = mos.active_finger(layout, tech, geometry, f"{cell.name}_finger", 1)
    for index in range(count):
        cell.insert(db.CellInstArray(finger.cell_index(), db.Trans(geometry.gate_left(index), 0)))

    drain_bar = (geometry.width - geometry.bus, geometry.width)
    source_bar = (-SOURCE_GAP - geometry.bus, -SOURCE_GAP)
    for index in range(count + 1):
        x = geometry.contact_x(index, count)
        if index % 2:
            mos.contact_column(cell, tech, geometry, x, drain_bar)
            continue
        mos.contact_column(cell, tech, geometry, x, source_bar)
        left = x + geometry.licon // 2 - geometry.column // 2
        draw.rect(cell, tech, "met1", left, source_bar[0], left + geometry.column, 0)

    pins = {
        "d": ("met2", draw.rect(cell, tech, "met2", 0, drain_bar[0], row_width, drain_bar[1])),
        "s": ("met2", draw.rect(cell, tech, "met2", 0, source_bar[0], row_width, source_bar[1])),
        "g": ("met1", mos.gate_bar(cell, tech, geometry, list(range(count)), 1)),
    }
    return Drawn(cell, pins, cell.bbox())


def folded_rows(layout, tech, plan, device, fold):
    # a device's fingers shared out over fold rows, the first rows taking
    # one more where they do not divide; top row first
    counts = [device.fingers // fold + (index < device.fingers % fold) for index in range(fold)]
    drawn = {}
    for count in counts:
        if count not in drawn:
            drawn[count] = finger_row(layout, tech, plan, device, count)
    return [drawn[count] for count in counts]


# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------
@dataclass
class Stub:
    net: str
    x: int
    y: int                # the pad's edge away from the channel
    up: bool = False      # to the channel above the band


@dataclass
class Laid:
    cell: db.Cell
    box: db.Box           # every shape, wells and implants included
    stubs: list           # in the region's frame
    dnwell: db.Box = None
    nwells: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)   # (net, metal, box) of a block's pins


class Columns:
    # stub columns of one region, each used once
    def __init__(self):
        self.used = []

    def take(self, start):
        x = start // draw.GRID * draw.GRID
        while any(abs(x - other) < STUB_PITCH for other in self.used):
            x += STUB_PITCH // 2
        self.used.append(x)
        return x


def lay_devices(layout, tech, plan, subckt, region, well):
    # rows of devices from the top, each device followed by its own stub
    # columns; the region's ring taps take the first columns
    cell = layout.create_cell(f"{plan.cell}_{region}")
    pad = pad_sizes(tech)["pad2"]
    up = plan.regions[region].rise
    columns = Columns()
    ring_columns = [columns.take(pad)]
    if well.kind == "isolated":
        ring_columns.append(columns.take(ring_columns[0] + STUB_PITCH))
    start = max(ring_columns) + STUB_PITCH
    kind = "ntap" if well.kind == "nwell" else "ptap"

    stubs, implants, ties, y_top = [], [], [], 0
    rows = sorted({plan.places[name].row for name in well.members})
    for row in rows:
        names = [name for name in well.members if plan.places[name].row == row]
        x, height = start, 0
        for name in names:
            device = subckt.devices[name]
            items = folded_rows(layout, tech, plan, device, plan.places[name].fold)
            x += plan.places[name].gap
            # two terminals on one net share a column, and so do the folded
            # rows of one device, the top row's stub passing the others'
            right = max(x + item.box.width() for item in items)
            column = right + SLOT_GAP + pad // 2
            taken, y = {}, y_top
            for index, item in enumerate(items):
                if index:
                    y = fold_tap(cell, tech, kind, device.nets["b"], (x, right, y + ROW_GAP),
                                 columns, taken, stubs, implants)
                    column = max(column, max(taken.values()) + STUB_PITCH)
                origin_x, origin_y = x - item.box.left, y - item.box.top
                cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(origin_x, origin_y)))
                for terminal in PIN_ORDER:
                    metal, box = item.pins[terminal]
                    box = box.moved(origin_x, origin_y)
                    net = device.nets[terminal]
                    side = tie_side(plan, well, rows, row, len(items), terminal, net)
                    if side:
                        ties.append((side, box))
                        continue
                    if net not in taken:
                        taken[net] = columns.take(column)
                        column = taken[net] + STUB_PITCH
                    at = taken[net]
                    draw.rect(cell, tech, metal, box.left, box.bottom, at + pad // 2, box.top)
                    top = stack(cell, tech, at, box.center().y, metal, "met3")
                    if index == 0:
                        stubs.append(Stub(net, at, top.bottom if up else top.top, up))
                y -= item.box.height() + ROW_GAP
            height = max(height, y_top - y - ROW_GAP)
            x = column
        y_top -= height + ROW_GAP

    # rings round the devices, each tapped on its own column; the folds'
    # taps keep their own implant
    contents = cell.bbox() + db.Box(0, cell.bbox().bottom, 1, cell.bbox().top)
    if well.kind == "nwell":
        tap = ring.around(cell, tech, "ntap", contents)
        laid = Laid(cell, tap.bounds, stubs, nwells=[tap.bounds])
        taps = [(tap, well.net)]
        if well.low_threshold:
            # LVTN inside the ring, so two wells' LVTN stand an n-well spacing apart
            need(min(tap.inner.width(), tap.inner.height()) >= tech.rule("lvtn.1a"), "LVTN", "lvtn.1a")
            need(tech.rule("nwell.2a") >= tech.rule("lvtn.2"), "LVTN of two wells", "lvtn.2")
            draw.rect(cell, tech, "lvtn", tap.inner.left, tap.inner.bottom, tap.inner.right,
                      tap.inner.top)
    else:
        tap = ring.around(cell, tech, "ptap", contents)
        laid = Laid(cell, tap.outer, stubs)
        taps = [(tap, well.net)]
        if well.kind == "isolated":
            outer = ring.isolate(cell, tech, tap)
            laid.nwells = [outer.bounds]
            laid.dnwell = outer.bounds.enlarged(-ring.DNWELL_OVERLAP, -ring.DNWELL_OVERLAP)
            taps.append((outer, plan.deep_well))
    for (tap, net), x in zip(taps, ring_columns):
        side = tap.sides["top" if up else "bottom"]
        top = stack(cell, tech, x, side.center().y, "met1", "met3")
        stubs.append(Stub(net, x, top.bottom if up else top.top, up))
    for side, box in ties:
        strap(cell, tech, taps[0][0].sides[side], box)
    if implants:
        inside = draw.layer_index(layout, tech, ring.KINDS[kind][1])
        kept = db.Region(cell.shapes(inside)) - db.Region(implants)
        cell.shapes(inside).clear()
        cell.shapes(inside).insert(kept)
    laid.box = laid.box + cell.bbox()
    return laid


def tie_side(plan, well, rows, row, fold, terminal, net):
    # ring side that a terminal on the well net is strapped to, or None: a
    # source of the bottom row down, a drain of the top row up
    if not plan.ring_ties or net != well.net or fold > 1:
        return None
    if terminal == "s" and row == rows[-1]:
        return "bottom"
    if terminal == "d" and row == rows[0]:
        return "top"
    return None


def strap(cell, tech, side, box):
    # a metal2 bar the width of the terminal's bus across to the ring's
    # metal1, with a row of via1 cuts on the ring
    sizes = pad_sizes(tech)
    wide = (sizes["pad1"] - sizes["via1"]) // 2
    middle = side.center().y // draw.GRID * draw.GRID
    low, high = middle - sizes["pad1"] // 2, middle - sizes["pad1"] // 2 + sizes["pad1"]
    if box.width() < sizes["pad1"]:
        raise LayoutError(f"{cell.name}: bus {box} too narrow for its ring strap")
    draw.rect(cell, tech, "met2", box.left, min(low, box.bottom), box.right, max(high, box.top))
    draw.rect(cell, tech, "met1", box.left, low, box.right, high)
    run = db.Box(box.left + wide, low + wide, box.right - wide, high - wide)
    draw.via_array(cell, tech, "via1", run, sizes["via1"], tech.rule("via.2"))


def fold_tap(cell, tech, kind, net, span, columns, taken, stubs, implants):
    # a contacted tap on the bulk net between two folded rows, so that no
    # diffusion of a tall fold lies beyond the latch-up reach of the ring;
    # span is the rows' left and right and the upper row's bottom, and the
    # lower row's top is returned
    left, right, bottom = span
    pad = pad_sizes(tech)["pad2"]
    width = ring.tap_width(tech)
    box = db.Box(left, bottom - ring.CLEARANCE - width, right, bottom - ring.CLEARANCE)
    for layer in ("tap", "li", "met1"):
        draw.rect(cell, tech, layer, box.left, box.bottom, box.right, box.top)
    licon = tech.rule("licon.1")
    inset = (width - licon) // 2
    run = db.Box(left + inset, box.bottom + inset, right - inset, box.top - inset)
    draw.via_array(cell, tech, "licon", run, licon, tech.rule("licon.2"))
    draw.via_array(cell, tech, "mcon", run, tech.rule("ct.1"), tech.rule("ct.2"))
    enclosure = tech.rule("psd.5a" if kind == "ptap" else "nsd.5a")
    implant = box.enlarged(enclosure, enclosure)
    draw.rect(cell, tech, ring.KINDS[kind][0], implant.left, implant.bottom, implant.right,
              implant.top)
    implants.append(implant)

    # out to the bulk net's column, which the rows above may have taken
    if net not in taken:
        taken[net] = columns.take(right + SLOT_GAP + pad // 2)
    at = taken[net]
    draw.rect(cell, tech, "met1", box.left, box.bottom, at + pad // 2, box.top)
    top = stack(cell, tech, at, box.center().y, "met1", "met3")
    if not any(stub.net == net and stub.x == at for stub in stubs):
        stubs.append(Stub(net, at, top.top))
    return box.bottom - ring.CLEARANCE


def turn_units(devices):
    # (bottom, top) head nets of each unit, turned to share a head with the
    # unit before it where their nets allow
    heads = []
    for device in devices:
        ends = (device.nets["r0"], device.nets["r1"])
        options = [ends, ends[::-1]]
        if heads:
            below, above = heads[-1]
            options.sort(key=lambda pair: (pair[0] != below) + (pair[1] != above))
        heads.append(options[0])
    return heads


def head_runs(heads):
    # (side, net, first, last) of each run of neighbouring heads on one net
    runs = []
    for side_index, side in enumerate(SIDES):
        start = 0
        for index in range(1, len(heads) + 1):
            if index == len(heads) or heads[index][side_index] != heads[start][side_index]:
                runs.append((side, heads[start][side_index], start, index - 1))
                start = index
    return runs


def lay_resistors(layout, tech, plan, subckt, region, well):
    # units side by side in netlist order in one n-well ring; a run of heads
    # on one net joins on li and takes a stub only when its net goes further
    names = [name for name in subckt.devices if name in well.members]
    devices = [subckt.devices[name] for name in names]
    first = devices[0]
    for device in devices:
        if (device.model, device.length) != (first.model, first.length):
            raise LayoutError(f"{plan.cell}: {device.name}: {device.model} L={device.length:g} "
                              f"beside {first.name}'s {first.model} L={first.length:g} in one "
                              f"region {region}")
    try:
        unit = res.unit_geometry(tech, round(first.width * 1000), round(first.length * 1000))
    except (TechError, ValueError) as error:
        raise LayoutError(f"{plan.cell}: {first.name}: {error}") from None

    items = list(subckt.devices.values()) + list(subckt.instances.values())
    uses = {}
    for item in items:
        for net in item.nets.values():
            uses[net] = uses.get(net, 0) + 1
    heads = turn_units(devices)
    runs = head_runs(heads)
    stubbed = [run for run in runs
               if run[1] in subckt.ports or uses[run[1]] > run[3] - run[2] + 1]

    # units left to right, each run's stub column over its heads where the
    # columns before it leave room, else beside its last unit with the next
    # unit moved clear of the metal1 out to it
    pad = pad_sizes(tech)
    half = pad["pad1"] // 2
    ring_column = pad["pad2"]
    last, x = ring_column, ring_column + STUB_PITCH // 2
    lefts, columns = [], {}
    for index in range(len(heads)):
        lefts.append(x)
        following = x + unit.pitch
        for run in (run for run in stubbed if run[3] == index):
            column = max(lefts[run[2]] + half, last + STUB_PITCH)
            columns[run] = last = -(-column // draw.GRID) * draw.GRID
            if last + half > x + unit.width:
                following = max(following, last + half + tech.rule("m1.2"))
        x = -(-following // draw.GRID) * draw.GRID

    cell = layout.create_cell(f"{plan.cell}_{region}")
    drawn = res.unit_cell(layout, tech, unit, f"{plan.cell}_{region}_unit")
    for left in lefts:
        cell.insert(db.CellInstArray(drawn.cell_index(), db.Trans(left, 0)))
    rpm = res.implants(cell, tech, db.Box(lefts[0], 0, lefts[-1] + unit.width, unit.height))

    # heads joined on li, stubbed runs on metal1 with their stack
    stubs = []
    for run in runs:
        side, net, start, end = run
        low, high = unit.head_span(side)
        left, right = lefts[start], lefts[end] + unit.width
        if end > start:
            draw.rect(cell, tech, "li", left, low, right, high)
        if run not in columns:
            continue
        for index in range(start, end + 1):
            head = db.Box(lefts[index], low, lefts[index] + unit.width, high)
            draw.via_array(cell, tech, "mcon", head.enlarged(-unit.m1_end, -unit.m1_end),
                           unit.mcon, unit.mcon_space)
        column = columns[run]
        draw.rect(cell, tech, "met1", left, low, max(right, column + half), high)
        top = stack(cell, tech, column, (low + high) // 2, "met1", "met3")
        stubs.append(Stub(net, column, top.top))

    # n-tap ring on the body net, with the n-well under all
    contents = rpm + cell.bbox() + db.Box(0, cell.bbox().bottom, 1, cell.bbox().top)
    tap = ring.around(cell, tech, "ntap", contents)
    top = stack(cell, tech, ring_column, tap.sides["bottom"].center().y, "met1", "met3")
    stubs.append(Stub(well.net, ring_column, top.top))
    laid = Laid(cell, tap.bounds, stubs, nwells=[tap.bounds])
    laid.box = laid.box + cell.bbox()
    return laid


def block_pins(cell, tech, layout):
    # pin boxes of a block's top cell by the labels on them
    pins = {}
    for metal in ("met1", "met2", "met3", "met4"):
        index = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if index is None:
            continue
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in cell.shapes(index).each():
            if not shape.is_box():
                continue
            for text in texts:
                if shape.box.contains(text.text_pos):
                    pins[text.text_string] = (metal, shape.box)
    return pins


def lay_block(layout, tech, plan, subckt, region, well):
    # a subcircuit's own layout, its pins found by label
    name = well.members[0]
    if len(well.members) > 1:
        raise LayoutError(f"{plan.cell}: {well.members[1]}: a block region holds one subcircuit")
    instance = subckt.instances[name]
    path = Path(plan.blocks[instance.subckt])
    if not path.is_file():
        raise LayoutError(f"{plan.cell}: {name}: no layout {path} for {instance.subckt}")
    source = db.Layout()
    source.read(str(path))
    found = [item for item in source.top_cells() if item.name == instance.subckt]
    if not found:
        raise LayoutError(f"{plan.cell}: {name}: {path} has no top cell {instance.subckt}")
    pins = block_pins(found[0], tech, source)

    cell = layout.create_cell(f"{plan.cell}_{region}")
    target = layout.create_cell(instance.subckt)
    target.copy_tree(found[0])
    trans = db.Trans(ORIENTATIONS[plan.places[name].orientation], 0, 0)
    cell.insert(db.CellInstArray(target.cell_index(), trans))
    jumpers = []
    for port, net in instance.nets.items():
        if port in pins:
            metal, box = pins[port]
            jumpers.append((net, metal, box.transformed(trans)))
    # capm keeps capm.11 from every metal3 of another net, and the trunks
    # and stubs round the block are such metal3
    keepout = tech.rule("capm.11")
    return Laid(cell, cell.bbox().enlarged(keepout, keepout), [], jumpers=jumpers)


def mirrored(laid):
    # the region turned about its own vertical axis, x to -x
    flip = db.Trans(db.Trans.M90)
    laid.cell.transform(flip)
    laid.box = laid.box.transformed(flip)
    laid.stubs = [Stub(stub.net, -stub.x, stub.y, stub.up) for stub in laid.stubs]
    laid.nwells = [box.transformed(flip) for box in laid.nwells]
    if laid.dnwell:
        laid.dnwell = laid.dnwell.transformed(flip)
    laid.jumpers = [(net, metal, box.transformed(flip)) for net, metal, box in laid.jumpers]
    return laid


# ----------------------------------------------------------------------------
# Spacing between regions
# ----------------------------------------------------------------------------
def shapes(laid, at):
    items = [("any", laid.box.moved(*at))]
    items += [("nwell", box.moved(*at)) for box in laid.nwells]
    if laid.dnwell:
        items.append(("dnwell", laid.dnwell.moved(*at)))
    return items


def spacing(tech, first, second):
    if first == second == "any":
        return REGION_GAP
    rules = {("dnwell", "dnwell"): tech.rule("dnwell.3"),
             ("dnwell", "nwell"): tech.rule("nwell.7"),
             ("nwell", "dnwell"): tech.rule("nwell.7"),
             ("nwell", "nwell"): tech.rule("nwell.2a")}
    return rules.get((first, second), 0)


def least_x(tech, placed, laid, y):
    # least x of a region right of every placed one, every well rule kept
    x = -laid.box.left
    for other, at in placed:
        for kind, box in shapes(other, at):
            for own, mine in shapes(laid, (0, y)):
                x = max(x, box.right + spacing(tech, kind, own) - mine.left)
    return x


def most_x(tech, placed, laid, y):
    # greatest x of a region left of every placed one
    x = None
    for other, at in placed:
        for kind, box in shapes(other, at):
            for own, mine in shapes(laid, (0, y)):
                bound = box.left - spacing(tech, own, kind) - mine.right
                x = bound if x is None else min(x, bound)
    return x


def centred(tech, laid_out):
    # regions paired from the axis x = 0 outwards, the two of a pair at one
    # gap from what lies inside them, the wider of the two they need; an
    # odd band has its middle region on the axis
    count, middle = len(laid_out), len(laid_out) // 2
    if count % 2:
        axis = laid_out[middle].box
        placed = {middle: -((axis.left + axis.right) // 2) // draw.GRID * draw.GRID}
        left, right = middle - 1, middle + 1
    else:
        first, second = laid_out[middle - 1], laid_out[middle]
        gap = least_x(tech, [(first, (0, 0))], second, 0) + second.box.left - first.box.right
        half = -(-gap // (2 * draw.GRID)) * draw.GRID
        placed = {middle - 1: -half - first.box.right, middle: half - second.box.left}
        left, right = middle - 2, middle + 1
    while left >= 0:
        items = [(laid_out[index], (x, 0)) for index, x in placed.items()]
        inner = min(laid_out[index].box.left + x for index, x in placed.items())
        outer = max(laid_out[index].box.right + x for index, x in placed.items())
        before, after = laid_out[left], laid_out[right]
        gap = max(inner - most_x(tech, items, before, 0) - before.box.right,
                  least_x(tech, items, after, 0) + after.box.left - outer)
        placed[left] = inner - gap - before.box.right
        placed[right] = outer + gap - after.box.left
        left, right = left - 1, right + 1
    return [(laid, (placed[index], 0)) for index, laid in enumerate(laid_out)]


def most_y(tech, placed, laid, x, y):
    # highest y of a region below every placed one
    for other, at in placed:
        for kind, box in shapes(other, at):
            for own, mine in shapes(laid, (x, 0)):
                y = min(y, box.bottom - spacing(tech, kind, own) - mine.top)
    return y


# ----------------------------------------------------------------------------
# Tracks of a symmetric cell
# ----------------------------------------------------------------------------
def spanning(plan, subckt, found):
    # nets that will get spines: on the stubs of more than one band, or on a
    # block
    bands, nets = {}, set()
    for name, well in found.items():
        if well.kind == "block":
            nets |= {net for member in well.members
                     for net in subckt.instances[member].nets.values()}
            continue
        own = {well.net} | ({plan.deep_well} if well.kind == "isolated" else set())
        own |= {subckt.devices[member].nets[terminal] for member in well.members
                for terminal in PIN_ORDER}
        for net in own:
            bands.setdefault(net, set()).add(plan.regions[name].band)
    return nets | {net for net, found_in in bands.items() if len(found_in) > 1}


def twin_rows(stubs, spines, clearance):
    # a net whose stubs mirror another's about the axis shares its track,
    # their trunks apart; a net with a spine crosses the axis. An n-well
    # region across from a p-tap one sits its margin further out, so the
    # mirror is taken to within TWIN_SLACK.
    nets = list(dict.fromkeys(net for net, _, _ in stubs))
    xs = {net: sorted(x for name, x, _ in stubs if name == net) for net in nets}
    rows, taken = [], set()
    for net in nets:
        if net in taken:
            continue
        row = [net]
        for other in nets if net not in spines else []:
            if other in taken or other in spines or other == net:
                continue
            apart = (max(xs[net]) + clearance <= min(xs[other])
                     or max(xs[other]) + clearance <= min(xs[net]))
            mirror = sorted(-x for x in xs[other])
            if apart and len(mirror) == len(xs[net]) and \
                    all(abs(one - two) <= TWIN_SLACK for one, two in zip(mirror, xs[net])):
                row.append(other)
                break
        taken.update(row)
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Shared tracks
# ----------------------------------------------------------------------------
def spined_nets(plan, bands):
    # nets that will run to a spine: in more than one channel, on a block's
    # pin, or named outer
    count, spined = {}, set(plan.outer_spines)
    for index, in_band in enumerate(bands):
        nets = {stub.net for laid, _ in in_band for stub in laid.stubs if not stub.up}
        if index + 1 < len(bands):
            nets |= {stub.net for laid, _ in bands[index + 1] for stub in laid.stubs if stub.up}
        for net in nets:
            count[net] = count.get(net, 0) + 1
        spined |= {net for laid, _ in in_band for net, _, _ in laid.jumpers}
    return spined | {net for net, number in count.items() if number > 1}


def aligned(tech, bands):
    # every band's first region on one origin, so that regions with the same
    # devices above and below a channel have their stubs in the same columns
    origin = max(at[0] for (_, at), *_ in bands)
    moved = []
    for in_band in bands:
        placed = []
        for laid, _ in in_band:
            placed.append((laid, (least_x(tech, placed, laid, 0) if placed else origin, 0)))
        moved.append(placed)
    return moved


def shared_rows(plan, tech, falling, rising, spined):
    # left-edge packing from the top track down; a spined or edge trunk runs
    # on to the right edge and ends its track, a cross trunk takes a track of
    # its own, and a falling stub in the column of another net's rising stub
    # ends two tracks above it so that their pads keep m3.2
    pad = pad_sizes(tech)["pad2"]
    gap = pad + tech.rule("m2.2")
    reach = pad + tech.rule("m3.2")
    spans = {}
    for net, x in falling + rising:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    above = {net: set() for net in spans}
    for net, x in rising:
        above[net] |= {other for other, column in falling
                       if other != net and abs(column - x) < reach}

    ends = spined | set(plan.cross_trunks) | set(plan.edge_trunks)
    rows, row, idle = {}, 0, 0
    waiting = sorted(spans, key=lambda net: (spans[net][0], net))
    while waiting:
        end = -math.inf
        for net in list(waiting):
            low, high = spans[net]
            if low - end < gap or (net in plan.cross_trunks and end > -math.inf):
                continue
            if any(rows.get(other, row) > row - 2 for other in above[net]):
                continue
            rows[net] = row
            end = math.inf if net in ends else high
            waiting.remove(net)
        idle = 0 if end > -math.inf else idle + 1
        if idle == 2:
            raise LayoutError(f"{plan.cell}: nets {', '.join(sorted(waiting))} each need a "
                              f"track above another's in one channel")
        row += 1
    return rows


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def generate(plan, subckt, tech):
    check(plan, subckt)
    found = wells(plan, subckt)
    for port in subckt.ports:
        items = list(subckt.devices.values()) + list(subckt.instances.values())
        if not any(port in item.nets.values() for item in items):
            raise LayoutError(f"{plan.cell}: port {port} reaches no instance")

    layout = draw.new_layout()
    top = layout.create_cell(plan.cell)
    pad = pad_sizes(tech)["pad2"]
    crossing = spanning(plan, subckt, found) if plan.symmetric else set()

    # regions of every band laid and set left to right first, so that a
    # channel knows the stubs rising into it from the band below
    bands = []
    for band in sorted({region.band for region in plan.regions.values()}):
        names = [name for _, name in sorted((item.order, name) for name, item
                                            in plan.regions.items() if item.band == band)]
        laid_out = []
        for name in names:
            well = found[name]
            if well.kind == "block":
                laid_out.append(lay_block(layout, tech, plan, subckt, name, well))
            elif well.kind == "resistors":
                laid_out.append(lay_resistors(layout, tech, plan, subckt, name, well))
            else:
                laid_out.append(lay_devices(layout, tech, plan, subckt, name, well))
            if plan.regions[name].mirror:
                mirrored(laid_out[-1])
        if plan.symmetric:
            in_band = centred(tech, laid_out)
        else:
            in_band = []
            for laid in laid_out:
                x = least_x(tech, in_band, laid, 0)
                in_band.append((laid, (x, 0)))
        bands.append(in_band)
    if plan.share_tracks:
        bands = aligned(tech, bands)
    spined = spined_nets(plan, bands) if plan.share_tracks else set()

    # bands from the top, a channel under each band
    placed, channels, jumpers, y_top = [], [], [], 0
    for index, in_band in enumerate(bands):
        band_top = min(most_y(tech, placed, laid, at[0], y_top - laid.box.top) + laid.box.top
                       for laid, at in in_band)
        in_band = [(laid, (at[0], band_top - laid.box.top)) for laid, at in in_band]
        bands[index] = in_band
        for laid, at in in_band:
            top.insert(db.CellInstArray(laid.cell.cell_index(), db.Trans(*at)))
            jumpers += [(net, metal, box.moved(*at)) for net, metal, box in laid.jumpers]

        bottom = min(laid.box.bottom + at[1] for laid, at in in_band)
        stubs = [(stub.net, stub.x + at[0], stub.y + at[1]) for laid, at in in_band
                 for stub in laid.stubs if not stub.up]
        below = bands[index + 1] if index + 1 < len(bands) else []
        rising = [(stub.net, stub.x + at[0]) for laid, at in below for stub in laid.stubs
                  if stub.up]
        nets = list(dict.fromkeys([net for net, _, _ in stubs] + [net for net, _ in rising]))
        if plan.share_tracks:
            falling = [(net, x) for net, x, _ in stubs]
            rows = shared_rows(plan, tech, falling, rising, spined)
        elif plan.symmetric:
            rows = {net: row for row, group in
                    enumerate(twin_rows(stubs, crossing, pad + tech.rule("m2.2"))) for net in group}
        else:
            rows = {net: row for row, net in enumerate(nets)}
        tracks = {net: bottom - TRACK_CLEAR - pad // 2 - rows[net] * TRACK_PITCH
                  for net in nets}
        channels.append((stubs, tracks))
        placed += in_band
        y_top = (min(tracks.values()) - pad // 2 if tracks else bottom) - TRACK_CLEAR

    # rising stubs join their channel once their band is placed
    for index, (stubs, _) in enumerate(channels[:-1]):
        stubs += [(stub.net, stub.x + at[0], stub.y + at[1]) for laid, at in bands[index + 1]
                  for stub in laid.stubs if stub.up]

    # spines right of everything, for nets in more than one channel or on a
    # block's pin
    count = {}
    for _, tracks in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    spine_nets = [net for net in subckt.ports + sorted(count) if count.get(net, 0) > 1]
    for kind, nets in (("cross", plan.cross_trunks), ("edge", plan.edge_trunks)):
        for net in nets:
            if net in spine_nets:
                raise LayoutError(f"{plan.cell}: {kind} trunk {net} is in more than one "
                                  f"channel")
    spine_nets += [net for net, _, _ in jumpers]
    spine_nets = [net for net in dict.fromkeys(spine_nets) if net not in plan.outer_spines]
    spine_nets += list(plan.outer_spines)
    # a spine that reaches no block's pin stops above the blocks, so it may
    # run over them and need only clear the devices
    pinned = list(dict.fromkeys(net for net, _, _ in jumpers))
    devices = [at[0] + laid.cell.bbox().right for laid, at in placed if not laid.jumpers]
    blocks = [at[0] + laid.cell.bbox().right for laid, at in placed if laid.jumpers]
    if plan.symmetric:
        # each spine twinned at -x, so both reach past the wider side
        devices += [-at[0] - laid.cell.bbox().left for laid, at in placed if not laid.jumpers]
        blocks += [-at[0] - laid.cell.bbox().left for laid, at in placed if laid.jumpers]
    x = max(devices) + SPINE_GAP
    ys = [track for _, tracks in channels for track in tracks.values()]
    if plan.tucked_spines and ys:
        # only the regions level with the tracks, and every stub column,
        # stand in the spines' way
        low, high = min(ys) - pad // 2 - TRACK_CLEAR, max(ys) + pad // 2 + TRACK_CLEAR
        level = [at[0] + laid.cell.bbox().right + SPINE_GAP for laid, at in placed
                 if laid.box.bottom + at[1] < high and laid.box.top + at[1] > low]
        columns = [column + STUB_PITCH for stubs, _ in channels for _, column, _ in stubs]
        x = max(level + columns)
    spines = {}
    for net in spine_nets:
        if net not in pinned:
            spines[net] = x
            x += STUB_PITCH
    x = max([x] + [right + SPINE_GAP for right in blocks])
    for net in pinned:
        spines[net] = x
        x += STUB_PITCH
    reach = {net: [] for net in spines}
    edges = (min(at[0] + laid.box.left for laid, at in placed) + pad // 2,
             max([at[0] + laid.box.right - pad // 2 for laid, at in placed]
                 + list(spines.values())))

    # stubs down to their trunks, trunks along to their spines
    trunks = {}
    for stubs, tracks in channels:
        for net, x, y in stubs:
            track = tracks[net]
            draw.rect(top, tech, "met3", x - pad // 2, min(y, track - pad // 2), x + pad // 2,
                      max(y, track + pad // 2))
            stack(top, tech, x, track, "met2", "met3")
        # a falling and a rising stub of one net closer than m3.2 are bridged
        for net, x, y in stubs:
            for other, column, end in stubs:
                if other == net and x < column < x + pad + tech.rule("m3.2") \
                        and (y > tracks[net]) != (end > tracks[net]):
                    draw.rect(top, tech, "met3", x, tracks[net] - pad // 2, column,
                              tracks[net] + pad // 2)
        for net, track in tracks.items():
            xs = [x for name, x, _ in stubs if name == net]
            if net in plan.cross_trunks:
                xs += list(edges)
            if net in plan.edge_trunks:
                xs.append(edges[1])
            if net in spines:
                xs.append(spines[net])
                stack(top, tech, spines[net], track, "met2", "met3")
                reach[net].append(track)
                if plan.symmetric:
                    xs.append(-spines[net])
                    stack(top, tech, -spines[net], track, "met2", "met3")
            box = draw.rect(top, tech, "met2", min(xs) - pad // 2, track - pad // 2,
                            max(xs) + pad // 2, track + pad // 2)
            trunks.setdefault(net, box)

    # block pins out to their spines on their own metal
    for index, (net, metal, box) in enumerate(jumpers):
        y = (box.top - JUMPER_STEP * (index + 1)) // draw.GRID * draw.GRID
        if y - JUMPER // 2 < box.bottom:
            raise LayoutError(f"{plan.cell}: pin of {net} too short for its jumper")
        x = spines[net]
        draw.rect(top, tech, metal, box.left, y - JUMPER // 2, x + pad // 2, y + JUMPER // 2)
        low, high = sorted((metal, "met3"), key=lambda name: int(name[-1]))
        stack(top, tech, x, y, low, high)
        reach[net].append(y)

    # outer spines run the height of every other, to be met from any side
    everywhere = [y for ys in reach.values() for y in ys]
    for net in plan.outer_spines:
        reach[net] += [min(everywhere), max(everywhere)]
    boxes = {}
    for net, x in spines.items():
        low, high = min(reach[net]), max(reach[net])
        boxes[net] = draw.rect(top, tech, "met3", x - pad // 2, low - pad // 2, x + pad // 2,
                               high + pad // 2)
        if plan.symmetric:
            draw.rect(top, tech, "met3", -x - pad // 2, low - pad // 2, -x + pad // 2,
                      high + pad // 2)

    # ports labelled on their spine, or else on their trunk
    for port in subckt.ports:
        if port in boxes:
            draw.pin(top, tech, "met3", boxes[port], port)
        elif port in trunks:
            draw.pin(top, tech, "met2", trunks[port], port)
        else:
            raise LayoutError(f"{plan.cell}: port {port} has no trunk to label")
    return layout, top


def build(plan, netlist, gds, tech):
    # nothing is written unless the whole cell is drawn
    subckt = reader.read(netlist, plan.cell)
    layout, _ = generate(plan, subckt, tech)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))


def command(cell, floorplan, argv=None, arrays=False):
    # one cell's layout command; with arrays, floorplan takes the folder of
    # the capacitor arrays' GDS
    parser = argparse.ArgumentParser(description=f"{cell} layout from its netlist")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--gds", required=True)
    if arrays:
        parser.add_argument("--arrays", default="build/gds")
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    try:
        plan = floorplan(args.arrays) if arrays else floorplan()
        build(plan, args.netlist, args.gds, techfile.load(args.kit))
    except (LayoutError, reader.NetlistError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0
