# ----------------------------------------------------------------------------
# test_loads.py : extracted loads of the boosted nets on small netlists
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, ROOT
from pipsah.analysis import loads
from pipsah.analysis.loads import LoadError

CASES_LOADS = CASES / "loads"

# cell.spice by hand, fF and um2:
#   g   vss 1.5 (Cw0) + 0.25 (Cw1, substrate tied by Rsubstrate), bt 0.2
#       (Cw3), d 0.3 (Cw9, suffix F); Cw2 lies between two pieces of g;
#       drains of X1 0.8 and X3 0.5
#   bt  g 0.2, bb 2.0 (Cw4, 0.002p), vss 3.5 (Cw5, a piece of vss); X1 source
#       0.9 and X6 source 0.15 on a piece of bt; X1's bulk and the MiM X2 do
#       not count
#   bb  bt 2.0, vddi 5.2 (Cw6), vss 0.8 (Cw7, 800a to node 0); X5 drain 0.2
#   d   vss 1.1 (Cw8, plain exponent), g 0.3; X3 source 0.6, X4 drain 0.25
BY_HAND = {
    "g":  ({"vss": 1.75, "bt": 0.2, "d": 0.3}, 1.3),
    "bt": ({"g": 0.2, "bb": 2.0, "vss": 3.5}, 1.05),
    "bb": ({"bt": 2.0, "vddi": 5.2, "vss": 0.8}, 0.2),
    "d":  ({"vss": 1.1, "g": 0.3}, 0.85),
}
BLOCK_NAMES = {"g": "gp", "bt": "btp", "bb": "bbp", "d": "dp"}


def in_femtofarad(found):
    return {net: ({end: farad * 1e15 for end, farad in entry.ends.items()}, entry.junction)
            for net, (_, entry) in found.items()}


def approximately(found, expected):
    for net, (ends, junction) in expected.items():
        assert found[net][0] == pytest.approx(ends, abs=1e-9), net
        assert found[net][1] == pytest.approx(junction, abs=1e-9), net
    assert sorted(found) == sorted(expected)


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
def test_cell_sums_by_hand():
    found = loads.loads(loads.read(CASES_LOADS / "cell.spice"))
    assert {net: sized for net, (sized, _) in found.items()} == BLOCK_NAMES
    approximately(in_femtofarad(found), BY_HAND)


def test_block_sums_by_hand():
    # the same cards with the p half's names in a block
    found = loads.loads(loads.read(CASES_LOADS / "block.spice"))
    expected = {BLOCK_NAMES[net]: ({BLOCK_NAMES.get(end, end): value for end, value in ends.items()},
                                   junction) for net, (ends, junction) in BY_HAND.items()}
    approximately(in_femtofarad(found), expected)


@pytest.mark.parametrize("case, says", [
    ("garbled_value.spice", "value '2e-16q' is not a number"),
    ("short_card.spice", "card not understood: Cw3 g bt__label3xt0"),
    ("no_d.spice", "net d is not in the netlist"),
    ("no_ad.spice", "X3 has no ad"),
    ("two_subckts.spice", "a second .subckt, the netlist is not flat"),
    ("absent.spice", "no extracted netlist"),
])
def test_netlist_refused(case, says):
    with pytest.raises(LoadError) as caught:
        loads.loads(loads.read(CASES_LOADS / case))
    assert says in str(caught.value)


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------
def test_estimates_of_the_case():
    found = loads.estimates(CASES_LOADS / "sizing.rst")
    assert found["bbp"] == {"junction": 1.42, "well": 52.9, "plate": 19.1, "wire": 15.0, "total": 87.0}
    assert sorted(found) == ["bbp", "btp", "dp", "gp"]


def test_estimates_of_the_generated_report():
    # the parser must keep up with the report that make writes, whose added
    # load is the sum of the estimates or the extraction's figure, whichever
    # is the larger
    found = loads.estimates(ROOT / "doc" / "sizing.rst")
    for entry in found.values():
        assert entry["total"] >= entry["wire"] + entry["well"] + entry["plate"] - 0.11


@pytest.mark.parametrize("case, says", [
    ("sizing_no_dp.rst", "no row for dp"),
    ("sizing_garbled.rst", "loads row not understood"),
    ("cell.spice", "0 sections titled"),
    ("absent.rst", "no sizing report"),
])
def test_estimates_refused(case, says):
    with pytest.raises(LoadError, match=says):
        loads.estimates(CASES_LOADS / case)


def test_report_prints_both(capsys):
    status = loads.main([str(CASES_LOADS / "cell.spice"), "--estimates", str(CASES_LOADS / "sizing.rst")])
    out = capsys.readouterr().out
    assert status == 0
    assert [line.split() for line in out.splitlines() if line.startswith("bb ")][:3] == \
        [["bb", "vss", "0.80"], ["bb", "vddi", "5.20"], ["bb", "bt", "2.00"]]
    summary = [line.split() for line in out.splitlines() if line.startswith("bt ")][-1]
    assert summary == ["bt", "(btp)", "3.50", "5.70", "10.0", "35.3", "0.0", "45.3", "1.05", "3.13"]
