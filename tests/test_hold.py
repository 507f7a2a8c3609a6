# ----------------------------------------------------------------------------
# test_hold.py : feedthrough, pedestal and droop readers and their cross-checks
# ----------------------------------------------------------------------------
import json
import math
import re

import numpy
import pytest

from conftest import ROOT
from pipsah import schematic, spice
from pipsah.analysis import hold

BLOCK = ROOT / "build" / "netlist" / "pipsah_tha.spice"
NOISE = ROOT / "build" / "noise.json"
SIZES = ROOT / "build" / "sizes.json"
BENCHES = ROOT / "benches"
SIGNOFF = ROOT / "build" / "signoff" / "pipsah"
PERIOD = 100e-9
READ_AT = 45e-9
RATIO = math.sqrt(2)      # a factor of 2 either way falls outside
FT_AGREE = 1.0            # dB, the fit against .ac


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    return path


def write(path, time, *columns):
    # a wrdata file: each vector beside its own copy of the time
    with open(path, "w") as stream:
        for k, instant in enumerate(time):
            stream.write(" ".join(f"{instant:.9e} {column[k]:.9e}" for column in columns) + "\n")
    return path


def clocked(cycles, held, stretch=0.0):
    # clk high in the second half of each period; the output holds `held`
    # from each fall and moves by `stretch` per second in the last hold
    time = numpy.arange(0, cycles * PERIOD + 100e-9, 0.5e-9)
    phase = numpy.mod(time, PERIOD)
    clock = numpy.where(phase >= PERIOD / 2, 1.8, 0.0)
    if stretch:
        clock[time >= (cycles - 1) * PERIOD] = 0.0
    output = numpy.full(time.size, held)
    last = (cycles - 1) * PERIOD
    output[time > last] += (time[time > last] - last) * stretch
    return time, clock, output


def sine_record(path, ratio_db, level=3e-3, ramp=2e3):
    time = numpy.arange(0, 3.3e-6, 1e-9)
    source = numpy.where(time >= 200e-9, 0.8 * numpy.sin(2 * numpy.pi * 1e6 * (time - 200e-9)), 0.0)
    output = level + ramp * time * 1e-6 + source * 10 ** (ratio_db / 20)
    return write(path, time, numpy.zeros(time.size), output, source)


# ----------------------------------------------------------------------------
# Feedthrough reader
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio_db", [-85.0, -69.9, -70.1])
def test_feedthrough_on_a_ramp(tmp_path, ratio_db):
    record = hold.read_record(sine_record(tmp_path / "feed.txt", ratio_db), ["clock", "output", "input"])
    figure = hold.feedthrough(record, 200e-9, 3, 1e6)
    assert figure == pytest.approx(ratio_db, abs=0.02)
    assert (figure <= -70) == (ratio_db <= -70)


def test_feedthrough_missing(tmp_path):
    with pytest.raises(hold.HoldError, match="record not found"):
        hold.read_record(tmp_path / "feed.txt", ["clock", "output", "input"])


def test_feedthrough_non_numeric(tmp_path):
    path = sine_record(tmp_path / "feed.txt", -80.0)
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(hold.HoldError, match=":8: not a number"):
        hold.read_record(path, ["clock", "output", "input"])


def test_feedthrough_short_record(tmp_path):
    record = hold.read_record(sine_record(tmp_path / "feed.txt", -80.0), ["clock", "output", "input"])
    with pytest.raises(hold.HoldError, match="does not cover"):
        hold.feedthrough(record, 200e-9, 4, 1e6)


# ----------------------------------------------------------------------------
# Pedestal and droop readers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("held", [1.001e-3, -1.001e-3, 0.999e-3, -0.999e-3])
def test_pedestal_either_side_of_the_limit(tmp_path, held):
    path = write(tmp_path / "hold.txt", *clocked(6, held))
    record = hold.read_record(path, ["clock", "output"])
    assert hold.pedestal(record, READ_AT, 1) == pytest.approx(held * 1e3, abs=1e-9)


def test_pedestal_without_hold_phase(tmp_path):
    time, clock, output = clocked(6, 1e-3)
    path = write(tmp_path / "hold.txt", time, numpy.full(time.size, 1.8), output)
    with pytest.raises(hold.HoldError, match="no hold phase"):
        hold.pedestal(hold.read_record(path, ["clock", "output"]), READ_AT, 1)


@pytest.mark.parametrize("change", [0.196e-3, -0.196e-3, 0.194e-3, -0.194e-3])
def test_droop_either_side_of_the_limit(tmp_path, change):
    path = write(tmp_path / "hold.txt", *clocked(4, 0.5, stretch=change / 50e-9))
    record = hold.read_record(path, ["clock", "output"])
    assert hold.droop(record, READ_AT, 50e-9) == pytest.approx(abs(change) * 1e3, rel=1e-6)


def test_droop_without_hold_phase(tmp_path):
    time, clock, output = clocked(4, 0.5)
    path = write(tmp_path / "hold.txt", time, numpy.full(time.size, 1.8), output)
    with pytest.raises(hold.HoldError, match="no hold phase"):
        hold.droop(hold.read_record(path, ["clock", "output"]), READ_AT, 50e-9)


