# ----------------------------------------------------------------------------
# test_spice.py : model library sections and the kit's own .lib
# ----------------------------------------------------------------------------
import subprocess

import pytest

from conftest import CASES, SPICEINIT
from pipsah import spice

LIBRARIES = CASES / "spice"

# an nfet and a MiM unit at one bias, with the kit's mismatch drawn
PROBE = """\
* section against .lib
.option seed=3
{models}
vg g 0 1.2
vd d 0 0.9
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
va a 0 dc 0 ac 1
x2 a 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.control
op
let drain_ua = -i(vd) * 1e6
print drain_ua
ac lin 1 1meg 1meg
let mim_ff = -imag(i(va)) / (2 * pi * 1e6) * 1e15
print mim_ff
.endc
.end
"""


def figures(folder, models):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(PROBE.format(models=models))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return spice.parse(done.stdout, ["drain_ua", "mim_ff"], folder)


# ----------------------------------------------------------------------------
# Against the kit
# ----------------------------------------------------------------------------
def test_section_runs_as_the_library(tmp_path):
    # the same printed figures, to the last digit, with a mismatch draw
    library = spice.library()
    through_lib = figures(tmp_path / "lib", f".lib {library} tt_mm")
    through_section = figures(tmp_path / "section", spice.section(library, "tt_mm"))
    print(f"tt_mm, seed 3: .lib {through_lib}, section {through_section}")
    assert through_section == through_lib


def test_kit_lines_follow_the_corner():
    lines = spice.kit_lines(spice.corners()["ss_hot"]).splitlines()
    assert lines[-3].endswith("continuous/parameters_res_high.spice")
    assert lines[-2].endswith("continuous/parameters_cap_high.spice")
    assert lines[-1] == ".temp 125"
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)


# ----------------------------------------------------------------------------
# Own cases
# ----------------------------------------------------------------------------
def test_section_reads_its_own_lines():
    text = spice.section(LIBRARIES / "good.lib.spice", "second")
    assert text.splitlines() == [".param corner_factor=2",
                                 f".include {LIBRARIES / 'models' / 'second.spice'}"]


@pytest.mark.parametrize("case, name, says", [
    ("good.lib.spice", "nokit", "no closed section nokit"),
    ("open_end.lib.spice", "first", "no closed section first"),
    ("unclosed.lib.spice", "first", "section first is not closed before .lib second"),
    ("stray.lib.spice", "first", "holds a line that is not read"),
    ("absent.lib.spice", "first", "cannot read the model library"),
], ids=["unknown_section", "open_end", "unclosed", "stray_card", "missing_file"])
def test_section_refused(case, name, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.section(LIBRARIES / case, name)
