# ----------------------------------------------------------------------------
# schematic.py : block schematic rendered from the sizes file
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from collections import namedtuple
from pathlib import Path

import jinja2

from pipsah import tech as techfile
from pipsah.prims import mos

MODELS = {
    "nfet":     "sky130_fd_pr__nfet_01v8",
    "pfet":     "sky130_fd_pr__pfet_01v8",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
KIT_PREFIX = "sky130_fd_pr__"
GRID = 0.005          # um

# the block's top, its cells with the arrays each holds, and its own arrays
TEMPLATES = Path(__file__).resolve().parents[1] / "schematic"
TOP = "pipsah_tha"
CELLS = {"tha_bootstrap": ("tha_boost",), "tha_gates": (), "tha_clock": (), "tha_rail": ()}
ARRAYS = ("tha_hold", "tha_out")

Device = namedtuple("Device", "name model nodes parameters fingers")


class SizesError(Exception):
    pass


class NetlistError(SizesError):
    pass


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------
def load_sizes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}:{error.lineno}: not a JSON sizes file ({error.msg})") from None
    if not isinstance(sizes, dict) or not isinstance(sizes.get("values"), dict):
        raise SizesError(f"{path}: no 'values' table in the sizes file")
    for name, value in sizes["values"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"{path}: size '{name}' is {value!r}, not a finite number")
    return sizes["values"]


class StrictSizes(dict):
    # a size that the template names and the file lacks stops the render
    def __init__(self, values, path):
        super().__init__(values)
        self.path = path

    def __getattr__(self, name):
        if name not in self:
            raise SizesError(f"{self.path}: size '{name}' is missing from the sizes file")
        return self[name]


# ----------------------------------------------------------------------------
# Device cards
# ----------------------------------------------------------------------------
def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Cards:
    def __init__(self, tech):
        self.tech = tech

    def mos(self, name, kind, drain, gate, source, bulk, finger, fingers=1, length=0.15):
        # one card for parallel fingers; the strips alternate source, drain,
        # source from the left, so that an even count has source at both ends
        if kind not in MODELS:
            raise SizesError(f"{name}: unknown device kind {kind!r}")
        fingers = int(fingers)
        if fingers < 1 or finger <= 0 or length <= 0:
            raise SizesError(f"{name}: finger {finger} um, {fingers} fingers, L {length} um")
        finger = snap(finger)
        geometry = mos.finger_geometry(self.tech, round(finger * 1000), round(length * 1000), buses=1)
        areas = {"d": 0.0, "s": 0.0}
        perimeters = {"d": 0.0, "s": 0.0}
        for index in range(fingers + 1):
            left, right = geometry.strip(index, fingers)
            side = "d" if index % 2 else "s"
            areas[side] += (right - left) * geometry.width / 1e6
            perimeters[side] += 2 * (right - left + geometry.width) / 1000

        # the finger count rides on a comment line for the layout
        # generator, since nf= would change the kit's binning by W/nf
        return (f"* fingers X{name} {fingers}\n"
                f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
                f"W={snap(finger * fingers):g} L={length:g} "
                f"AD={areas['d']:.4g} AS={areas['s']:.4g} "
                f"PD={perimeters['d']:.4g} PS={perimeters['s']:.4g}")

    def res(self, name, a, b, body, length):
        return f"X{name} {a} {b} {body} {RESISTOR} L={snap(length):g}"


# ----------------------------------------------------------------------------
# Render
# ----------------------------------------------------------------------------
def render_text(template, values, tech, source, bench=None):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(template).parent)),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
        trim_blocks=True, lstrip_blocks=True)
    cards = Cards(tech)
    try:
        return environment.get_template(Path(template).name).render(
            s=StrictSizes(values, source), mos=cards.mos, res=cards.res, bench=bench or {})
    except jinja2.UndefinedError as error:
        raise SizesError(f"{template}: {error.message}") from None


def merge_sizes(paths):
    # several sizes files, none naming a size of another
    values = {}
    for path in paths:
        for name, value in load_sizes(path).items():
            if name in values:
                raise SizesError(f"{path}: size '{name}' is also in an earlier sizes file")
            values[name] = value
    return values


def render(template, sizes_paths, arrays, tech, bench=None):
    if isinstance(sizes_paths, (str, Path)):
        sizes_paths = [sizes_paths]
    text = render_text(template, merge_sizes(sizes_paths), tech, " and ".join(map(str, sizes_paths)),
                       bench=bench)
    parts = [text]
    for path in arrays:
        try:
            parts.append(Path(path).read_text())
        except OSError as error:
            raise SizesError(f"{path}: cannot read the subcircuit ({error.strerror})") from None
    return "\n".join(parts)


def block_text(values, tech, source, arrays):
    # the block as make builds it: the top, then each cell with the arrays
    # it holds, then the block's own arrays; arrays maps a name to its text
    cells = ["\n".join([render_text(TEMPLATES / f"{name}.spice.j2", values, tech, source),
                        *(arrays[inner] for inner in held)]) for name, held in CELLS.items()]
    top = render_text(TEMPLATES / f"{TOP}.spice.j2", values, tech, source)
    return "\n".join([top, *cells, *(arrays[name] for name in ARRAYS)])


