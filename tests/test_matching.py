# ----------------------------------------------------------------------------
# test_matching.py : MiM group parasitics check on small netlists
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES
from pipsah.checks import matching

NETLISTS = CASES / "matching"


def figures_fF(name):
    found = matching.figures(NETLISTS / f"{name}.spice")
    return {key: round(farad * 1e15, 6) for key, farad in found.items()}


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, passes", [
    ("matched", True),
    ("top_a_past", False), ("top_a_inside", True),
    ("top_b_past", False), ("top_b_inside", True),
    ("bot_a_past", False), ("bot_a_inside", True),
    ("bot_b_past", False), ("bot_b_inside", True),
    ("cross_a_past", False), ("cross_a_inside", True),
    ("cross_b_past", False), ("cross_b_inside", True),
])
def test_two_percent_limit(name, passes):
    passed, report = matching.check(NETLISTS / f"{name}.spice")
    assert passed is passes
    assert len(report) == 3
    assert sum(line.startswith("FAIL") for line in report) == (0 if passes else 1)


def test_limit_is_of_the_smaller_figure():
    # 2.0408 against 2 is 2.04% of the smaller and 1.9992% of the larger
    assert matching.matched(2.039, 2.0)
    assert matching.matched(2.0, 2.039)
    assert not matching.matched(2.0408, 2.0)
    assert not matching.matched(2.0, 2.0408)


# ----------------------------------------------------------------------------
# Summing
# ----------------------------------------------------------------------------
def test_substrate_counted_with_vss():
    # a_top: 10 fF to vss and 2 fF to the substrate; b_top: 9 and 3
    found = figures_fF("matched")
    assert found == {"a_top": 12, "b_top": 12, "a_bot": 50, "b_bot": 50,
                     "a_top-b_bot": 3, "b_top-a_bot": 3}


def test_substrate_tie_at_the_short():
    assert figures_fF("tie_at_limit")["a_top"] == 12


def test_values_with_suffixes():
    assert matching.value("2.5f", "here") == pytest.approx(2.5e-15)
    assert matching.value("1m", "here") == pytest.approx(1e-3)
    assert matching.value("1MEG", "here") == pytest.approx(1e6)
    assert matching.value("3.1e-15", "here") == pytest.approx(3.1e-15)


# ----------------------------------------------------------------------------
# Inputs refused
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, says", [
    ("garbled_value", ":16: value '10fx' is not a number"),
    ("short_card", ":16: card not understood"),
    ("unknown_card", ":16: card not understood"),
    ("missing_net", "net b_top not in the netlist"),
    ("no_subckt", "no .subckt card"),
    ("no_cross", "no capacitance found for a_top-b_bot"),
    ("tie_past_limit", "net untied_substrate is neither a port nor tied to vss or 0"),
])
def test_input_refused(name, says):
    with pytest.raises(matching.NetlistError) as caught:
        matching.check(NETLISTS / f"{name}.spice")
    assert says in str(caught.value)


def test_missing_netlist_fails(tmp_path, capsys):
    path = tmp_path / "mim_8x8.spice"
    assert matching.main([str(path)]) == 1
    assert f"FAIL {path}: extracted netlist not found" in capsys.readouterr().out


def test_exit_status():
    assert matching.main([str(NETLISTS / "matched.spice")]) == 0
    assert matching.main([str(NETLISTS / "matched.spice"), str(NETLISTS / "top_b_past.spice")]) == 1
    assert matching.main([]) == 2
