# ----------------------------------------------------------------------------
# test_monitor.py : the terminal-pair monitor on small netlists
# ----------------------------------------------------------------------------
import re

import pytest

from conftest import CASES
from pipsah import spice
from pipsah.analysis import monitor

CASES_MONITOR = CASES / "monitor"
AGREE = 1e-3              # V, the monitor against a .meas of the same pair


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def bench(folder, vinp=0.9, vinn=0.9, clock=1.2):
    path = folder / "bench.sp"
    path.write_text("\n".join([
        "monitor test bench",
        "vdd vdd 0 1.8", "vss vss 0 0", "vcm vcm 0 0.9",
        f"vclk clk 0 pulse(0 {clock:g} 1n 0.1n 0.1n 4n 10n)",
        f"vinp vinp 0 {vinp:g}", f"vinn vinn 0 {vinn:g}",
        "xdut vinp vinn voutp voutn vcm clk vdd vss pipsah_tha",
        ".tran 10p 20n", ".end", ""]))
    return path


def run(tmp_path, monkeypatch, capsys, netlist, **levels):
    header = tmp_path / "header.spice"
    header.write_text(spice.kit_lines(spice.corners()["tt"]) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status = monitor.main(["--bench", str(bench(tmp_path, **levels)), "--schematic", str(netlist)])
    output = capsys.readouterr()
    return status, output.out, output.err


def figure(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_wiring_capacitor_does_not_count(tmp_path, monkeypatch, capsys):
    # the 1.8 V across the wiring capacitor c2 is not a device pair
    status, out, err = run(tmp_path, monkeypatch, capsys, CASES_MONITOR / "wiring.spice")
    assert status == 0, err
    value = figure(out, "vmax_v")
    assert 1.1 < value < 1.3
    assert "largest pair: xdut.xm1 gate-bulk" in out


def test_gate_bulk_counts(tmp_path, monkeypatch, capsys):
    status, out, err = run(tmp_path, monkeypatch, capsys, CASES_MONITOR / "gate_bulk.spice",
                           vinp=1.9, vinn=2.0)
    assert status == 0, err
    assert figure(out, "vmax_v") == pytest.approx(2.0, abs=1e-6)
    assert "largest pair: xdut.xm1 gate-bulk" in out


def test_no_devices(tmp_path, monkeypatch, capsys):
    status, out, err = run(tmp_path, monkeypatch, capsys, CASES_MONITOR / "no_devices.spice")
    assert status == 1
    assert "vmax_v" not in out
    assert "monitor:" in err


def test_unsaved_net(tmp_path, monkeypatch, capsys):
    status, out, err = run(tmp_path, monkeypatch, capsys, CASES_MONITOR / "wiring.spice")
    assert status == 0, err
    raw = monitor.RawRead(str(tmp_path / "run" / "monitor.raw"))
    with pytest.raises(monitor.MonitorError, match="terminal net xdut.ghost has no saved vector"):
        monitor.waves(raw, {"vinp", "xdut.ghost"})


def test_nets_between_cells_are_saved(tmp_path, monkeypatch, capsys):
    # xdut.mid joins the top level to a cell through a resistor alone, as an
    # extracted cell's port does, and is kept beside the terminal nets
    status, out, err = run(tmp_path, monkeypatch, capsys, CASES_MONITOR / "cell_port.spice")
    assert status == 0, err
    raw = monitor.RawRead(str(tmp_path / "run" / "monitor.raw"))
    time, found = monitor.waves(raw, {"xdut.mid", "xdut.xone.n1"})
    assert found["xdut.mid"].max() == pytest.approx(0.9, abs=0.01)


def test_missing_netlist(tmp_path, monkeypatch, capsys):
    status, out, err = run(tmp_path, monkeypatch, capsys, tmp_path / "absent.spice")
    assert status == 1
    assert "no such netlist" in err


def test_largest_pair_against_meas(tmp_path, monkeypatch, capsys):
    # the same bench and netlist, the nfet's gate-bulk taken by .meas
    status, out, err = run(tmp_path, monkeypatch, capsys, CASES_MONITOR / "wiring.spice")
    assert status == 0, err
    text = (tmp_path / "bench.sp").read_text().replace(".tran 10p 20n", "")
    body = "\n".join(text.splitlines()[1:-2] + [
        f".include {CASES_MONITOR / 'wiring.spice'}",
        ".control", "tran 10p 20n", "let pair = abs(v(xdut.gp) - v(vss))",
        "meas tran gate_bulk max pair", "print gate_bulk", ".endc"])
    measured = spice.run(tmp_path / "meas", "monitor test meas", body, spice.corners()["tt"],
                         ["gate_bulk"])["gate_bulk"]
    print(f"gate-bulk of xdut.xm1: monitor {figure(out, 'vmax_v'):.6f} V, .meas {measured:.6f} V")
    assert abs(figure(out, "vmax_v") - measured) <= AGREE
