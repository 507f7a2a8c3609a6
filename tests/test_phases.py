# ----------------------------------------------------------------------------
# test_phases.py : non-overlap and skew readings of the clock's phases
# ----------------------------------------------------------------------------
import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, SPICEINIT
from pipsah.analysis import phases

RECORDS = CASES / "phases"
AGREE = 10e-12            # s, the reading against ngspice's .meas


def run(*args):
    return phases.main([*map(str, args)])


# ----------------------------------------------------------------------------
# Non-overlap on synthetic records
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, status, pair", [
    ("inside_track.txt", 0, "(ph1 to ph2)"),
    ("past_track.txt",   1, "(ph1 to ph2)"),
    ("inside_hold.txt",  0, "(ph2 to ph1)"),
    ("past_hold.txt",    1, "(ph2 to ph1)"),
])
def test_least_gap_either_side(case, status, pair, capsys):
    assert run("--record", RECORDS / case, "--least", phases.LEAST_GAP) == status
    out = capsys.readouterr().out
    assert pair in out
    expected = round((phases.LEAST_GAP + (10e-12 if "inside" in case else -10e-12)) * 1e12)
    assert f"nonoverlap_ps = {expected}.0" in out


def test_least_names_the_smaller_pair_in_both_orders():
    found = {("ph1", "ph2"): (300e-12, 0.0), ("ph2", "ph1"): (250e-12, 0.0)}
    assert phases.least(found)[0] == ("ph2", "ph1")
    found = {("ph1", "ph2"): (250e-12, 0.0), ("ph2", "ph1"): (300e-12, 0.0)}
    assert phases.least(found)[0] == ("ph1", "ph2")


def test_phase_that_never_switches_fails(capsys):
    assert run("--record", RECORDS / "stuck.txt", "--least", phases.LEAST_GAP) == 1
    assert "ph2 never switches" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    lines = (RECORDS / "inside_track.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    assert run("--record", path, "--least", phases.LEAST_GAP) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert run("--record", tmp_path / "none.txt", "--least", phases.LEAST_GAP) == 1
    assert "not found" in capsys.readouterr().err


def test_overlap_reads_negative():
    time = np.linspace(0, 200e-9, 20001)
    first = np.where((time % 100e-9 > 10e-9) & (time % 100e-9 < 50e-9), 1.8, 0.0)
    second = np.where((time % 100e-9 > 49e-9) & (time % 100e-9 < 95e-9), 1.8, 0.0)
    record = {"time": time, "vddi": np.full(time.size, 1.8), "ph1": first, "ph2": second}
    found = phases.nonoverlap(record, [("ph1", "ph2")])
    assert found["ph1", "ph2"][0] == pytest.approx(-1e-9, abs=20e-12)
    assert found["ph2", "ph1"][0] == pytest.approx(15e-9, abs=20e-12)


# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [30e-12, -30e-12])
def test_skew_keeps_its_sign(delay):
    time = np.arange(0, 200e-9, 5e-12)
    one = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 100e-9 + 0.1))
    other = np.interp(time - delay, time, one)
    record = {"time": time, "vddi": np.full(time.size, 1.8), "a": one, "b": other}
    assert phases.skew(record, "a", "b") == pytest.approx(delay, abs=6e-12)


# ----------------------------------------------------------------------------
# Against ngspice's own measure of the same edges
# ----------------------------------------------------------------------------
DECK = """\
phases against .meas
vddi vddi 0 1.8
v1 a1 0 pulse(1.8 0 50n 200p 200p 50.5n 100n)
r1 a1 ph1 1k
c1 ph1 0 100f
v2 a2 0 pulse(0 1.8 50.5n 200p 200p 49.4n 100n)
r2 a2 ph2 2k
c2 ph2 0 100f
.control
tran 5p 150n
meas tran forward trig v(ph1) val=0.9 fall=1 targ v(ph2) val=0.9 rise=1
meas tran back trig v(ph2) val=0.9 fall=1 targ v(ph1) val=0.9 rise=1
wrdata record.txt v(vddi) v(ph1) v(ph2)
.endc
.end
"""


def test_agrees_with_meas(tmp_path):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "phases.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "phases.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = {name: float(value) for name, value in
                re.findall(r"^(forward|back)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}
    assert set(measured) == {"forward", "back"}, done.stdout

    record = phases.read_record(tmp_path / "record.txt", ["vddi", "ph1", "ph2"])
    found = phases.nonoverlap(record, [("ph1", "ph2")])
    assert found["ph1", "ph2"][0] == pytest.approx(measured["forward"], abs=AGREE)
    assert found["ph2", "ph1"][0] == pytest.approx(measured["back"], abs=AGREE)
    # the two gaps differ by the two RC delays, so a swapped pair would miss
    assert abs(measured["forward"] - measured["back"]) > 2 * AGREE


# ----------------------------------------------------------------------------
# Input switch off before the readout turns on
# ----------------------------------------------------------------------------
def gate_record(delay, stuck=False):
    # the inside_track record with a gate that falls delay after ph1, where
    # the record is sampled finely, over terminals at 0 V
    record = phases.read_record(RECORDS / "inside_track.txt",
                                ["vddi", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b"])
    time = record["time"]
    record["g"] = np.full(time.size, 1.8) if stuck else np.interp(time - delay, time, record["ph1"])
    record["a"] = record["b"] = np.zeros(time.size)
    return record


@pytest.mark.parametrize("delay, lead", [(250e-12, 46.1e-12), (380e-12, -83.9e-12)])
def test_switch_lead_by_hand(delay, lead):
    # ph2 rises 310 ps after ph1 falls; the gate reaches 0.4 V 13.9 ps past
    # the middle of its 50 ps fall
    assert phases.switch_lead(gate_record(delay), "g", ("a", "b")) == pytest.approx(lead, abs=1e-12)


def test_switch_lead_takes_the_lower_terminal():
    record = gate_record(250e-12)
    record["a"] = np.full(record["time"].size, 0.2)
    # over the other terminal at 0 V the gate is still off at 0.4 V
    assert phases.switch_lead(record, "g", ("a", "b")) == pytest.approx(46.1e-12, abs=1e-12)
    assert phases.switch_lead(record, "g", ("b", "a")) == pytest.approx(46.1e-12, abs=1e-12)


def test_switch_that_never_opens_fails():
    with pytest.raises(phases.PhaseError, match="g is still on 50 ns after ph1 fell"):
        phases.switch_lead(gate_record(0.0, stuck=True), "g", ("a", "b"))
