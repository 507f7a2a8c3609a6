# ----------------------------------------------------------------------------
# test_block.py : block schematic checks and the sizes render
# ----------------------------------------------------------------------------
import json
import subprocess
import sys

import pytest

from conftest import CASES, MAPS, ROOT
from pipsah import maps, schematic, sizing, tech as techfile
from pipsah.checks import block
from pipsah.prims import mim

BLOCK    = CASES / "block"
TEMPLATE = ROOT / "schematic" / "pipsah_tha.spice.j2"
VGS      = ROOT / "benches" / "vgs.sp.j2"
ARRAYS   = {"tha_hold": mim.GROUPS, "tha_out": mim.GROUPS, "tha_boost": mim.ONE_GROUP}
PORTS    = {"vinp", "vinn", "voutp", "voutn", "vcm", "clk", "vdd", "vss"}
PROBED   = {"gp", "gn", "btp", "btn", "bbp", "bbn", "dp", "dn"}

# cards of the rendered schematic that the cases edit
TG_PFET  = "XMTGPP voutn ph1eb vcm vddi "
DIVIDER  = "XRB5 vb_5 vb_6 vddi "


@pytest.fixture(scope="module")
def tech():
    return techfile.load()


def write_sizes(path, values):
    path.write_text(json.dumps({"values": values}))
    return path


def render(folder, tech, values=sizing.DESIGN):
    sizes = write_sizes(folder / "sizes.json", values)
    arrays = []
    for name, groups in ARRAYS.items():
        path = folder / f"{name}.spice"
        path.write_text(mim.spice(name, maps.load(MAPS / f"{name}.map"), f"maps/{name}.map", groups))
        arrays.append(path)
    return schematic.render(TEMPLATE, sizes, arrays, tech)


@pytest.fixture(scope="module")
def rendered(tmp_path_factory, tech):
    return render(tmp_path_factory.mktemp("block"), tech)


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def run(tmp_path, capsys, text=None, netlist=None, benches=(VGS,)):
    if text is not None:
        netlist = tmp_path / "pipsah_tha.spice"
        netlist.write_text(text)
    status = block.main(["--netlist", str(netlist), "--benches", *map(str, benches)])
    return status, capsys.readouterr().out


