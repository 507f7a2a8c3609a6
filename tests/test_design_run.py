# ----------------------------------------------------------------------------
# test_design_run.py : reading the design runs' signoff sim output
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import CASES
from pipsah.analysis import design_run, phases
from pipsah.analysis.design_run import DesignRunError

CASES_RUN = CASES / "design_run"
SKEW = 12e-12             # s, the n half's ph1 after the p half's in the fake record
# s, each gate's fall after ph1's, where the record is sampled finely
GATE_DELAY = {"gp": 250e-12, "gn": 260e-12}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def runs_folder(folder, vgs="vgs_tt.out", stress="stress_ff_cold.out", log="monitor.txt",
                shift=0.0, stress_status="0"):
    # one variant's outputs laid out as make design-run writes them; the tt
    # output stands in for every vgs corner, its least Vgs moved by shift,
    # the ss_hot one for every fft corner, and the stress run at ff_cold for
    # the other monitor runs, which take the given output, status and log
    # only at stress ff_cold
    folder.mkdir(parents=True)
    for bench, corner, _ in design_run.POINTS:
        chosen = (bench, corner) == ("stress", "ff_cold")
        if bench == "vgs":
            text = (CASES_RUN / vgs).read_text().replace("vgs tt:", f"vgs {corner}:")
        elif bench == "fft":
            text = (CASES_RUN / "fft_ss_hot.out").read_text().replace("fft ss_hot:", f"fft {corner}:")
        else:
            name = stress if chosen else "stress_ff_cold.out"
            text = (CASES_RUN / name).read_text().replace("stress ff_cold:", f"{bench} {corner}:")
        if shift:
            text = text.replace("vgs_min_v=1.325,", f"vgs_min_v={1.325 + shift:.4f},")
        (folder / f"{bench}_{corner}.out").write_text(text)
        status = stress_status if chosen else "0"
        if status is not None:
            (folder / f"{bench}_{corner}.status").write_text(f"{status}\n")
        if bench in design_run.PAIR_BENCHES:
            logs = folder / f"{bench}_{corner}" / "spec" / bench / corner
            logs.mkdir(parents=True)
            text = (CASES_RUN / "monitor.txt").read_text()
            if chosen:
                text = (CASES_RUN / log).read_text() if log else None
            if text:
                (logs / "command.log").write_text(text)
    return folder


