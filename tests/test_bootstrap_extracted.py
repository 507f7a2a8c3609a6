# ----------------------------------------------------------------------------
# test_bootstrap_extracted.py : Cb of the extracted bootstrap cell
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, MAPS, ROOT
from pipsah import maps, sizing, spice
from pipsah.block import design

EXTRACTED = ROOT / "build" / "extracted" / "tha_bootstrap.spice"
CASES_BOOTSTRAP = CASES / "bootstrap"
CELL = "tha_bootstrap"
PORTS = ["vin", "b", "g", "bt", "bb", "d", "kg", "rst", "ph1", "ph1b", "vddi", "vss"]
CORNER = "ss_hot"         # the corner of the sizing's Cb
TOLERANCE = 0.02          # of the sizing's Cb


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def plate_capacitance(path, corner, folder):
    # bt driven and every other port held, so the current into bb is Cb and
    # the wiring between the plates; each plate's capacitance to vss and to
    # the other ports flows into their sources and does not count
    try:
        lines = design.read(path, "extraction (signoff extract signoff/pipsah.toml tha_bootstrap)")
        ports = design.definition(lines, path, CELL).ports
    except design.DesignError as error:
        pytest.fail(str(error))
    if ports != PORTS:
        pytest.fail(f"{path}: ports {' '.join(ports)}, not {' '.join(PORTS)}")
    held = [f"vhold_{port} {port} 0 0" for port in PORTS if port not in ("bt", "bb")]
    body = "\n".join([
        f".include {path.resolve()}",
        "vdrive bt 0 dc 0 ac 1", "vsense bb 0 0", *held,
        f"xcell {' '.join(PORTS)} {CELL}",
        ".control", "ac lin 1 1meg 1meg",
        "let c_plates = imag(i(vsense)) / (2 * pi * 1e6)", "print c_plates", ".endc",
    ])
    return spice.run(folder, "pipsah bootstrap cell plates", body, corner, ["c_plates"])["c_plates"]


def sizing_cb(kit, corner, folder):
    # as the sizing takes it: the boost map's units times one kit MiM unit
    units = maps.load(MAPS / "tha_boost.map").count("A")
    return units, units * sizing.Kit(folder, kit).mim_unit(corner)


def within(measured, expected):
    return abs(measured - expected) <= TOLERANCE * expected


# ----------------------------------------------------------------------------
# The extraction of the cell
# ----------------------------------------------------------------------------
@pytest.mark.design_run
def test_cb_of_the_extraction(tmp_path, kit):
    corner = spice.corners()[CORNER]
    units, expected = sizing_cb(kit, corner, tmp_path / "sizing")
    measured = plate_capacitance(EXTRACTED, corner, tmp_path / "plates")
    print(f"{CORNER} Cb between bt and bb: extracted {measured * 1e15:.2f} fF, sizing {units} units "
          f"{expected * 1e15:.2f} fF, {(measured - expected) / expected:+.2%}")
    assert within(measured, expected)


# ----------------------------------------------------------------------------
# Small netlists
# ----------------------------------------------------------------------------
def test_plates_of_a_small_cell(tmp_path):
    # two units through their pieces and 2 fF of wiring between the plates;
    # 30 fF, 50 fF and 10 fF from the plates to vss, the substrate and
    # vddi, and 3 fF from bt to g, stay out
    corner = spice.corners()["tt"]
    unit = spice.run(tmp_path / "unit", "pipsah bootstrap test unit", "\n".join([
        "va a 0 dc 0 ac 1", "x1 a 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        ".control", "ac lin 1 1meg 1meg", "let c_unit = -imag(i(va)) / (2 * pi * 1e6)",
        "print c_unit", ".endc"]), corner, ["c_unit"])["c_unit"]
    measured = plate_capacitance(CASES_BOOTSTRAP / "plates.spice", corner, tmp_path / "plates")
    print(f"tt unit {unit * 1e15:.3f} fF, two units and 2 fF measured {measured * 1e15:.3f} fF")
    assert measured == pytest.approx(2 * unit + 2e-15, rel=1e-3)


@pytest.mark.parametrize("case, says", [
    ("plates_swapped.spice", "ports vin b g bb bt d"),
    ("absent.spice", "no extraction"),
])
def test_cell_refused(tmp_path, case, says):
    with pytest.raises(pytest.fail.Exception, match=says):
        plate_capacitance(CASES_BOOTSTRAP / case, spice.corners()["tt"], tmp_path / "plates")


@pytest.mark.parametrize("measured, passes", [
    (1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
])
def test_two_percent_of_the_sizing(measured, passes):
    assert within(measured, 1.0) is passes
