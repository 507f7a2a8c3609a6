# ----------------------------------------------------------------------------
# test_sizing.py : hand sizing against hand figures and own runs
# ----------------------------------------------------------------------------
import hashlib
import json
import math

import klayout.db as db
import numpy
import pytest

from conftest import CASES, MAPS, ROOT
from pipsah import maps, schematic, sizing, sizing_report, spice, tech as techfile
from pipsah.checks import block
from pipsah.prims import mim

SIZES = ROOT / "build" / "sizes.json"
SIGNOFF = ROOT / "build" / "signoff" / "pipsah"
CASES_SIZING = CASES / "sizing"
CORNERS = ("tt", "ss_hot", "ff_cold")
HOT = 125.0               # C, the noise rule's temperature
TOTAL = 3e-12             # F, Cs + Ctop of the split cases
GRID = 2000               # Cs points of the brute-force split
SPLIT_TOLERANCE = 0.005   # of the total
RON_TOLERANCE = 0.20
VDDI_TOLERANCE = 0.010    # V
BOX_TOLERANCE = 0.05
VGS_TOLERANCE = 0.10      # of the bench figure

# Cb drawn before it dropped its dummy ring, and the block's box of the
# earlier floorplan with it (um)
RINGED_CB = (27.16, 75.52)
EARLIER_BLOCK = (111.08, 161.12)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def vgs_minimum(folder, corners):
    # least Vgs of each corner from the vgs bench logs of a finished run
    if not (folder / "report.json").is_file():
        raise spice.SpiceError(f"{folder}: no report.json, the sign-off run has not finished")
    found = {}
    for name in corners:
        log = folder / "spec" / "vgs" / name / "run.log"
        try:
            text = log.read_text()
        except OSError:
            raise spice.SpiceError(f"{log}: no log of the vgs bench") from None
        found[name] = spice.parse(text, ["vgs_min_v"], log)["vgs_min_v"]
    return found


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_sampled_noise_of_one_picofarad():
    # kT/C of 1 pF at 300 K: sqrt(1.380649e-23 * 300 / 1e-12) = 64.36 uV rms
    single = math.sqrt(sizing.sampled_noise(0.7e-12, 0.3e-12, 26.85) / 2)
    print(f"single-ended kT/C of 1 pF at 300 K: {single * 1e6:.3f} uV")
    assert single == pytest.approx(64.36e-6, rel=0.01)


def test_hold_noise_by_hand():
    # Cs 2 pF, Ctop 1 pF, Cbp 0.2 pF at 125 C (398.15 K)
    #   G       = 2 / 3, G^2 = 0.4444
    #   series  = 2 * 1 / 3 = 0.6667 pF, plus Cbp 0.8667 pF
    #   2kT     = 2 * 1.380649e-23 * 398.15 = 1.0994e-20 J
    #   2kT / C = 1.0994e-20 / 0.8667e-12 = 1.2685e-8 V2
    #   times G^2 gives 5.638e-9 V2
    noise = sizing.hold_noise(2e-12, 1e-12, 0.2e-12, HOT)
    print(f"hold noise: {noise:.4e} V2")
    assert noise == pytest.approx(5.638e-9, rel=1e-3)


@pytest.mark.parametrize("cbp", [0.0, 0.2e-12])
def test_best_split_against_grid(cbp):
    grid = numpy.linspace(0.0, TOTAL, GRID + 2)[1:-1]
    snr = [sizing.snr_db(cs, TOTAL - cs, cbp, HOT) for cs in grid]
    searched = grid[int(numpy.argmax(snr))]
    best = sizing.best_split(TOTAL, cbp, HOT)
    print(f"cbp {cbp * 1e12:.1f} pF: best_split {best * 1e12:.4f} pF, grid {searched * 1e12:.4f} pF")
    assert abs(best - searched) <= SPLIT_TOLERANCE * TOTAL


def test_best_split_without_bottom_parasitic():
    # with Cbp = 0 the SNR goes as G^2 (1 - G), greatest at G = 2/3, so Cs = 2 Ctop
    best = sizing.best_split(TOTAL, 0.0, HOT)
    assert best == pytest.approx(2 / 3 * TOTAL, abs=SPLIT_TOLERANCE * TOTAL)