def test_droop_hold_too_short(tmp_path):
    path = write(tmp_path / "hold.txt", *clocked(4, 0.5))
    with pytest.raises(hold.HoldError, match="longest hold phase lasts"):
        hold.droop(hold.read_record(path, ["clock", "output"]), READ_AT, 50e-9)


def gates(tmp_path, gate_p, gate_n):
    index = numpy.arange(len(gate_p), dtype=float)
    return hold.read_record(write(tmp_path / "gates.txt", index, gate_p, gate_n), ["gate_p", "gate_n"])


@pytest.mark.parametrize("gate_p, gate_n, stuck", [
    ([0.1001, 0.0], [0.0, 0.0], 1),
    ([0.0, 0.0], [0.0, 0.1001], 1),
    ([0.0999, 0.0], [0.0, 0.0999], 0),
    ([0.17, 0.0, 0.17], [0.17, 0.0, 0.0], 2),
])
def test_stuck_holds_either_side_of_the_limit(tmp_path, gate_p, gate_n, stuck):
    assert hold.stuck_holds(gates(tmp_path, gate_p, gate_n)) == stuck


def test_stuck_holds_garbled(tmp_path):
    path = tmp_path / "gates.txt"
    path.write_text("0 0.0 0 0.0\n1 0.0 1 x\n")
    with pytest.raises(hold.HoldError, match="gates.txt:2: not a number"):
        hold.read_record(path, ["gate_p", "gate_n"])


# ----------------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------------
def bench(tmp_path, kit, name, corner, extra=""):
    text = schematic.render(BENCHES / f"{name}.sp.j2", [built(SIZES)], [], kit)
    body = spice.bench_body(text, corner, built(BLOCK)).replace(".control", extra + "\n.control", 1)
    folder = tmp_path / name
    spice.run(folder, f"pipsah hold test {name}", body, corner, [])
    return folder


def test_feedthrough_against_ac(tmp_path, kit):
    # the schematic's own feedthrough lies below the transient's resolution,
    # so 0.2 fF from each input to the far output gives both runs a figure
    corner = spice.corners()["tt"]
    coupling = "ckp vinp voutn 0.2f\nckn vinn voutp 0.2f"
    folder = bench(tmp_path, kit, "feedthrough", corner, coupling)
    record = hold.read_record(folder / "feed.txt", ["clock", "output", "input"])
    transient = hold.feedthrough(record, 200e-9, 3, 1e6)

    body = "\n".join([
        f".include {built(BLOCK)}", f"vdd vdd 0 {corner.vdd:g}", "vcm vcm 0 0.9", "vclk clk 0 0",
        "vsp sp 0 dc 0.9 ac 0.5", "vsn sn 0 dc 0.9 ac 0.5 180", "rsp sp vinp 50", "rsn sn vinn 50",
        "clp voutp 0 100f", "cln voutn 0 100f", coupling,
        "xdut vinp vinn voutp voutn vcm clk vdd 0 pipsah_tha",
        ".control", "ac lin 1 1meg 1meg", "let ft_ac = db(v(voutp, voutn) / v(vinp, vinn))", "print ft_ac",
        ".endc"])
    small = spice.run(tmp_path / "ac", "pipsah hold test feedthrough ac", body, corner, ["ft_ac"])["ft_ac"]
    print(f"tt feedthrough with 0.2 fF couplings: fit {transient:.2f} dB, .ac {small:.2f} dB")
    assert transient < 0 and small < 0
    assert abs(transient - small) <= FT_AGREE


def test_pedestal_shift_against_sizing(tmp_path, kit):
    # each plate's held quantity moves by the gates' charge alone; the
    # halves cancel it, so the sizing's estimate is held to this one point
    corner = spice.corners()["tt"]
    folder = bench(tmp_path, kit, "pedestal", corner)
    record = hold.read_record(folder / "hold.txt", ["clock", "output", "common", "bottom"])
    gain = json.loads(built(NOISE).read_text())["values"]["noise_gain_tt"]
    shift = hold.pedestal(record, READ_AT, 1, "common") - gain * hold.pedestal(record, READ_AT, 1, "bottom")
    predicted = json.loads(SIZES.read_text())["values"]["pedestal_shift_mv"]
    print(f"tt held shift of each plate: sizing {predicted:.2f} mV, pedestal deck {shift:.2f} mV")
    assert 1 / RATIO <= predicted / shift <= RATIO


@pytest.mark.signoff_netlist
def test_pedestal_spread_against_sizing():
    logs = sorted((SIGNOFF / "spec" / "pedestal").glob("tt_sample_*/post.log"))
    assert len(logs) == 40, f"{len(logs)} pedestal samples in the sign-off run"
    values = []
    for log in logs:
        found = re.search(r"^ped_mv = (\S+)$", log.read_text(), re.M)
        assert found, f"{log}: no ped_mv"
        values.append(float(found.group(1)))
    spread = math.sqrt(numpy.mean(numpy.square(values))) * 1e3
    predicted = json.loads(SIZES.read_text())["values"]["pedestal_sigma_uv"]
    print(f"tt differential pedestal over 40 samples: rms {spread:.1f} uV, sizing sigma {predicted:.1f} uV")
    assert 1 / RATIO <= predicted / spread <= RATIO
