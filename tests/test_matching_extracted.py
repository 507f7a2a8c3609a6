# ----------------------------------------------------------------------------
# test_matching_extracted.py : summed figure against ngspice, sign-off netlist
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, SPICEINIT
from pipsah.checks import matching

# the sign-off run must have finished: make check runs this after it
pytestmark = pytest.mark.signoff_netlist

NETLIST = ROOT / "build" / "signoff" / "pipsah" / "netlists" / "mim_8x8.spice"
FREQUENCY = 1e6        # Hz
TOLERANCE = 0.01

# AC drive on a_top, every other port held at 0 V by its own source; what
# the four port sources do not carry flows to vss and to the substrate
DECK = """\
* a_top of the extracted mim_8x8 to vss and substrate
.lib {models} tt
.include {netlist}

Vdrive a_top 0 DC 0 AC 1
Vabot a_bot 0 0
Vbtop b_top 0 0
Vbbot b_bot 0 0
Vvss vss 0 0
Xarray {ports} mim_8x8

.control
ac lin 1 {frequency} {frequency}
let rest = abs(imag(i(vdrive) + i(vabot) + i(vbtop) + i(vbbot)))
let tovss = abs(imag(i(vvss)))
print rest tovss
.endc
.end
"""


def test_a_top_against_ngspice(tmp_path, pdk_root):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: no extracted netlist; run the sign-off first")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"{models} not found"

    ports = re.search(r"^\.subckt\s+mim_8x8\s+(.*)$", NETLIST.read_text(), re.M | re.I)
    assert ports, f"{NETLIST}: no .subckt mim_8x8 card"
    assert ports[1].split() == ["a_top", "a_bot", "b_top", "b_bot", "vss"]

    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "deck.spice").write_text(DECK.format(
        models=models, netlist=NETLIST, ports=ports[1], frequency=f"{FREQUENCY:g}"))
    run = subprocess.run([ngspice, "-b", "deck.spice"], cwd=tmp_path,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    found = dict(re.findall(r"^(rest|tovss)\s*=\s*(\S+)\s*$", run.stdout, re.M))
    assert set(found) == {"rest", "tovss"}, f"no currents in the ngspice output:\n{output}"

    omega = 2 * math.pi * FREQUENCY
    simulated = float(found["rest"]) / omega
    vss_only = float(found["tovss"]) / omega
    summed = matching.figures(NETLIST)["a_top"]
    print(f"a_top of mim_8x8 to vss and substrate: check {summed * 1e15:.3f} fF, "
          f"ngspice {simulated * 1e15:.3f} fF, of which vss {vss_only * 1e15:.3f} fF")
    assert summed == pytest.approx(simulated, rel=TOLERANCE)
    # the substrate share is more than the tolerance, so leaving it out shows
    assert simulated - vss_only > 2 * TOLERANCE * simulated
