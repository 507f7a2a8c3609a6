# ----------------------------------------------------------------------------
# test_capacitance.py : group A of mim_8x8 in ngspice
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import pytest

from conftest import MAPS, SPICEINIT
from pipsah import maps, spice
from pipsah.prims import mim

FREQUENCY = 1e6        # Hz
DRIVE = 1.0            # V, AC magnitude
DENSITY = 2e-15        # F/um2
TOLERANCE = 0.15

DECK = """\
* group A of mim_8x8, AC drive on a_top
{models}
.include mim_8x8.spice

Vdrive a_top 0 DC 0 AC {drive}
Xarray a_top 0 0 0 0 mim_8x8

.control
ac lin 1 {frequency} {frequency}
let current = abs(imag(i(vdrive)))
print current
.endc
.end
"""


def test_group_a_capacitance(tmp_path, pdk_root):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"{models} not found"

    placement = maps.load(MAPS / "mim_8x8.map")
    units = placement.count("A")
    area = units * (mim.PLATE / 1000) ** 2
    hand = DENSITY * area

    # run folder
    (tmp_path / "mim_8x8.spice").write_text(mim.spice("mim_8x8", placement, "maps/mim_8x8.map"))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "deck.spice").write_text(
        DECK.format(models=spice.section(models, "tt"), drive=DRIVE, frequency=f"{FREQUENCY:g}"))

    run = subprocess.run([ngspice, "-b", "deck.spice"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    (tmp_path / "ngspice.log").write_text(output)
    assert run.returncode == 0, output

    match = re.search(r"^current\s*=\s*(\S+)\s*$", run.stdout, re.MULTILINE)
    assert match, f"no current in the ngspice output:\n{output}"
    simulated = float(match[1]) / (2 * math.pi * FREQUENCY * DRIVE)

    print(f"group A of mim_8x8, {units} units: hand {hand * 1e12:.4f} pF, "
          f"ngspice {simulated * 1e12:.4f} pF, ratio {simulated / hand:.4f}")
    assert units == 32
    assert simulated == pytest.approx(hand, rel=TOLERANCE)
