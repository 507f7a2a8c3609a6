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


# ----------------------------------------------------------------------------
# Bench values on the command line
# ----------------------------------------------------------------------------
def test_bench_values_read():
    assert schematic.bench_values(["record=64", "cycles=7", "step=2e-10"]) == {
        "record": 64, "cycles": 7, "step": 2e-10}


@pytest.mark.parametrize("words, says", [
    (["record=64", "record=32"], "given twice"),
    (["record"], "is not NAME=NUMBER"),
    (["record=six"], "is not NAME=NUMBER"),
    (["record=nan"], "is not NAME=NUMBER"),
    (["=64"], "is not NAME=NUMBER"),
])
def test_bench_values_refused(words, says):
    with pytest.raises(schematic.SizesError, match=says):
        schematic.bench_values(words)


def test_short_record_deck(tmp_path):
    out = tmp_path / "fft64.sp"
    assert schematic.main([str(TEMPLATE), "--sizes", str(built(SIZES)), str(built(NOISE)),
                           "--bench", "record=64", "cycles=7", "--out", str(out)]) == 0
    text = out.read_text()
    assert "let held = vector(64)" in text
    assert "sin(0.9 0.4 1093750.0 " in text
    assert "wrdata gates.txt gate_p gate_n" in text