# ----------------------------------------------------------------------------
# Rendered netlist
# ----------------------------------------------------------------------------
def finger_line(words, number):
    if len(words) != 4 or not words[3].isdigit() or int(words[3]) < 1:
        raise NetlistError(f"line {number}: finger line not understood: {' '.join(words)}")
    return words[2], int(words[3])


def subcircuits(text):
    # name: (ports, cards) of each .subckt, a card being (name, nodes,
    # model, parameters, fingers) with the finger count of the line above
    found, inside, waiting = {}, None, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if waiting and words[:1] != [waiting[0]]:
            raise NetlistError(f"line {waiting[2]}: finger line of {waiting[0]} not directly "
                               f"above its card")
        if not words:
            continue
        if words[:2] == ["*", "fingers"]:
            waiting = (*finger_line(words, number), number)
            continue
        if words[0].startswith("*"):
            continue

        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"line {number}: .subckt not understood")
            inside = (words[1], words[2:], [])
        elif keyword == ".ends":
            if not inside or words[1:] not in ([], [inside[0]]):
                raise NetlistError(f"line {number}: {line.strip()} closes no open .subckt")
            if inside[0] in found:
                raise NetlistError(f"line {number}: second .subckt {inside[0]}")
            found[inside[0]] = inside[1:]
            inside = None
        elif keyword.startswith("x") and inside:
            named = [word for word in words[1:] if "=" not in word]
            rest = words[1 + len(named):]
            if not named or any("=" not in word for word in rest):
                raise NetlistError(f"line {number}: card not understood: {line.strip()}")
            parameters = dict(word.split("=", 1) for word in rest)
            if named[-1] in MODELS.values() and not waiting:
                raise NetlistError(f"line {number}: MOS card {words[0]} has no finger line above it")
            if waiting and named[-1] not in MODELS.values():
                raise NetlistError(f"line {waiting[2]}: finger line of {words[0]}, which is no MOS card")
            inside[2].append((words[0], named[:-1], named[-1], parameters,
                              waiting[1] if waiting else None))
            waiting = None
        else:
            raise NetlistError(f"line {number}: line not understood: {line.strip()}")
    if waiting:
        raise NetlistError(f"line {waiting[2]}: finger line of {waiting[0]} not directly "
                           f"above its card")
    if inside:
        raise NetlistError(f".subckt {inside[0]} has no .ends")
    return found


def flatten(text, top=TOP):
    # every device under the top, named by its instance path, its nodes
    # named as at the top
    subckts = subcircuits(text)

    def walk(name, prefix, nets, stack):
        if name in stack:
            raise NetlistError(f".subckt {name} instantiates itself")
        devices = []
        for card, nodes, model, parameters, fingers in subckts[name][1]:
            nodes = [node if node == "0" else nets.get(node, prefix + node) for node in nodes]
            if model not in subckts:
                if not model.startswith(KIT_PREFIX):
                    raise NetlistError(f"{prefix}{card}: {model} is neither a .subckt of the "
                                       f"netlist nor a kit device")
                devices.append(Device(prefix + card, model, nodes, parameters, fingers))
                continue
            if len(nodes) != len(subckts[model][0]):
                raise NetlistError(f"{prefix}{card}: {len(nodes)} nodes for the "
                                   f"{len(subckts[model][0])} ports of .subckt {model}")
            devices += walk(model, f"{prefix}{card}.", dict(zip(subckts[model][0], nodes)),
                            stack + (name,))
        return devices

    if top not in subckts:
        raise NetlistError(f"no .subckt {top} in the netlist")
    return walk(top, "", {port: port for port in subckts[top][0]}, ())


def finger_count(text, top=TOP):
    return sum(device.fingers for device in flatten(text, top) if device.model in MODELS.values())


def bench_values(words):
    # NAME=NUMBER words, each name once
    values = {}
    for word in words:
        name, equals, number = word.partition("=")
        if not equals or not name.isidentifier():
            raise SizesError(f"bench value {word!r} is not NAME=NUMBER")
        if name in values:
            raise SizesError(f"bench value {name} is given twice")
        try:
            values[name] = int(number) if number.lstrip("-").isdigit() else float(number)
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise SizesError(f"bench value {word!r} is not NAME=NUMBER")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="block schematic from its template and sizes")
    parser.add_argument("template")
    parser.add_argument("--sizes", required=True, nargs="+")
    parser.add_argument("--arrays", nargs="*", default=[], help="subcircuits the block instantiates")
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit", default=None)
    parser.add_argument("--bench", nargs="*", default=[], metavar="NAME=NUMBER",
                        help="bench values that the template reads as bench.NAME")
    args = parser.parse_args(argv)
    try:
        text = render(args.template, args.sizes, args.arrays, techfile.load(args.kit),
                      bench_values(args.bench))
    except SizesError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