def test_swapped_split_loses_snr():
    cs = sizing.best_split(TOTAL, 0.2e-12, HOT)
    ctop = TOTAL - cs
    right = sizing.snr_db(cs, ctop, 0.2e-12, HOT)
    swapped = sizing.snr_db(ctop, cs, 0.2e-12, HOT)
    print(f"Cs {cs * 1e12:.3f} pF: SNR {right:.2f} dB, swapped {swapped:.2f} dB")
    assert cs > ctop
    assert swapped < right - 1.0


# ----------------------------------------------------------------------------
# Input switch and top-plate gate
# ----------------------------------------------------------------------------
def swept_ron(folder, name, corner, lines):
    # the drain swept 20 mV either side of the source at 0.9 V, and the
    # resistance from a straight fit of the drain current
    body = "\n".join([
        "vs s 0 0.9", "vd d 0 0.9", *lines,
        ".control", "dc vd 0.88 0.92 2m",
        "let drain_current = -i(vd)", "wrdata sweep.txt drain_current",
        "let points = length(drain_current)", "print points", ".endc",
    ])
    points = spice.run(folder, f"pipsah sizing test {name} sweep", body, corner, ["points"])["points"]
    table = numpy.loadtxt(folder / "sweep.txt")
    assert table.shape == (points, 2) == (21, 2)
    return 1 / numpy.polyfit(table[:, 0], table[:, 1], 1)[0]


def test_switch_ron_against_own_sweep(tmp_path, kit):
    corner = spice.corners()["tt"]
    predicted = sizing.Kit(tmp_path / "sizing", kit).switch_ron(corner, lambda level: 1.4, [0.9])[0]

    # gate 1.4 V above the source
    card = schematic.Cards(kit).mos("MSW", "nfet", "d", "g", "s", "s", sizing.DESIGN["sw_finger"],
                                    sizing.DESIGN["sw_fingers"])
    swept = swept_ron(tmp_path / "sweep", "switch", corner, ["vg g 0 2.3", card])
    print(f"tt input switch Ron: sizing {predicted:.2f} ohm, sweep {swept:.2f} ohm")
    assert swept == pytest.approx(predicted, rel=RON_TOLERANCE)


def test_cold_gate_ron_against_own_sweep(tmp_path, kit):
    # the top-plate gate at tt, -40 C, 1.62 V, the sizing's cold crossing,
    # against a sweep of the low-threshold PMOS and the NMOS as drawn
    process, _ = sizing.COLD["tt_cold"]
    corner = spice.Corner("tt_cold", process, 1.62, sizing.COLD_TEMP)
    rail = corner.vdd * sizing.ratio()
    predicted = sizing.Kit(tmp_path / "sizing", kit).gate_ron(corner, "tp", "tg", rail, [0.9])[0]

    cards = schematic.Cards(kit)
    design = sizing.DESIGN
    swept = swept_ron(tmp_path / "sweep", "gate", corner, [
        f"vn gn 0 {rail:g}", f"vw w 0 {rail:g}",
        cards.mos("MN", "nfet", "d", "gn", "s", "0", design["tg_finger_n"], design["tg_fingers"]),
        cards.mos("MP", "pfet_lvt", "d", "0", "s", "w", design["tg_finger_p"], design["tg_fingers_p"],
                  design["tg_l_p"]),
    ])
    print(f"tt, -40 C, 1.62 V top-plate gate Ron: sizing {predicted:.2f} ohm, sweep {swept:.2f} ohm")
    assert swept == pytest.approx(predicted, rel=RON_TOLERANCE)


# ----------------------------------------------------------------------------
# vddi divider
# ----------------------------------------------------------------------------
def test_vddi_stopped_at_ff_cold(tmp_path, kit):
    corner = spice.corners()["ff_cold"]
    body = "\n".join([
        sizing.design_netlist(kit),
        f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", "vcm vcm 0 0.9", "vclk clk 0 0",
        "vinp vinp 0 0.9", "vinn vinn 0 0.9",
        "clp voutp 0 100f", "cln voutn 0 100f",
        "xdut vinp vinn voutp voutn vcm clk vdd vss pipsah_tha",
        ".control", "op", "let vddi_v = v(xdut.vddi)", "print vddi_v", ".endc",
    ])
    vddi = spice.run(tmp_path / "divider", "pipsah sizing test vddi divider", body, corner,
                     ["vddi_v"])["vddi_v"]
    predicted = sizing.ratio() * corner.vdd
    print(f"ff_cold vddi, clock stopped: sizing {predicted:.5f} V, op {vddi:.5f} V, "
          f"margin {(corner.vdd - vddi) * 1000:.1f} mV")
    assert abs(vddi - predicted) <= VDDI_TOLERANCE
    assert corner.vdd - vddi >= sizing.RAIL_MARGIN


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def test_array_box_against_built_gds(tmp_path, kit):
    source = MAPS / "mim_8x8.map"
    width, height = sizing.array_box("mim_8x8", maps.load(source), kit)

    gds = tmp_path / "mim_8x8.gds"
    mim.main([str(source), "--gds", str(gds), "--spice", str(tmp_path / "mim_8x8.spice")])
    layout = db.Layout()
    layout.read(str(gds))
    tops = list(layout.top_cells())
    assert len(tops) == 1, [cell.name for cell in tops]
    box = tops[0].dbbox()

    print(f"mim_8x8: estimate {width:.3f} x {height:.3f} um, GDS {box.width():.3f} x "
          f"{box.height():.3f} um")
    assert width == pytest.approx(box.width(), rel=BOX_TOLERANCE)
    assert height == pytest.approx(box.height(), rel=BOX_TOLERANCE)


