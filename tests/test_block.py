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
FINGERS  = CASES / "fingers"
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
    # each cell netlist with the arrays it holds, then the block, as make does
    sizes = write_sizes(folder / "sizes.json", values)
    for name, groups in ARRAYS.items():
        path = folder / f"{name}.spice"
        path.write_text(mim.spice(name, maps.load(MAPS / f"{name}.map"), f"maps/{name}.map", groups))
    for cell, held in schematic.CELLS.items():
        (folder / f"{cell}.spice").write_text(schematic.render(
            schematic.TEMPLATES / f"{cell}.spice.j2", sizes, [folder / f"{name}.spice" for name in held],
            tech))
    parts = [folder / f"{name}.spice" for name in [*schematic.CELLS, *schematic.ARRAYS]]
    return schematic.render(TEMPLATE, sizes, parts, tech)


@pytest.fixture(scope="module")
def rendered(tmp_path_factory, tech):
    return render(tmp_path_factory.mktemp("block"), tech)


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def wired(text, cell, net):
    # the cell gains a port on the top-level net of the same name
    ports = next(line for line in text.splitlines() if line.startswith(f".subckt {cell} "))
    text = edited(text, ports + "\n", f"{ports} {net}\n")
    instance = [line for line in text.splitlines() if line.startswith("X") and line.endswith(f" {cell}")]
    assert len(instance) == 1, instance
    return edited(text, instance[0] + "\n", f"{instance[0][:-len(cell)]}{net} {cell}\n")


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
    assert PORTS | PROBED | {"vddi", "clkd", "bp", "bn", "ph1", "ph1e", "ph2", "rstp", "rstn"} <= nets
    assert not nets & {"a_top", "a_bot", "b_top", "b_bot", "rst"}

    status, output = run(tmp_path, capsys, rendered)
    assert status == 0, output
    assert not failures(output)
    assert "vdd reaches only xrail.xrt0, the top unit of the vddi divider" in output
    assert f"top level of pipsah_tha ({', '.join(sorted(PROBED))})" in output


def test_probes_of_vgs_bench():
    found = block.probes(VGS)
    assert {name for _, name in found} == PROBED
    assert len(found) == 14


def test_two_top_units_in_series_pass(tmp_path, tech, capsys):
    status, output = run(tmp_path, capsys, render(tmp_path, tech, {**sizing.DESIGN, "vddi_top": 2}))
    assert status == 0, output
    assert "vdd reaches only xrail.xrt0" in output


# ----------------------------------------------------------------------------
# Wells and supply (finding 20)
# ----------------------------------------------------------------------------
def test_gate_well_on_vdd(rendered, tmp_path, capsys):
    text = edited(wired(rendered, "tha_gates", "vdd"), TG_PFET, "XMTGPP voutn ph1eb vcm vdd ")
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert [line.split(": ", 1)[1] for line in failures(output)] == [
        "pfet xgates.xmtgpp has its n-well on vdd, not on vddi, btp or btn",
        "pfet xgates.xmtgpp touches vdd, only the top unit of the vddi divider may",
    ]


@pytest.mark.parametrize("body", ["vdd", "btp", "vss"])
def test_resistor_body_off_vddi(rendered, tmp_path, capsys, body):
    # btp holds a pfet's n-well but never a resistor; the rail cell reaches
    # it through a port of its own
    text = rendered if body in ("vdd", "vss") else wired(rendered, "tha_rail", body)
    status, output = run(tmp_path, capsys, edited(text, DIVIDER, f"XRB5 vb_5 vb_6 {body} "))
    assert status == 1
    assert f"resistor xrail.xrb5 has its body on {body}, not on vddi" in output
    assert ("xrail.xrb5 touches vdd" in output) == (body == "vdd")


def test_pfet_well_on_boost_bottom(rendered, tmp_path, capsys):
    # one card of the bootstrap cell, so both halves fail
    text = edited(rendered, "XMKP kg g bt bt ", "XMKP kg g bt bb ")
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert [line.split(": ", 1)[1] for line in failures(output)] == [
        "pfet xbootp.xmkp has its n-well on bbp, not on vddi, btp or btn",
        "pfet xbootn.xmkp has its n-well on bbn, not on vddi, btp or btn",
    ]


