# ----------------------------------------------------------------------------
# test_res.py : resistor string maps, cards and resistance
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import CASES
from pipsah import draw, maps, spice, tech
from pipsah.prims import res
from test_netlist import read_subckt

RES_CASES = CASES / "res"


def devices(placement=None):
    return read_subckt(res.spice("rstring", "inline", placement))


# ----------------------------------------------------------------------------
# Maps
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, line, words", [
    ("unknown.map",  4, "not B"),
    ("two_rows.map", 5, "one row of units, not 2"),
    ("split.map",    4, "dummy between active units"),
    ("dummies.map",  4, "no active unit"),
    ("open_end.map", 4, "ends in a dummy"),
    ("garbled.map",  4, "unknown unit '-'"),
])
def test_map_refused(case, line, words):
    path = RES_CASES / case
    with pytest.raises(maps.MapError) as caught:
        res.read_map(path)
    assert str(caught.value).startswith(f"{path}:{line}:")
    assert words in str(caught.value)


def test_missing_map_refused(tmp_path):
    path = tmp_path / "absent.map"
    with pytest.raises(maps.MapError) as caught:
        res.read_map(path)
    assert str(caught.value) == f"{path}: map file not found"


def test_shortest_string_accepted():
    placement = res.read_map(RES_CASES / "single.map")
    assert res.head_nets(placement) == [("well", "well"), ("a", "b"), ("well", "well")]


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------
def test_one_card_per_unit():
    # DAAAAAAD: six units in series from a to b, a dummy at either end with
    # both heads and its body on the well
    name, ports, cards = devices()
    assert name == "rstring"
    assert ports == ["a", "b", "well"]
    assert len(cards) == 8
    assert all(card[4:] == ["sky130_fd_pr__res_high_po_0p69", "L=10"] for card in cards)
    assert all(card[3] == "well" for card in cards)
    assert cards[0][1:3] == cards[-1][1:3] == ["well", "well"]
    chain = [(card[1], card[2]) for card in cards[1:-1]]
    assert chain == [("a", "n1"), ("n1", "n2"), ("n2", "n3"),
                     ("n3", "n4"), ("n4", "n5"), ("n5", "b")]


def test_odd_string_turns_at_alternate_ends():
    # three units: up, down, up, so b lands on the top head of the third
    placement = res.read_map(RES_CASES / "odd.map")
    heads = res.head_nets(placement)
    assert heads == [("well", "well"), ("well", "well"), ("a", "n1"),
                     ("n2", "n1"), ("n2", "b"), ("well", "well")]
    _, _, cards = devices(placement)
    assert [card[1:3] for card in cards[2:5]] == [["a", "n1"], ["n1", "n2"], ["n2", "b"]]


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def layer(layout, kit, name):
    return db.Region(layout.top_cell().begin_shapes_rec(draw.layer_index(layout, kit, name)))


@pytest.mark.parametrize("case", ["rstring", "odd.map", "single.map"])
def test_every_body_over_the_well(pdk_root, case):
    kit = tech.load("sky130A")
    placement = res.placement_of(case) if case in res.CELLS else res.read_map(RES_CASES / case)
    layout, _ = res.layout_cell("rstring", kit, placement)
    bodies = layer(layout, kit, "polyres")
    assert bodies.count() == placement.width
    assert (bodies - layer(layout, kit, "nwell")).is_empty()
    assert (bodies - layer(layout, kit, "rpm")).is_empty()
    labels = {shape.text.string for shape in layout.top_cell().shapes(
        draw.layer_index(layout, kit, "met1.pin")).each() if shape.is_text()}
    assert labels == {"a", "b", "well"}


# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------
def kit_sheet(pdk_root):
    path = (pdk_root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
            / "sky130_fd_pr__res_high_po.model.spice")
    if not path.is_file():
        pytest.fail(f"{path}: the kit's res_high_po model is missing")
    found = re.search(r"^\+\s*rsheet\s*=\s*([\d.]+)", path.read_text(), re.M)
    if not found:
        pytest.fail(f"{path}: no rsheet line")
    return float(found[1])


def test_string_resistance_against_hand_figure(pdk_root, tmp_path):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice not found on PATH")
    library = pdk_root / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library}: the kit's simulation library is missing")

    # subcircuit as written, 1 V across it, well at a
    (tmp_path / "rstring.spice").write_text(res.spice("rstring", "maps/rstring.map"))
    (tmp_path / "bench.spice").write_text(
        "* rstring end to end\n"
        f"{spice.section(library, 'tt')}\n"
        ".include rstring.spice\n"
        ".options seed=1\n"
        "Xstring a 0 a rstring\n"
        "Vab a 0 1\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "print i(Vab)\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run([ngspice, "-b", "bench.spice"], cwd=tmp_path, capture_output=True,
                         text=True)
    found = re.search(r"^i\(vab\)\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found:
        pytest.fail(f"ngspice gave no current (exit {run.returncode}):\n{run.stdout[-2000:]}"
                    f"\n{run.stderr[-2000:]}")
    measured = -1.0 / float(found[1])
    print(f"rstring at tt: {measured / 1e3:.2f} kOhm")

    # N x rsheet x L / W leaves out two terms of the 0p69 card: its head,
    # 390 ohm a unit, 8.5% of the hand figure, and its body, 491 ohm/um or
    # 339 ohm/sq, 6.8% above the sheet figure; so expect 1.15 times the
    # hand figure, within 15%, which a unit more or less already breaks
    count = sum(1 for letter, _, _ in res.placement_of("rstring").units() if letter == "A")
    hand = count * kit_sheet(pdk_root) * res.LENGTH / res.WIDTH
    assert measured == pytest.approx(1.15 * hand, rel=0.15)