@pytest.fixture(scope="module")
def array_boxes():
    kit = techfile.load("sky130A")
    return {name: sizing.array_box(name, maps.load(MAPS / f"{name}.map"), kit)
            for name in ("tha_hold", "tha_out")}


def test_ringed_boost_is_the_earlier_cb(kit):
    assert sizing.ringed_boost(24, kit) == pytest.approx(RINGED_CB)


def test_ringed_boost_odd_units(kit):
    with pytest.raises(sizing.SizingError, match="Cb of 7 units does not fill two columns"):
        sizing.ringed_boost(7, kit)


def test_floorplan_stand_ins_keep_the_earlier_box(array_boxes):
    box = sizing.floorplan(array_boxes["tha_hold"], array_boxes["tha_out"], RINGED_CB,
                           sizing.CLOCK_ROW + sizing.SWITCH_ROW)
    assert box == pytest.approx(EARLIER_BLOCK)


@pytest.mark.parametrize("column, grows", [
    ((20.0, 60.0), (0.0, 0.0)),        # the hold array and tha_out set the box
    ((40.0, 60.0), (23.76, 0.0)),      # the lower row wider than the hold array
    ((20.0, 90.0), (0.0, 14.48)),      # the column taller than tha_out
    ((40.0, 90.0), (23.76, 14.48)),
])
def test_floorplan_follows_the_column(column, grows, array_boxes):
    hold, output = array_boxes["tha_hold"], array_boxes["tha_out"]
    base = sizing.floorplan(hold, output, (0.0, 0.0), 26.0)
    box = sizing.floorplan(hold, output, column, 26.0)
    assert (box[0] - base[0], box[1] - base[1]) == pytest.approx(grows)


@pytest.mark.parametrize("middle, rail", [(10.0, 0.0), (26.0, 0.0), (26.0, 5.0), (40.0, 12.5)])
def test_floorplan_rows_add_height(middle, rail, array_boxes):
    hold, output = array_boxes["tha_hold"], array_boxes["tha_out"]
    width, height = sizing.floorplan(hold, output, RINGED_CB, middle, rail)
    assert width == pytest.approx(EARLIER_BLOCK[0])
    assert height == pytest.approx(hold[1] + middle + output[1] + rail + 2 * sizing.EDGE)


@pytest.mark.parametrize("middle_width, rail_width, widest", [
    (100.0, 0.0, None),                # inside the hold array's width
    (130.0, 0.0, 130.0),               # the middle row sets the width
    (0.0, 120.0, 120.0),               # the rail sets it
    (120.0, 130.0, 130.0),             # the wider of the two, either way round
    (130.0, 120.0, 130.0),
])
def test_floorplan_rows_set_the_width(middle_width, rail_width, widest, array_boxes):
    hold, output = array_boxes["tha_hold"], array_boxes["tha_out"]
    box = sizing.floorplan(hold, output, (0.0, 0.0), 26.0, middle_width=middle_width,
                           rail_width=rail_width)
    assert box[0] == pytest.approx((widest or hold[0]) + 2 * sizing.EDGE)