@pytest.mark.parametrize("order", ["before", "after"])
def test_second_card_on_vdd(rendered, tmp_path, capsys, order):
    card = "XMNX vdd ph1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
    top = f"XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L={sizing.DESIGN['vddi_unit_l']:g}\n"
    text = edited(rendered, top, card + top if order == "before" else top + card)
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert [line.split(": ", 1)[1] for line in failures(output)] == [
        "nfet xrail.xmnx touches vdd, only the top unit of the vddi divider may"]


def test_second_top_unit(rendered, tmp_path, capsys):
    top = f"XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L={sizing.DESIGN['vddi_unit_l']:g}\n"
    text = edited(rendered, top, top + top.replace("XRT0", "XRT9"))
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert len(failures(output)) == 2
    assert "resistor xrail.xrt9 is one of 2 units from vdd to vddi, the divider has one top unit" in output


def test_tap_off_the_top_chain(tmp_path, tech, capsys):
    # a joint of the top chain that also feeds a gate makes it no divider
    text = render(tmp_path, tech, {**sizing.DESIGN, "vddi_top": 2})
    text = edited(text, "XMDEC vss vddi vss vss ", "XMDEC vss vt_1 vss vss ")
    status, output = run(tmp_path, capsys, text)
    assert status == 1
    assert "resistor xrail.xrt0 touches vdd, only the top unit of the vddi divider may" in output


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
    assert "resistor xrail.xrb5 has its body on vdd" in done.stdout


# ----------------------------------------------------------------------------
# Sizes render
# ----------------------------------------------------------------------------
def without(name):
    return {key: value for key, value in sizing.DESIGN.items() if key != name}


SIZES = [
    ("missing", "tha_gates", without("tg_fingers"), "size 'tg_fingers' is missing from the sizes file"),
    ("missing_count", "tha_rail", without("vddi_top"), "size 'vddi_top' is missing from the sizes file"),
    ("missing_macro", "tha_bootstrap", without("dly_wn"), "size 'dly_wn' is missing from the sizes file"),
    ("string", "tha_gates", {**sizing.DESIGN, "tg_fingers": "20"},
     "size 'tg_fingers' is '20', not a finite number"),
    ("nan", "tha_gates", {**sizing.DESIGN, "tg_fingers": float("nan")},
     "size 'tg_fingers' is nan, not a finite number"),
    ("true", "tha_gates", {**sizing.DESIGN, "tg_fingers": True},
     "size 'tg_fingers' is True, not a finite number"),
]


@pytest.mark.parametrize("label, cell, values, says", SIZES, ids=[case[0] for case in SIZES])
def test_bad_sizes_refused(tmp_path, tech, label, cell, values, says):
    sizes = write_sizes(tmp_path / f"{label}.json", values)
    with pytest.raises(schematic.SizesError) as caught:
        schematic.render(schematic.TEMPLATES / f"{cell}.spice.j2", sizes, [], tech)
    assert str(caught.value) == f"{sizes}: {says}"