def failures(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


# ----------------------------------------------------------------------------
# Rendered schematic
# ----------------------------------------------------------------------------
def test_rendered_schematic_passes(rendered, tmp_path, capsys):
    netlist = tmp_path / "rendered.spice"
    netlist.write_text(rendered)
    nets = block.top_nets(block.parse(netlist))
    assert PORTS | PROBED | {"vddi", "clkd", "bp", "bn", "ph1", "ph1e", "ph2"} <= nets
    assert not nets & {"a_top", "a_bot", "b_top", "b_bot"}

    status, output = run(tmp_path, capsys, rendered)
    assert status == 0, output
    assert not failures(output)
    assert "vdd reaches only xrt0, the top unit of the vddi divider" in output
    assert f"top level of pipsah_tha ({', '.join(sorted(PROBED))})" in output


def test_probes_of_vgs_bench():
    found = block.probes(VGS)
    assert {name for _, name in found} == PROBED
    assert len(found) == 14


def test_two_top_units_in_series_pass(tmp_path, tech, capsys):
    status, output = run(tmp_path, capsys, render(tmp_path, tech, {**sizing.DESIGN, "vddi_top": 2}))
    assert status == 0, output
    assert "vdd reaches only xrt0" in output


# ----------------------------------------------------------------------------
# Wells and supply (finding 20)
# ----------------------------------------------------------------------------
def test_gate_well_on_vdd(rendered, tmp_path, capsys):
    status, output = run(tmp_path, capsys, edited(rendered, TG_PFET, "XMTGPP voutn ph1eb vcm vdd "))
    assert status == 1
    assert [line.split(": ", 1)[1] for line in failures(output)] == [
        "pfet xmtgpp has its n-well on vdd, not on vddi, btp or btn",
        "pfet xmtgpp touches vdd, only the top unit of the vddi divider may",
    ]


@pytest.mark.parametrize("body", ["vdd", "btp", "vss"])
def test_resistor_body_off_vddi(rendered, tmp_path, capsys, body):
    # btp holds a pfet's n-well but never a resistor
    status, output = run(tmp_path, capsys, edited(rendered, DIVIDER, f"XRB5 vb_5 vb_6 {body} "))
    assert status == 1
    assert f"resistor xrb5 has its body on {body}, not on vddi" in output
    assert ("xrb5 touches vdd" in output) == (body == "vdd")


def test_pfet_well_on_boost_bottom(rendered, tmp_path, capsys):
    text = edited(rendered, "XMKPP kgp gp btp btp ", "XMKPP kgp gp btp bbp ")
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert "pfet xmkpp has its n-well on bbp" in output


@pytest.mark.parametrize("order", ["before", "after"])
def test_second_card_on_vdd(rendered, tmp_path, capsys, order):
    card = "XMNX vdd ph1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
    top = f"XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L={sizing.DESIGN['vddi_unit_l']:g}\n"
    text = edited(rendered, top, card + top if order == "before" else top + card)
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert [line.split(": ", 1)[1] for line in failures(output)] == [
        "nfet xmnx touches vdd, only the top unit of the vddi divider may"]


def test_second_top_unit(rendered, tmp_path, capsys):
    top = f"XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L={sizing.DESIGN['vddi_unit_l']:g}\n"
    text = edited(rendered, top, top + top.replace("XRT0", "XRT9"))
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert len(failures(output)) == 2
    assert "resistor xrt9 is one of 2 units from vdd to vddi, the divider has one top unit" in output


def test_tap_off_the_top_chain(tmp_path, tech, capsys):
    # a joint of the top chain that also feeds a gate makes it no divider
    text = render(tmp_path, tech, {**sizing.DESIGN, "vddi_top": 2})
    text = edited(text, "XMNCK0 ckb clkd vss vss ", "XMNCK0 ckb vt_1 vss vss ")
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert "resistor xrt0 touches vdd, only the top unit of the vddi divider may" in output


def test_no_top_unit(tmp_path, tech, capsys):
    # the render accepts a divider without a top unit, the check does not
    status, output = run(tmp_path, capsys, render(tmp_path, tech, {**sizing.DESIGN, "vddi_top": 0}))
    assert status == 1
    assert "no card touches vdd, so the vddi divider has no top unit" in output


def test_well_inside_an_array(rendered, tmp_path, capsys):
    text = edited(rendered, ".ends tha_out\n",
                  "XMP9 a_top a_bot vss vss sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.ends tha_out\n")
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert "pfet xout.xmp9 has its n-well on vss" in output


# ----------------------------------------------------------------------------
# Bench probes (finding 22)
# ----------------------------------------------------------------------------
def with_inner_net(rendered):
    return edited(rendered, ".ends tha_hold\n",
                  "XCMID hold_mid vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4\n.ends tha_hold\n")


@pytest.mark.parametrize("bench, says", [
    ("probe_nosuch", ["probe_nosuch.sp.j2:10: xdut.nosuch is no net of the schematic"]),
    ("probe_inner", ["probe_inner.sp.j2:9: xdut.hold_mid is a net inside tha_hold only, "
                     "not of the top level of pipsah_tha"]),
    ("probe_instance", ["probe_instance.sp.j2:7: xdut.xhold.a_top reaches inside the instance "
                        "xhold, not a net of pipsah_tha"]),
    ("probe_templated", ["probe_templated.sp.j2:10: xdut.{{ is not a net name the block check "
                         "can read"]),
    ("probe_second", ["probe_second.sp.j2:7: xdut.bbq is no net of the schematic",
                      "probe_second.sp.j2:11: xdut.bbm is no net of the schematic"]),
])
def test_bad_probe(rendered, tmp_path, capsys, bench, says):
    status, output = run(tmp_path, capsys, with_inner_net(rendered),
                         benches=(VGS, BLOCK / f"{bench}.sp.j2"))
    assert status == 1
    assert [line.split("/")[-1] for line in failures(output)] == says
    assert f"pass {VGS}:" in output


def test_array_plate_probe(rendered, tmp_path, capsys):
    bench = tmp_path / "plate.sp.j2"
    bench.write_text((BLOCK / "probe_inner.sp.j2").read_text().replace("hold_mid", "a_top"))
    status, output = run(tmp_path, capsys, rendered, benches=(bench,))
    assert status == 1
    assert "xdut.a_top is a net inside tha_boost, tha_hold, tha_out only" in output


def test_comments_and_currents_skipped(rendered, tmp_path, capsys):
    assert block.probes(BLOCK / "probe_skipped.sp.j2") == [(12, "gp")]
    status, output = run(tmp_path, capsys, rendered, benches=(BLOCK / "probe_skipped.sp.j2",))
    assert status == 0, output


# ----------------------------------------------------------------------------
# Unreadable inputs
# ----------------------------------------------------------------------------
def test_missing_netlist(tmp_path, capsys):
    status, output = run(tmp_path, capsys, netlist=tmp_path / "absent.spice")
    assert status == 1
    assert f"FAIL {tmp_path}/absent.spice: no such netlist" in output
    assert f"FAIL {VGS}: no probe checked, the netlist was not read" in output
    assert "block: 0 of 2 files pass" in output


def test_missing_bench(rendered, tmp_path, capsys):
    status, output = run(tmp_path, capsys, rendered, benches=(VGS, tmp_path / "absent.sp.j2"))
    assert status == 1
    assert f"FAIL {tmp_path}/absent.sp.j2: no such bench" in output
    assert "block: 2 of 3 files pass" in output


def test_garbled_pfet(rendered, tmp_path, capsys):
    status, output = run(tmp_path, capsys, edited(rendered, TG_PFET, "XMTGPP voutn ph1eb vcm "))
    assert status == 1
    assert "pfet xmtgpp has 3 terminals, not 4" in output
    assert "block: 0 of 2 files pass" in output


@pytest.mark.parametrize("case, says", [
    ("no_top", "no_top.spice: no .subckt pipsah_tha in the netlist"),
    ("short_resistor", "short_resistor.spice:4: resistor xrb0 has 2 terminals, not 3"),
    ("unknown_model", "unknown_model.spice:5: xhold uses tha_hold, neither a device the block "
                      "check knows nor a .subckt of the netlist"),
    ("no_ends", "no_ends.spice:2: .subckt pipsah_tha has no .ends"),
    ("plain_card", "plain_card.spice:5: line not understood by the block check: c1 vddi vss 1p"),
])
def test_unreadable_netlist(tmp_path, capsys, case, says):
    status, output = run(tmp_path, capsys, netlist=BLOCK / f"{case}.spice")
    assert status == 1
    assert failures(output)[0].endswith(says)
    assert "block: 0 of 2 files pass" in output


def test_command_line_fails(rendered, tmp_path):
    netlist = tmp_path / "pipsah_tha.spice"
    netlist.write_text(edited(rendered, DIVIDER, "XRB5 vb_5 vb_6 vdd "))
    done = subprocess.run([sys.executable, "-m", "pipsah.checks.block", "--netlist", str(netlist),
                           "--benches", str(VGS)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "resistor xrb5 has its body on vdd" in done.stdout


# ----------------------------------------------------------------------------
# Sizes render
# ----------------------------------------------------------------------------
def without(name):
    return {key: value for key, value in sizing.DESIGN.items() if key != name}


SIZES = [
    ("missing", without("tg_fingers"), "size 'tg_fingers' is missing from the sizes file"),
    ("missing_count", without("vddi_top"), "size 'vddi_top' is missing from the sizes file"),
    ("string", {**sizing.DESIGN, "tg_fingers": "20"}, "size 'tg_fingers' is '20', not a finite number"),
    ("nan", {**sizing.DESIGN, "tg_fingers": float("nan")}, "size 'tg_fingers' is nan, not a finite number"),
    ("true", {**sizing.DESIGN, "tg_fingers": True}, "size 'tg_fingers' is True, not a finite number"),
]


@pytest.mark.parametrize("label, values, says", SIZES, ids=[case[0] for case in SIZES])
def test_bad_sizes_refused(tmp_path, tech, label, values, says):
    sizes = write_sizes(tmp_path / f"{label}.json", values)
    with pytest.raises(schematic.SizesError) as caught:
        schematic.render(TEMPLATE, sizes, [], tech)
    assert str(caught.value) == f"{sizes}: {says}"


@pytest.mark.parametrize("label, values, says", SIZES, ids=[case[0] for case in SIZES])
def test_bad_sizes_command_line(tmp_path, label, values, says):
    sizes = write_sizes(tmp_path / f"{label}.json", values)
    out = tmp_path / "pipsah_tha.spice"
    done = subprocess.run([sys.executable, "-m", "pipsah.schematic", str(TEMPLATE), "--sizes", str(sizes),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr == f"schematic: {sizes}: {says}\n"
    assert not out.exists()


def test_render_missing_array(tmp_path, capsys):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"values": sizing.DESIGN}))
    status = schematic.main([str(ROOT / "schematic" / "pipsah_tha.spice.j2"), "--sizes", str(sizes),
                             "--arrays", str(tmp_path / "nosuch.spice"), "--out",
                             str(tmp_path / "out.spice")])
    assert status == 1
    assert "nosuch.spice: cannot read the subcircuit" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
