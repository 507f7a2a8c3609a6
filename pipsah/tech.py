# ----------------------------------------------------------------------------
# tech.py : SKY130 layers and rule values from the kit
# ----------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class TechError(Exception):
    pass


# ----------------------------------------------------------------------------
# What the generators use
# ----------------------------------------------------------------------------
# layer name: Magic's calma name
LAYERS = {
    "met1":     "MET1",
    "met1.pin": "MET1PIN",
    "via1":     "VIA1",
    "met2":     "MET2",
    "met2.pin": "MET2PIN",
    "via2":     "VIA2",
    "met3":     "MET3",
    "met3.pin": "MET3PIN",
    "via3":     "VIA3",
    "met4":     "MET4",
    "met4.pin": "MET4PIN",
    "capm":     "CAPM",
}

# rule name: the decks that state it (klayout, magic)
RULES = {
    "m1.1":      ("klayout",),
    "m1.2":      ("klayout",),
    "m2.1":      ("klayout",),
    "m2.2":      ("klayout",),
    "m2.4":      ("klayout",),
    "m2.5":      ("klayout",),
    "m3.1":      ("klayout",),
    "m3.2":      ("klayout",),
    "m3.3cd":    ("klayout",),
    "m3.4":      ("klayout",),
    "m4.1":      ("klayout",),
    "m4.2":      ("klayout",),
    "m4.3":      ("klayout",),
    "m4.5ab":    ("klayout",),
    "via.1a_a":  ("klayout",),
    "via.2":     ("klayout",),
    "via.4a":    ("klayout",),
    "via.5a":    ("klayout",),
    "via2.1a_a": ("klayout",),
    "via2.2":    ("klayout",),
    "via2.4":    ("klayout",),
    "via2.5":    ("klayout",),
    "via3.1_a":  ("klayout",),
    "via3.2":    ("klayout",),
    "via3.4":    ("klayout",),
    "via3.5":    ("klayout",),
    "capm.1":    ("klayout", "magic"),
    "capm.2a":   ("klayout", "magic"),
    "capm.2b":   ("klayout",),
    "capm.3":    ("klayout", "magic"),
    "capm.4":    ("klayout",),
    "capm.5":    ("klayout",),
    "capm.8":    ("magic",),
    "capm.11":   ("klayout", "magic"),
}


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------
def kit_files(kit, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    if not str(root):
        raise TechError("PDK_ROOT is not set")
    base = root / kit / "libs.tech"
    magic = base / "magic" / f"{kit}.tech"
    klayout = base / "klayout" / "drc" / f"{kit}_mr.drc"
    for path in (magic, klayout):
        if not path.is_file():
            raise TechError(f"kit {kit!r}: {path} not found under PDK_ROOT={root}")
    return magic, klayout


def _magic_statements(text):
    # join continuation lines, drop comments
    joined = re.sub(r"\\\n", " ", text)
    for line in joined.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            yield line


def read_magic_layers(text):
    layers = {}
    for line in _magic_statements(text):
        match = re.fullmatch(r"calma\s+(\w+)\s+(\d+)\s+(\d+)", line)
        if match:
            layers.setdefault(match[1], (int(match[2]), int(match[3])))
    return layers


def read_magic_rules(text):
    # a value in nm, the first bare number of a rule statement whose
    # message ends in the rule name in parentheses
    rules = {}
    for line in _magic_statements(text):
        match = re.match(r'([^"]*)"[^"]*\(([\w.]+)[^"]*"', line)
        if not match:
            continue
        numbers = [token for token in match[1].split() if token.isdigit()]
        if numbers:
            rules.setdefault(match[2], int(numbers[0]))
    return rules


def read_klayout_rules(text):
    # the deck's message carries each value as "NAME : ... : VALUEum"
    rules = {}
    for match in re.finditer(r'output\("([\w.]+)",\s*"[^"]*:\s*([\d.]+)\s*um"', text):
        rules.setdefault(match[1], round(float(match[2]) * 1000))
    return rules


# ----------------------------------------------------------------------------
# Technology
# ----------------------------------------------------------------------------
@dataclass
class Tech:
    kit: str
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)

    def layer(self, name):
        return self.layers[name]

    def rule(self, name):
        # in nm
        return self.rules[name]


def load(kit=None, pdk_root=None):
    kit = kit or os.environ.get("PDK", "sky130A")
    magic_path, klayout_path = kit_files(kit, pdk_root)
    magic_text = magic_path.read_text(errors="replace")
    klayout_text = klayout_path.read_text(errors="replace")

    calma = read_magic_layers(magic_text)
    found = {"magic": read_magic_rules(magic_text),
             "klayout": read_klayout_rules(klayout_text)}

    tech = Tech(kit)
    for name, calma_name in LAYERS.items():
        if calma_name not in calma:
            raise TechError(f"kit {kit!r}: layer {calma_name} not in {magic_path}")
        tech.layers[name] = calma[calma_name]

    for name, decks in RULES.items():
        values = {deck: found[deck][name] for deck in decks if name in found[deck]}
        missing = [deck for deck in decks if deck not in values]
        if missing:
            raise TechError(f"kit {kit!r}: rule {name} not found in the {', '.join(missing)} deck")
        # the stricter deck wins
        tech.rules[name] = max(values.values())
        tech.sources[name] = values
    return tech


if __name__ == "__main__":
    loaded = load()
    for rule_name in RULES:
        print(f"{rule_name:10s} {loaded.rules[rule_name]:6d} nm  {loaded.sources[rule_name]}")
