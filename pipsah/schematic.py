# ----------------------------------------------------------------------------
# schematic.py : block schematic rendered from the sizes file
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from pipsah import tech as techfile
from pipsah.prims import mos

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
GRID = 0.005          # um


class SizesError(Exception):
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
        self.count = {"nfet": 0, "pfet": 0, "res": 0}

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
        self.count[kind] += fingers
        return (f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
                f"W={snap(finger * fingers):g} L={length:g} "
                f"AD={areas['d']:.4g} AS={areas['s']:.4g} "
                f"PD={perimeters['d']:.4g} PS={perimeters['s']:.4g}")

    def res(self, name, a, b, body, length):
        self.count["res"] += 1
        return f"X{name} {a} {b} {body} {RESISTOR} L={snap(length):g}"


# ----------------------------------------------------------------------------
# Render
# ----------------------------------------------------------------------------
def render_text(template, values, tech, source, cards=None, bench=None):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(template).parent)),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
        trim_blocks=True, lstrip_blocks=True)
    cards = cards or Cards(tech)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="block schematic from its template and sizes")
    parser.add_argument("template")
    parser.add_argument("--sizes", required=True, nargs="+")
    parser.add_argument("--arrays", nargs="*", default=[], help="subcircuits the block instantiates")
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    try:
        text = render(args.template, args.sizes, args.arrays, techfile.load(args.kit))
    except SizesError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
