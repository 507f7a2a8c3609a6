# ----------------------------------------------------------------------------
# test_junction_extracted.py : card junction areas against Magic's extraction
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from conftest import CASES, ROOT
from pipsah.checks import matching
from pipsah.checks.matching import NetlistError, value
from pipsah.prims import mos

NETLISTS = ROOT / "build" / "signoff" / "pipsah" / "netlists"
CASES_JUNCTION = CASES / "junction"
CELLS = ("nsw", "tgate", "npair")
TOLERANCE = 0.10      # of the extracted figure
TYPES = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


@dataclasses.dataclass(frozen=True)
class Terminal:
    device: str
    net: str
    kind: str             # nfet or pfet
    area: float           # um2
    perimeter: float      # um
    shorted: bool         # both diffusions of its device on this net


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def terminals(netlist, where):
    # both diffusion terminals of every MOS card of a subcircuit
    found = []
    for device in netlist.devices:
        if device.model not in TYPES or len(device.nodes) != 4:
            raise NetlistError(f"{device.where}: card not understood: {device.name} "
                               f"{' '.join(device.nodes)} {device.model}")
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in device.params]
        if missing:
            raise NetlistError(f"{device.where}: {device.name} has no {', '.join(missing)}")
        values = {key: value(device.params[key], device.where) for key in ("ad", "as", "pd", "ps")}

        drain, _, source, _ = device.nodes
        kind = TYPES[device.model]
        shorted = drain == source
        found.append(Terminal(device.name, drain, kind, values["ad"], values["pd"], shorted))
        found.append(Terminal(device.name, source, kind, values["as"], values["ps"], shorted))
    if not found:
        raise NetlistError(f"{where}: no MOS card")
    return found


def read(path):
    return terminals(matching.read(path), path)


# ----------------------------------------------------------------------------
# Sums and comparison
# ----------------------------------------------------------------------------
def plain_sums(found):
    # area and perimeter on each net and device type
    sums = {}
    for terminal in found:
        key = (terminal.net, terminal.kind)
        area, perimeter = sums.get(key, (0.0, 0.0))
        sums[key] = (area + terminal.area, perimeter + terminal.perimeter)
    return sums


def extracted_sums(found, where):
    # Magic writes the whole node's area and perimeter on one terminal of a
    # device with both diffusions on that node, besides the shares of the
    # other terminals (nsw: as=3.525 on a, the node total in flat.ext, where
    # a plain sum gives 5.99), so on such a net that terminal is the
    # reference. One that falls short of the rest of its net stops the test.
    sums = plain_sums(found)
    for key, (area, perimeter) in sums.items():
        shorted = [terminal for terminal in found
                   if terminal.shorted and (terminal.net, terminal.kind) == key]
        if not shorted:
            continue
        node = max(shorted, key=lambda terminal: terminal.area)
        if node.area < area - node.area or node.perimeter < perimeter - node.perimeter:
            raise NetlistError(f"{where}: no terminal on {key[0]} ({key[1]}) holds the "
                               f"node total")
        sums[key] = (node.area, node.perimeter)
    return sums


def within(ours, theirs):
    return theirs > 0 and abs(ours - theirs) <= TOLERANCE * theirs


def compare(ours, extracted):
    # one row a net, device type and figure: ours, extracted, and whether
    # they agree
    if ours.keys() != extracted.keys():
        raise NetlistError(f"diffusion nets differ: cards {sorted(ours)}, "
                           f"extraction {sorted(extracted)}")
    rows = []
    for key in sorted(ours):
        for index, figure in enumerate(("area", "perimeter")):
            mine, theirs = ours[key][index], extracted[key][index]
            rows.append((*key, figure, mine, theirs, within(mine, theirs)))
    return rows


def card_sums(name, kit):
    where = f"{name} cards"
    return plain_sums(terminals(matching.parse(mos.spice(name, "inline", kit), where), where))


def extraction_sums(name):
    path = NETLISTS / f"{name}.spice"
    return extracted_sums(read(path), path)


# ----------------------------------------------------------------------------
# Against the sign-off run
# ----------------------------------------------------------------------------
@pytest.mark.signoff_netlist
@pytest.mark.parametrize("name", CELLS)
def test_cards_against_extraction(name, kit):
    rows = compare(card_sums(name, kit), extraction_sums(name))
    for net, kind, figure, mine, theirs, _ in rows:
        print(f"{name} {net} {kind} {figure}: cards {mine:.4f}, extracted {theirs:.4f}, "
              f"{(mine - theirs) / theirs:+.2%}")
    assert all(row[-1] for row in rows), rows


@pytest.mark.signoff_netlist
@pytest.mark.parametrize("widening, passes", [(30, False), (20, True)])
def test_wrong_inner_strip(widening, passes, kit, monkeypatch):
    # inner strips of 0.31 um instead of 0.28 um put 10.7% more area on net
    # b of nsw, which holds inner strips only; 0.30 um adds 7.1%
    drawn = mos.finger_geometry

    def widened(*args, **kwargs):
        geometry = drawn(*args, **kwargs)
        return dataclasses.replace(geometry, inner=geometry.inner + widening)

    monkeypatch.setattr(mos, "finger_geometry", widened)
    rows = compare(card_sums("nsw", kit), extraction_sums("nsw"))
    failed = [row[:3] for row in rows if not row[-1]]
    assert failed == ([] if passes else [("b", "nfet", "area")])


# ----------------------------------------------------------------------------
# Small netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["node_total_first", "node_total_last"])
def test_node_total_in_either_order(name):
    # DAAD on 2.5 um: net a holds both end strips and two inner strips
    path = CASES_JUNCTION / f"{name}.spice"
    sums = extracted_sums(read(path), path)
    assert sums == {("a", "nfet"): pytest.approx((2.825, 22.24)),
                    ("b", "nfet"): pytest.approx((0.7, 5.56))}


@pytest.mark.parametrize("name, says", [
    ("no_node_total", "no terminal on a (nfet) holds the node total"),
    ("garbled_value", "is not a number"),
    ("missing_ps", "X1 has no ps"),
    ("unknown_card", "card not understood"),
    ("no_subckt", "no .subckt card"),
    ("absent", "extracted netlist not found"),
])
def test_netlist_refused(name, says):
    path = CASES_JUNCTION / f"{name}.spice"
    with pytest.raises(NetlistError) as caught:
        extracted_sums(read(path), path)
    assert says in str(caught.value)


@pytest.mark.parametrize("ours, passes", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
])
def test_ten_percent_of_the_extracted_figure(ours, passes):
    rows = compare({("a", "nfet"): (ours, 2.0)}, {("a", "nfet"): (1.0, 2.0)})
    assert [row[-1] for row in rows] == [passes, True]


def test_net_on_one_side_only_refused():
    with pytest.raises(NetlistError) as caught:
        compare({("a", "nfet"): (1.0, 2.0), ("b", "pfet"): (1.0, 2.0)},
                {("a", "nfet"): (1.0, 2.0)})
    assert "diffusion nets differ" in str(caught.value)


def test_empty_extracted_figure_fails():
    assert not within(0.0, 0.0)
