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


# ----------------------------------------------------------------------------
# Interdigitated pair
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, passes", [
    ("pair_matched", True),
    ("pair_area_a_past", False), ("pair_area_a_inside", True),
    ("pair_area_b_past", False), ("pair_area_b_inside", True),
    ("pair_relative_a_past", False), ("pair_relative_a_inside", True),
    ("pair_relative_b_past", False), ("pair_relative_b_inside", True),
    ("pair_absolute_a_past", False), ("pair_absolute_a_inside", True),
    ("pair_absolute_b_past", False), ("pair_absolute_b_inside", True),
    ("pair_one_side_a_past", False), ("pair_one_side_a_inside", True),
    ("pair_one_side_b_past", False), ("pair_one_side_b_inside", True),
    ("pair_substrate_a_past", False),
])
def test_pair_limits(name, passes):
    passed, report = matching.check(NETLISTS / f"{name}.spice")
    assert passed is passes
    assert len(report) == 9
    assert sum(line.startswith("FAIL") for line in report) == (0 if passes else 1)


def test_pair_report_lines():
    path = NETLISTS / "pair_matched.spice"
    passed, report = matching.check(path)
    assert passed
    assert [line.split(": ", 1)[1].split(" ", 1)[0] for line in report] == [
        "drain", "C(da,ga)", "C(da,gb)", "C(da,s)", "C(da,vss)", "C(ga,s)", "C(ga,vss)",
        "C(da,db)", "C(ga,gb)"]
    assert report[0] == (f"pass {path}: drain junction area, da 0.5000 um2, db 0.5000 um2, "
                         f"0.00% apart (limit 2% of the smaller)")
    assert report[2] == (f"pass {path}: C(da,gb) 0.090 fF, C(db,ga) 0.090 fF, 0.000 fF apart "
                         f"(limit 0.050 fF, 5% of the smaller or 0.05 fF)")
    assert report[7] == f"note {path}: C(da,db) 0.800 fF, its own twin, not compared"


def test_pair_limits_of_the_smaller():
    # 2.101 against 2 is 5.05% of the smaller and 4.81% of the larger
    assert matching.twin_matched(2.099e-15, 2e-15)
    assert matching.twin_matched(2e-15, 2.099e-15)
    assert not matching.twin_matched(2.101e-15, 2e-15)
    assert not matching.twin_matched(2e-15, 2.101e-15)

    # below 1 fF the 0.05 fF floor rules, zero included
    assert matching.twin_matched(0.049e-15, 0.0)
    assert matching.twin_matched(0.0, 0.049e-15)
    assert not matching.twin_matched(0.051e-15, 0.0)
    assert not matching.twin_matched(0.0, 0.051e-15)


def pair_figures_rounded(name):
    areas, caps = matching.pair_figures(NETLISTS / f"{name}.spice")
    return ({net: round(area, 6) for net, area in areas.items()},
            {"-".join(sorted(pair)): round(farad * 1e15, 6) for pair, farad in caps.items()})


def test_pair_substrate_counted_with_vss():
    # da: 1 fF to vss and 0.2 fF to the substrate; db: 0.9 and 0.3
    areas, caps = pair_figures_rounded("pair_matched")
    assert areas == {"da": 0.5, "db": 0.5}
    assert caps["da-vss"] == 1.2
    assert caps["db-vss"] == 1.2
    assert "untied_substrate" not in " ".join(caps)


def test_pair_area_as_the_cards_carry_it():
    # a dummy with both sides on da adds its ad and its as
    areas, _ = pair_figures_rounded("pair_dummy_on_drain")
    assert areas == {"da": 0.8, "db": 0.5}


@pytest.mark.parametrize("name, says", [
    ("pair_garbled_area", ":7: value '0.25x' is not a number"),
    ("pair_garbled_cap", ":16: value '1fx' is not a number"),
    ("pair_missing_drain", "net db not in the netlist"),
    ("pair_no_area", ":6: X1 carries no ad on da"),
    ("pair_three_nodes", ":6: X1 is not a d g s b device card"),
    ("pair_no_drain_cap", "no capacitance found for db to vss"),
    ("pair_loose_net", "net untied_substrate is neither a port nor tied to vss or 0"),
    ("pair_both_kinds", "ports da db ga gb s vss a_top a_bot are not those of a MiM array or of a pair"),
    ("pair_neither_kind", "ports a b g vss are not those of a MiM array or of a pair"),
])
def test_pair_input_refused(name, says):
    with pytest.raises(matching.NetlistError) as caught:
        matching.check(NETLISTS / f"{name}.spice")
    assert says in str(caught.value)


def test_pair_exit_status():
    matched = str(NETLISTS / "pair_matched.spice")
    assert matching.main([matched, str(NETLISTS / "matched.spice")]) == 0
    assert matching.main([matched, str(NETLISTS / "pair_area_b_past.spice")]) == 1
    assert matching.main([matched, str(NETLISTS / "pair_no_area.spice")]) == 1