def faked(case="inside_track.txt"):
    # the monitor runs' phases from a synthetic record, the n half's ph1
    # SKEW after the p half's and each gate GATE_DELAY after ph1
    def record(folder, bench, corner, names):
        found = phases.read_record(CASES / "phases" / case,
                                   ["vddi", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b"])
        found["ph1_p"] = found["ph1"]
        found["ph1_n"] = np.interp(found["time"] - SKEW, found["time"], found["ph1"])
        for gate, delay in GATE_DELAY.items():
            found[gate] = np.interp(found["time"] - delay, found["time"], found["ph1"])
        for net in ("vinp", "vinn", "bp", "bn"):
            found[net] = np.zeros(found["time"].size)
        return {name: found[name] for name in ["time", *names]}
    return record


@pytest.fixture(autouse=True)
def phase_records(monkeypatch):
    monkeypatch.setattr(design_run, "phase_record", faked())


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_table_of_both_variants(tmp_path, capsys):
    schematic = runs_folder(tmp_path / "schematic")
    extracted = runs_folder(tmp_path / "extracted", shift=-0.0411)
    status = design_run.main(["--schematic", str(schematic), "--extracted", str(extracted)])
    out = capsys.readouterr().out
    assert status == 0
    lines = out.splitlines()
    assert not any("missed" in line for line in lines)
    assert [line.split()[:4] for line in lines if line.startswith("vgs.vgs_min_v")] == \
        [["vgs.vgs_min_v", "(V)", corner, "1.325"] for corner in ("tt", "ss_hot", "ff_cold")]
    assert all("1.2839" in line for line in lines if line.startswith("vgs.vgs_min_v"))
    assert any(line.split()[:5] == ["stress.vmax_v", "(V)", "ff_cold", "1.9228", "1.9228"]
               for line in lines)
    assert out.count("xdut.xmkdn gate-source at 50.779 ns") == 6
    assert sum(line.startswith("vgs.vpair_max_v") for line in lines) == 3
    assert any(line.split()[:4] == ["fft.sfdr_db", "(dB)", "ss_hot", "80.12"] for line in lines)
    assert any(line.split()[:4] == ["fft.idd_ua", "(uA)", "ff_cold", "120.4"] for line in lines)

    # the least gap and its pair in both variants; the skew only where the
    # halves have their own ph1
    gaps = [line for line in lines if line.startswith("phases: least non-overlap")]
    assert len(gaps) == 2 and all(line.count("310 (ph1 to ph2)") == 2 for line in gaps)
    skews = [line.split() for line in lines if line.startswith("phases: ph1 skew")]
    assert [words[-4:] for words in skews] == [["ss_hot", "one", "net", "12.0"],
                                               ["ff_cold", "one", "net", "12.0"]]
    # the later gate, 260 ps after ph1, reaches 0.4 V 13.9 ps past the
    # middle of its 50 ps fall, and ph2 rises 310 ps after ph1 falls
    leads = [line.split() for line in lines if line.startswith("phases: input switches")]
    assert [words[-2:] for words in leads] == [["36", "36"], ["36", "36"]]


def test_short_gap_listed(tmp_path, monkeypatch, capsys):
    schematic = runs_folder(tmp_path / "schematic")
    monkeypatch.setattr(design_run, "phase_record", faked("past_hold.txt"))
    found, missed = design_run.variant(schematic)
    assert missed == [f"schematic, phases: least non-overlap 290 ps at {corner}, less than the "
                      f"300 ps the design needs" for corner in ("ss_hot", "ff_cold")]
    assert found["stress", "ss_hot", "nonoverlap"] == "290 (ph2 to ph1)"


def test_switch_still_on_listed(tmp_path, monkeypatch):
    folder = runs_folder(tmp_path / "run")
    monkeypatch.setitem(GATE_DELAY, "gn", 380e-12)
    found, missed = design_run.variant(folder)
    assert found["stress", "ss_hot", "lead"] == "-84"
    assert "run, phases: an input switch still conducts 84 ps after ph2 rises at ss_hot" in missed


def test_later_gate_sets_the_lead_either_half(tmp_path, monkeypatch):
    folder = runs_folder(tmp_path / "run")
    monkeypatch.setitem(GATE_DELAY, "gp", 270e-12)
    found, _ = design_run.variant(folder)
    assert found["stress", "ff_cold", "lead"] == "26"


def test_phase_that_never_switches_refused(tmp_path, monkeypatch):
    folder = runs_folder(tmp_path / "run")
    monkeypatch.setattr(design_run, "phase_record", faked("stuck.txt"))
    with pytest.raises(DesignRunError, match="stress ss_hot: ph2 never switches"):
        design_run.variant(folder)


def test_missing_raw_refused(tmp_path, monkeypatch):
    folder = runs_folder(tmp_path / "run")
    monkeypatch.undo()
    with pytest.raises(DesignRunError, match="monitor.raw: raw file not found"):
        design_run.variant(folder)


@pytest.mark.parametrize("case, says", [
    ("vgs_no_pair.out", "vgs tt printed no vpair_max_v"),
    ("vgs_garbled.out", "vgs_min_v: '1.3.25' is not a number"),
    ("vgs_range.out", "vgs_min_v: '1.325..1.33' is not a number"),
])
def test_vgs_output_refused(tmp_path, case, says):
    runs_folder(tmp_path / "run", vgs=case)
    with pytest.raises(DesignRunError) as caught:
        design_run.variant(tmp_path / "run")
    assert says in str(caught.value)


def test_garbled_item_refused(tmp_path):
    runs_folder(tmp_path / "run", stress="stress_garbled.out")
    with pytest.raises(DesignRunError, match="figure not understood: 'vwell_v 2.8147'"):
        design_run.variant(tmp_path / "run")


@pytest.mark.parametrize("log, says", [
    ("monitor_garbled.txt", "largest-pair line not understood"),
    ("monitor_no_pair.txt", "0 largest-pair lines, not one"),
    (None, "no log of the monitor"),
])
def test_pair_log_refused(tmp_path, log, says):
    runs_folder(tmp_path / "run", log=log)
    with pytest.raises(DesignRunError, match=says):
        design_run.variant(tmp_path / "run")


def test_missed_row_listed(tmp_path, capsys):
    # a missed row is a design result: its figures go in the table and the
    # row under it
    schematic = runs_folder(tmp_path / "schematic", stress="stress_missed.out", stress_status="1")
    extracted = runs_folder(tmp_path / "extracted")
    status = design_run.main(["--schematic", str(schematic), "--extracted", str(extracted)])
    out = capsys.readouterr().out
    assert status == 0
    assert any(line.split()[:5] == ["stress.vmax_v", "(V)", "ff_cold", "2.0785", "1.9228"]
               for line in out.splitlines())
    assert out.splitlines()[-1] == ("schematic, stress: row vmax, missed on the schematic: "
                                    "2.078497 V (at most 1.98) at ff_cold")


@pytest.mark.parametrize("stress, status, says", [
    ("stress_ff_cold.out", "1", "signoff sim exited 1 and names no missed row"),
    ("stress_ff_cold.out", None, "no exit status of signoff sim"),
    ("stress_ff_cold.out", "killed", "no exit status of signoff sim"),
])
def test_exit_status_refused(tmp_path, stress, status, says):
    runs_folder(tmp_path / "run", stress=stress, stress_status=status)
    with pytest.raises(DesignRunError, match=says):
        design_run.variant(tmp_path / "run")


def test_missing_output_refused(tmp_path):
    folder = runs_folder(tmp_path / "run")
    (folder / "vgs_ss_hot.out").unlink()
    with pytest.raises(DesignRunError, match="vgs_ss_hot.out: no output of signoff sim"):
        design_run.variant(folder)


def test_other_corner_refused(tmp_path):
    path = tmp_path / "vgs_ss_hot.out"
    path.write_text((CASES_RUN / "vgs_tt.out").read_text())
    with pytest.raises(DesignRunError, match="figures of vgs tt, not of vgs ss_hot"):
        design_run.figures(path, "vgs", "ss_hot", ["vgs_min_v"])


def test_second_figure_line_refused(tmp_path):
    path = tmp_path / "vgs_tt.out"
    text = (CASES_RUN / "vgs_tt.out").read_text()
    path.write_text(text + text)
    with pytest.raises(DesignRunError, match="a second line of vgs tt figures"):
        design_run.figures(path, "vgs", "tt", ["vgs_min_v"])


def test_output_without_figures_refused(tmp_path):
    path = tmp_path / "vgs_tt.out"
    path.write_text("Not a sign-off.\n")
    with pytest.raises(DesignRunError, match="no figures of vgs tt"):
        design_run.figures(path, "vgs", "tt", ["vgs_min_v"])