@pytest.mark.parametrize("label, cell, values, says", SIZES, ids=[case[0] for case in SIZES])
def test_bad_sizes_command_line(tmp_path, label, cell, values, says):
    sizes = write_sizes(tmp_path / f"{label}.json", values)
    out = tmp_path / f"{cell}.spice"
    done = subprocess.run([sys.executable, "-m", "pipsah.schematic",
                           str(schematic.TEMPLATES / f"{cell}.spice.j2"), "--sizes", str(sizes),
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


# ----------------------------------------------------------------------------
# Finger lines and the flattened block
# ----------------------------------------------------------------------------
def test_card_unchanged_under_its_finger_line(tech):
    # the card as the last landing's block carried it, with no nf= or m=
    text = schematic.Cards(tech).mos("MSWP", "nfet", "vinp", "gp", "bp", "bbp", 3.0, 3)
    assert text.split("\n") == [
        "* fingers XMSWP 3",
        "XMSWP vinp gp bp bbp sky130_fd_pr__nfet_01v8 W=9 L=0.15 AD=1.695 AS=1.695 PD=13.13 PS=13.13",
    ]


def test_every_mos_card_has_its_finger_line(rendered):
    lines = rendered.splitlines()
    cards = [index for index, line in enumerate(lines)
             if len(line.split()) > 5 and line.split()[5] in schematic.MODELS.values()]
    assert len(cards) == rendered.count("\n* fingers ")
    for index in cards:
        words = lines[index - 1].split()
        assert words[:3] == ["*", "fingers", lines[index].split()[0]] and int(words[3]) >= 1


def test_finger_count_of_the_block(rendered):
    # decoupling 32, top-plate gates 2 x 20 NMOS and 2 x 7 PMOS and readout
    # 2 x 6, clock 82 (its D3 delay of eight stages, each an inverter and its
    # MOS load), and the bootstrap cell's 28 (18 of the boost circuit, 10 of
    # its reset delay and buffer) once for each half
    assert schematic.finger_count(rendered) == 32 + 66 + 82 + 2 * 28


def test_nested_cells():
    text = (FINGERS / "nested.spice").read_text()
    devices = {device.name: device for device in schematic.flatten(text)}
    assert list(devices) == ["X1.XM1", "X1.XL.XM2", "X1.XL.XR1", "X2.XM1", "X2.XL.XM2", "X2.XL.XR1",
                             "XM9"]
    assert devices["X1.XM1"].nodes == ["m", "a", "X1.inner", "vss"]
    assert devices["X2.XL.XM2"].nodes == ["X2.inner", "vss", "vss", "vss"]
    assert devices["X2.XL.XR1"].fingers is None
    assert devices["X1.XM1"].parameters["AS"] == "0.25"
    assert schematic.finger_count(text) == 4 + 2 * (3 + 1)

    # the cell placed once
    assert schematic.finger_count(text.replace("X2 b m vss half\n", "")) == 4 + 3 + 1


def test_junction_areas_of_the_p_half(rendered):
    # the bootstrap cell's own cards, read on its ports, against the sizing's
    # sums on the p half's nets
    cell = rendered[rendered.index(".subckt tha_bootstrap "):rendered.index(".ends tha_bootstrap")]
    expected = {"gp": 0.0, "btp": 0.0, "bbp": 0.0, "dp": 0.0}
    port = {"g": "gp", "bt": "btp", "bb": "bbp", "d": "dp"}
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            fields = dict(word.split("=") for word in words[6:])
            for node, key in ((words[1], "AD"), (words[3], "AS")):
                if node in port:
                    expected[port[node]] += float(fields[key])
    assert sizing.junction_areas(rendered) == pytest.approx(expected)
    assert expected["gp"] > 0 and expected["dp"] > 0


@pytest.mark.parametrize("case, says", [
    ("no_line", "line 3: MOS card XM1 has no finger line above it"),
    ("comment_between", "line 3: finger line of XM1 not directly above its card"),
    ("garbled_count", "line 3: finger line not understood: * fingers XM1 two"),
    ("zero_count", "line 3: finger line not understood: * fingers XM1 0"),
    ("other_card", "line 3: finger line of XM2 not directly above its card"),
    ("resistor_line", "line 3: finger line of XR1, which is no MOS card"),
    ("last_line", "line 5: finger line of XM1 not directly above its card"),
    ("unknown_cell", "X1: hlaf is neither a .subckt of the netlist nor a kit device"),
    ("port_count", "X1: 1 nodes for the 2 ports of .subckt half"),
    ("no_ends", ".subckt pipsah_tha has no .ends"),
    ("plain_card", "line 3: line not understood: c1 a vss 1p"),
    ("self_instance", ".subckt half instantiates itself"),
])
def test_unreadable_finger_netlist(case, says):
    with pytest.raises(schematic.NetlistError) as caught:
        schematic.finger_count((FINGERS / f"{case}.spice").read_text())
    assert str(caught.value) == says


def test_flatten_without_the_top():
    with pytest.raises(schematic.NetlistError, match="no .subckt pipsah_tha in the netlist"):
        schematic.flatten((FINGERS / "nested.spice").read_text().replace("pipsah_tha", "other"))