def area_table(drawn):
    columns = {"allowance": RINGED_CB, "drawn": drawn}
    plans = {"allowance": EARLIER_BLOCK}
    if drawn:
        plans["drawn"] = (120.0, 170.0)
    return {"boxes": {"tha_hold": (105.08, 53.6), "tha_out": (40.84, 75.52),
                      "tha_boost": (24.16, 31.68)},
            "gates": (62.4, 29.8), "clock": (82.0, 48.5), "rail": (101.8, 52.1),
            "middles": {"allowance": 26.0, "drawn": 48.5},
            "columns": columns, "plans": plans,
            "judged": "drawn" if drawn else "allowance", "cb_units": 24,
            "allowances": {"clock_row": 18.0, "switch_row": 8.0, "boost_gap": 4.0,
                           "cell_gap": 2.0, "edge": 3.0,
                           "target": 18000.0}}


def test_area_report_before_the_column_is_drawn():
    text = sizing_report.area_section(9, area_table(None))
    assert "earlier allowances  27.2 x 75.5            26.0             111.1 x 161.1  17897" in text
    assert "drawn cells         not drawn yet          48.5" in text
    assert "with the earlier allowances until tha_bootstrap is drawn, " \
           "17897 um2 against a target of 18000 um2" in text


def test_area_report_with_the_drawn_column():
    text = sizing_report.area_section(9, area_table((35.0, 80.0)))
    assert "earlier allowances  27.2 x 75.5            26.0             111.1 x 161.1  17897" in text
    assert "drawn cells         35.0 x 80.0            48.5             120.0 x 170.0  20400" in text
    assert "every cell as drawn, 20400 um2 against" in text
    assert "tha_clock  82.0        48.5" in text


# ----------------------------------------------------------------------------
# Phase wires and the design-run includes
# ----------------------------------------------------------------------------
def test_phase_wires_by_hand():
    # three wires of 10 um: the outer two 10 x 41.5 aF to the substrate, the
    # middle one 10 x 4.9 aF, each pair of neighbours 10 x 113.6 aF
    wires = sizing.phase_wires(((("a", "b", "c"), 10.0),))
    assert [(net, neighbour, length) for net, neighbour, length, _ in wires] == [
        ("a", None, 10.0), ("b", None, 10.0), ("c", None, 10.0), ("a", "b", 10.0), ("b", "c", 10.0)]
    assert [farad for *_, farad in wires] == pytest.approx([0.415e-15, 0.049e-15, 0.415e-15,
                                                            1.136e-15, 1.136e-15])


def test_shielded_phase_wire_by_hand():
    # a wire of 10 um between two vss wires: 10 x 4.9 aF to the substrate
    # and 10 x 113.6 aF to each shield, the shields themselves loading
    # nothing
    wires = sizing.phase_wires(((("vss", "a", "vss"), 10.0),))
    assert [(net, neighbour) for net, neighbour, _, _ in wires] == [
        ("a", None), ("vss", "a"), ("a", "vss")]
    assert [farad for *_, farad in wires] == pytest.approx([0.049e-15, 1.136e-15, 1.136e-15])


def test_lone_phase_wire_refused():
    with pytest.raises(sizing.SizingError, match="a lone wire has no neighbour value"):
        sizing.phase_wires(((("ph1",), 10.0),))


def test_includes_with_and_without_the_boosted_nets():
    result = sizing.Result()
    result.tables["loads"] = {"gp": {"total": 20e-15}, "btp": {"total": 45e-15}}
    result.tables["phases"] = [("ph1", None, 110.0, 4.565e-15), ("vss", "ph1", 110.0, 12.5e-15),
                               ("ph2", "ph2b", 30.0, 3.4e-15)]
    phases = ["cwire_ph1 xdut.ph1 0 4.565e-15", "cside_vss_ph1 vss xdut.ph1 1.25e-14",
              "cside_ph2_ph2b xdut.ph2 xdut.ph2b 3.4e-15"]

    schematic = sizing.loads_include(result, "loads.spice").splitlines()
    assert schematic[0] == "* loads.spice : estimated layout loads of the boosted nets and the phase wires"
    assert schematic[2:] == ["cload_gp xdut.gp 0 2e-14", "cload_gn xdut.gn 0 2e-14",
                             "cload_btp xdut.btp 0 4.5e-14", "cload_btn xdut.btn 0 4.5e-14", *phases]

    extracted = sizing.loads_include(result, "phases.spice", boosted=False).splitlines()
    assert extracted[0] == "* phases.spice : estimated layout loads of the phase wires alone"
    # each half's branch of ph1: its metal2 resistance, and a quarter of the
    # bundle's capacitance at either end
    ohms = sizing.METAL2_SHEET * sizing.BRANCH / sizing.METAL2_WIDTH
    assert ohms == pytest.approx(49.1, abs=0.1)
    assert extracted[2:6] == [f"rwire_{net}_{half} xdut.{net} xdut.{net}_{half} {ohms:.4g}"
                              for net in ("ph1", "ph1b") for half in ("p", "n")]
    assert extracted[6:] == [
        "cwire_ph1_pa xdut.ph1 0 1.141e-15", "cwire_ph1_pb xdut.ph1_p 0 1.141e-15",
        "cwire_ph1_na xdut.ph1 0 1.141e-15", "cwire_ph1_nb xdut.ph1_n 0 1.141e-15",
        "cside_vss_ph1_pa vss xdut.ph1 3.125e-15", "cside_vss_ph1_pb vss xdut.ph1_p 3.125e-15",
        "cside_vss_ph1_na vss xdut.ph1 3.125e-15", "cside_vss_ph1_nb vss xdut.ph1_n 3.125e-15",
        phases[2]]


