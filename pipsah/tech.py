# ----------------------------------------------------------------------------
# tech.py : SKY130 layers and rule values from the kit
# ----------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class TechError(Exception):
    pass


def need(holds, value, rules):
    # a design value that breaks a kit rule stops the generator
    if not holds:
        raise TechError(f"{value} breaks {rules} of this kit")


# ----------------------------------------------------------------------------
# What the generators use
# ----------------------------------------------------------------------------
# layer name: Magic's calma name
LAYERS = {
    "nwell":    "NWELL",
    "dnwell":   "DNWELL",
    "diff":     "DIFF",
    "tap":      "TAP",
    "nsdm":     "NSDM",
    "psdm":     "PSDM",
    "npc":      "NPC",
    "poly":     "POLY",
    "licon":    "CONT",
    "li":       "LI",
    "mcon":     "MCON",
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
    "rpm":      "RPM",
    "lvtn":     "LVTN",
    "polyres":  "POLYRES",
}

# rule name: the decks that state it, each with its own name for the rule
# (Magic writes diff/tap.3 and met1.4 where the KLayout deck writes
# difftap.3 and m1.4)
def _both(name):
    return {"klayout": name, "magic": name}


RULES = {
    # front end
    "difftap.1":  {"klayout": "difftap.1_a", "magic": "diff/tap.1"},
    "difftap.2":  {"magic": "diff/tap.2"},
    "difftap.3":  {"klayout": "difftap.3", "magic": "diff/tap.3"},
    "difftap.9":  {"magic": "diff/tap.9"},
    "difftap.10": {"magic": "diff/tap.10"},
    "difftap.11": {"magic": "diff/tap.11"},
    "nwell.1":    _both("nwell.1"),
    "nwell.2a":   _both("nwell.2a"),
    "nwell.6":    {"klayout": "nwell.6"},
    "dnwell.2":   {"klayout": "dnwell.1", "magic": "dnwell.2"},
    "dnwell.3":   {"klayout": "dnwell.2", "magic": "dnwell.3"},
    "nwell.7":    {"magic": "nwell.7"},
    "nsdm.2":     {"klayout": "nsdm.2"},
    "psdm.2":     {"klayout": "psdm.2"},
    "psd.5a":     {"magic": "psd.5a"},
    "nsd.5a":     {"magic": "nsd.5a"},
    "npc.1":      {"klayout": "npc.1"},
    "npc.2":      {"klayout": "npc.2"},
    "poly.1a":    _both("poly.1a"),
    "poly.1b":    {"magic": "poly.1b"},
    "lvtn.1a":    {"klayout": "lvtn.1a"},
    "lvtn.2":     {"klayout": "lvtn.2"},
    "poly.2":     _both("poly.2"),
    "poly.4":     {"magic": "poly.4"},
    "poly.5":     {"magic": "poly.5"},
    "poly.7":     {"magic": "poly.7"},
    "poly.8":     {"magic": "poly.8"},
    "licon.1":    {"klayout": "licon.3", "magic": "licon.1"},
    "licon.2":    _both("licon.2"),
    "licon.4":    {"klayout": "licon.4"},
    "licon.5a":   {"magic": "licon.5a"},
    "licon.5c":   {"magic": "licon.5c"},
    "licon.7":    {"magic": "licon.7"},
    "licon.8":    {"magic": "licon.8"},
    "licon.8a":   {"magic": "licon.8a"},
    "licon.9":    {"magic": "licon.9"},
    "licon.11":   {"magic": "licon.11"},
    "licon.14":   {"magic": "licon.14"},
    "li.1":       _both("li.1"),
    "li.3":       _both("li.3"),
    "li.5":       _both("li.5"),
    "ct.1":       {"klayout": "ct.1_a", "magic": "mcon.1"},
    "ct.2":       {"klayout": "ct.2", "magic": "mcon.2"},
    "m1.4":       {"magic": "met1.4"},
    "m1.5":       {"klayout": "m1.5", "magic": "met1.5"},

    # back end
    "m1.1":      {"klayout": "m1.1"},
    "m1.2":      {"klayout": "m1.2"},
    "m2.1":      {"klayout": "m2.1"},
    "m2.2":      {"klayout": "m2.2"},
    "m2.4":      {"klayout": "m2.4"},
    "m2.5":      {"klayout": "m2.5"},
    "m3.1":      {"klayout": "m3.1"},
    "m3.2":      {"klayout": "m3.2"},
    "m3.3cd":    {"klayout": "m3.3cd"},
    "m3.4":      {"klayout": "m3.4"},
    "m4.1":      {"klayout": "m4.1"},
    "m4.2":      {"klayout": "m4.2"},
    "m4.3":      {"klayout": "m4.3"},
    "m4.5ab":    {"klayout": "m4.5ab"},
    "via.1a_a":  {"klayout": "via.1a_a"},
    "via.2":     {"klayout": "via.2"},
    "via.4a":    {"klayout": "via.4a"},
    "via.5a":    {"klayout": "via.5a"},
    "via2.1a_a": {"klayout": "via2.1a_a"},
    "via2.2":    {"klayout": "via2.2"},
    "via2.4":    {"klayout": "via2.4"},
    "via2.5":    {"klayout": "via2.5"},
    "via3.1_a":  {"klayout": "via3.1_a"},
    "via3.2":    {"klayout": "via3.2"},
    "via3.4":    {"klayout": "via3.4"},
    "via3.5":    {"klayout": "via3.5"},
    "capm.1":    _both("capm.1"),
    "capm.2a":   _both("capm.2a"),
    "capm.2b":   {"klayout": "capm.2b"},
    "capm.3":    _both("capm.3"),
    "capm.4":    {"klayout": "capm.4"},
    "capm.5":    {"klayout": "capm.5"},
    "capm.8":    {"magic": "capm.8"},
    "capm.11":   _both("capm.11"),

    # precision resistor
    # Magic names a combined rule by its first part, so these carry a name
    # of their own: head width (licon.1b + 2 li.5), head past the body
    # (licon.1c + li.5) and body to N+ diffusion (rpm.3 + rpm.6 + nsd.5a)
    "rpm.1a":     {"klayout": "rpm.1a"},
    "res.head":   {"magic": "licon.1b"},
    "res.extend": {"magic": "licon.1c"},
    "res.ndiff":  {"magic": "rpm.3"},
    "res.diff":   {"magic": "poly.9"},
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
        match = re.match(r'([^"]*)"[^"]*\(([\w./]+)[^"]*"', line)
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
        values = {deck: found[deck][own] for deck, own in decks.items() if own in found[deck]}
        missing = [f"{deck} deck (as {own})" for deck, own in decks.items() if deck not in values]
        if missing:
            raise TechError(f"kit {kit!r}: rule {name} not found in the {', '.join(missing)}")
        # the stricter deck wins
        tech.rules[name] = max(values.values())
        tech.sources[name] = values
    return tech


if __name__ == "__main__":
    loaded = load()
    for rule_name in RULES:
        print(f"{rule_name:10s} {loaded.rules[rule_name]:6d} nm  {loaded.sources[rule_name]}")
