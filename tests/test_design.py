# ----------------------------------------------------------------------------
# test_design.py : block netlist with an extracted cell in place
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES
from pipsah.block import design
from pipsah.checks import block

CASES_DESIGN = CASES / "design"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def written(tmp_path, extracted="extracted.spice", block_case="block.spice"):
    # the case's extraction copied to where signoff extract writes it
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "tha_bootstrap.spice").write_text((CASES_DESIGN / extracted).read_text())
    out = tmp_path / "design" / "pipsah_tha.spice"
    design.write(CASES_DESIGN / block_case, folder, ["tha_bootstrap"], out)
    return out


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_extracted_cell_in_place(tmp_path):
    out = written(tmp_path)
    text = out.read_text()
    assert "XMSW" not in text and "Rw0 g g__label2xt0 12.5" in text

    # both halves reach the extracted devices, the other cells stay as drawn
    subckts = block.parse(out, skip_passives=True)
    assert sorted(subckts) == ["pipsah_tha", "tha_boost", "tha_bootstrap"]
    leaves = {leaf.name: leaf.nodes for leaf in block.leaves(subckts)}
    assert leaves["xbootp.x0"] == ["vinp", "xbootp.g__label2xt0", "bp", "xbootp.bb__label4xt1"]
    assert leaves["xbootn.x2"] == ["btn", "bbn"]
    assert leaves["xmextra"] == ["voutp", "ph1", "vcm", "vss"]
    assert len(leaves) == 7


@pytest.mark.parametrize("extracted, says", [
    ("ports_swapped.spice", "has ports vin b g bb bt d kg rst ph1 ph1b vddi vss, the block's "
                            "vin b g bt bb d kg rst ph1 ph1b vddi vss"),
    ("twice.spice", ".subckt tha_bootstrap is defined twice"),
    ("other_name.spice", "no .subckt tha_bootstrap"),
    ("not_flat.spice", "is not flat, it uses tha_boost"),
    ("no_ends.spice", ".subckt tha_bootstrap has no .ends"),
])
def test_extraction_refused(tmp_path, extracted, says):
    with pytest.raises(design.DesignError) as caught:
        written(tmp_path, extracted)
    assert says in str(caught.value)
    assert "tha_bootstrap.spice" in str(caught.value)


@pytest.mark.parametrize("block_case, says", [
    ("block_twice.spice", ".subckt tha_bootstrap is defined twice"),
    ("block_without_cell.spice", "block_without_cell.spice: no .subckt tha_bootstrap"),
])
def test_block_refused(tmp_path, block_case, says):
    with pytest.raises(design.DesignError) as caught:
        written(tmp_path, block_case=block_case)
    assert says in str(caught.value)


def test_missing_extraction_stops(tmp_path, capsys):
    out = tmp_path / "pipsah_tha.spice"
    status = design.main(["tha_bootstrap", "--block", str(CASES_DESIGN / "block.spice"),
                          "--extracted", str(tmp_path), "--out", str(out)])
    assert status == 1
    assert "no extraction of tha_bootstrap (run signoff extract)" in capsys.readouterr().err
    assert not out.exists()


def test_continuation_without_card(tmp_path):
    path = tmp_path / "loose.spice"
    path.write_text("+ vin b g\n.subckt tha_bootstrap vin\n.ends\n")
    with pytest.raises(design.DesignError, match="continuation line without a card"):
        design.definitions(design.read(path, "netlist"), path)


# ----------------------------------------------------------------------------
# Branches of the phase wires
# ----------------------------------------------------------------------------
def branched(tmp_path, halves, nets=("ph1", "ph1b")):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "tha_bootstrap.spice").write_text((CASES_DESIGN / "extracted.spice").read_text())
    out = tmp_path / "pipsah_tha.spice"
    design.write(CASES_DESIGN / "block.spice", folder, ["tha_bootstrap"], out, nets, halves)
    return out


def test_each_half_takes_its_branch(tmp_path):
    out = branched(tmp_path, {"xbootp": "p", "xbootn": "n"})
    leaves = {leaf.name: leaf.nodes for leaf in
              block.leaves(block.parse(out, skip_passives=True))}
    cards = {line.split()[0]: line.split() for line in out.read_text().splitlines()
             if line.startswith("XBOOT")}
    assert cards["XBOOTP"][9:11] == ["ph1_p", "ph1b_p"]
    assert cards["XBOOTN"][9:11] == ["ph1_n", "ph1b_n"]
    # the rest of the top level keeps the clock's own net
    assert leaves["xmextra"] == ["voutp", "ph1", "vcm", "vss"]


@pytest.mark.parametrize("halves, nets, says", [
    ({"xbootp": "p", "xbootq": "n"}, ("ph1",), "no instance xbootq"),
    ({"xbootp": "p"}, ("ph1", "ph2"), "XBOOTP is not on ph2"),
])
def test_branch_refused(tmp_path, halves, nets, says):
    with pytest.raises(design.DesignError, match=says):
        branched(tmp_path, halves, nets)


def test_half_without_suffix_refused(capsys):
    status = design.main(["tha_bootstrap", "--branch", "ph1", "--half", "XBOOTP="])
    assert status == 1
    assert "is not INSTANCE=SUFFIX" in capsys.readouterr().err
