# ----------------------------------------------------------------------------
# test_fft.py : sizing's third harmonic against the fft bench
# ----------------------------------------------------------------------------
import json
import math

import numpy
import pytest

from conftest import ROOT
from pipsah import schematic, spice
from pipsah.analysis import sinefit

BLOCK = ROOT / "build" / "netlist" / "pipsah_tha.spice"
NOISE = ROOT / "build" / "noise.json"
SIZES = ROOT / "build" / "sizes.json"
TEMPLATE = ROOT / "benches" / "fft.sp.j2"
RECORD = 29               # samples of a short coherent record
CYCLES = 3                # 1.034 MHz, near the bench's 1.016 MHz
HD3_TOLERANCE = 3.0       # dB, half of a factor of 2


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    return path


def test_third_harmonic_against_sizing(tmp_path, kit):
    # the fft deck at ss_hot with its noise sources at zero, since the
    # harmonic sits below the noise of a 128-sample record; with no noise a
    # short coherent record gives the harmonic as well
    corner = spice.corners()["ss_hot"]
    text = schematic.render(TEMPLATE, [built(SIZES), built(NOISE)], [], kit,
                            {"noise": 0, "record": RECORD, "cycles": CYCLES})
    folder = tmp_path / "fft"
    spice.run(folder, "pipsah fft test third harmonic", spice.bench_body(text, corner, built(BLOCK)),
              corner, ["idd_ua"])
    held = numpy.loadtxt(folder / "held.txt")[:, 1]

    fit = sinefit.fit(held, CYCLES)
    measured = 20 * math.log10(fit.harmonics[3] / fit.fundamental)
    predicted = json.loads(SIZES.read_text())["values"]["hd3_total_dbc"]
    print(f"ss_hot HD3: sizing {predicted:.1f} dBc, fft deck {measured:.1f} dBc")
    assert abs(measured - predicted) <= HD3_TOLERANCE
