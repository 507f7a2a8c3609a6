# ----------------------------------------------------------------------------
# test_design_run.py : reading the design runs' signoff sim output
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES
from pipsah.analysis import design_run
from pipsah.analysis.design_run import DesignRunError

CASES_RUN = CASES / "design_run"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def runs_folder(folder, vgs="vgs_tt.out", stress="stress_ff_cold.out", log="monitor.txt",
                shift=0.0, stress_status="0"):
    # one variant's outputs laid out as make design-run writes them; the
    # tt output stands in for every vgs corner, its least Vgs moved by shift
    folder.mkdir(parents=True)
    for bench, corner, _ in design_run.POINTS:
        name = vgs if bench == "vgs" else stress
        text = (CASES_RUN / name).read_text().replace("vgs tt:", f"vgs {corner}:")
        if shift:
            text = text.replace("vgs_min_v=1.325,", f"vgs_min_v={1.325 + shift:.4f},")
        (folder / f"{bench}_{corner}.out").write_text(text)
        status = stress_status if bench == "stress" else "0"
        if status is not None:
            (folder / f"{bench}_{corner}.status").write_text(f"{status}\n")
    logs = folder / "stress_ff_cold" / "spec" / "stress" / "ff_cold"
    logs.mkdir(parents=True)
    if log:
        (logs / "command.log").write_text((CASES_RUN / log).read_text())
    return folder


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
    assert out.count("xdut.xmkdn gate-source at 50.779 ns") == 2
    assert sum(line.startswith("vgs.vpair_max_v") for line in lines) == 3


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
