# ----------------------------------------------------------------------------
# test_matching_extracted.py : summed figures against ngspice, sign-off netlists
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, SPICEINIT
from pipsah import spice
from pipsah.checks import matching

# the sign-off run must have finished: make check runs this after it
pytestmark = pytest.mark.signoff_netlist

NETLISTS  = ROOT / "build" / "signoff" / "pipsah" / "netlists"
NETLIST   = NETLISTS / "mim_8x8.spice"
PAIR      = NETLISTS / "npair.spice"
NFET      = "sky130_fd_pr__nfet_01v8"
FREQUENCY = 1e6        # Hz
TOLERANCE = 0.01

# AC drive on a_top, every other port held at 0 V by its own source; what
# the four port sources do not carry flows to vss and to the substrate
DECK = """\
* a_top of the extracted mim_8x8 to vss and substrate
{models}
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

# the same measurement on one drain of the pair
PAIR_DECK = """\
* {drain} of the extracted npair to vss and substrate
{models}
.include {netlist}

Vdrive {drain} 0 DC 0 AC 1
{holds}
Vvss vss 0 0
Xpair {ports} npair

.control
ac lin 1 {frequency} {frequency}
let rest = abs(imag(i(vdrive) + {held}))
let tovss = abs(imag(i(vvss)))
print rest tovss
.endc
.end
"""


def subckt_ports(netlist, name):
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist.read_text(), re.M | re.I)
    assert ports, f"{netlist}: no .subckt {name} card"
    return ports[1]


def simulate(folder, deck):
    # capacitance seen by the drive that returns through vss and the
    # substrate, and through the vss source alone, in farad
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    run = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    found = dict(re.findall(r"^(rest|tovss)\s*=\s*(\S+)\s*$", run.stdout, re.M))
    assert set(found) == {"rest", "tovss"}, f"no currents in the ngspice output:\n{output}"
    omega = 2 * math.pi * FREQUENCY
    return float(found["rest"]) / omega, float(found["tovss"]) / omega


# ----------------------------------------------------------------------------
# MiM array
# ----------------------------------------------------------------------------
def test_a_top_against_ngspice(tmp_path, pdk_root):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: no extracted netlist; run the sign-off first")
    models = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"{models} not found"
    ports = subckt_ports(NETLIST, "mim_8x8")
    assert ports.split() == ["a_top", "a_bot", "b_top", "b_bot", "vss"]

    simulated, vss_only = simulate(tmp_path, DECK.format(
        models=spice.section(models, "tt"), netlist=NETLIST, ports=ports, frequency=f"{FREQUENCY:g}"))
    summed = matching.figures(NETLIST)["a_top"]
    print(f"a_top of mim_8x8 to vss and substrate: check {summed * 1e15:.3f} fF, "
          f"ngspice {simulated * 1e15:.3f} fF, of which vss {vss_only * 1e15:.3f} fF")
    assert summed == pytest.approx(simulated, rel=TOLERANCE)
    # the substrate share is more than the tolerance, so leaving it out shows
    assert simulated - vss_only > 2 * TOLERANCE * simulated


# ----------------------------------------------------------------------------
# Interdigitated pair
# ----------------------------------------------------------------------------
def wiring_only(netlist, copy):
    # every device card is an nfet; the rest is wiring capacitance and ties
    kept = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            assert NFET in words, f"{netlist}: not an {NFET} card: {line}"
            continue
        kept.append(line)
    copy.write_text("\n".join(kept) + "\n")
    return copy


def pair_deck(drain, netlist, models, ports):
    held = [port for port in ports.split() if port not in (drain, "vss")]
    return PAIR_DECK.format(
        drain=drain, netlist=netlist, ports=ports, frequency=f"{FREQUENCY:g}",
        models=spice.section(models, "tt") if models else "",
        holds="\n".join(f"Vhold{port} {port} 0 0" for port in held),
        held=" + ".join(f"i(vhold{port})" for port in held))


@pytest.mark.parametrize("drain", ["da", "db"])
def test_pair_drain_against_ngspice(drain, tmp_path, pdk_root):
    if not PAIR.is_file():
        pytest.fail(f"{PAIR}: no extracted netlist; run the sign-off first")
    models = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"{models} not found"
    ports = subckt_ports(PAIR, "npair")
    assert ports.split() == ["da", "db", "ga", "gb", "s", "vss"]
    summed = matching.pair_figures(PAIR)[1][frozenset((drain, "vss"))]

    # The MOS cards are taken out of a copy before the run, because their
    # junctions and gate overlaps would add to the drive current and the
    # check's figure is the wiring capacitance alone.
    wiring = tmp_path / "wiring"
    wiring.mkdir()
    copy = wiring_only(PAIR, wiring / "npair_wiring.spice")
    simulated, vss_only = simulate(wiring, pair_deck(drain, copy, None, ports))

    # the whole extraction, to size what the copy leaves out
    whole = tmp_path / "whole"
    whole.mkdir()
    with_devices, _ = simulate(whole, pair_deck(drain, PAIR, models, ports))

    print(f"{drain} of npair to vss and substrate: check {summed * 1e15:.3f} fF, "
          f"ngspice {simulated * 1e15:.3f} fF, of which vss {vss_only * 1e15:.3f} fF, "
          f"with the MOS cards {with_devices * 1e15:.3f} fF")
    assert summed == pytest.approx(simulated, rel=TOLERANCE)

    # the MOS cards add more than the tolerance, so a run that kept them shows
    assert with_devices - simulated > 2 * TOLERANCE * simulated

    # The extraction holds no substrate node apart from vss, so the vss
    # source carries the whole figure and there is no share to leave out.
    netlist = matching.read(PAIR)
    assert matching.grounded(netlist.nets, netlist.shorts) == {"vss", "0"}, \
        f"{PAIR}: a substrate node apart from vss, whose share this test does not show"
    assert vss_only == pytest.approx(simulated, rel=1e-6)
