# ----------------------------------------------------------------------------
# test_tech.py : kit lookup and rule values
# ----------------------------------------------------------------------------
import pytest

from pipsah import tech


def fake_kit(root, drop=None):
    # a kit named nokit with every layer and rule the loader asks for,
    # less the Magic rule named in drop
    base = root / "nokit" / "libs.tech"
    (base / "magic").mkdir(parents=True)
    (base / "klayout" / "drc").mkdir(parents=True)

    magic = [f"calma {calma} {number} 20" for number, calma in enumerate(tech.LAYERS.values(), 1)]
    klayout = []
    for name, decks in tech.RULES.items():
        if "magic" in decks and name != drop:
            magic.append(f'width *layer 500 "rule value < %d ({decks["magic"]})"')
        if "klayout" in decks:
            own = decks["klayout"]
            klayout.append(f'layer.output("{own}", "{own} : rule value : 0.5um")')
    (base / "magic" / "nokit.tech").write_text("\n".join(magic) + "\n")
    (base / "klayout" / "drc" / "nokit_mr.drc").write_text("\n".join(klayout) + "\n")


def test_unknown_kit(pdk_root):
    with pytest.raises(tech.TechError) as caught:
        tech.load("nokit")
    assert "nokit" in str(caught.value)


def test_sky130_mim_rules(pdk_root):
    kit = tech.load("sky130A")
    assert kit.rule("capm.11") == 1340
    assert kit.sources["capm.11"] == {"klayout": 500, "magic": 1340}
    assert kit.rule("capm.3") == 140


def test_fake_kit_loads(tmp_path):
    fake_kit(tmp_path)
    kit = tech.load("nokit", pdk_root=tmp_path)
    assert kit.rule("capm.11") == 500
    assert kit.rule("capm.8") == 500


def test_deck_missing_rule(tmp_path):
    fake_kit(tmp_path, drop="capm.11")
    with pytest.raises(tech.TechError) as caught:
        tech.load("nokit", pdk_root=tmp_path)
    assert "capm.11" in str(caught.value)
    assert "magic" in str(caught.value)


def test_sky130_front_end_rules(pdk_root):
    # Magic and the KLayout deck name these rules differently
    kit = tech.load("sky130A")
    assert kit.sources["difftap.3"] == {"klayout": 270, "magic": 270}
    assert kit.sources["licon.1"] == {"klayout": 170, "magic": 170}
    assert kit.rule("licon.9") == 235
    assert kit.rule("difftap.2") == 420


def test_deck_missing_renamed_rule(tmp_path):
    fake_kit(tmp_path, drop="difftap.3")
    with pytest.raises(tech.TechError) as caught:
        tech.load("nokit", pdk_root=tmp_path)
    assert "difftap.3" in str(caught.value)
    assert "diff/tap.3" in str(caught.value)
