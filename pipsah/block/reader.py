# ----------------------------------------------------------------------------
# reader.py : cell subcircuits read from a rendered netlist
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {
    "sky130_fd_pr__nfet_01v8":     "nfet",
    "sky130_fd_pr__pfet_01v8":     "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
}
LOW_THRESHOLD = ("sky130_fd_pr__pfet_01v8_lvt",)
TERMINALS = ("d", "g", "s", "b")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
RESISTOR_TERMINALS = ("r0", "r1", "b")
RESISTOR_PARAMETERS = ("W", "L")
GRID = 0.005          # um
FINGERS = re.compile(r"\*\s*fingers\s+(\S+)\s+(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str             # nfet, pfet or res
    model: str
    nets: dict            # terminal: net
    width: float          # W of the card, or a resistor's from its model, um
    length: float
    fingers: int

    @property
    def finger(self):
        # one finger's width, nm
        return round(self.width / self.fingers * 1000)


@dataclass
class Instance:
    name: str
    subckt: str
    nets: dict            # the subcircuit's port: net


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)

    def names(self):
        return list(self.devices) + list(self.instances)


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------
def number(text, cell, name, what):
    if not NUMBER.match(text or ""):
        raise NetlistError(f"{cell}: {name}: {what} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{cell}: {name}: {what} {text!r} is not a positive size")
    return value


def device(cell, tokens, fingers):
    name = tokens[0]
    words = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.upper()] = value
    if len(words) != len(TERMINALS) + 1:
        raise NetlistError(f"{cell}: {name}: {len(words) - 1} nets where a MOS card has four")
    model = words[-1]
    width = number(params.get("W"), cell, name, "W")
    length = number(params.get("L"), cell, name, "L")
    if name not in fingers:
        raise NetlistError(f"{cell}: {name}: no '* fingers {name} N' line before the card")
    count = fingers[name]
    finger = width / count
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise NetlistError(f"{cell}: {name}: W {width:g} um over {count} fingers is off the "
                           f"{GRID * 1000:g} nm grid")
    return Device(name, MODELS[model], model, dict(zip(TERMINALS, words[:-1])), width, length,
                  count)


def resistor(cell, tokens):
    # one res_high_po unit: two ends and the body, its width in the model's
    # name and L on the card
    name = tokens[0]
    words = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.partition("=")[::2] for token in tokens[1:] if "=" in token)
    params = {key.upper(): value for key, value in params.items()}
    if len(words) != len(RESISTOR_TERMINALS) + 1:
        raise NetlistError(f"{cell}: {name}: {len(words) - 1} nets where a resistor card has three")
    others = sorted(set(params) - set(RESISTOR_PARAMETERS))
    if others:
        raise NetlistError(f"{cell}: {name}: parameter {others[0]} of a resistor unit is not drawn")
    model = words[-1]
    whole, fraction = RESISTOR.match(model).groups()
    width = float(f"{whole}.{fraction}")
    if "W" in params and abs(number(params["W"], cell, name, "W") - width) > GRID / 2:
        raise NetlistError(f"{cell}: {name}: W {params['W']} is not the {width:g} um of {model}")
    length = number(params.get("L"), cell, name, "L")
    if abs(length / GRID - round(length / GRID)) > 1e-6:
        raise NetlistError(f"{cell}: {name}: L {length:g} um is off the {GRID * 1000:g} nm grid")
    return Device(name, "res", model, dict(zip(RESISTOR_TERMINALS, words[:-1])), width, length, 1)


def finger_count(cell, line):
    match = FINGERS.match(line)
    if not match:
        return None
    name, text = match.groups()
    if not text.isdigit() or int(text) < 1:
        raise NetlistError(f"{cell}: {name}: finger count {text!r} is not a whole number")
    return name, int(text)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def split(text, source):
    # the cards of every subcircuit, each with its own finger counts
    cells, current = {}, None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            raise NetlistError(f"{source}:{index}: continuation lines are not read")
        if not line or (line.startswith("*") and current is None):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{source}:{index}: .subckt inside {current[0]}")
            if len(tokens) < 2:
                raise NetlistError(f"{source}:{index}: .subckt without a name")
            if tokens[1] in cells:
                raise NetlistError(f"{source}: subcircuit {tokens[1]} is defined twice")
            current = (tokens[1], tokens[2:], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{source}:{index}: .ends outside a subcircuit")
            cells[current[0]] = current
            current = None
        elif current is None:
            raise NetlistError(f"{source}:{index}: card outside a subcircuit: {line}")
        else:
            current[2].append(line)
    if current:
        raise NetlistError(f"{source}: subcircuit {current[0]} has no .ends")
    return cells


def parse(text, cell, source="<netlist>"):
    # one subcircuit: its MOS and resistor cards, which the generator draws, and its
    # instances of the file's other subcircuits, which it places
    cells = split(text, source)
    if cell not in cells:
        raise NetlistError(f"{source}: no subcircuit {cell}")
    _, ports, lines = cells[cell]
    subckt, fingers = Subckt(cell, ports), {}
    for line in lines:
        if line.startswith("*"):
            found = finger_count(cell, line)
            if found:
                fingers[found[0]] = found[1]
            continue
        tokens = line.split()
        name = tokens[0]
        if name in subckt.devices or name in subckt.instances:
            raise NetlistError(f"{cell}: {name}: instance named twice")
        if not name.upper().startswith("X"):
            raise NetlistError(f"{cell}: {name}: only X cards are read, not {name[0]}")
        words = [token for token in tokens[1:] if "=" not in token]
        if not words:
            raise NetlistError(f"{cell}: {name}: card with no model or subcircuit")
        if words[-1] in MODELS:
            subckt.devices[name] = device(cell, tokens, fingers)
            continue
        if RESISTOR.match(words[-1]):
            subckt.devices[name] = resistor(cell, tokens)
            continue
        if words[-1] not in cells:
            raise NetlistError(f"{cell}: {name}: model {words[-1]} is neither one the generator "
                               f"draws nor a subcircuit of the file")
        other = cells[words[-1]][1]
        if len(words) - 1 != len(other):
            raise NetlistError(f"{cell}: {name}: {len(words) - 1} nets for the {len(other)} ports "
                               f"of {words[-1]}")
        subckt.instances[name] = Instance(name, words[-1], dict(zip(other, words[:-1])))
    return subckt


def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None
    return parse(text, cell, str(path))