def test_include_names_the_block_ports_as_the_bench_does():
    # xdut.vss would be a node of its own, joined only to the shield
    # capacitors, so a port is named bare
    line = next(line for line in (ROOT / "schematic" / "pipsah_tha.spice.j2").read_text().splitlines()
                if line.startswith(".subckt pipsah_tha "))
    assert tuple(line.split()[2:]) == block.PORTS
    assert block.bench_node("vss") == "vss" and block.bench_node("ph1") == "xdut.ph1"


def test_branched_neighbours_refused():
    result = sizing.Result()
    result.tables["phases"] = [("ph1", "ph1b", 110.0, 12.5e-15)]
    with pytest.raises(sizing.SizingError, match="both branched and side by side"):
        sizing.loads_include(result, "phases.spice", boosted=False)


# ----------------------------------------------------------------------------
# Predicted Vgs against the vgs bench
# ----------------------------------------------------------------------------
@pytest.mark.signoff_netlist
@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_vgs_against_bench(corner):
    predicted = json.loads(SIZES.read_text())["values"][f"vgs_{corner}"]

    # the run must have read the bench and block built from these sizes
    report = json.loads((SIGNOFF / "report.json").read_text())
    for path in ("build/benches/vgs.sp", "build/netlist/pipsah_tha.spice"):
        assert report["inputs"].get(path) == sha256(ROOT / path), f"the sign-off run read another {path}"

    measured = vgs_minimum(SIGNOFF, [corner])[corner]
    print(f"{corner} least Vgs: sizing {predicted:.4f} V, vgs bench {measured:.4f} V, "
          f"{(predicted - measured) / measured:+.2%}")
    assert abs(predicted - measured) <= VGS_TOLERANCE * measured


def test_vgs_reader_without_report(tmp_path):
    with pytest.raises(spice.SpiceError, match="no report.json"):
        vgs_minimum(tmp_path, CORNERS)


@pytest.fixture
def finished_run(tmp_path):
    # a run folder with its report and a tt log that lacks the figure
    (tmp_path / "report.json").write_text((CASES_SIZING / "report.json").read_text())
    log = tmp_path / "spec" / "vgs" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text((CASES_SIZING / "vgs_no_figure.txt").read_text())
    return tmp_path


def test_vgs_reader_without_log(finished_run):
    with pytest.raises(spice.SpiceError, match="no log of the vgs bench"):
        vgs_minimum(finished_run, ["ss_hot"])


def test_vgs_reader_without_figure(finished_run):
    with pytest.raises(spice.SpiceError, match="printed no vgs_min_v"):
        vgs_minimum(finished_run, ["tt"])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_parse_missing_figure():
    with pytest.raises(spice.SpiceError, match="printed no vgs_max_v"):
        spice.parse("vgs_min_v = 1.25\n", ["vgs_min_v", "vgs_max_v"], "case")


@pytest.mark.parametrize("value", ["abc", "1.2.5", "nan"])
def test_parse_non_numeric(value):
    with pytest.raises(spice.SpiceError, match="vgs_min_v is"):
        spice.parse(f"vgs_min_v = {value}\n", ["vgs_min_v"], "case")


def test_corners_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the corners"):
        spice.corners(tmp_path / "absent.toml")


def test_corners_none_listed():
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.corners(CASES_SIZING / "no_corner.toml")


def test_corners_garbled():
    with pytest.raises(spice.SpiceError, match="cannot read the corners"):
        spice.corners(CASES_SIZING / "garbled.toml")
